# draw: drawing procedures shared by the block scripts

drc off
snap internal
# Coordinates in um, on Magic's internal grid of 5 nm

set um 200

proc i {x} { return [expr {round($x * $::um)}] }

# Paint and label
proc rect {layer x1 y1 x2 y2} {
    box [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Draw a Manhattan wire of width w through the points (x y x y ...)
proc wire {layer w points} {
    set h [expr {$w / 2.0}]
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
        rect $layer [expr {min($xa, $xb) - $h}] [expr {min($ya, $yb) - $h}] \
                    [expr {max($xa, $xb) + $h}] [expr {max($ya, $yb) + $h}]
    }
}

# Draw a via stack from layer $from (0 is local interconnect) up to metal $to, centred on (x, y)
proc vias {x y from to} {
    set sizes {0 0.17 1 0.26 2 0.28 3 0.32}
    set draw {0 mcon 1 via1 2 via2 3 via3}
    for {set k $from} {$k < $to} {incr k} {
        set h [expr {round([dict get $sizes $k] * $::um / 2.0)}]
        box [expr {[i $x] - $h}] [expr {[i $y] - $h}] [expr {[i $x] + $h}] [expr {[i $y] + $h}]
        sky130::[dict get $draw $k]_draw
    }
}

# Place a kit device with its origin at (x, y); return the instance name
proc place {device inst x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $inst {*}$args
    set def [instance list celldef $inst]
    lassign [cellname list property $def FIXED_BBOX] fx1 fy1
    lassign [instance list abutment $inst] ax1 ay1
    select cell $inst
    lassign [box values] bx1 by1
    move to [expr {$bx1 + [i $x] - ($ax1 - $fx1)}] [expr {$by1 + [i $y] - ($ay1 - $fy1)}]
    select clear
    set ::origin($inst) [list $x $y]
    set ::celldef($inst) $def
    return $inst
}

# Read a device's rectangles on one layer, in um about the instance's origin
proc shapes {inst layer} {
    set def $::celldef($inst)
    if {![info exists ::magtext($def)]} {
        writeall force $def
        set f [open $def.mag]
        set ::magtext($def) [read $f]
        close $f
    }
    lassign $::origin($inst) ox oy
    set out {}
    set on 0
    foreach line [split $::magtext($def) \n] {
        if {[regexp {^<< (\S+) >>} $line -> l]} { set on [expr {$l eq $layer}]; continue }
        if {$on && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend out [list [expr {$ox + $x1 / 200.0}] [expr {$oy + $y1 / 200.0}] \
                             [expr {$ox + $x2 / 200.0}] [expr {$oy + $y2 / 200.0}]]
        }
    }
    return $out
}

# Source/drain contacts (tall viali) left to right, and gate contacts above and below
proc mos_terms {inst w} {
    lassign $::origin($inst) ox oy
    set strips {}
    set top {}
    set bottom {}
    foreach r [shapes $inst viali] {
        lassign $r x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2.0 - $oy}]
        if {$y2 - $y1 > $w / 2.0} {
            lappend strips [list [expr {($x1 + $x2) / 2.0}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
        } elseif {$yc > $w / 2.0 && $yc < $w / 2.0 + 0.6} {
            lappend top [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]
        } elseif {$yc < -$w / 2.0 && $yc > -$w / 2.0 - 0.6} {
            lappend bottom [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]
        }
    }
    return [dict create strips [lsort -real -index 0 $strips] \
                top [lsort -real -index 0 $top] bottom [lsort -real -index 0 $bottom]]
}

# Outer box of a device's guard-ring contacts
proc ring {inst} {
    set xs {}
    set ys {}
    foreach layer {psubdiffcont nsubdiffcont} {
        foreach r [shapes $inst $layer] {
            lassign $r x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Join a device's gate contacts on metal1 bars, and its source/drain strips on two metal2 bars:
# even strips (from the left) at height ya, odd strips at yb. Returns the bars' rectangles.
proc strap {inst w ya yb {bar 0.4}} {
    set t [mos_terms $inst $w]
    set strips [dict get $t strips]
    set x1 [expr {[lindex $strips 0 0] - 0.2}]
    set x2 [expr {[lindex $strips end 0] + 0.2}]
    set h [expr {$bar / 2.0}]
    rect metal2 $x1 [expr {$ya - $h}] $x2 [expr {$ya + $h}]
    rect metal2 $x1 [expr {$yb - $h}] $x2 [expr {$yb + $h}]
    set k 0
    foreach s $strips {
        vias [lindex $s 0] [expr {$k % 2 ? $yb : $ya}] 1 2
        incr k
    }
    set out [dict create a [list $x1 [expr {$ya - $h}] $x2 [expr {$ya + $h}]] \
                         b [list $x1 [expr {$yb - $h}] $x2 [expr {$yb + $h}]]]
    foreach side {top bottom} {
        set pads [dict get $t $side]
        if {[llength $pads] == 0} continue
        set gx1 [lindex $pads 0 0]
        set gx2 [lindex $pads end 2]
        set gy1 [lindex $pads 0 1]
        set gy2 [lindex $pads 0 3]
        rect metal1 $gx1 $gy1 $gx2 $gy2
        dict set out $side [list $gx1 $gy1 $gx2 $gy2]
    }
    return $out
}

# Segments in series
# The jumpers alternate bottom and top from the first segment, so with an even count both
# free ends (returned) are top pads.
proc chain {inst} {
    set top {}
    set bottom {}
    lassign $::origin($inst) ox oy
    foreach r [shapes $inst viali] {
        lassign $r x1 y1 x2 y2
        set pad [list [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]]
        if {$y1 > $oy} { lappend top $pad } else { lappend bottom $pad }
    }
    set top [lsort -real -index 0 $top]
    set bottom [lsort -real -index 0 $bottom]
    set n [llength $top]
    for {set k 0} {$k < $n - 1} {incr k} {
        set pads [expr {$k % 2 ? $top : $bottom}]
        set a [lindex $pads $k]
        set b [lindex $pads [expr {$k + 1}]]
        rect metal1 [lindex $a 0] [lindex $a 1] [lindex $b 2] [lindex $b 3]
    }
    return [list [lindex $top 0] [lindex $top end]]
}

# Rectangle centre on a 10 nm grid
proc centre {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {round(($x1 + $x2) * 50) / 100.0}] [expr {round(($y1 + $y2) * 50) / 100.0}]]
}

# Paint a port pad on metal3 and return its rectangle
proc pad {name x1 y1 x2 y2} {
    pin $name metal3 $x1 $y1 $x2 $y2
    return [lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 1000) / 1000.0}}]
}

