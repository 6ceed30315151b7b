# Tests of the noise contributions

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches noise_contrib.tcl]

set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] noise_contrib_test.[pid]]
file mkdir $tmp

# Write a summary in ngspice's form
# The total is the power sum of the devices unless it is given.
proc summary {path devs {total ""} {extra {}}} {
    set sum 0.0
    foreach {n v} $devs { set sum [expr {$sum + $v * $v}] }
    if {$total eq ""} { set total [expr {sqrt($sum)}] }
    set f [open $path w]
    puts $f "inoise_total = 1.0e-08"
    puts $f "onoise_total = $total"
    foreach {n v} $devs { puts $f "$n = $v" }
    foreach {n v} $extra { puts $f "$n = $v" }
    close $f
}

# Known device totals (V rms)
set devs {
    onoise_total.m.x1.x1.xota.xs1.xm1.msky130_fd_pr__pfet_01v8_lvt 30e-6
    onoise_total_r.x1.x1.xota.xs1.xrcp.rbody 9.6e-6
    onoise_total_r.x1.x1.xota.xs1.xrcp.rhead 7.2e-6
    onoise_total_rsp 16e-6
    onoise_total_rsn 16e-6
    onoise_total_r.x1.x1.xrfp.rbody 8e-6
    onoise_total.m.x1.x1.xdac.xmkp.msky130_fd_pr__nfet_01v8 6e-6
    onoise_total.m.x1.x1.xota.xs3.xm5.msky130_fd_pr__nfet_01v8 4e-6
    onoise_total.m.x1.x1.xdda.xm1.msky130_fd_pr__pfet_01v8 3e-6
    onoise_total.m.x1.x1.xbias.xmref.msky130_fd_pr__nfet_01v8 2e-6
    onoise_total.m.x1.x1.xcomp.xm1.msky130_fd_pr__nfet_01v8 1e-6
    onoise_total_rlp 0.5e-6
}

# Their parts, never counted again
# The s1 resistor is 12 uV in all (body 9.6, head 7.2).
set parts {
    onoise_total.m.x1.x1.xota.xs1.xm1.msky130_fd_pr__pfet_01v8_lvt.id 24e-6
    onoise_total.m.x1.x1.xota.xs1.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf 18e-6
    onoise_total_r.x1.x1.xota.xs1.xrcp.rbody_thermal 9.6e-6
    onoise_total_r.x1.x1.xota.xs1.xrcp.rhead_thermal 7.2e-6
    onoise_total_rsp_thermal 16e-6
    onoise_total_rsn_thermal 16e-6
    onoise_total.m.x1.x1.xdac.xmkp.msky130_fd_pr__nfet_01v8.igb 0.0000000000e+00
}

# Group a known summary
summary $tmp/a.txt $devs "" $parts
lassign [noisecontrib::figures [noisecontrib::read_summary $tmp/a.txt]] out top
check "sum check" [dict get $out noise_sum_check] 1.0 1e-9
check "source (16, 16)" [dict get $out noise_source_uvrms] [expr {sqrt(2) * 16}] 1e-6
check "rf" [dict get $out noise_rf_uvrms] 8 1e-6
check "ota_s1 (30; 9.6 + 7.2 = 12)" [dict get $out noise_ota_s1_uvrms] [expr {sqrt(900 + 144)}] 1e-6
check "ota (s1 and s3)" [dict get $out noise_ota_uvrms] [expr {sqrt(900 + 144 + 16)}] 1e-6
check "ota_s2 (none)" [dict get $out noise_ota_s2_uvrms] 0 1e-12
check "dac" [dict get $out noise_dac_uvrms] 6 1e-6
check "dda" [dict get $out noise_dda_uvrms] 3 1e-6
check "bias" [dict get $out noise_bias_uvrms] 2 1e-6
check "comp" [dict get $out noise_comp_uvrms] 1 1e-6
check "load" [dict get $out noise_load_uvrms] 0.5 1e-6
check "other (none)" [dict get $out noise_other_uvrms] 0 1e-12
check "top 1 is s1's input device" [lindex $top 0] x1.x1.xota.xs1.xm1
check "top 1 value" [lindex $top 1] 30 1e-6
check "tops 2 and 3 are the source resistors" [lsort [list [lindex $top 2] [lindex $top 4]]] {rsn rsp}
check "top 4 is s1's resistor, body and head together" [lindex $top 6] x1.x1.xota.xs1.xrcp
check "top 4 value" [lindex $top 7] 12 1e-6

# Rank unequal devices in both orders
foreach {a b} {20e-6 10e-6  10e-6 20e-6} {
    summary $tmp/b.txt [list onoise_total.m.x1.x1.xdac.xma.msky130_fd_pr__nfet_01v8 $a \
                             onoise_total.m.x1.x1.xdac.xmb.msky130_fd_pr__nfet_01v8 $b]
    lassign [noisecontrib::figures [noisecontrib::read_summary $tmp/b.txt]] out top
    check "order ($a, $b): first" [lindex $top 0] [expr {$a > $b ? "x1.x1.xdac.xma" : "x1.x1.xdac.xmb"}]
    check "order ($a, $b): dac" [dict get $out noise_dac_uvrms] [expr {sqrt(500)}] 1e-6
}

# Refuse a total that the devices do not reach
summary $tmp/c.txt $devs [expr {2 * 41.0e-6}] $parts
check_error "devices short of the total" { noisecontrib::figures [noisecontrib::read_summary $tmp/c.txt] }
# Refuse bad input
check_error "missing file" { noisecontrib::read_summary $tmp/none.txt }
set f [open $tmp/d.txt w]; puts $f "onoise_total.m.x1.xm1 = 1e-6"; close $f
check_error "no onoise_total" { noisecontrib::read_summary $tmp/d.txt }
set f [open $tmp/e.txt w]; puts $f "onoise_total = 1e-6"; puts $f "garbage line here"; close $f
check_error "unreadable line" { noisecontrib::read_summary $tmp/e.txt }
set f [open $tmp/g.txt w]; puts $f "onoise_total = nan"; close $f
check_error "nan" { noisecontrib::read_summary $tmp/g.txt }
set f [open $tmp/h.txt w]; puts $f "onoise_total = 1e-6"; close $f
check_error "no device" { noisecontrib::figures [noisecontrib::read_summary $tmp/h.txt] }
check "script exit code on a missing file" [catch {exec tclsh [file join $root benches noise_contrib.tcl] $tmp/none.txt}] 1

file delete -force $tmp
