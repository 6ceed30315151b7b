# cal_plot.tcl: the cal bench's run as an SVG: V(outp)-V(outn) and the code on the d pins
# against time, from the cal_wave.txt that benches/cal.sp writes in its run folder.
# Usage: tclsh benches/cal_plot.tcl cal_wave.txt OUT.svg "caption"   (then: convert OUT.svg OUT.png)
lassign $argv inpath outpath caption
if {$inpath eq "" || $outpath eq ""} { puts "usage: cal_plot.tcl cal_wave.txt OUT.svg caption"; exit 1 }
set t {}; set v {}; set c {}; set e {}
set f [open $inpath]
while {[gets $f line] >= 0} {
    if {[llength $line] < 4} continue
    lassign $line tt vod code en
    lappend t $tt; lappend v [expr {$vod * 1e3}]; lappend c $code; lappend e $en
}
close $f
if {[llength $t] < 100} { puts "cal_plot: too few rows in $inpath"; exit 1 }
set tend [lindex $t end]
set vmax 5.0
foreach x $v { if {abs($x) > $vmax} { set vmax [expr {abs($x)}] } }
set vmax [expr {10.0 * ceil($vmax / 10.0)}]

set W 640; set H 420; set x0 70; set x1 610
proc px {tt} { global x0 x1 tend; expr {$x0 + ($x1 - $x0) * $tt / $tend} }
proc py1 {mv} { global vmax; expr {40 + ($vmax - $mv) / (2.0 * $vmax) * 200} }
proc py2 {k} { expr {290 + (63.0 - $k) / 63.0 * 100} }
# decimate to one point per 40 ns (ImageMagick draws line segments, not long paths)
proc segments {xs ys colour} {
    set out ""; set n [llength $xs]
    for {set i 20} {$i < $n} {incr i 20} {
        set a [expr {$i - 20}]
        append out [format "<line x1='%.1f' y1='%.1f' x2='%.1f' y2='%.1f' stroke='%s' stroke-width='1.5'/>\n" \
            [lindex $xs $a] [lindex $ys $a] [lindex $xs $i] [lindex $ys $i] $colour]
    }
    return $out
}
set s "<svg xmlns='http://www.w3.org/2000/svg' width='$W' height='$H' font-family='DejaVu Sans' font-size='11'>\n"
append s "<rect width='$W' height='$H' fill='white'/>\n"
append s "<text x='$x0' y='20' font-size='13'>cal: power-up, SAR calibration, 10 uA step; $caption</text>\n"
foreach mv [list [expr {-$vmax}] [expr {-$vmax/2}] 0 [expr {$vmax/2}] $vmax] {
    set y [py1 $mv]
    append s "<line x1='$x0' y1='$y' x2='[expr {$x0+6}]' y2='$y' stroke='black'/><text x='[expr {$x0-8}]' y='[expr {$y+4}]' text-anchor='end'>[format %g $mv]</text>\n"
}
foreach k {0 32 63} {
    set y [py2 $k]
    append s "<line x1='$x0' y1='$y' x2='[expr {$x0+6}]' y2='$y' stroke='black'/><text x='[expr {$x0-8}]' y='[expr {$y+4}]' text-anchor='end'>$k</text>\n"
}
for {set us 0} {$us <= $tend * 1e6 + 1e-9} {incr us 2} {
    set x [px [expr {$us * 1e-6}]]
    append s "<line x1='$x' y1='384' x2='$x' y2='390' stroke='black'/><text x='$x' y='402' text-anchor='middle'>$us</text>\n"
}
append s "<text x='[expr {($x0+$x1)/2}]' y='419' text-anchor='middle'>time (us)</text>\n"
foreach {ya yb} {40 240 290 390} {
    append s "<line x1='$x0' y1='$ya' x2='$x1' y2='$ya' stroke='black'/><line x1='$x0' y1='$yb' x2='$x1' y2='$yb' stroke='black'/>\n"
    append s "<line x1='$x0' y1='$ya' x2='$x0' y2='$yb' stroke='black'/><line x1='$x1' y1='$ya' x2='$x1' y2='$yb' stroke='black'/>\n"
}
append s "<line x1='$x0' y1='[py1 0]' x2='$x1' y2='[py1 0]' stroke='#999999'/>\n"
append s "<text x='18' y='140' transform='rotate(-90 18 140)' text-anchor='middle'>V(outp)-V(outn) (mV)</text>\n"
append s "<text x='18' y='340' transform='rotate(-90 18 340)' text-anchor='middle'>code</text>\n"
set xs {}; foreach tt $t { lappend xs [px $tt] }
set ys {}; foreach x $v { lappend ys [py1 $x] }
append s [segments $xs $ys #1f4e9a]
set ys {}; foreach k $c { lappend ys [py2 $k] }
append s [segments $xs $ys #b03020]
set ys {}; foreach x $e { lappend ys [expr {388 - ($x > 0.9 ? 10 : 0)}] }
append s [segments $xs $ys #2a8a2a]
append s "<text x='[expr {$x1-4}]' y='372' text-anchor='end' fill='#2a8a2a'>cmp_en (low trace)</text>\n"
append s "</svg>\n"
set f [open $outpath w]; puts -nonewline $f $s; close $f
