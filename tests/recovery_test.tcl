# Tests of benches/recovery.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches recovery.tcl]

# Build a trace at 1 ns: a tone during the burst, then a level plus an after-burst shape
proc trace {level after {tone 0.5}} {
    set rows {}
    for {set k 0} {$k <= 8000} {incr k} {
        set t [expr {$k * 1e-9}]
        if {$t < 1e-6} {
            set v $level
        } elseif {$t <= 3e-6} {
            set v [expr {$level + $tone * sin(2 * acos(-1) * 10e6 * ($t - 1e-6))}]
        } else {
            set v [expr {$level + [apply $after [expr {$t - 3e-6}]]}]
        }
        lappend rows [list $t $v 0.5 2e-3]
    }
    return $rows
}

# Solve f(t) = level on [a, b] by bisection, f falling through it
proc bisect {f level a b} {
    for {set i 0} {$i < 100} {incr i} {
        set m [expr {($a + $b) / 2}]
        if {abs([apply $f $m]) > $level} { set a $m } else { set b $m }
    }
    return $a
}

# Decay from 0.3 V, 100 ns: back within 1 mV after 100 ln(300) ns
set decay {{t} {expr {0.3 * exp(-$t / 100e-9)}}}
set d [recovery::figures [trace 0.8e-3 $decay]]
check "decay recovery_ns" [dict get $d recovery_ns] [expr {100 * log(300)}] 1.0
check "decay swings" [dict get $d swings] 0
check "decay vod_shift_mv" [dict get $d vod_shift_mv] 0 1e-9
check "decay settled_mv" [dict get $d settled_mv] 0.8 1e-9
check "decay burst_peak_mv" [dict get $d burst_peak_mv] 500 0.1

# Swap the sign of the decay
set decay {{t} {expr {-0.3 * exp(-$t / 100e-9)}}}
set d [recovery::figures [trace 0.8e-3 $decay]]
check "negative decay recovery_ns" [dict get $d recovery_ns] [expr {100 * log(300)}] 1.0
check "negative decay swings" [dict get $d swings] 0

# Ring at 5 MHz, 100 ns: peaks of alternate sign at 0, 100, 200, 300 and 400 ns above 1 mV
set ring {{t} {expr {0.1 * exp(-$t / 100e-9) * cos(2 * acos(-1) * 5e6 * $t)}}}
set d [recovery::figures [trace 0 $ring]]
check "ring swings" [dict get $d swings] 4
check "ring recovery_ns" [dict get $d recovery_ns] [expr {1e9 * [bisect $ring 1e-3 400e-9 450e-9]}] 1.0

# Pick the last of two unequal blips, in both orders
foreach {first second} {0.05 -0.02  -0.02 0.05} {
    set shape [list {t} "expr {(\$t > 200e-9 && \$t < 300e-9 ? $first : 0) + (\$t > 900e-9 && \$t < 1000e-9 ? $second : 0)}"]
    set d [recovery::figures [trace 0 $shape]]
    check "blips $first, $second recovery_ns" [dict get $d recovery_ns] 1000 1.0
    check "blips $first, $second swings" [dict get $d swings] 1
}

# Pick the larger swing during the burst, in both orders
foreach {up down} {0.7 -0.4  0.4 -0.7} {
    set rows {}
    for {set k 0} {$k <= 8000} {incr k} {
        set t [expr {$k * 1e-9}]
        set v [expr {$t > 1.5e-6 && $t < 1.6e-6 ? $up : ($t > 2.5e-6 && $t < 2.6e-6 ? $down : 0)}]
        lappend rows [list $t $v 0.5 2e-3]
    }
    set d [recovery::figures $rows]
    check "burst peak $up, $down" [dict get $d burst_peak_mv] 700 1e-9
}

# Report a new level after the burst as a shift
set latch {{t} {expr {0.05 + 0.2 * exp(-$t / 100e-9)}}}
set d [recovery::figures [trace 0 $latch]]
check "latch vod_shift_mv" [dict get $d vod_shift_mv] 50 1e-6

# Refuse a trace that has not settled
set slow {{t} {expr {0.3 * exp(-$t / 1e-6)}}}
case "unsettled trace" { expect_error { recovery::figures [trace 0 $slow] } {not back within 1 mV} "unsettled trace" }
set beat {{t} {expr {0.01 * sin(2 * acos(-1) * 1e6 * $t)}}}
case "oscillating trace" { expect_error { recovery::figures [trace 0 $beat] } {not back within 1 mV} "oscillating trace" }

# Refuse missing, short, garbled and unordered input
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] recovery_test.[pid]]
file mkdir $tmp
case "missing file" { expect_error { recovery::read_wave $tmp/none.txt } {no file} "missing file" }
set f [open $tmp/garbled.txt w]; puts $f "0 1e-3 0.5 2e-3\n1e-9 1e-3 0.5\n"; close $f
case "short line" { expect_error { recovery::read_wave $tmp/garbled.txt } {bad line} "short line" }
set f [open $tmp/nan.txt w]; puts $f "0 1e-3 0.5 2e-3\n1e-9 nan 0.5 2e-3\n"; close $f
case "nan sample" { expect_error { recovery::read_wave $tmp/nan.txt } {not a finite number} "nan sample" }
set f [open $tmp/order.txt w]; puts $f "0 1e-3 0.5 2e-3\n2e-9 1e-3 0.5 2e-3\n1e-9 1e-3 0.5 2e-3\n"; close $f
case "time out of order" { expect_error { recovery::read_wave $tmp/order.txt } {does not rise} "time out of order" }
set f [open $tmp/short.txt w]; puts $f "0 1e-3 0.5 2e-3\n1e-9 1e-3 0.5 2e-3\n"; close $f
case "trace too short" { expect_error { recovery::figures [recovery::read_wave $tmp/short.txt] } {ends before} "trace too short" }
file delete -force $tmp
