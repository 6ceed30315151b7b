#!/usr/bin/env tclsh
# IM3 of the two-tone runs

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval im3 {
    # Window and tones of benches/im3.sp
    variable tstart 1.5e-6
    variable twin   1e-6
    variable f1     10e6
    variable f2     19e6
    variable fim    1e6
    variable ratio  3.0
}

# Correlate with one tone over [t0, t0 + tw)
# Every tone is a whole multiple of 1 MHz and the window holds whole 1 us periods, so one DFT bin
# has no leakage and needs no window function. Returns the peak's in-phase and quadrature parts.
proc im3::bin {ts xs f t0 tw} {
    set n [llength $ts]
    if {$n < 2} { error "im3: too few samples" }
    set dt [expr {([lindex $ts end] - [lindex $ts 0]) / double($n - 1)}]
    if {$dt <= 0} { error "im3: time does not increase" }
    # Check the grid is uniform
    for {set i 1} {$i < $n} {incr i} {
        set d [expr {[lindex $ts $i] - [lindex $ts [expr {$i - 1}]]}]
        if {abs($d - $dt) > 1e-3 * $dt} { error "im3: the time grid is not uniform at sample $i" }
    }
    set k0 [expr {int(round(($t0 - [lindex $ts 0]) / $dt))}]
    set nw [expr {int(round($tw / $dt))}]
    if {$k0 < 0 || $k0 + $nw > $n} {
        error "im3: the window [format %g $t0] + [format %g $tw] s is not inside the run (0 .. [format %g [lindex $ts end]] s)"
    }
    set pi [expr {acos(-1)}]
    set re 0.0; set im 0.0
    for {set k 0} {$k < $nw} {incr k} {
        set t [lindex $ts [expr {$k0 + $k}]]
        set x [lindex $xs [expr {$k0 + $k}]]
        set w [expr {2 * $pi * $f * $t}]
        set re [expr {$re + $x * cos($w)}]
        set im [expr {$im + $x * sin($w)}]
    }
    return [list [expr {2.0 * $re / $nw}] [expr {2.0 * $im / $nw}]]
}

proc im3::mag {c} { lassign $c re im; return [expr {hypot($re, $im)}] }

# Look up |Zt| at one frequency
proc im3::zt_at {fs zs f} {
    foreach x $fs z $zs {
        if {abs($x - $f) <= 1.0} {
            if {$z <= 0} { error "im3: |Zt| at [format %g $f] Hz is not positive" }
            return $z
        }
    }
    error "im3: no |Zt| row at [format %g $f] Hz"
}

# Input-referred IM3 against each tone, and the worse
proc im3::im3_dbc {vim v1 v2 zim z1 z2} {
    foreach v [list $vim $v1 $v2] { if {$v <= 0} { error "im3: a bin amplitude is zero" } }
    set iim [expr {$vim / $zim}]
    set a [expr {20 * log10($iim / ($v1 / $z1))}]
    set b [expr {20 * log10($iim / ($v2 / $z2))}]
    return [list $a $b [expr {max($a, $b)}]]
}

# Name the figure against one tone (im3_10_dbc for 10 MHz)
proc im3::tone_name {f} {
    return [format "im3_%d_dbc" [expr {int(round($f / 1e6))}]]
}

# Read which tone runs a deck made (runs.txt: "1x" or "1x 3x")
# A deck that writes no runs.txt made both.
proc im3::runs {dir} {
    set path [file join $dir runs.txt]
    if {![file exists $path]} { return {1x 3x} }
    set f [open $path]; set runs [regexp -all -inline {\S+} [read $f]]; close $f
    if {$runs ne "1x" && $runs ne "1x 3x"} { error "im3: $path lists '$runs', not 1x or 1x 3x" }
    return $runs
}

# Analyse one run folder
proc im3::analyse {dir} {
    variable tstart; variable twin; variable f1; variable f2; variable fim; variable ratio
    lassign [wrdata::columns [file join $dir zt.txt]] fs zs
    set zim [zt_at $fs $zs $fim]
    set z1  [zt_at $fs $zs $f1]
    set z2  [zt_at $fs $zs $f2]
    set out [dict create zt_1meg_ohm $zim]
    set runs [runs $dir]
    foreach run $runs {
        lassign [wrdata::columns [file join $dir tone_$run.txt]] ts xs
        set vim [mag [bin $ts $xs $fim $tstart $twin]]
        set v1  [mag [bin $ts $xs $f1 $tstart $twin]]
        set v2  [mag [bin $ts $xs $f2 $tstart $twin]]
        dict set out $run [im3_dbc $vim $v1 $v2 $zim $z1 $z2]
        dict set out tone1_$run $v1
    }
    set w1 [lindex [dict get $out 1x] 2]
    dict set out im3_dbc $w1
    dict set out [tone_name $f1] [lindex [dict get $out 1x] 0]
    dict set out [tone_name $f2] [lindex [dict get $out 1x] 1]
    if {"3x" ni $runs} { return $out }

    # Check the 3x run is 9.5 dB up
    set gain [expr {20 * log10([dict get $out tone1_3x] / [dict get $out tone1_1x])}]
    if {abs($gain - 20 * log10($ratio)) > 1.0} {
        error "im3: the 3x run's tone is [format %.2f $gain] dB above the 1x run's, not 9.54 dB"
    }
    set w3 [lindex [dict get $out 3x] 2]
    dict set out im3_3x_dbc $w3
    dict set out im3_slope [expr {($w3 - $w1) / (20 * log10($ratio))}]
    return $out
}

# Run as the post script or on a folder
if {[info exists argv0] && [file tail $argv0] eq "im3.tcl"} {
    # Take other tones and window start (-tones F1 F2, -start T), as the wide mode's bench does
    while {[string match -* [lindex $argv 0]]} {
        set opt [lindex $argv 0]
        if {$opt eq "-tones"} {
            set values [lrange $argv 1 2]
            set argv [lrange $argv 3 end]
            lassign $values im3::f1 im3::f2
        } elseif {$opt eq "-start"} {
            set values [lrange $argv 1 1]
            set argv [lrange $argv 2 end]
            set im3::tstart [lindex $values 0]
        } else {
            puts stderr "im3: unknown option $opt"
            exit 1
        }
        foreach v $values {
            if {![string is double -strict $v] || $v <= 0} {
                puts stderr "im3: $opt takes positive numbers, not '$values'"
                exit 1
            }
        }
    }
    if {[llength $argv] >= 1} {
        set dir [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    } else {
        puts stderr "im3: give the run's folder, or set SIGNOFF_DIR"
        exit 1
    }
    if {[catch {im3::analyse $dir} r]} {
        puts stderr $r
        exit 1
    }
    foreach k [list im3_dbc [im3::tone_name $im3::f1] [im3::tone_name $im3::f2] im3_3x_dbc im3_slope] {
        if {[dict exists $r $k]} { puts [format "%s = %.3f" $k [dict get $r $k]] }
    }
}
