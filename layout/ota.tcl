# ota: the drawn three-stage OTA

source [file join [file dirname [info script]] draw.tcl]

# Floor plan (um)
set s1_tail_y 8.0
set s1_row_y {27.0 48.66}
set s1_rail_y 62.8
set s1_band_y 64.6
set s1_cap_y {110.5 137.9 165.3}
set s1_edge 66.0
set s1_top 182.0
set s1_out_x 62.5
set s1_in_x 8.0

# Input pair row: 2 dummy fingers, 4 segments of 12, 2 dummy fingers
# One generator instance per row keeps one poly pitch and one diffusion across the segments;
# gates and drains are split by the wiring. Dummies have every terminal on cs, so LVS drops them.
proc s1_pair_row {inst y gates side} {
    set nf 52
    place sky130_fd_pr__pfet_01v8_lvt $inst 0 $y w 20 l 2 nf $nf guard 1
    set terms [mos_terms $inst 20]
    set strips [dict get $terms strips]
    set pads [dict get $terms $side]
    set sign [expr {$side eq "bottom" ? -1 : 1}]
    lassign [ring $inst] rx1 ry1 rx2 ry2
    set ring_y [expr {$side eq "bottom" ? $ry1 + 0.085 : $ry2 - 0.085}]

    # Name the finger gates
    set fingers [finger_gates $nf cs $gates 12]
    set drain {inp o1p inn o1n cs cs}

    # Strap sources and drains
    pair_straps $strips $fingers $drain cs o1p o1n $y 6 $::s1_out_x

    # Join the gate runs
    set runs [gate_runs $fingers $pads]

    # Tie dummies to the ring, outer runs to a line, inner runs to a riser
    set outer [lindex $gates 0]
    set line_y [expr {$y + $sign * 11.6}]
    set riser_y [expr {$y + $sign * 11.0}]
    set line_x {}
    foreach run $runs {
        lassign $run net xc py1 py2
        set edge [expr {$sign < 0 ? $py1 : $py2}]
        if {$net eq "cs"} {
            set end $ring_y
        } elseif {$net eq $outer} {
            set end $line_y
            lappend line_x $xc
        } else {
            set end $riser_y
            set xc [expr {$net eq "inp" ? -$::s1_in_x : $::s1_in_x}]
        }
        rect metal1 [expr {$xc - 0.15}] [expr {min($edge, $end)}] [expr {$xc + 0.15}] [expr {max($edge, $end)}]
        if {$net eq "cs"} {
            vias $xc $end 0 1
        } elseif {$net eq $outer} {
            vias $xc $end 1 2
        } else {
            vias $xc $end 1 3
        }
    }
    set xo [expr {$outer eq "inp" ? -$::s1_in_x : $::s1_in_x}]
    rect metal2 [expr {min([lindex $line_x 0], $xo) - 0.2}] [expr {$line_y - 0.2}] \
                [expr {max([lindex $line_x end], $xo) + 0.2}] [expr {$line_y + 0.2}]
    vias $xo $line_y 2 3
}

