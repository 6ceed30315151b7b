# Calibration plot

source [file join [file dirname [file normalize [info script]]] curve_plot.tcl]

namespace eval calplot {
    variable deck [file join [file dirname [file dirname [file normalize [info script]]]] benches cal.sp]
    variable x0 70
    variable x1 610
    variable tend 1.0
    variable vmax 5.0
}

# Read a SPICE number with its scale suffix
proc calplot::number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> value suffix]} {
        error "cal_plot: '$text' is not a number"
    }
    if {$suffix ne ""} { set value [expr {$value * [dict get $scales [string tolower $suffix]]}] }
    return [expr {double($value)}]
}

# Read the current step and the two windows of zt_kohm from the cal deck
# Returns a dict: step_s and step_a (iinp's pwl), pre and post (from, to in s).
proc calplot::timing {path} {
    if {![file readable $path]} { error "cal_plot: no deck $path" }
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp -line -nocase {^iinp\s+\S+\s+\S+\s+pwl\(\s*0\s+0\s+(\S+)\s+0\s+\S+\s+(\S+)\s*\)} $text -> at amp]} {
        error "cal_plot: no step source iinp in $path"
    }
    set timing [dict create step_s [number $at] step_a [number $amp]]
    foreach name {vpre vpost} key {pre post} {
        if {![regexp -line -nocase "^meas\\s+tran\\s+$name\\s+avg\\s+vod\\s+from=(\\S+)\\s+to=(\\S+)" $text -> from to]} {
            error "cal_plot: no window of $name in $path"
        }
        dict set timing $key [list [number $from] [number $to]]
    }
    return $timing
}

# Map time, V(outp)-V(outn) and the code onto the panels
proc calplot::px {tt} {
    variable x0
    variable x1
    variable tend
    expr {$x0 + ($x1 - $x0) * $tt / $tend}
}

proc calplot::py1 {mv} {
    variable vmax
    expr {40 + ($vmax - $mv) / (2.0 * $vmax) * 200}
}

proc calplot::py2 {k} { expr {290 + (63.0 - $k) / 63.0 * 100} }

# Draw a curve as a polyline, one point every 20 ns
proc calplot::curve {xs ys colour} {
    set points ""
    for {set i 0} {$i < [llength $xs]} {incr i 10} {
        append points [format " %.1f,%.1f" [lindex $xs $i] [lindex $ys $i]]
    }
    return "stroke \"$colour\"\nstroke-width 1.5\nfill none\npolyline$points\n"
}

# Draw cal_wave.txt into a PNG
proc calplot::draw {inpath outpath caption timing} {
    variable tend
    variable vmax
    variable x0
    variable x1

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
    if {[llength $t] < 100} { error "cal_plot: too few rows in $inpath" }
    puts "cal_plot: [llength $t] samples from $inpath"
    set tend [lindex $t end]
    set vmax 5.0
    foreach x $v { if {abs($x) > $vmax} { set vmax [expr {abs($x)}] } }
    set vmax [expr {10.0 * ceil($vmax / 10.0)}]

    set W 640
    set H 420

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

    # Shade the windows of zt_kohm and mark the step
    foreach key {pre post} {
        lassign [dict get $timing $key] from to
        append m [format "fill \"#e8e8e8\"\nstroke none\nrectangle %.1f,41 %.1f,239\n" [px $from] [px $to]]
    }
    set xs [format %.1f [px [dict get $timing step_s]]]
    append m "fill none\nstroke \"#606060\"\nstroke-width 1\nstroke-dasharray 4 3\nline $xs,41 $xs,239\nstroke-dasharray none\n"
    set words [format "%g uA step at %g us: Zt read from the shaded windows" \
        [expr {[dict get $timing step_a] * 1e6}] [expr {[dict get $timing step_s] * 1e6}]]
    set xt [format %.1f [expr {[px [lindex [dict get $timing pre] 0]] - 6}]]
    append m [curveplot::text $xt [format %.1f [expr {[py1 [expr {0.75 * $vmax}]] + 4}]] $words 10 end]

    append m "fill none\nstroke \"#000000\"\nstroke-width 1\nrectangle $x0,40 $x1,240\nrectangle $x0,290 $x1,390\n"
    append m [curveplot::text [expr {($x0 + $x1) / 2}] 419 "time (us)" 11 middle]
    append m [curveplot::text 8 34 "V(outp)-V(outn) (mV)" 11] [curveplot::text 8 284 "code" 11]

    # Draw the curves
    set xs [lmap tt $t {px $tt}]
    append m [curve $xs [lmap x $v {py1 $x}] #1f4e9a]
    append m [curve $xs [lmap k $c {py2 $k}] #b03020]
    append m [curve $xs [lmap x $e {expr {388 - ($x > 0.9 ? 10 : 0)}}] #2a8a3a]
    append m "fill \"#2a8a3a\"\nstroke none\nfont-size 10\ntext-anchor end\ntext [expr {$x1 - 4}] 372 'cmp_en (low trace)'\nfill none\n"

    curveplot::render $m $W $H $outpath
    puts "cal_plot: wrote $outpath"
}

# Run on a cal_wave.txt
if {[info exists argv0] && [file tail $argv0] eq "cal_plot.tcl"} {
    lassign $argv inpath outpath caption
    if {$inpath eq "" || $outpath eq ""} { puts stderr "usage: cal_plot.tcl cal_wave.txt OUT.png caption"; exit 1 }
    if {[catch {calplot::draw $inpath $outpath $caption [calplot::timing $calplot::deck]} message]} {
        puts stderr $message
        exit 1
    }
}