# Tie a guard ring to the metal2 rail that crosses both its sides at height y
proc tie {inst y} {
    lassign [ring $inst] x1 y1 x2 y2
    vias [expr {$x1 + 0.085}] $y 0 2
    vias [expr {$x2 - 0.085}] $y 0 2
}

# List a resistor's heads as {x top bottom} per segment, left to right
proc heads {inst} {
    lassign $::origin($inst) ox oy
    set top {}
    set bottom {}
    foreach r [shapes $inst viali] {
        lassign $r x1 y1 x2 y2
        set key [expr {round(($x1 + $x2) * 100)}]
        if {$y1 + $y2 > 2 * $oy} { dict set top $key $r } else { dict set bottom $key $r }
    }
    set out {}
    foreach key [lsort -integer [dict keys $top]] {
        lappend out [list [expr {$key / 200.0}] [dict get $top $key] [dict get $bottom $key]]
    }
    return $out
}

# Stack vias up to metal $to just outside a gate bar at x, and return their height
proc gate_vias {bar side x to} {
    lassign $bar x1 y1 x2 y2
    set y [expr {$side eq "top" ? $y2 + 0.1 : $y1 - 0.1}]
    vias $x $y 1 $to
    return $y
}

# Name the gates of a row of nf fingers: two dummies at each end on net dummy, and between them
# segments of the given length on the nets of gates in turn
proc finger_gates {nf dummy gates segment} {
    set fingers {}
    for {set f 0} {$f < $nf} {incr f} {
        if {$f < 2 || $f >= $nf - 2} {
            lappend fingers $dummy
        } else {
            lappend fingers [lindex $gates [expr {($f - 2) / $segment}]]
        }
    }
    return $fingers
}

# Join the gate pads of each run of fingers on one net with metal1; returns {net xc y1 y2} a run
proc gate_runs {fingers pads} {
    set nf [llength $fingers]
    set runs {}
    set start 0
    for {set f 1} {$f <= $nf} {incr f} {
        if {$f == $nf || [lindex $fingers $f] ne [lindex $fingers $start]} {
            set a [lindex $pads $start]
            set b [lindex $pads [expr {$f - 1}]]
            rect metal1 [lindex $a 0] [lindex $a 1] [lindex $b 2] [lindex $b 3]
            lappend runs [list [lindex $fingers $start] \
                [expr {round(([lindex $a 0] + [lindex $b 2]) * 50) / 100.0}] [lindex $a 1] [lindex $a 3]]
            set start $f
        }
    }
    return $runs
}

