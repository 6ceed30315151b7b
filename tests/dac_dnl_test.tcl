# Tests of the DAC's static figures

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches dac_dnl.tcl]

# Write a codes file with currents of +12.6 and -12.3 uA
proc write_codes {path vods {first 0}} {
    set f [open $path w]
    puts $f "# code vod_V ivgp_A ivgn_A"
    set k $first
    foreach v $vods { puts $f "$k $v 1.26e-05 -1.23e-05"; incr k }
    close $f
}
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] dac_dnl_test.[pid]]
file mkdir $tmp

# Read an ideal DAC
set v {}; for {set k 0} {$k < 64} {incr k} { lappend v [expr {(2*$k - 63) * 0.8e-3}] }
write_codes $tmp/ideal.txt $v
set d [dacdnl::figures [dacdnl::read_codes $tmp/ideal.txt]]
check "ideal lsb_mv" [dict get $d lsb_mv] 1.6 1e-9
check "ideal span_mv" [dict get $d span_mv] 100.8 1e-9
check "ideal mid_mv" [dict get $d mid_mv] 0.8 1e-9
check "ideal dnl" [dict get $d dnl_max_lsb] 0 1e-9
check "ideal inl" [dict get $d inl_max_lsb] 0 1e-9
check "ideal nonmonotonic" [dict get $d nonmonotonic] 0
check "icm_ua (12.6 - 12.3)" [dict get $d icm_ua] 0.3 1e-9

# Read a mid-scale step 0.8 mV too large
set v {}; for {set k 0} {$k < 64} {incr k} {
    lappend v [expr {($k - 31.5) * 1.6e-3 + ($k >= 32 ? 0.8e-3 : 0.0)}] }
write_codes $tmp/mid.txt $v
set d [dacdnl::figures [dacdnl::read_codes $tmp/mid.txt]]
set lsb [expr {101.6 / 63.0}]
check "mid-step lsb_mv" [dict get $d lsb_mv] $lsb 1e-9
check "mid-step dnl_max_lsb" [dict get $d dnl_max_lsb] [expr {2.4 / $lsb - 1}] 1e-9
check "mid-step dnl_worst_code" [dict get $d dnl_worst_code] 32
# INL: codes 31 and 32 sit 31 (lsb - 1.6 mV) either side of the end-point line
check "mid-step inl_max_lsb" [dict get $d inl_max_lsb] [expr {31 * ($lsb - 1.6) / $lsb}] 1e-9

# Pick the worse of two errors in both orders
foreach {ka ea kb eb} {10 0.5 50 -0.25  10 -0.25 50 0.5} {
    set v {}; set acc 0.0
    for {set k 0} {$k < 64} {incr k} {
        if {$k == $ka} { set acc [expr {$acc + $ea * 1.6e-3}] }
        if {$k == $kb} { set acc [expr {$acc + $eb * 1.6e-3}] }
        lappend v [expr {($k - 31.5) * 1.6e-3 + $acc}]
    }
    write_codes $tmp/two.txt $v
    set d [dacdnl::figures [dacdnl::read_codes $tmp/two.txt]]
    set lsb [expr {(63 + $ea + $eb) * 1.6 / 63.0}]
    set worst [expr {$ea > $eb ? $ka : $kb}]
    set big [expr {max($ea, $eb)}]
    check "two errors ($ka:$ea, $kb:$eb) worst code" [dict get $d dnl_worst_code] $worst
    check "two errors ($ka:$ea, $kb:$eb) dnl" [dict get $d dnl_max_lsb] [expr {(1 + $big) * 1.6 / $lsb - 1}] 1e-9
}

# Read a swapped sign as a negative LSB
set v {}; for {set k 0} {$k < 64} {incr k} { lappend v [expr {-(2*$k - 63) * 0.8e-3}] }
write_codes $tmp/neg.txt $v
set d [dacdnl::figures [dacdnl::read_codes $tmp/neg.txt]]
check "swapped sign lsb_mv" [dict get $d lsb_mv] -1.6 1e-9
check "swapped sign nonmonotonic" [dict get $d nonmonotonic] 0

# Count a step backwards
set v {}; for {set k 0} {$k < 64} {incr k} { lappend v [expr {(2*$k - 63) * 0.8e-3}] }
lset v 40 [lindex $v 38]
write_codes $tmp/back.txt $v
set d [dacdnl::figures [dacdnl::read_codes $tmp/back.txt]]
check "backward step nonmonotonic" [dict get $d nonmonotonic] 1

# Refuse bad input
check_error "missing file" { dacdnl::read_codes $tmp/none.txt }
write_codes $tmp/short.txt [lrange $v 0 62]
check_error "63 codes" { dacdnl::read_codes $tmp/short.txt }
write_codes $tmp/late.txt $v 1
check_error "codes out of order" { dacdnl::read_codes $tmp/late.txt }
foreach bad {nan Inf -inf abc 1e-6x} {
    set f [open $tmp/garbled.txt w]; puts $f "0 -0.05 $bad 1e-6"; close $f
    check_error "not a number: $bad" { dacdnl::read_codes $tmp/garbled.txt }
}
set f [open $tmp/empty.txt w]; close $f
check_error "empty file" { dacdnl::read_codes $tmp/empty.txt }
set v0 {}; for {set k 0} {$k < 64} {incr k} { lappend v0 0.01 }
write_codes $tmp/flat.txt $v0
check_error "zero full scale" { dacdnl::figures [dacdnl::read_codes $tmp/flat.txt] }
# the script itself exits non-zero on a missing file
check "script exit code on a missing file" [catch {exec tclsh [file join $root benches dac_dnl.tcl] $tmp/none.txt}] 1

file delete -force $tmp
