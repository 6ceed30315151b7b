# Calibration plot

source [file join [file dirname [file normalize [info script]]] curve_plot.tcl]
lassign $argv inpath outpath caption
if {$inpath eq "" || $outpath eq ""} { puts stderr "usage: cal_plot.tcl cal_wave.txt OUT.png caption"; exit 1 }

# Read time, V(outp)-V(outn), code and cmp_en
set t {}; set v {}; set c {}; set e {}
set f [open $inpath]
while {[gets $f line] >= 0} {
    if {[llength $line] < 4} continue
    lassign $line tt vod code en
    if {![string is double -strict $tt]} continue
    lappend t $tt; lappend v [expr {$vod * 1e3}]; lappend c $code; lappend e $en
}
close $f
if {[llength $t] < 100} { puts stderr "cal_plot: too few rows in $inpath"; exit 1 }
puts "cal_plot: [llength $t] samples from $inpath"
set tend [lindex $t end]
set vmax 5.0
foreach x $v { if {abs($x) > $vmax} { set vmax [expr {abs($x)}] } }
set vmax [expr {10.0 * ceil($vmax / 10.0)}]

# Scale the panels
set W 640; set H 420; set x0 70; set x1 610
proc px {tt} { global x0 x1 tend; expr {$x0 + ($x1 - $x0) * $tt / $tend} }
proc py1 {mv} { global vmax; expr {40 + ($vmax - $mv) / (2.0 * $vmax) * 200} }
proc py2 {k} { expr {290 + (63.0 - $k) / 63.0 * 100} }

# Draw a curve as a polyline, one point every 20 ns
proc curve {xs ys colour} {
    set points ""
    for {set i 0} {$i < [llength $xs]} {incr i 10} {
        append points [format " %.1f,%.1f" [lindex $xs $i] [lindex $ys $i]]
    }
    return "stroke \"$colour\"\nstroke-width 1.5\nfill none\npolyline$points\n"
}

# Draw axes
set m "viewbox 0 0 $W $H\nfill \"#ffffff\"\nrectangle 0,0 $W,$H\nfont \"[curveplot::font]\"\nfill none\n"
append m [curveplot::text $x0 16 "cal: $caption" 12]
foreach mv [list [expr {-$vmax}] [expr {-$vmax/2}] 0 [expr {$vmax/2}] $vmax] {
    set y [format %.1f [py1 $mv]]
    append m "stroke \"#e4e4e4\"\nstroke-width 1\nline $x0,$y $x1,$y\n" [curveplot::text [expr {$x0 - 6}] [expr {$y + 4}] [format %g $mv] 10 end]
}
foreach k {0 32 63} {
    set y [format %.1f [py2 $k]]
    append m "stroke \"#e4e4e4\"\nstroke-width 1\nline $x0,$y $x1,$y\n" [curveplot::text [expr {$x0 - 6}] [expr {$y + 4}] $k 10 end]
}
for {set us 0} {$us <= $tend * 1e6 + 1e-9} {incr us 2} {
    set x [format %.1f [px [expr {$us * 1e-6}]]]
    append m "stroke \"#000000\"\nline $x,390 $x,394\n" [curveplot::text $x 406 $us 10 middle]
}
append m "stroke \"#000000\"\nstroke-width 1\nrectangle $x0,40 $x1,240\nrectangle $x0,290 $x1,390\n"
append m [curveplot::text [expr {($x0 + $x1) / 2}] 419 "time (us)" 11 middle]
append m [curveplot::text 8 34 "V(outp)-V(outn) (mV)" 11] [curveplot::text 8 284 "code" 11]

# Draw the curves
set xs [lmap tt $t {px $tt}]
append m [curve $xs [lmap x $v {py1 $x}] #1f4e9a]
append m [curve $xs [lmap k $c {py2 $k}] #b03020]
append m [curve $xs [lmap x $e {expr {388 - ($x > 0.9 ? 10 : 0)}}] #2a8a3a]
append m "fill \"#2a8a3a\"\nstroke none\nfont-size 10\ntext-anchor end\ntext [expr {$x1 - 4}] 372 'cmp_en (low trace)'\nfill none\n"

# Render the PNG
set mvg [file rootname $outpath].mvg
set f [open $mvg w]; puts -nonewline $f $m; close $f
exec convert -size ${W}x${H} mvg:$mvg -strip -colors 64 PNG8:$outpath
file delete $mvg
puts "cal_plot: wrote $outpath"