# Return the units of a column instance (nf 1, m rows), bottom up, as {yc xleft xright ygate}
# A unit's gate pad sits 1.32 um above the centre of its strips.
proc column_units {inst} {
    set strips {}
    set gates {}
    foreach r [shapes $inst viali] {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 > 1.0} {
            lappend strips [list [expr {($y1 + $y2) / 2.0}] [expr {($x1 + $x2) / 2.0}]]
        } elseif {$x2 - $x1 > 5.0} {
            lappend gates [expr {($y1 + $y2) / 2.0}]
        }
    }
    set gates [lsort -real $gates]
    set out {}
    foreach yg $gates {
        set pair {}
        foreach s $strips {
            if {abs([lindex $s 0] - ($yg - 1.32)) < 0.3} { lappend pair [lindex $s 1] }
        }
        lassign [lsort -real $pair] xl xr
        lappend out [list [expr {$yg - 1.32}] $xl $xr $yg]
    }
    return $out
}

# Wire one unit of a column to the column's metal3 trunks (net -> x about the column's centre
# xc): source to vdd, drain and gate to their nets. Returns the height of the drain's wire.
proc wire_unit {xc trunk unit drain gate} {
    lassign $unit yc xl xr yg
    set xs [expr {$xc + [dict get $trunk vdd]}]
    set xd [expr {$xc + [dict get $trunk $drain]}]
    set xg [expr {$xc + [dict get $trunk $gate]}]
    set ys [expr {$yc - 0.5}]
    set yd [expr {$yc + 0.5}]
    vias $xl $ys 1 2
    vias $xs $ys 2 3
    wire metal2 0.3 [list $xl $ys $xs $ys]
    vias $xr $yd 1 2
    vias $xd $yd 2 3
    wire metal2 0.3 [list $xr $yd $xd $yd]
    vias $xg $yg 1 3
    return $yd
}

# Strap a pair row's strips on three metal2 bars: the even strips on the common net at height
# y, the odd ones by their finger's gate (drain maps gate net to drain net) on net up at
# y + offset, run out to x = -riser, or on net down at y - offset, run out to x = +riser
proc pair_straps {strips fingers drain common up down y offset riser} {
    set bar [dict create $up [expr {$y + $offset}] $common $y $down [expr {$y - $offset}]]
    set x1 [expr {[lindex $strips 0 0] - 0.2}]
    set x2 [expr {[lindex $strips end 0] + 0.2}]
    rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect metal2 [expr {-$riser - 0.4}] [expr {$y + $offset - 0.2}] $x2 [expr {$y + $offset + 0.2}]
    rect metal2 $x1 [expr {$y - $offset - 0.2}] [expr {$riser + 0.4}] [expr {$y - $offset + 0.2}]
    set k 0
    foreach s $strips {
        set net [expr {$k % 2 ? [dict get $drain [lindex $fingers $k]] : $common}]
        vias [lindex $s 0] [dict get $bar $net] 1 2
        incr k
    }
}

# Draw a unit column's vdd trunk on metal3 from the guard ring's bottom to height top, tied to
# the ring at both ends, with the top row's gate strap down to the ring
proc vdd_trunk {inst xv ring_bottom ring_top top} {
    wire metal3 0.4 [list $xv $ring_bottom $xv $top]
    vias $xv $ring_bottom 0 3
    vias $xv $ring_top 0 3
    vias $xv $top 2 3
    set yg [lindex [column_units $inst] end 3]
    rect metal2 [expr {$xv - 0.14}] $yg [expr {$xv + 0.14}] $ring_top
    rect metal1 [expr {$xv - 0.18}] $yg [expr {$xv + 0.18}] $ring_top
}

# Join a metal2 rail to a supply lane on metal4
proc lane_via {x y} {
    vias $x $y 2 4
    rect metal3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# Draw the supply lanes on metal4, vdd at -x and vss at +x, from the bottom edge to the top,
# with their pins at the bottom
proc supply_lanes {x top} {
    rect metal4 [expr {-$x - 1.5}] 0 [expr {-$x + 1.5}] $top
    rect metal4 [expr {$x - 1.5}] 0 [expr {$x + 1.5}] $top
    pin vdd metal4 [expr {-$x - 1.5}] 0 [expr {-$x + 1.5}] 3.0
    pin vss metal4 [expr {$x - 1.5}] 0 [expr {$x + 1.5}] 3.0
}

# Save the top cell and write its GDS and LEF abstract beside the block's work folder
proc finish {cell} {
    load $cell
    select top cell
    save $cell
    gds write ../$cell.gds
    lef write ../$cell.lef -hide
}
