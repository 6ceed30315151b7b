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

# Leave out a device that ngspice integrated as nan, parts too, against the deck's own total
set nandev {
    onoise_total.m.x1.x1.xdda.x17.msky130_fd_pr__pfet_01v8_lvt nan
    onoise_total.m.x1.x1.xdda.x17.msky130_fd_pr__pfet_01v8_lvt.rbdb -nan
    onoise_total.m.x1.x1.xdda.x17.msky130_fd_pr__pfet_01v8_lvt.id 1e-9
}
summary $tmp/n.txt $devs nan [concat $parts $nandev [list spectrum_total [expr {sqrt(900 + 144 + 512 + 64 + 36 + 16 + 9 + 4 + 1 + 0.25) * 1e-6}]]]
lassign [noisecontrib::figures [noisecontrib::read_summary $tmp/n.txt]] out top
check "nan: one source left out" [dict get $out noise_nan_sources] 1
check "nan: dda keeps its finite device (3)" [dict get $out noise_dda_uvrms] 3 1e-6
check "nan: sum check against spectrum_total" [dict get $out noise_sum_check] 1.0 1e-6
summary $tmp/o.txt $devs nan [concat $parts $nandev [list spectrum_total 82e-6]]
check_error "nan: devices short of spectrum_total" { noisecontrib::figures [noisecontrib::read_summary $tmp/o.txt] }
summary $tmp/p.txt $devs nan [concat $parts $nandev]
check_error "nan: no spectrum_total" { noisecontrib::read_summary $tmp/p.txt }
summary $tmp/q.txt $devs nan [concat $parts $nandev [list spectrum_total nan]]
check_error "nan: spectrum_total nan" { noisecontrib::read_summary $tmp/q.txt }
set f [open $tmp/h.txt w]; puts $f "onoise_total = 1e-6"; close $f
check_error "no device" { noisecontrib::figures [noisecontrib::read_summary $tmp/h.txt] }
check "script exit code on a missing file" [catch {exec tclsh [file join $root benches noise_contrib.tcl] $tmp/none.txt}] 1

# Write an extracted OTA in Magic's form
# Devices are numbered, and the s2 resistor's unnamed net is listed before the device that
# names it. X10 runs on over a continuation line.
proc ota_netlist {path {extra {}}} {
    set f [open $path w]
    puts $f "* ota, extracted by Magic"
    puts $f ".subckt ota vdd vss inp inn outp outn cmc nb pb"
    puts $f "X0 net_7_07_92_25 net_6_24_65_25 vss sky130_fd_pr__res_high_po_0p35 l=25"
    puts $f "X1 o1n inn xs1_cs xs1_cs sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=2"
    puts $f "X2 vdd pb xs1_cs vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1"
    puts $f "X3 o2p o1p xs2_s5 vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=0.5"
    puts $f "X4 net_17_465_202_62 vss vss sky130_fd_pr__res_high_po_5p73 l=5"
    puts $f "X5 xs2_s5 net_17_465_202_62 vss sky130_fd_pr__res_high_po_5p73 l=5"
    puts $f "X6 outp o1n xs3_s15 vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=0.5"
    puts $f "X7 vdd o2p outp vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5"
    puts $f "X8 o1n net_7_9_65_25 vss sky130_fd_pr__res_high_po_0p35 l=25"
    puts $f "X9 xs1_rcn xs1_x sky130_fd_pr__cap_mim_m3_1 l=25 w=25"
    puts $f "X10 net_7_07_92_25 net_7_9_65_25 vss sky130_fd_pr__res_high_po_0p35 l=25"
    puts $f "X11 outn nb vss vss sky130_fd_pr__nfet_01v8"
    puts $f "+ ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1"
    foreach line $extra { puts $f $line }
    puts $f "Cw0 cmc nb 3.8923e-16"
    puts $f ".ends"
    close $f
}

