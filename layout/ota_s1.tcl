# ota: stage 1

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
    set fingers {}
    for {set f 0} {$f < $nf} {incr f} {
        if {$f < 2 || $f >= $nf - 2} {
            lappend fingers cs
        } else {
            lappend fingers [lindex $gates [expr {($f - 2) / 12}]]
        }
    }
    set drain {inp o1p inn o1n cs cs}

    # Strap sources and drains
    set bar [dict create o1p [expr {$y + 6}] cs $y o1n [expr {$y - 6}]]
    set x1 [expr {[lindex $strips 0 0] - 0.2}]
    set x2 [expr {[lindex $strips end 0] + 0.2}]
    rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect metal2 [expr {-$::s1_out_x - 0.4}] [expr {$y + 5.8}] $x2 [expr {$y + 6.2}]
    rect metal2 $x1 [expr {$y - 6.2}] [expr {$::s1_out_x + 0.4}] [expr {$y - 5.8}]
    set k 0
    foreach s $strips {
        set net [expr {$k % 2 ? [dict get $drain [lindex $fingers $k]] : "cs"}]
        vias [lindex $s 0] [dict get $bar $net] 1 2
        incr k
    }

    # Join the gate runs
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

# Segments in series
# The jumpers alternate bottom and top from the first segment, so with an even count both
# free ends (returned) are top pads.
proc s1_chain {inst} {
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
# A via box centred between 5 nm grid points loses a unit and falls under the minimum cut.
proc s1_centre {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {round(($x1 + $x2) * 50) / 100.0}] [expr {round(($y1 + $y2) * 50) / 100.0}]]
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
    lassign [s1_centre $hi] dx dy
    rect metal2 [expr {$xm - 0.2}] $dy [expr {$xm + 0.2}] [expr {$ym - 4.0}]
    vias $xm $dy 1 2

    # Tie Rdeg foot and rings to vss
    lassign [s1_centre $lo] dx dy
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
    lassign [s1_chain $bias] first last
    if {$sx < 0} { lassign [list $last $first] first last }
    lassign [s1_centre $first] px py
    vias $px [expr {[lindex $first 3] - 0.35}] 1 3
    lassign [s1_centre $last] qx qy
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
    lassign [s1_centre $hi] hx hy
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
