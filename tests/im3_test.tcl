# Tests of the IM3 measurement

source [file join $root benches im3.tcl]

# Write a synthetic run folder
# a1 and a2 are the tone peaks at 10 and 19 MHz, aim the 1 MHz product's peak in the 1x run and
# zs the |Zt| at 1, 10 and 19 MHz. The 3x run has 3x the tones and 27x the product.
proc synth {dir a1 a2 aim zs {dt 0.2e-9} {tend 4e-6} {garble ""} {f1 10e6} {f2 19e6}} {
    file mkdir $dir
    lassign $zs z1 z10 z19
    set f [open [file join $dir zt.txt] w]
    puts $f "frequency ztmag"
    set m1 [expr {int(round($f1 / 1e6))}]
    set m2 [expr {int(round($f2 / 1e6))}]
    for {set m 1} {$m <= $m2} {incr m} {
        set z [expr {$m == 1 ? $z1 : ($m == $m1 ? $z10 : ($m == $m2 ? $z19 : 1000.0))}]
        puts $f [format "%.12e %.12e" [expr {$m * 1e6}] $z]
    }
    close $f
    set pi [expr {acos(-1)}]
    foreach {run k} {1x 1.0 3x 3.0} {
        set f [open [file join $dir tone_$run.txt] w]
        puts $f "time vod"
        set n [expr {int(round($tend / $dt))}]
        for {set i 0} {$i <= $n} {incr i} {
            set t [expr {$i * $dt}]
            # Add an offset and a start-up transient that dies before the window
            set x [expr {$k*$a1*sin(2*$pi*$f1*$t + 0.3) + $k*$a2*cos(2*$pi*$f2*$t - 1.1)
                         + $k*$k*$k*$aim*sin(2*$pi*1e6*$t + 2.0) + 0.003
                         + 0.05*exp(-$t/0.05e-6)}]
            if {$garble ne "" && $i == 100} {
                puts $f $garble
            } else {
                puts $f [format "%.12e %.12e" $t $x]
            }
        }
        close $f
    }
}

set tmp [file join [pwd] build tests im3]
file delete -force $tmp
set zs {4000.0 970.0 520.0}

case "im3: known two-tone, 10 MHz tone larger" {
    synth $tmp/a 0.040 0.020 20e-6 $::zs
    set r [im3::analyse $tmp/a]
    # IM3_10 = 20 log10((20u/4000)/(40m/970)) = -78.330; IM3_19 = 20 log10((20u/4000)/(20m/520)) = -77.721
    expect_near [dict get $r im3_10_dbc] -78.330 0.2 "IM3 relative to 10 MHz"
    expect_near [dict get $r im3_19_dbc] -77.721 0.2 "IM3 relative to 19 MHz"
    expect_near [dict get $r im3_dbc] -77.721 0.2 "worse of the two"
    expect_near [dict get $r im3_slope] 2.0 0.02 "slope of a pure third-order product"
}

case "im3: known two-tone, tones swapped (19 MHz tone larger)" {
    synth $tmp/b 0.020 0.040 20e-6 $::zs
    set r [im3::analyse $tmp/b]
    # IM3_10 = 20 log10((20u/4000)/(20m/970)) = -72.309; IM3_19 = 20 log10((20u/4000)/(40m/520)) = -83.742
    expect_near [dict get $r im3_10_dbc] -72.309 0.2 "IM3 relative to 10 MHz"
    expect_near [dict get $r im3_19_dbc] -83.742 0.2 "IM3 relative to 19 MHz"
    expect_near [dict get $r im3_dbc] -72.309 0.2 "worse of the two"
}

case "im3: a deep product (-158 dBc) is still read" {
    synth $tmp/c 0.040 0.040 2e-9 $::zs
    set r [im3::analyse $tmp/c]
    # IM3_10 = 20 log10((2n/4000)/(40m/970)) = -158.33: the bin floor of the method itself
    expect_near [dict get $r im3_10_dbc] -158.330 0.5 "deep IM3 relative to 10 MHz"
}

case "im3: a missing file fails" {
    file mkdir $tmp/d
    expect_error {im3::analyse $tmp/d} {cannot read} "missing zt.txt"
}

case "im3: a garbled line fails" {
    synth $tmp/e 0.040 0.020 20e-6 $::zs 0.2e-9 4e-6 "2.0e-08 nan?x"
    expect_error {im3::analyse $tmp/e} {not numeric} "garbled sample"
}

case "im3: a record too short for the window fails" {
    synth $tmp/f 0.040 0.020 20e-6 $::zs 0.2e-9 2e-6
    expect_error {im3::analyse $tmp/f} {not inside the run} "short record"
}

case "im3: a non-uniform grid fails" {
    synth $tmp/g 0.040 0.020 20e-6 $::zs
    set p $tmp/g/tone_1x.txt
    set f [open $p]; set lines [split [string trim [read $f]] "\n"]; close $f
    set lines [lreplace $lines 50 50]
    set f [open $p w]; puts $f [join $lines "\n"]; close $f
    expect_error {im3::analyse $tmp/g} {not uniform} "a dropped sample"
}