# Known device totals of an extracted OTA (V rms)
# s1 is 30 (X1), 5 (X2) and 12 (X0, unnamed nets only, body 9.6 and head 7.2). s2 is 20 (X3)
# and 15 (X4, reached through X5's unnamed net). s3 is 8 (X6, whose gate is s1's output) and
# 6 (X7, whose gate is s2's output).
set flat {
    onoise_total.m.x1.x1.xota.x1.msky130_fd_pr__pfet_01v8_lvt 30e-6
    onoise_total.m.x1.x1.xota.x2.msky130_fd_pr__pfet_01v8 5e-6
    onoise_total_r.x1.x1.xota.x0.x0.rbody 9.6e-6
    onoise_total_r.x1.x1.xota.x0.x0.rhead 7.2e-6
    onoise_total.m.x1.x1.xota.x3.msky130_fd_pr__nfet_01v8_lvt 20e-6
    onoise_total_r.x1.x1.xota.x4.x0.rbody 15e-6
    onoise_total.m.x1.x1.xota.x6.msky130_fd_pr__nfet_01v8_lvt 8e-6
    onoise_total.m.x1.x1.xota.x7.msky130_fd_pr__pfet_01v8_lvt 6e-6
    onoise_total_rsp 16e-6
}
set flat_parts {
    onoise_total_r.x1.x1.xota.x0.x0.rbody_thermal 9.6e-6
    onoise_total.m.x1.x1.xota.x1.msky130_fd_pr__pfet_01v8_lvt.id 24e-6
}

# Place the devices of an extracted OTA
ota_netlist $tmp/ota.spice
set stages [noisecontrib::read_ota_netlist $tmp/ota.spice]
check "x0, unnamed nets only, is s1" [dict get $stages x0] 1
check "x1, drain on o1n, is s1" [dict get $stages x1] 1
check "x2, source on xs1_cs, is s1" [dict get $stages x2] 1
check "x3, gate on o1p, is s2" [dict get $stages x3] 2
check "x4, unnamed net listed first, is s2" [dict get $stages x4] 2
check "x6, gate on o1n, is s3" [dict get $stages x6] 3
check "x7, gate on o2p, is s3" [dict get $stages x7] 3
check "x9, the capacitor, is s1" [dict get $stages x9] 1
check "x11, over two lines, is s3" [dict get $stages x11] 3
check "parasitic capacitors are not devices" [dict exists $stages cw0] 0

# Group a known extracted summary
summary $tmp/f.txt $flat "" $flat_parts
lassign [noisecontrib::figures [noisecontrib::read_summary $tmp/f.txt] $stages] out top
check "extracted: sum check" [dict get $out noise_sum_check] 1.0 1e-9
check "extracted: ota_s1 (30, 5, 12)" [dict get $out noise_ota_s1_uvrms] [expr {sqrt(900 + 25 + 144)}] 1e-6
check "extracted: ota_s2 (20, 15)" [dict get $out noise_ota_s2_uvrms] 25 1e-6
check "extracted: ota_s3 (8, 6)" [dict get $out noise_ota_s3_uvrms] 10 1e-6
check "extracted: ota (all stages)" [dict get $out noise_ota_uvrms] [expr {sqrt(1069 + 625 + 100)}] 1e-6
check "extracted: other (none)" [dict get $out noise_other_uvrms] 0 1e-12
check "extracted: top 1" [lindex $top 0] x1.x1.xota.x1
check "extracted: top 1 group" [noisecontrib::group_of [lindex $top 0] $stages] ota_s1

# Swap the s1 and s3 devices' values
foreach {a b} {20e-6 10e-6  10e-6 20e-6} {
    summary $tmp/s.txt [list onoise_total.m.x1.x1.xota.x1.msky130_fd_pr__pfet_01v8_lvt $a \
                             onoise_total.m.x1.x1.xota.x6.msky130_fd_pr__nfet_01v8_lvt $b]
    lassign [noisecontrib::figures [noisecontrib::read_summary $tmp/s.txt] $stages] out top
    check "extracted order ($a, $b): s1" [dict get $out noise_ota_s1_uvrms] [expr {$a * 1e6}] 1e-6
    check "extracted order ($a, $b): s3" [dict get $out noise_ota_s3_uvrms] [expr {$b * 1e6}] 1e-6
    check "extracted order ($a, $b): first" [lindex $top 0] [expr {$a > $b ? "x1.x1.xota.x1" : "x1.x1.xota.x6"}]
}

