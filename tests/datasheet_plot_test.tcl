# Tests of the datasheet's plots

source [file join $root figures curve_plot.tcl]
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] datasheet_plot_test.[pid]]
file mkdir $tmp

# Map known values onto the axes
check "log axis: a decade of six lands at one sixth" [curveplot::scale 1e4 1e3 1e9 0 600 1] 100 1e-9
check "log axis: the middle" [curveplot::scale 1e6 1e3 1e9 0 600 1] 300 1e-9
check "linear axis, falling: the top value" [curveplot::scale 10 0 10 340 40 0] 40 1e-9
check "a value above the axis is clamped" [curveplot::scale 1e12 1e3 1e9 0 600 1] 600 1e-9
check "a value below the axis is clamped" [curveplot::scale -5 0 10 340 40 0] 340 1e-9

# Read a curve written by wrdata
set f [open $tmp/good.txt w]
puts $f " frequency  zt_ohm\n 1.0e+03 3.98e+03\n 1.0e+04 3.97e+03\n 1.0e+05 2.5e+03"
close $f
lassign [wrdata::columns $tmp/good.txt] xs ys
check "rows read" [llength $xs] 3
check "last frequency" [lindex $xs end] 1e5 1e-6
check "last value" [lindex $ys end] 2500 1e-9

# Refuse bad input
check_error "missing file" { wrdata::columns $tmp/none.txt }
foreach {name text} {
    nan " frequency zt\n 1e3 nan\n 1e4 1"
    columns " frequency zt\n 1e3 1 2\n 1e4 1"
    word " frequency zt\n 1e3 abc\n 1e4 1"
    short " frequency zt\n 1e3 1"
} {
    set f [open $tmp/$name.txt w]; puts $f $text; close $f
    check_error "bad curve: $name" [list wrdata::columns $tmp/$name.txt]
}

# Draw a small plot
curveplot::draw $tmp/plot.png "test" {fmin 1e3 fmax 1e6 ymin 1 ymax 10 ylog 1 yticks {1 10} ylabel "y"} \
    [list [list "a" $xs [lmap y $ys {expr {$y / 1e3}}]]]
check "a PNG is written" [expr {[file size $tmp/plot.png] > 1000}] 1

# Read a curve between its points, as the marks do
# A falling curve, 1000 at 1 MHz and 10 at 10 MHz, reads 100 at the geometric middle.
set xs {1e6 1e7 1e8}
set ys {1000 10 0.01}
check "value between points, log axis" [curveplot::value_at $xs $ys [expr {sqrt(10) * 1e6}] 1] 100 1e-6
check "value between points, linear axis" [curveplot::value_at $xs $ys [expr {sqrt(10) * 1e6}] 0] 505 1e-6
check "value on the last point" [curveplot::value_at $xs $ys 1e8 1] 0.01 1e-12
check_error "frequency past the curve" { curveplot::value_at $xs $ys 2e8 1 }
check_error "zero on a log axis" { curveplot::value_at {1e6 1e7} {1 0} 3e6 1 }
check_error "one point" { curveplot::value_at {1e6} {1} 1e6 1 }

# Draw marks and refuse one on a missing curve
curveplot::draw $tmp/marks.png "test" {fmin 1e5 fmax 1e9 ymin 0.001 ymax 10 ylog 1 yticks {0.01 1} ylabel "y" legend 220} \
    [list [list "a" $xs $ys]] {7e6 15e6 "7 to 15 MHz"} {{0 3e7}}
check "a PNG with marks is written" [expr {[file size $tmp/marks.png] > 1000}] 1
check_error "mark on a missing curve" { curveplot::draw $tmp/bad.png "test" {fmin 1e5 fmax 1e9 ymin 0.001 ymax 10 ylog 1 yticks {1} ylabel "y"} [list [list "a" $xs $ys]] {} {{1 3e7}} }
file delete -force $tmp

# Read the step and the windows of zt_kohm from the cal deck
source [file join $root figures cal_plot.tcl]
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] cal_plot_test.[pid]]
file mkdir $tmp
check "number with a micro suffix" [calplot::number 19.01u] 19.01e-6 1e-15
check "number with meg" [calplot::number 2meg] 2e6 1e-6
check "plain number" [calplot::number -0.5] -0.5 1e-12
check_error "a word is no number" { calplot::number abc }
set timing [calplot::timing [file join $root benches cal.sp]]
check "step time of the cal deck" [dict get $timing step_s] 16e-6 1e-12
check "step current of the cal deck" [dict get $timing step_a] 10e-6 1e-12
check "window before the step, start" [lindex [dict get $timing pre] 0] 15e-6 1e-12
check "window before the step, end" [lindex [dict get $timing pre] 1] 15.9e-6 1e-12
check "window after the step, start" [lindex [dict get $timing post] 0] 17.5e-6 1e-12
check "window after the step, end" [lindex [dict get $timing post] 1] 18.5e-6 1e-12
check_error "missing deck" [list calplot::timing $tmp/none.sp]
foreach {name text} {
    no_step "meas tran vpre avg vod from=18u to=18.9u\nmeas tran vpost avg vod from=21.5u to=22.5u"
    no_window "iinp inp 0 pwl(0 0 19u 0 19.01u 10u)\nmeas tran vpre avg vod from=18u to=18.9u"
    garbled "iinp inp 0 pwl(0 0 19x 0 19.01u 10u)\nmeas tran vpre avg vod from=18u to=18.9u\nmeas tran vpost avg vod from=21.5u to=22.5u"
} {
    set f [open $tmp/$name.sp w]; puts $f $text; close $f
    check_error "bad cal deck: $name" [list calplot::timing $tmp/$name.sp]
}
set f [open $tmp/short.txt w]; puts $f " 0 0 32 0\n 1e-9 0 32 0"; close $f
check_error "a cut-short cal wave" [list calplot::draw $tmp/short.txt $tmp/short.png "test" $timing]
file delete -force $tmp
