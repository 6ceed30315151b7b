# IM3 against blocker offset plot

source [file join [file dirname [file normalize [info script]]] curve_plot.tcl]

namespace eval im3plot {
    variable columns {corner temp_c offset_mhz im3_dbc view}
    variable views {model extracted}
}

# Read a finite number, or fail naming the line
proc im3plot::number {value line} {
    if {![string is double -strict $value] || [string match -nocase *n* $value] || abs($value) > 1e300} {
        error "im3_offset_plot: no number in '$line'"
    }
    return $value
}

# Read the sweep file
# Returns a dict keyed by place ("corner temp_c") and view, each a list of {offset_mhz im3_dbc}
# sorted by offset. Every place must have a model curve of at least two offsets.
proc im3plot::read_sweeps {path} {
    variable columns
    variable views
    if {![file readable $path]} { error "im3_offset_plot: no file $path" }
    set f [open $path r]
    set lines [split [string trim [read $f]] "\n"]
    close $f

    # Find the columns by name
    set header [split [string map {" " ""} [string trim [lindex $lines 0]]] ,]
    set index [dict create]
    foreach name $columns {
        set i [lsearch -exact $header $name]
        if {$i < 0} { error "im3_offset_plot: $path has no column $name (header '[lindex $lines 0]')" }
        dict set index $name $i
    }

    # Read the rows
    set sweeps [dict create]
    set seen [dict create]
    foreach line [lrange $lines 1 end] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [lmap field [split $line ,] {string trim $field}]
        if {[llength $fields] != [llength $header]} {
            error "im3_offset_plot: $path has a line of [llength $fields] fields: '$line'"
        }
        set corner [lindex $fields [dict get $index corner]]
        set view [lindex $fields [dict get $index view]]
        if {![regexp {^[A-Za-z]\w*$} $corner]} { error "im3_offset_plot: no corner name in '$line'" }
        if {$view ni $views} { error "im3_offset_plot: view '$view' is neither model nor extracted in '$line'" }
        set temp [number [lindex $fields [dict get $index temp_c]] $line]
        set offset [number [lindex $fields [dict get $index offset_mhz]] $line]
        set im3 [number [lindex $fields [dict get $index im3_dbc]] $line]
        if {$offset <= 0} { error "im3_offset_plot: offset not positive in '$line'" }
        set place "$corner [format %g $temp]"
        set key [list $place $view [format %g $offset]]
        if {[dict exists $seen $key]} { error "im3_offset_plot: two rows for $view at $place C, $offset MHz" }
        dict set seen $key 1
        set points [expr {[dict exists $sweeps $place $view] ? [dict get $sweeps $place $view] : {}}]
        dict set sweeps $place $view [linsert $points end [list $offset $im3]]
    }
    if {![dict size $sweeps]} { error "im3_offset_plot: $path holds no rows" }

    # Sort each curve by offset
    set out [dict create]
    dict for {place curves} $sweeps {
        if {![dict exists $curves model] || [llength [dict get $curves model]] < 2} {
            error "im3_offset_plot: $place C has fewer than two model offsets"
        }
        foreach view $views {
            set points [expr {[dict exists $curves $view] ? [dict get $curves $view] : {}}]
            dict set out $place $view [lsort -real -index 0 $points]
        }
    }
    return $out
}

# Worst IM3 of one view: place, offset and value
proc im3plot::worst {sweeps view} {
    set worst {}
    dict for {place curves} $sweeps {
        foreach point [dict get $curves $view] {
            lassign $point offset im3
            if {![llength $worst] || $im3 > [lindex $worst 2]} { set worst [list $place $offset $im3] }
        }
    }
    return $worst
}

# Largest model error at the extracted points
# The model is read at the extracted point's own offset. Points with no model row there (a
# failed model run) are returned apart: {place offset error} and a list of {place offset}.
proc im3plot::agreement {sweeps} {
    set largest {}
    set apart {}
    dict for {place curves} $sweeps {
        set model [dict create]
        foreach point [dict get $curves model] { dict set model [format %g [lindex $point 0]] [lindex $point 1] }
        foreach point [dict get $curves extracted] {
            lassign $point offset im3
            set key [format %g $offset]
            if {![dict exists $model $key]} {
                lappend apart [list $place $offset]
                continue
            }
            set gap [expr {abs([dict get $model $key] - $im3)}]
            if {![llength $largest] || $gap > [lindex $largest 2]} { set largest [list $place $offset $gap] }
        }
    }
    return [list $largest $apart]
}

# Read the limit of the im3 row
proc im3plot::limit {path} {
    if {![file readable $path]} { error "im3_offset_plot: no limits file $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    set row ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string match {\[\[*} $line]} { set row "" }
        regexp {^name\s*=\s*"([^"]+)"} $line -> row
        if {$row eq "im3" && [regexp {^max\s*=\s*(\S+)} $line -> value]} { return [number $value $line] }
    }
    error "im3_offset_plot: no max of the im3 row in $path"
}

# Axis ticks from 1, 2 and 5 times the decades
proc im3plot::offset_ticks {low high} {
    set ticks {}
    for {set e [expr {int(floor(log10($low)))}]} {pow(10, $e) <= $high} {incr e} {
        foreach m {1 2 5} {
            set tick [expr {$m * pow(10, $e)}]
            if {$tick >= $low * 0.999 && $tick <= $high * 1.001} { lappend ticks $tick }
        }
    }
    return $ticks
}

