# ota: stages 2 and 3

# Paint a straight wire between two points on one axis, with square ends
proc s23_wire {layer x1 y1 x2 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] \
                    [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } else {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] \
                    [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    }
}

# Paint a port pad on metal3 and return its rectangle
proc s23_pad {name x1 y1 x2 y2} {
    pin $name metal3 $x1 $y1 $x2 $y2
    return [lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 1000) / 1000.0}}]
}

# Tie a guard ring to the metal2 rail that crosses both its sides at height y
proc s23_tie {inst y} {
    lassign [ring $inst] x1 y1 x2 y2
    vias [expr {$x1 + 0.085}] $y 0 2
    vias [expr {$x2 - 0.085}] $y 0 2
}

# List a resistor's heads as {x top bottom} per segment, left to right
proc s23_heads {inst} {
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
proc s23_gate {bar side x to} {
    lassign $bar x1 y1 x2 y2
    set y [expr {$side eq "top" ? $y2 + 0.1 : $y1 - 0.1}]
    vias $x $y 1 $to
    return $y
}

proc draw_s2 {} {
    load ota_s2
    set half 33.0
    set column 7.8
    set spine 8.3
    set ports {}

    # Row heights
    set rowN 12.2
    set rowP [expr {$rowN + 17.0}]
    set top [expr {$rowP + 8.6}]
    set vssN [expr {$rowN - 3.5}]
    set sourceN [expr {$rowN + 3.5}]
    set drainN [expr {$rowN + 6.5}]
    set vddP [expr {$rowP - 2.5}]
    set vssP [expr {$rowP + 0.5}]
    set drainP [expr {$rowP + 4.5}]

    foreach {s pair load rd rb input output} {
        -1 XM5 XM7 XRd5 XRb2p o1p o2p
         1 XM6 XM8 XRd6 XRb2n o1n o2n
    } {
        puts "s2: drawing the [expr {$s < 0 ? {p} : {n}}] side"
        set x [expr {$s * $column}]

        # Pair device, source on the outer strips
        place sky130_fd_pr__nfet_01v8_lvt $pair $x $rowN w 16 l 0.5 nf 2 guard 1
        set bars($pair) [strap $pair 16 $sourceN $drainN]
        s23_tie $pair $vssN

        # Degeneration a, b, c from the pair outward, in series to vss
        place sky130_fd_pr__res_high_po_5p73 $rd [expr {$s * 20.33}] $rowN w 5.73 l 5 nx 3 guard 1
        set heads [s23_heads $rd]
        if {$s < 0} { set heads [lreverse $heads] }
        lassign $heads a b c
        vias [lindex $a 0] $sourceN 1 2
        s23_wire metal2 [lindex $a 0] $sourceN $x $sourceN

        # Join a and b at their lower heads (s5b), b and c at their upper heads (s5c)
        foreach {one two end} [list $a $b 2 $b $c 1] {
            lassign [lindex $one $end] x1 y1 x2 y2
            lassign [lindex $two $end] u1 v1 u2 v2
            rect metal1 [expr {min($x1, $u1)}] $y1 [expr {max($x2, $u2)}] $y2
        }
        vias [lindex $c 0] $vssN 1 2
        s23_tie $rd $vssN

        # Input from the bottom edge onto the pair's lower gate bar
        # Place the o1 pads at x = -3 and +3 in both stages, under the top cell's metal4 run to s3.
        set xin [expr {$s * 3.0}]
        lassign [dict get $bars($pair) bottom] x1 y1 x2 y2
        rect metal1 [expr {min($x1, $xin - 0.18)}] $y1 [expr {max($x2, $xin + 0.18)}] $y2
        set y [s23_gate [list $xin $y1 $xin $y2] bottom $xin 3]
        s23_wire metal3 $xin 1.0 $xin $y
        dict set ports $input [s23_pad $input [expr {$xin - 1}] 0 [expr {$xin + 1}] 2]

        # Load, source on the outer strips
        place sky130_fd_pr__pfet_01v8_lvt $load $x $rowP w 10 l 0.5 nf 2 guard 1
        set bars($load) [strap $load 10 $vddP $drainP]
        s23_tie $load $vddP

        # Rb2 between o2 and y, beside the load
        set xb [expr {$s * 3.5}]
        place sky130_fd_pr__res_high_po_0p35 $rb $xb $rowP w 0.35 l 7 guard 1
        vias $xb $drainP 1 2
        s23_wire metal2 $xb $drainP $x $drainP
        s23_tie $rb $vssP

        # Output spine up to the top edge
        # Centre the o2 pads on the gate column of XM9 and XM10, so the pads of abutted stages meet.
        set xs [expr {$s * $spine}]
        vias $xs $drainN 2 3
        vias $xs $drainP 2 3
        s23_wire metal3 $xs $drainN $xs [expr {$top - 1}]
        dict set ports $output [s23_pad $output [expr {$x - 1}] [expr {$top - 2}] [expr {$x + 1}] $top]
    }

    # Node y: both load gates and both Rb2 lower heads on one metal1 bar
    lassign [dict get $bars(XM7) bottom] x1 y1 x2 y2
    rect metal1 $x1 $y1 [lindex [dict get $bars(XM8) bottom] 2] $y2

    # Supply rails and pads
    puts "s2: drawing the rails"
    rect metal2 [expr {-$half}] [expr {$vddP - 0.2}] [expr {$half - 2.5}] [expr {$vddP + 0.2}]
    foreach y [list $vssN $vssP] {
        rect metal2 [expr {-$half}] [expr {$y - 0.2}] $half [expr {$y + 0.2}]
        vias [expr {$half - 1}] $y 2 3
    }
    vias [expr {1 - $half}] $vddP 2 3
    dict set ports vdd [s23_pad vdd [expr {-$half}] [expr {$vddP - 1}] [expr {2 - $half}] [expr {$vddP + 1}]]
    dict set ports vss [s23_pad vss [expr {$half - 2}] [expr {$vssN - 0.6}] $half [expr {$vssP + 0.6}]]

    save ota_s2
    return $ports
}

proc draw_s3 {} {
    load ota_s3
    set half 33.0
    set column 7.8
    set spine 9.4
    set ports {}

    # Row heights
    set rowP 9.1
    set rowN [expr {$rowP + 17.65}]
    set rowS [expr {$rowN + 13.1}]
    set top [expr {$rowS + 6.05}]
    set vddP [expr {$rowP - 2.5}]
    set drainP [expr {$rowP + 2.5}]
    set track(-1) [expr {$rowP + 7.8}]
    set track(1) [expr {$rowP + 6.9}]
    set vssN [expr {$rowN + 3.45}]
    set sourceN [expr {$rowN + 2.35}]
    set drainN [expr {$rowN - 2.0}]
    set vssS [expr {$rowS - 1.0}]
    set drainS [expr {$rowS + 1.0}]

    foreach {s driver sink control feedforward rd gate output} {
        -1 XM9  XM11 XM13 XM15 XRd15 o2p outp
         1 XM10 XM12 XM14 XM16 XRd16 o2n outn
    } {
        puts "s3: drawing the [expr {$s < 0 ? {p} : {n}}] side"
        set x [expr {$s * $column}]

        # Driver, drains on the strips that mirror those of the other side
        place sky130_fd_pr__pfet_01v8_lvt $driver $x $rowP w 10 l 0.5 nf 9 guard 1
        if {$s < 0} {
            set bars($driver) [strap $driver 10 $vddP $drainP]
        } else {
            set bars($driver) [strap $driver 10 $drainP $vddP]
        }
        s23_tie $driver $vddP

        # Gate from the bottom edge
        set y [s23_gate [dict get $bars($driver) bottom] bottom $x 3]
        s23_wire metal3 $x 1.0 $x $y
        dict set ports $gate [s23_pad $gate [expr {$x - 1}] 0 [expr {$x + 1}] 2]

        # Feedforward device, source on the even strips
        place sky130_fd_pr__nfet_01v8_lvt $feedforward $x $rowN w 16 l 0.5 nf 4 guard 1
        set bars($feedforward) [strap $feedforward 16 $sourceN $drainN]
        s23_tie $feedforward $vssN

        # Common-mode control device beside the axis
        set xc [expr {$s * 2.6}]
        place sky130_fd_pr__nfet_01v8_lvt $control $xc $rowN w 8 l 0.18 nf 4 guard 1
        set bars($control) [strap $control 8 $vssN $drainN]
        s23_wire metal2 $x $drainN $xc $drainN
        s23_tie $control $vssN

        # Degeneration: a in series, b and c in parallel to vss
        place sky130_fd_pr__res_high_po_5p73 $rd [expr {$s * 21.15}] [expr {$rowN - 0.6}] \
            w 5.73 l 5 nx 3 guard 1
        set heads [s23_heads $rd]
        if {$s < 0} { set heads [lreverse $heads] }
        lassign $heads a b c
        vias [lindex $a 0] $sourceN 1 2
        s23_wire metal2 [lindex $a 0] $sourceN $x $sourceN
        vias [lindex $b 0] $vssN 1 2
        vias [lindex $c 0] $vssN 1 2
        lassign [lindex $a 2] x1 y1 x2 y2
        lassign [lindex $c 2] u1 v1 u2 v2
        rect metal1 [expr {min($x1, $u1)}] $y1 [expr {max($x2, $u2)}] $y2
        s23_tie $rd $vssN

        # Bias current sink, source on the even strips
        place sky130_fd_pr__nfet_01v8 $sink [expr {$s * 14.535}] $rowS w 4 l 1 nf 20 guard 1
        set bars($sink) [strap $sink 4 $vssS $drainS]
        s23_tie $sink $vssS

        # Output spine up to the top edge
        set xs [expr {$s * $spine}]
        foreach y [list $drainP $drainN $drainS] { vias $xs $y 2 3 }
        s23_wire metal3 $xs $drainP $xs [expr {$top - 1}]
        dict set ports $output [s23_pad $output [expr {$xs - 1}] [expr {$top - 2}] [expr {$xs + 1}] $top]
    }

    # Feedforward inputs, crossed: o1p drives XM16 and o1n drives XM15
    puts "s3: drawing the feedforward crossing"
    foreach {s input feedforward} {-1 o1p XM16 1 o1n XM15} {
        set xin [expr {$s * 3.0}]
        set x [expr {-$s * $column}]
        set y $track($s)
        dict set ports $input [s23_pad $input [expr {$xin - 1}] 0 [expr {$xin + 1}] 2]
        s23_wire metal3 $xin 1.0 $xin $y
        vias $xin $y 2 3
        s23_wire metal2 $xin $y $x $y
        vias $x $y 1 2
        lassign [dict get $bars($feedforward) bottom] x1 y1
        s23_wire metal1 $x $y $x $y1 0.3
    }

    # Join the alternating gate bars of XM13 and XM14 (cmc)
    foreach side {top bottom} {
        lassign [dict get $bars(XM13) $side] x1 y1 x2 y2
        rect metal1 $x1 $y1 [lindex [dict get $bars(XM14) $side] 2] $y2
    }
    set y1 [lindex [dict get $bars(XM13) bottom] 1]
    set y2 [lindex [dict get $bars(XM13) top] 3]
    rect metal1 -0.15 $y1 0.15 $y2
    set y [s23_gate [list 0 $y1 0 $y2] top 0 3]
    s23_wire metal3 0 $y 0 [expr {$top - 1}]
    dict set ports cmc [s23_pad cmc -1 [expr {$top - 2}] 1 $top]

    # Join the upper gate bars of XM11 and XM12 (nb)
    lassign [dict get $bars(XM11) top] x1 y1 x2 y2
    rect metal1 $x1 $y1 [lindex [dict get $bars(XM12) top] 2] $y2
    set y [s23_gate [list 4.5 $y1 4.5 $y2] top 4.5 3]
    s23_wire metal3 4.5 $y 4.5 [expr {$top - 1}]
    dict set ports nb [s23_pad nb 3.5 [expr {$top - 2}] 5.5 $top]

    # Supply rails and pads
    puts "s3: drawing the rails"
    rect metal2 [expr {-$half}] [expr {$vddP - 0.2}] [expr {$half - 2.5}] [expr {$vddP + 0.2}]
    foreach y [list $vssN $vssS] {
        rect metal2 [expr {-$half}] [expr {$y - 0.2}] $half [expr {$y + 0.2}]
        vias [expr {$half - 1}] $y 2 3
    }
    vias [expr {1 - $half}] $vddP 2 3
    dict set ports vdd [s23_pad vdd [expr {-$half}] [expr {$vddP - 1}] [expr {2 - $half}] [expr {$vddP + 1}]]
    dict set ports vss [s23_pad vss [expr {$half - 2}] [expr {$vssN - 0.6}] $half [expr {$vssS + 0.6}]]

    save ota_s3
    return $ports
}