# Read the stage instances of a schematic run as no devices
set f [open $tmp/sch.spice w]
puts $f ".subckt ota vdd vss inp inn outp outn cmc nb pb"
puts $f "xs1 vdd vss inp inn o1p o1n pb ota_s1"
puts $f "xs2 vdd vss o1p o1n o2p o2n ota_s2"
puts $f "xs3 vdd vss o2p o2n o1p o1n outp outn cmc nb ota_s3"
puts $f ".ends ota"
close $f
check "schematic ota cell: no devices" [dict size [noisecontrib::read_ota_netlist $tmp/sch.spice]] 0
check "schematic summary with that cell" [dict get [lindex [noisecontrib::figures \
    [noisecontrib::read_summary $tmp/a.txt] [noisecontrib::read_ota_netlist $tmp/sch.spice]] 0] noise_ota_s1_uvrms] \
    [expr {sqrt(900 + 144)}] 1e-6

# Refuse an extracted summary that cannot be placed
check_error "extracted summary without a netlist" { noisecontrib::figures [noisecontrib::read_summary $tmp/f.txt] }
summary $tmp/u.txt [list onoise_total.m.x1.x1.xota.x99.msky130_fd_pr__nfet_01v8 1e-6]
check_error "device missing from the netlist" { noisecontrib::figures [noisecontrib::read_summary $tmp/u.txt] $stages }
check_error "missing netlist" { noisecontrib::read_ota_netlist $tmp/none.spice }
ota_netlist $tmp/joined.spice {"X12 o1p inp outp vss sky130_fd_pr__nfet_01v8 w=1 l=1"}
check_error "device joining two stages" { noisecontrib::read_ota_netlist $tmp/joined.spice }
ota_netlist $tmp/floating.spice {"X12 net_1 net_2 vss sky130_fd_pr__res_high_po_0p35 l=25" \
    "X13 vdd vss sky130_fd_pr__cap_mim_m3_1 l=25 w=25"}
set loose [noisecontrib::read_ota_netlist $tmp/floating.spice]
check "device on unnamed nets alone is left out" [dict exists $loose x12] 0
check "capacitor from vdd to vss is left out" [dict exists $loose x13] 0
check "the others are still placed" [dict get $loose x4] 2
summary $tmp/loose.txt [list onoise_total_r.x1.x1.xota.x12.x0.rbody 1e-6]
check_error "noise from a device left out" { noisecontrib::figures [noisecontrib::read_summary $tmp/loose.txt] $loose }
ota_netlist $tmp/short.spice {"X12 outp nb vss sky130_fd_pr__nfet_01v8 w=1 l=1"}
check_error "transistor with three nets" { noisecontrib::read_ota_netlist $tmp/short.spice }
set script [file join $root benches noise_contrib.tcl]
check "script on the extracted summary and netlist" [catch {exec tclsh $script $tmp/f.txt $tmp/ota.spice}] 0
check "script exit code without the netlist" [catch {exec tclsh $script $tmp/f.txt}] 1
check "script exit code on a missing netlist" [catch {exec tclsh $script $tmp/f.txt $tmp/none.spice}] 1

file delete -force $tmp

# The wide mode's cells and its switched shunt branches
check "group of an rgc device" [noisecontrib::group_of x1.x1.xrgc.xmap] rgc
check "group of a mode_sw switch" [noisecontrib::group_of x1.x1.xmode.xmiwp] mode_sw
check "group of the wide shunt resistor" [noisecontrib::group_of x1.x1.xrinwp] rin
check "group of the narrow extra shunt resistor" [noisecontrib::group_of x1.x1.xrinxn] rin
check "an rgc name inside another word is not rgc" [noisecontrib::group_of x1.x1.xrgcx.m1] other