case "im3: the script exits non-zero and prints no figure on bad input" {
    file mkdir $tmp/h
    set rc [catch {exec tclsh [file join $root benches im3.tcl] $tmp/h 2>@1} out]
    expect_true {$rc != 0} "exit status"
    expect_true {![string match "*im3_dbc =*" $out]} "no figure printed"
}

case "im3: the script prints its figures on good input" {
    set out [exec tclsh [file join $root benches im3.tcl] $tmp/a]
    expect_true {[regexp {im3_dbc = (-?[0-9.]+)} $out -> v]} "im3_dbc printed"
    expect_near $v -77.721 0.2 "printed im3_dbc"
}

case "im3: other tones and window (-tones 30e6 59e6 -start 1e-6), larger tone first at 59 MHz" {
    synth $tmp/w 0.002 0.004 20e-6 {4000.0 2000.0 500.0} 0.1e-9 3e-6 "" 30e6 59e6
    set out [exec tclsh [file join $root benches im3.tcl] -tones 30e6 59e6 -start 1e-6 $tmp/w]
    # IM3_30 = 20 log10((20u/4000)/(2m/2000)) = 20 log10(5e-9/1e-6) = -46.021
    # IM3_59 = 20 log10((20u/4000)/(4m/500)) = 20 log10(5e-9/8e-6) = -64.082
    expect_true {[regexp {im3_30_dbc = (-?[0-9.]+)} $out -> a]} "im3_30_dbc printed"
    expect_true {[regexp {im3_59_dbc = (-?[0-9.]+)} $out -> b]} "im3_59_dbc printed"
    expect_true {[regexp {im3_dbc = (-?[0-9.]+)} $out -> w]} "im3_dbc printed"
    expect_near $a -46.021 0.2 "IM3 relative to 30 MHz"
    expect_near $b -64.082 0.2 "IM3 relative to 59 MHz"
    expect_near $w -46.021 0.2 "worse of the two"
}

case "im3: a window past the end of the record fails (-start 2.5e-6 on a 3 us run)" {
    set rc [catch {exec tclsh [file join $root benches im3.tcl] -tones 30e6 59e6 -start 2.5e-6 $tmp/w 2>@1} out]
    expect_true {$rc != 0} "exit status"
    expect_true {[string match "*not inside the run*" $out]} "reason given"
}

case "im3: a garbled or missing tone option fails" {
    set rc [catch {exec tclsh [file join $root benches im3.tcl] -tones 30e6 x $tmp/w 2>@1} out]
    expect_true {$rc != 0} "a tone that is not a number"
    set rc [catch {exec tclsh [file join $root benches im3.tcl] -start $tmp/w 2>@1} out]
    expect_true {$rc != 0} "-start with no time"
    set rc [catch {exec tclsh [file join $root benches im3.tcl] -window 1 $tmp/w 2>@1} out]
    expect_true {$rc != 0} "an unknown option"
}

# Write the runs.txt of a deck
proc write_runs {dir text} {
    set f [open [file join $dir runs.txt] w]; puts $f $text; close $f
}

case "im3: a 1x run alone (runs.txt 1x) prints the IM3 and no slope" {
    synth $tmp/r1 0.040 0.020 20e-6 $::zs
    file delete $tmp/r1/tone_3x.txt
    write_runs $tmp/r1 "1x"
    set out [exec tclsh [file join $root benches im3.tcl] $tmp/r1]
    expect_true {[regexp {im3_dbc = (-?[0-9.]+)} $out -> v]} "im3_dbc printed"
    expect_near $v -77.721 0.2 "printed im3_dbc"
    expect_true {![string match "*im3_slope*" $out] && ![string match "*im3_3x_dbc*" $out]} "no 3x figure printed"
}

case "im3: runs.txt 1x 3x reads both runs" {
    synth $tmp/r2 0.040 0.020 20e-6 $::zs
    write_runs $tmp/r2 "1x 3x"
    set r [im3::analyse $tmp/r2]
    expect_near [dict get $r im3_slope] 2.0 0.02 "slope"
}

case "im3: a 3x run listed in runs.txt and missing fails" {
    synth $tmp/r3 0.040 0.020 20e-6 $::zs
    file delete $tmp/r3/tone_3x.txt
    write_runs $tmp/r3 "1x 3x"
    expect_error {im3::analyse $tmp/r3} {cannot read} "missing tone_3x.txt"
}

case "im3: no runs.txt and no 3x run fails" {
    synth $tmp/r4 0.040 0.020 20e-6 $::zs
    file delete $tmp/r4/tone_3x.txt
    expect_error {im3::analyse $tmp/r4} {cannot read} "missing tone_3x.txt"
}

case "im3: a garbled or empty runs.txt fails" {
    synth $tmp/r5 0.040 0.020 20e-6 $::zs
    write_runs $tmp/r5 "1x 9x"
    expect_error {im3::analyse $tmp/r5} {not 1x or 1x 3x} "runs.txt 1x 9x"
    write_runs $tmp/r5 ""
    expect_error {im3::analyse $tmp/r5} {not 1x or 1x 3x} "empty runs.txt"
    write_runs $tmp/r5 "3x"
    expect_error {im3::analyse $tmp/r5} {not 1x or 1x 3x} "runs.txt 3x without 1x"
}