# Load band, one side (sx -1 for o1p, 1 for o1n)
proc s1_load_side {sx load deg bias zero} {
    set yb $::s1_band_y
    set rail $::s1_rail_y

    # Place load, Rdeg, Rb1 and Rc
    set yr [expr {$yb + 15.23}]
    set yd [expr {$yb + 5.23}]
    set ym [expr {$yd + 5.23 + 1.4 + 8.87}]
    set xr [expr {$sx * 6.0}]
    set xm [expr {$sx * 16.0}]
    set xc [expr {$sx * 57.5}]
    place sky130_fd_pr__nfet_01v8_lvt $load $xm $ym w 16 l 0.5 nf 6 guard 1
    place sky130_fd_pr__res_high_po_5p73 $deg $xm $yd w 5.73 l 5
    place sky130_fd_pr__res_high_po_0p35 $bias $xr $yr w 0.35 l 25 nx 8
    set yc [expr {$ym + 4.0 + 1.5975}]
    place sky130_fd_pr__res_high_po_1p41 $zero $xc $yc w 1.41 l 1.2

    # Strap the load, drains to the o1 riser
    set bars [strap $load 16 [expr {$ym - 4.0}] [expr {$ym + 4.0}]]
    lassign [dict get $bars b] bx1 by1 bx2 by2
    set inner [expr {$sx * 12.6}]
    rect metal2 [expr {min($bx1, $sx * ($::s1_out_x + 0.4))}] $by1 \
                [expr {max($bx2, $sx * ($::s1_out_x + 0.4))}] $by2
    rect metal2 [expr {min($bx1, $inner - 0.2)}] $by1 [expr {max($bx2, $inner + 0.2)}] $by2
    vias [expr {$sx * $::s1_out_x}] [expr {$ym + 4.0}] 2 3

    # Join source and Rdeg
    lassign [shapes $deg viali] lo hi
    if {[lindex $lo 1] > [lindex $hi 1]} { lassign [list $hi $lo] lo hi }
    lassign [centre $hi] dx dy
    rect metal2 [expr {$xm - 0.2}] $dy [expr {$xm + 0.2}] [expr {$ym - 4.0}]
    vias $xm $dy 1 2

    # Tie Rdeg foot and rings to vss
    lassign [centre $lo] dx dy
    rect metal1 [expr {$xm - 1.0}] [expr {$rail - 0.3}] [expr {$xm + 1.0}] $dy
    lassign [ring $deg] gx1 gy1 gx2 gy2
    vias $xm [expr {$gy1 + 0.085}] 0 1
    lassign [ring $load] lx1 ly1 lx2 ly2
    set tie [expr {$xm - $sx * 1.5}]
    rect metal1 [expr {$tie - 0.15}] [expr {$gy2 - 0.085}] [expr {$tie + 0.15}] [expr {$ly1 + 0.085}]
    vias $tie [expr {$gy2 - 0.085}] 0 1
    vias $tie [expr {$ly1 + 0.085}] 0 1
    lassign [ring $bias] gx1 gy1 gx2 gy2
    rect metal1 [expr {$xr - 0.15}] [expr {$rail - 0.3}] [expr {$xr + 0.15}] [expr {$gy1 + 0.085}]
    vias $xr [expr {$gy1 + 0.085}] 0 1
    lassign [ring $zero] gx1 gy1 gx2 gy2
    rect metal1 [expr {$xc - 0.15}] [expr {$rail - 0.3}] [expr {$xc + 0.15}] [expr {$gy1 + 0.085}]
    vias $xc [expr {$gy1 + 0.085}] 0 1

    # Chain Rb1, x on the inner end
    lassign [chain $bias] first last
    if {$sx < 0} { lassign [list $last $first] first last }
    lassign [centre $first] px py
    vias $px [expr {[lindex $first 3] - 0.35}] 1 3
    lassign [centre $last] qx qy
    rect metal2 [expr {min($qx, $inner) - 0.2}] [expr {$qy - 0.2}] [expr {max($qx, $inner) + 0.2}] [expr {$qy + 0.2}]
    rect metal2 [expr {$inner - 0.2}] [expr {$ym + 4.0}] [expr {$inner + 0.2}] [expr {$qy + 0.2}]
    vias $qx $qy 1 2
    set x_bottom [expr {[lindex $first 3] - 0.5}]

    # Lift the load gate to x
    lassign [dict get $bars top] tx1 ty1 tx2 ty2
    set gate_y [expr {$ly2 + 0.5}]
    rect metal1 [expr {$xm - 0.15}] $ty1 [expr {$xm + 0.15}] $gate_y
    vias $xm $gate_y 1 3

    # Join Rc to o1 and the Cc lanes
    lassign [shapes $zero viali] lo hi
    if {[lindex $lo 1] > [lindex $hi 1]} { lassign [list $hi $lo] lo hi }
    vias $xc [expr {$ym + 4.0}] 1 2
    lassign [centre $hi] hx hy
    vias $xc $hy 1 3
    set lane [expr {[lindex $::s1_cap_y 0] - 13.7}]
    rect metal3 [expr {$xc - 0.3}] $hy [expr {$xc + 0.3}] $lane
    vias $xc $lane 3 4
    return [list $x_bottom $gate_y]
}