# Draw the plot and render a PNG
proc im3plot::draw {out caption sweeps limit} {
    set places [lsort -dictionary [dict keys $sweeps]]
    set rows [expr {([llength $places] + 2) / 3}]
    set width 640
    set height [expr {396 + 15 * $rows}]
    set left 74
    set right 610
    set top 40
    set bottom 340
    set colours $curveplot::colours

    # Span the data and the limit
    set offsets {}
    set values [list $limit]
    dict for {place curves} $sweeps {
        dict for {view points} $curves {
            foreach point $points { lappend offsets [lindex $point 0]; lappend values [lindex $point 1] }
        }
    }
    set fmin [expr {pow(10, floor(log10([tcl::mathfunc::min {*}$offsets])))}]
    set fmax [expr {pow(10, ceil(log10([tcl::mathfunc::max {*}$offsets])))}]
    set ymin [expr {10 * floor([tcl::mathfunc::min {*}$values] / 10.0)}]
    set ymax [expr {10 * ceil([tcl::mathfunc::max {*}$values] / 10.0 + 0.5)}]
    set step [expr {$ymax - $ymin > 80 ? 20 : 10}]

    # Draw frame, grid and limit
    set m "viewbox 0 0 $width $height\nfill \"#ffffff\"\nrectangle 0,0 $width,$height\nfont \"[curveplot::font]\"\nfill none\n"
    append m [curveplot::text $left 24 "Input-referred IM3 at 1 MHz against blocker offset, $caption" 13]
    foreach tick [offset_ticks $fmin $fmax] {
        set x [format %.1f [curveplot::scale $tick $fmin $fmax $left $right 1]]
        append m "stroke \"#e4e4e4\"\nstroke-width 1\nline $x,$top $x,$bottom\n"
        append m [curveplot::text $x [expr {$bottom + 16}] [format %g $tick] 10 middle]
    }
    for {set tick $ymin} {$tick <= $ymax} {set tick [expr {$tick + $step}]} {
        set y [format %.1f [curveplot::scale $tick $ymin $ymax $bottom $top 0]]
        append m "stroke \"#e4e4e4\"\nstroke-width 1\nline $left,$y $right,$y\n"
        append m [curveplot::text [expr {$left - 6}] [expr {$y + 4}] [format %g $tick] 10 end]
    }
    set y [format %.1f [curveplot::scale $limit $ymin $ymax $bottom $top 0]]
    append m "stroke \"#b03020\"\nstroke-width 1\nstroke-dasharray 6 3\nline $left,$y $right,$y\nstroke-dasharray none\n"
    append m [curveplot::text [expr {$left + 6}] [expr {$y - 5}] "limit [format %g $limit] dBc" 10]
    append m "stroke \"#000000\"\nstroke-width 1\nrectangle $left,$top $right,$bottom\n"
    append m [curveplot::text [expr {($left + $right) / 2}] [expr {$bottom + 36}] \
        "blocker offset f (MHz), tones at f and 2f - 1 MHz" 11 middle]
    append m [curveplot::text 8 [expr {$top - 10}] "IM3 (dBc)" 11]

    # Draw each place: model as a line, extracted as dots
    set k 0
    foreach place $places {
        set colour [lindex $colours [expr {$k % [llength $colours]}]]
        set points ""
        foreach point [dict get $sweeps $place model] {
            lassign $point f v
            append points [format " %.1f,%.1f" [curveplot::scale $f $fmin $fmax $left $right 1] \
                [curveplot::scale $v $ymin $ymax $bottom $top 0]]
        }
        append m "stroke \"$colour\"\nstroke-width 1.6\nfill none\npolyline$points\n"
        foreach point [dict get $sweeps $place extracted] {
            lassign $point f v
            set x [curveplot::scale $f $fmin $fmax $left $right 1]
            set y [curveplot::scale $v $ymin $ymax $bottom $top 0]
            append m "fill \"$colour\"\nstroke none\n" [format "circle %.1f,%.1f %.1f,%.1f\n" $x $y [expr {$x + 3.5}] $y]
            append m "fill none\n"
        }
        lassign $place corner temp
        set y [expr {$bottom + 56 + 15 * ($k / 3)}]
        set x [expr {$left + 180 * ($k % 3)}]
        append m "stroke \"$colour\"\nstroke-width 2\nline $x,[expr {$y - 4}] [expr {$x + 22}],[expr {$y - 4}]\n"
        append m [curveplot::text [expr {$x + 28}] $y "$corner, $temp C" 10]
        incr k
    }
    append m [curveplot::text $left [expr {$bottom + 56 + 15 * $rows}] "lines: model, dots: extracted transistors" 10]

    curveplot::render $m $width $height $out
}

# Run on a sweep file
if {[info exists argv0] && [file tail $argv0] eq "im3_offset_plot.tcl"} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: im3_offset_plot.tcl SWEEPS.csv OUT.png ?caption?"; exit 1
    }
    lassign $argv path out caption
    if {$caption eq ""} { set caption "every corner" }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set code [catch {
        set sweeps [im3plot::read_sweeps $path]
        puts "im3_offset_plot: [dict size $sweeps] places from $path"
        set limit [im3plot::limit [file join $root signoff stitia.limits.toml]]
        foreach view $im3plot::views {
            set worst [im3plot::worst $sweeps $view]
            if {[llength $worst]} {
                lassign $worst place offset im3
                puts [format "im3_offset_plot: worst %s IM3 %.1f dBc at %s C, %g MHz" $view $im3 $place $offset]
            }
        }
        lassign [im3plot::agreement $sweeps] largest apart
        if {[llength $largest]} {
            lassign $largest place offset gap
            puts [format "im3_offset_plot: largest model error %.2f dB at %s C, %g MHz" $gap $place $offset]
        }
        foreach point $apart {
            puts "im3_offset_plot: no model row beside the extracted point at [lindex $point 0] C, [lindex $point 1] MHz"
        }
        im3plot::draw $out $caption $sweeps $limit
        puts "im3_offset_plot: wrote $out"
    } message]
    if {$code} { puts stderr $message; exit 1 }
}
