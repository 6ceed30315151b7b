# Frequency plots in ImageMagick's MVG

source [file join [file join [file dirname [file dirname [file normalize [info script]]]] benches] wrdata.tcl]

namespace eval curveplot {
    variable colours {#1f4e9a #b03020 #2a8a3a #8a5a00 #6a3a9a}
    variable width 640
    variable height 400
    variable left 74
    variable right 610
    variable top 40
    variable bottom 340
}

# Find the font file
proc curveplot::font {} {
    if {[catch {exec fc-match -f %{file} {DejaVu Sans}} path] || ![file readable $path]} {
        error "curve_plot: no font file found by fc-match"
    }
    return $path
}

# Draw text in MVG, its baseline at y
proc curveplot::text {x y words {size 11} {anchor start}} {
    return "fill \"#000000\"\nstroke none\nfont-size $size\ntext-anchor $anchor\ntext [format %.1f $x],[format %.1f $y] '[string map {' {}} $words]'\nfill none\n"
}

# Map a value onto an axis
proc curveplot::scale {value low high from to logarithmic} {
    if {$logarithmic} {
        set value [expr {log10(max($value, 1e-300))}]
        set low [expr {log10($low)}]
        set high [expr {log10($high)}]
    }
    set value [expr {max($low, min($high, $value))}]
    return [expr {$from + ($to - $from) * ($value - $low) / ($high - $low)}]
}

# Value of a curve at one frequency
# The curve is interpolated against the log of frequency, and against the log of its value on a
# logarithmic axis. A frequency outside the curve is an error.
proc curveplot::value_at {xs ys f logarithmic} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} { error "curve_plot: a curve needs two points or more" }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set xa [lindex $xs $i-1]
        set xb [lindex $xs $i]
        if {$f < $xa || $f > $xb || $xa <= 0} continue
        set ya [lindex $ys $i-1]
        set yb [lindex $ys $i]
        set t [expr {$xb == $xa ? 0.0 : log($f / $xa) / log($xb / $xa)}]
        if {$logarithmic} {
            if {$ya <= 0 || $yb <= 0} { error "curve_plot: a value at [format %g $f] Hz is not positive on a log axis" }
            return [expr {$ya * (double($yb) / $ya) ** $t}]
        }
        return [expr {$ya + ($yb - $ya) * $t}]
    }
    error "curve_plot: [format %g $f] Hz lies outside the curve"
}

# Plot curves against frequency and render a PNG
# axes is a dict: fmin fmax ymin ymax ylog yticks ylabel, and optionally legend (the legend's
# width in pixels). curves is a list of {label xs ys}. band, when given, shades a frequency range
# {f1 f2 words}. marks is a list of {curve frequency}, each drawn as a dot on its curve.
proc curveplot::draw {out title axes curves {band {}} {marks {}}} {
    variable colours
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    set legend 150
    dict with axes {}

    # Draw frame, grid and band
    set m "viewbox 0 0 $width $height\nfill \"#ffffff\"\nrectangle 0,0 $width,$height\nfont \"[font]\"\nfill none\n"
    append m [text $left 24 $title 13]
    if {[llength $band]} {
        lassign $band f1 f2 words
        set xa [scale $f1 $fmin $fmax $left $right 1]
        set xb [scale $f2 $fmin $fmax $left $right 1]
        append m "fill \"#f0f0f0\"\nstroke none\nrectangle [format %.1f $xa],$top [format %.1f $xb],$bottom\nfill none\n"
        append m [text [expr {($xa + $xb) / 2}] [expr {$bottom - 8}] $words 10 middle]
    }
    for {set e [expr {int(ceil(log10($fmin)))}]} {pow(10, $e) <= $fmax * 1.0001} {incr e} {
        set x [format %.1f [scale [expr {pow(10, $e)}] $fmin $fmax $left $right 1]]
        append m "stroke \"#e4e4e4\"\nstroke-width 1\nline $x,$top $x,$bottom\n"
        append m [text $x [expr {$bottom + 16}] [frequency [expr {pow(10, $e)}]] 10 middle]
    }
    foreach tick $yticks {
        set y [format %.1f [scale $tick $ymin $ymax $bottom $top $ylog]]
        append m "stroke \"#e4e4e4\"\nstroke-width 1\nline $left,$y $right,$y\n"
        append m [text [expr {$left - 6}] [expr {$y + 4}] [format %g $tick] 10 end]
    }
    append m "stroke \"#000000\"\nstroke-width 1\nrectangle $left,$top $right,$bottom\n"
    append m [text [expr {($left + $right) / 2}] [expr {$bottom + 36}] "frequency (Hz)" 11 middle]
    append m [text 8 [expr {$top - 10}] $ylabel 11]

    # Draw each curve and its legend
    set k 0
    foreach curve $curves {
        lassign $curve label xs ys
        set colour [lindex $colours [expr {$k % [llength $colours]}]]
        set points {}
        foreach x $xs y $ys {
            if {$x < $fmin || $x > $fmax} continue
            append points [format " %.1f,%.1f" [scale $x $fmin $fmax $left $right 1] [scale $y $ymin $ymax $bottom $top $ylog]]
        }
        append m "stroke \"$colour\"\nstroke-width 1.6\nfill none\npolyline$points\n"
        set y [expr {$top + 10 + 15 * $k}]
        append m "stroke \"$colour\"\nstroke-width 2\nline [expr {$right - $legend}],[expr {$y + 6}] [expr {$right - $legend + 22}],[expr {$y + 6}]\n"
        append m [text [expr {$right - $legend + 28}] [expr {$y + 10}] $label 10]
        incr k
    }

    # Draw the marks
    foreach mark $marks {
        lassign $mark k f
        if {$k < 0 || $k >= [llength $curves]} { error "curve_plot: a mark names curve $k of [llength $curves]" }
        lassign [lindex $curves $k] label xs ys
        set colour [lindex $colours [expr {$k % [llength $colours]}]]
        set x [scale $f $fmin $fmax $left $right 1]
        set y [scale [value_at $xs $ys $f $ylog] $ymin $ymax $bottom $top $ylog]
        append m "stroke \"$colour\"\nstroke-width 1.6\nfill \"$colour\"\ncircle [format %.1f,%.1f $x $y] [format %.1f,%.1f [expr {$x + 3.5}] $y]\nfill none\n"
    }

    render $m $width $height $out
    puts "curve_plot: wrote $out"
}

# Render MVG drawing commands as a small palette PNG
proc curveplot::render {m width height out} {
    set mvg [file rootname $out].mvg
    set f [open $mvg w]
    puts -nonewline $f $m
    close $f
    exec convert -size ${width}x${height} mvg:$mvg -strip -colors 64 PNG8:$out
    file delete $mvg
}

# Frequency label in engineering form
proc curveplot::frequency {hz} {
    foreach {factor unit} {1e9 G 1e6 M 1e3 k 1 {}} {
        if {$hz >= $factor} { return "[format %g [expr {$hz / $factor}]]$unit" }
    }
    return [format %g $hz]
}