# Cc array
# Rows p n p n, n p p n and n p n p give both sides one centroid. Every bottom plate is x,
# so one metal3 sheet holds them, and the top plates reach metal4 lanes between the rows
# (p below even rows, n below odd ones).
proc s1_cc_array {} {
    set pattern {{p n p n} {n p p n} {n p n p}}
    set pitch 28.06
    set rows $::s1_cap_y
    set lanes {}
    foreach y $rows { lappend lanes [expr {$y - 13.7}] }
    lappend lanes [expr {[lindex $rows end] + 13.7}]
    set reach [dict create]
    for {set r 0} {$r < 3} {incr r} {
        set y [lindex $rows $r]
        for {set c 0} {$c < 4} {incr c} {
            set x [expr {($c - 1.5) * $pitch}]
            set net [lindex $pattern $r $c]
            place sky130_fd_pr__cap_mim_m3_1 Cc$net$r$c $x $y w 25 l 25
            set lane [expr {$r % 2 == ($net eq "p" ? 0 : 1) ? $r : $r + 1}]
            set ly [lindex $lanes $lane]
            set stub [expr {$x - 0.73}]
            rect metal4 [expr {$stub - 1.0}] [expr {min($y, $ly) - ($lane == $r ? 0.6 : -12.0)}] \
                        [expr {$stub + 1.0}] [expr {max($y, $ly) + ($lane == $r ? -12.0 : 0.6)}]
            dict lappend reach $lane [expr {$stub - 1.0}] [expr {$stub + 1.0}]
        }
    }

    # Join p lanes on the left, n lanes on the right
    set edge 57.5
    for {set k 0} {$k < 4} {incr k} {
        set xs [dict get $reach $k]
        set ly [lindex $lanes $k]
        if {$k % 2 == 0} {
            rect metal4 [expr {-$edge - 0.6}] [expr {$ly - 0.6}] [tcl::mathfunc::max {*}$xs] [expr {$ly + 0.6}]
        } else {
            rect metal4 [tcl::mathfunc::min {*}$xs] [expr {$ly - 0.6}] [expr {$edge + 0.6}] [expr {$ly + 0.6}]
        }
    }
    rect metal4 [expr {-$edge - 0.6}] [expr {[lindex $lanes 0] - 0.6}] [expr {-$edge + 0.6}] [expr {[lindex $lanes 2] + 0.6}]
    rect metal4 [expr {$edge - 0.6}] [expr {[lindex $lanes 0] - 0.6}] [expr {$edge + 0.6}] [expr {[lindex $lanes 3] + 0.6}]

    # Fill the bottom-plate sheet
    set half [expr {1.5 * $pitch + 13.43}]
    rect metal3 -$half [expr {[lindex $rows 0] - 12.7}] $half [expr {[lindex $rows end] + 12.7}]
    return [expr {[lindex $rows 0] - 12.7}]
}

proc draw_s1 {} {
    load ota_s1
    set edge $::s1_edge
    set yt $::s1_tail_y
    lassign $::s1_row_y y1 y2
    set xi $::s1_in_x
    set xo $::s1_out_x

    # Tail
    puts "ota_s1: tail and input pair"
    place sky130_fd_pr__pfet_01v8 MT 0 $yt w 8 l 1 nf 60 guard 1
    set bars [strap MT 8 [expr {$yt - 2.0}] [expr {$yt + 2.0}]]
    rect metal2 [expr {-$edge + 1.0}] [expr {$yt - 2.3}] [expr {$edge - 1.0}] [expr {$yt - 1.7}]
    lassign [ring MT] rx1 ry1 rx2 ry2
    vias [expr {$rx1 + 0.085}] [expr {$yt - 2.0}] 0 2
    vias [expr {$rx2 - 0.085}] [expr {$yt - 2.0}] 0 2
    lassign [dict get $bars bottom] gx1 gy1 gx2 gy2
    set pb_y [expr {$ry1 - 0.2}]
    rect metal1 -0.15 $pb_y 0.15 $gy2
    vias 0 $pb_y 1 3
    rect metal3 -0.4 0 0.4 $pb_y

    # Input pair, ABBA by rows
    s1_pair_row MP1 $y1 {inp inn inn inp} bottom
    s1_pair_row MP2 $y2 {inn inp inp inn} top

    # cs riser and pair bulk ties
    rect metal3 -0.4 [expr {$yt + 1.8}] 0.4 [expr {$y2 + 0.2}]
    foreach y [list [expr {$yt + 2.0}] $y1 $y2] { vias 0 $y 2 3 }
    foreach y [list [expr {$y1 - 10.83}] [expr {$y1 + 10.83}]] { vias 0 $y 0 3 }

    # Input risers
    rect metal3 [expr {-$xi - 0.4}] 0 [expr {-$xi + 0.4}] [expr {$y2 + 11.2}]
    rect metal3 [expr {$xi - 0.4}] 0 [expr {$xi + 0.4}] [expr {$y2 + 11.8}]

    # Output risers
    foreach sx {-1 1} {
        rect metal3 [expr {$sx * $xo - 0.4}] [expr {$y1 - 6.2}] [expr {$sx * $xo + 0.4}] $::s1_top
        foreach y [list $y1 $y2] {
            vias [expr {$sx * $xo}] [expr {$y + ($sx < 0 ? 6.0 : -6.0)}] 2 3
        }
    }

    # vss rail
    rect metal1 [expr {-$edge + 1.0}] [expr {$::s1_rail_y - 0.3}] [expr {$edge - 1.0}] [expr {$::s1_rail_y + 0.3}]

    # Load band and x
    puts "ota_s1: loads, resistors and Cc"
    lassign [s1_load_side -1 M3 Rdeg3 Rb1p Rcp] x_bottom gate_y
    s1_load_side 1 M4 Rdeg4 Rb1n Rcn
    set sheet [s1_cc_array]
    rect metal3 -16.4 [expr {$x_bottom - 0.3}] 16.4 [expr {$gate_y + 0.3}]
    rect metal3 -0.4 $gate_y 0.4 [expr {$sheet + 0.5}]

    # Ports
    set ports [dict create]
    foreach {name x1 y1 x2 y2} [list \
            inp [expr {-$xi - 1}] 0 [expr {-$xi + 1}] 2 \
            pb -1 0 1 2 \
            inn [expr {$xi - 1}] 0 [expr {$xi + 1}] 2 \
            o1p [expr {-$xo - 1}] [expr {$::s1_top - 2}] [expr {-$xo + 1}] $::s1_top \
            o1n [expr {$xo - 1}] [expr {$::s1_top - 2}] [expr {$xo + 1}] $::s1_top \
            vdd -$edge [expr {$yt - 3}] [expr {-$edge + 2}] [expr {$yt - 1}] \
            vss -$edge [expr {$::s1_rail_y - 1}] [expr {-$edge + 2}] [expr {$::s1_rail_y + 1}]] {
        pin $name metal3 $x1 $y1 $x2 $y2
        dict set ports $name [list $x1 $y1 $x2 $y2]
    }

    # Supply vias, right-edge pads
    vias [expr {-$edge + 1}] [expr {$yt - 2}] 2 3
    vias [expr {$edge - 1}] [expr {$yt - 2}] 2 3
    vias [expr {-$edge + 1}] $::s1_rail_y 1 3
    vias [expr {$edge - 1}] $::s1_rail_y 1 3
    pin vdd metal3 [expr {$edge - 2}] [expr {$yt - 3}] $edge [expr {$yt - 1}]
    pin vss metal3 [expr {$edge - 2}] [expr {$::s1_rail_y - 1}] $edge [expr {$::s1_rail_y + 1}]

    save ota_s1
    puts "ota_s1: saved"
    return $ports
}

# Draw a stage's supply rails on metal2 (vdd at vdd_y, vss at both vss heights) and their pads:
# vdd on the left edge, vss on the right. Returns the two pads.
proc s23_rails {half vdd_y vss_low vss_high} {
    rect metal2 [expr {-$half}] [expr {$vdd_y - 0.2}] [expr {$half - 2.5}] [expr {$vdd_y + 0.2}]
    foreach y [list $vss_low $vss_high] {
        rect metal2 [expr {-$half}] [expr {$y - 0.2}] $half [expr {$y + 0.2}]
        vias [expr {$half - 1}] $y 2 3
    }
    vias [expr {1 - $half}] $vdd_y 2 3
    return [dict create \
        vdd [pad vdd [expr {-$half}] [expr {$vdd_y - 1}] [expr {2 - $half}] [expr {$vdd_y + 1}]] \
        vss [pad vss [expr {$half - 2}] [expr {$vss_low - 0.6}] $half [expr {$vss_high + 0.6}]]]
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
        tie $pair $vssN

        # Degeneration a, b, c from the pair outward, in series to vss
        place sky130_fd_pr__res_high_po_5p73 $rd [expr {$s * 20.33}] $rowN w 5.73 l 5 nx 3 guard 1
        set heads [heads $rd]
        if {$s < 0} { set heads [lreverse $heads] }
        lassign $heads a b c
        vias [lindex $a 0] $sourceN 1 2
        wire metal2 0.4 [list [lindex $a 0] $sourceN $x $sourceN]

        # Join a and b at their lower heads (s5b), b and c at their upper heads (s5c)
        foreach {one two end} [list $a $b 2 $b $c 1] {
            lassign [lindex $one $end] x1 y1 x2 y2
            lassign [lindex $two $end] u1 v1 u2 v2
            rect metal1 [expr {min($x1, $u1)}] $y1 [expr {max($x2, $u2)}] $y2
        }
        vias [lindex $c 0] $vssN 1 2
        tie $rd $vssN

        # Input from the bottom edge onto the pair's lower gate bar
        # Place the o1 pads at x = -3 and +3 in both stages, under the top cell's metal4 run to s3.
        set xin [expr {$s * 3.0}]
        lassign [dict get $bars($pair) bottom] x1 y1 x2 y2
        rect metal1 [expr {min($x1, $xin - 0.18)}] $y1 [expr {max($x2, $xin + 0.18)}] $y2
        set y [gate_vias [list $xin $y1 $xin $y2] bottom $xin 3]
        wire metal3 0.4 [list $xin 1.0 $xin $y]
        dict set ports $input [pad $input [expr {$xin - 1}] 0 [expr {$xin + 1}] 2]

        # Load, source on the outer strips
        place sky130_fd_pr__pfet_01v8_lvt $load $x $rowP w 10 l 0.5 nf 2 guard 1
        set bars($load) [strap $load 10 $vddP $drainP]
        tie $load $vddP

        # Rb2 between o2 and y, beside the load
        set xb [expr {$s * 3.5}]
        place sky130_fd_pr__res_high_po_0p35 $rb $xb $rowP w 0.35 l 7 guard 1
        vias $xb $drainP 1 2
        wire metal2 0.4 [list $xb $drainP $x $drainP]
        tie $rb $vssP

        # Output spine up to the top edge
        # Centre the o2 pads on the gate column of XM9 and XM10, so the pads of abutted stages meet.
        set xs [expr {$s * $spine}]
        vias $xs $drainN 2 3
        vias $xs $drainP 2 3
        wire metal3 0.4 [list $xs $drainN $xs [expr {$top - 1}]]
        dict set ports $output [pad $output [expr {$x - 1}] [expr {$top - 2}] [expr {$x + 1}] $top]
    }

    # Node y: both load gates and both Rb2 lower heads on one metal1 bar
    lassign [dict get $bars(XM7) bottom] x1 y1 x2 y2
    rect metal1 $x1 $y1 [lindex [dict get $bars(XM8) bottom] 2] $y2

    # Supply rails and pads
    puts "s2: drawing the rails"
    set ports [dict merge $ports [s23_rails $half $vddP $vssN $vssP]]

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
        tie $driver $vddP

        # Gate from the bottom edge
        set y [gate_vias [dict get $bars($driver) bottom] bottom $x 3]
        wire metal3 0.4 [list $x 1.0 $x $y]
        dict set ports $gate [pad $gate [expr {$x - 1}] 0 [expr {$x + 1}] 2]

        # Feedforward device, source on the even strips
        place sky130_fd_pr__nfet_01v8_lvt $feedforward $x $rowN w 16 l 0.5 nf 4 guard 1
        set bars($feedforward) [strap $feedforward 16 $sourceN $drainN]
        tie $feedforward $vssN

        # Common-mode control device beside the axis
        set xc [expr {$s * 2.6}]
        place sky130_fd_pr__nfet_01v8_lvt $control $xc $rowN w 8 l 0.18 nf 4 guard 1
        set bars($control) [strap $control 8 $vssN $drainN]
        wire metal2 0.4 [list $x $drainN $xc $drainN]
        tie $control $vssN

        # Degeneration: a in series, b and c in parallel to vss
        place sky130_fd_pr__res_high_po_5p73 $rd [expr {$s * 21.15}] [expr {$rowN - 0.6}] \
            w 5.73 l 5 nx 3 guard 1
        set heads [heads $rd]
        if {$s < 0} { set heads [lreverse $heads] }
        lassign $heads a b c
        vias [lindex $a 0] $sourceN 1 2
        wire metal2 0.4 [list [lindex $a 0] $sourceN $x $sourceN]
        vias [lindex $b 0] $vssN 1 2
        vias [lindex $c 0] $vssN 1 2
        lassign [lindex $a 2] x1 y1 x2 y2
        lassign [lindex $c 2] u1 v1 u2 v2
        rect metal1 [expr {min($x1, $u1)}] $y1 [expr {max($x2, $u2)}] $y2
        tie $rd $vssN

        # Bias current sink, source on the even strips
        place sky130_fd_pr__nfet_01v8 $sink [expr {$s * 14.535}] $rowS w 4 l 1 nf 20 guard 1
        set bars($sink) [strap $sink 4 $vssS $drainS]
        tie $sink $vssS

        # Output spine up to the top edge
        set xs [expr {$s * $spine}]
        foreach y [list $drainP $drainN $drainS] { vias $xs $y 2 3 }
        wire metal3 0.4 [list $xs $drainP $xs [expr {$top - 1}]]
        dict set ports $output [pad $output [expr {$xs - 1}] [expr {$top - 2}] [expr {$xs + 1}] $top]
    }

    # Feedforward inputs, crossed: o1p drives XM16 and o1n drives XM15
    puts "s3: drawing the feedforward crossing"
    foreach {s input feedforward} {-1 o1p XM16 1 o1n XM15} {
        set xin [expr {$s * 3.0}]
        set x [expr {-$s * $column}]
        set y $track($s)
        dict set ports $input [pad $input [expr {$xin - 1}] 0 [expr {$xin + 1}] 2]
        wire metal3 0.4 [list $xin 1.0 $xin $y]
        vias $xin $y 2 3
        wire metal2 0.4 [list $xin $y $x $y]
        vias $x $y 1 2
        lassign [dict get $bars($feedforward) bottom] x1 y1
        wire metal1 0.3 [list $x $y $x $y1]
    }

    # Join the alternating gate bars of XM13 and XM14 (cmc)
    foreach side {top bottom} {
        lassign [dict get $bars(XM13) $side] x1 y1 x2 y2
        rect metal1 $x1 $y1 [lindex [dict get $bars(XM14) $side] 2] $y2
    }
    set y1 [lindex [dict get $bars(XM13) bottom] 1]
    set y2 [lindex [dict get $bars(XM13) top] 3]
    rect metal1 -0.15 $y1 0.15 $y2
    set y [gate_vias [list 0 $y1 0 $y2] top 0 3]
    wire metal3 0.4 [list 0 $y 0 [expr {$top - 1}]]
    dict set ports cmc [pad cmc -1 [expr {$top - 2}] 1 $top]

    # Join the upper gate bars of XM11 and XM12 (nb)
    lassign [dict get $bars(XM11) top] x1 y1 x2 y2
    rect metal1 $x1 $y1 [lindex [dict get $bars(XM12) top] 2] $y2
    set y [gate_vias [list 4.5 $y1 4.5 $y2] top 4.5 3]
    wire metal3 0.4 [list 4.5 $y 4.5 [expr {$top - 1}]]
    dict set ports nb [pad nb 3.5 [expr {$top - 2}] 5.5 $top]

    # Supply rails and pads
    puts "s3: drawing the rails"
    set ports [dict merge $ports [s23_rails $half $vddP $vssN $vssS]]

    save ota_s3
    return $ports
}

# Place a stage cell with its origin at (0, y)
proc stage {cell inst y} {
    load $cell
    select top cell
    lassign [box values] x1 y1
    load ota
    box $x1 [expr {[i $y] + $y1}] $x1 [expr {[i $y] + $y1}]
    getcell $cell
    identify $inst
    select clear
}

# Shift a port pad of a stage placed at height y
proc at {ports name y} {
    lassign [dict get $ports $name] x1 y1 x2 y2
    return [list $x1 [expr {$y1 + $y}] $x2 [expr {$y2 + $y}]]
}

# Draw the stages
set ports1 [draw_s1]
set ports2 [draw_s2]
set ports3 [draw_s3]

# Stack the stages: s3 sits on s2, whose top o2 pads meet s3's bottom ones
load ota
set y1 0.0
set y2 [expr {[lindex [dict get $ports1 o1p] 3] + 6.0}]
set y3 [expr {$y2 + [lindex [dict get $ports2 o2p] 3]}]
stage ota_s1 xs1 $y1
stage ota_s2 xs2 $y2
stage ota_s3 xs3 $y3

# Route o1 to s2 on metal3 and on to s3's ff devices on metal4 over s2
set gap [expr {$y2 - 3.0}]
foreach net {o1p o1n} {
    lassign [centre [at $ports1 $net $y1]] xa ya
    lassign [centre [at $ports2 $net $y2]] xb yb
    lassign [centre [at $ports3 $net $y3]] xc yc
    wire metal3 0.5 [list $xa $ya $xa $gap $xb $gap $xb $yb]
    vias $xb $yb 3 4
    vias $xc $yc 3 4
    wire metal4 0.5 [list $xb $yb $xc $yc]
}

# Feed vdd from a rail on the left and vss from one on the right, on metal4
set top [expr {$y3 + [lindex [dict get $ports3 outp] 3]}]
set rail {vdd -72.0 vss 72.0}
foreach net {vdd vss} {
    set xr [dict get $rail $net]
    rect metal4 [expr {$xr - 1.5}] 0 [expr {$xr + 1.5}] $top
    foreach {ports y} [list $ports1 $y1 $ports2 $y2 $ports3 $y3] {
        lassign [centre [at $ports $net $y]] xp yp
        # s1 has its supply pads on both edges
        if {($xp < 0) != ($xr < 0)} {
            if {$ports ne $ports1} continue
            set xp [expr {-$xp}]
        }
        wire metal3 1.0 [list $xp $yp $xr $yp]
        vias $xr $yp 3 4
    }
    pin $net metal4 [expr {$xr - 1.5}] 0 [expr {$xr + 1.5}] 3.0
}

# Label the ports on the stages' own pads
foreach net {inp inn pb} { pin $net metal3 {*}[at $ports1 $net $y1] }
foreach net {outp outn cmc nb} { pin $net metal3 {*}[at $ports3 $net $y3] }

finish ota
quit -noprompt
