# offset_comp: the drawn comparator

source [file join [file dirname [info script]] draw.tcl]
load offset_comp

# Floor plan (um)
set left -55.5
set right 32.5
set top 127.9
set vdd_left -54.5
set vss_left -52.0
set vdd_right 29.0
set vss_right 31.5
set riser 25.5
set in_x 5.0

# Preamp heights: tail, pair rows, load array
set tail_y 7.0
set row1_y 19.7
set row2_y 33.4
set load_y 61.6

# Latch heights: the gate-side diffusion edge of each row, and the tracks of each channel by net.
# In BC, da and db take a track on each side of the crossing outputs. In CD and the top channel,
# q and qb reach each side's gates on mirrored tracks (inner, nearer the axis, and outer); they
# cross over in DE.
set line(A) 86.5
set line(B) 99.0
set line(C) 108.0
set line(D) 114.5
set line(E) 122.5
array set track {input 83.25 shield 84.05 clkl 84.85}
array set ab {da 95.8 db 95.8 ts 96.6 oa 97.4 ob 97.4}
array set bc {low 102.3 oa 103.1 ob 103.9 high 104.7}
array set cd {oa 109.7 ob 109.7 clkl 110.5 inner 111.3 ia 112.1 ib 112.1 outer 112.9}
array set de {q 116.8 qb 116.8 ia 116.8 ib 116.8 cmp 116.8 qd 116.8 s1 117.6 s2 117.6 \
              cross_q 118.4 cross_qb 119.2}
array set et {oa 124.2 ob 124.2 inner 125.0 ia 125.8 ib 125.8 outer 126.6}

# Gating and bias columns, left of the core
set column {-30.5 -34.9 -39.3 -43.7 -48.1}

# ---- Drawing procedures of this block ----

# Place a one-finger device with its gate contact on one side (top or bottom) only, and move it
# so that the diffusion edge on that side lies at height line
proc unit {device inst x line w l side} {
    set contacts [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    place sky130_fd_pr__$device $inst $x $line w $w l $l nf 1 guard 1 {*}$contacts
    lassign [lindex [dict get [mos_terms $inst $w] strips] 0] sx sy1 sy2
    set dy [expr {$line - ($side eq "top" ? $sy2 : $sy1)}]
    select cell $inst
    lassign [box values] bx1 by1
    move to $bx1 [expr {$by1 + [i $dy]}]
    select clear
    lset ::origin($inst) 1 [expr {[lindex $::origin($inst) 1] + round($dy * 200) / 200.0}]
    set terms [mos_terms $inst $w]
    set ::strips($inst) [dict get $terms strips]
    set ::gate($inst) [dict get $terms $side]
}

# Note a point of a net's metal2 track
proc hook {net x y} {
    lappend ::hooks([list $net $y]) $x
}

# Run strip k (0 on the left) on metal1 to the track at height y
proc strip_to_track {inst k net y} {
    lassign [lindex $::strips($inst) $k] x y1 y2
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $y1)}] [expr {$x + 0.115}] [expr {max($y, $y2)}]
    vias $x $y 1 2
    hook $net $x $y
}

# Drop strip k onto the supply rail at height y
proc strip_to_rail {inst k y} {
    vias [lindex $::strips($inst) $k 0] $y 1 2
}

# Run the gate contact on metal1 to the track at height y
proc gate_to_track {inst net y} {
    lassign [lindex $::gate($inst) 0] gx1 gy1 gx2 gy2
    set x [expr {round(($gx1 + $gx2) * 100) / 200.0}]
    rect metal1 [expr {$x - 0.13}] [expr {min($y, $gy1)}] [expr {$x + 0.13}] [expr {max($y, $gy2)}]
    vias $x $y 1 2
    hook $net $x $y
}

# Join tracks of one net at the heights given by a metal3 jumper at x
proc jump {net x args} {
    set ys [lsort -real $args]
    rect metal3 [expr {$x - 0.2}] [lindex $ys 0] [expr {$x + 0.2}] [lindex $ys end]
    foreach y $ys {
        vias $x $y 2 3
        hook $net $x $y
    }
}

# Draw every noted track
proc tracks {} {
    foreach key [lsort [array names ::hooks]] {
        lassign $key net y
        set xs $::hooks($key)
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
    }
}

# Stack vias from a metal2 rail to a metal4 strap, with enough metal3 between them
proc drop {x y} {
    vias $x $y 2 4
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
}

# Draw a supply rail at height y from x1 to a strap at xs, tying the listed devices' rings to it
proc rail {y x1 xs insts} {
    rect metal2 [expr {min($x1, $xs)}] [expr {$y - 0.2}] [expr {max($x1, $xs)}] [expr {$y + 0.2}]
    drop $xs $y
    foreach inst $insts { tie $inst $y }
}

# Input pair row: 2 dummy fingers, 4 segments of 8, 2 dummy fingers
# As in the OTA, one generator instance keeps one poly pitch and one diffusion; gates and
# drains are split by the wiring. Dummies have every terminal on tail, so LVS drops them.
proc pair_row {inst y gates side} {
    set nf 36
    place sky130_fd_pr__pfet_01v8_lvt $inst 0 $y w 10 l 1 nf $nf guard 1
    set terms [mos_terms $inst 10]
    set strips [dict get $terms strips]
    set pads [dict get $terms $side]
    set sign [expr {$side eq "bottom" ? -1 : 1}]

    # Name the finger gates
    set fingers [finger_gates $nf tail $gates 8]
    set drain {inp xa inn xb tail tail}

    # Strap sources and drains: xb above the sources, out to the left riser; xa below, to the right
    pair_straps $strips $fingers $drain tail xb xa $y 3.5 $::riser

    # Join the gate runs
    set runs [gate_runs $fingers $pads]

    # Tie dummy gates to their middle drain strip, outer runs to a line, inner runs to a riser
    set outer [lindex $gates 0]
    set line_y [expr {$y + $sign * 6.9}]
    set riser_y [expr {$y + $sign * 6.3}]
    set line_x {}
    foreach run $runs {
        lassign $run net xc py1 py2
        set edge [expr {$sign < 0 ? $py1 : $py2}]
        if {$net eq "tail"} {
            set end [expr {$y + $sign * 4.9}]
            rect metal1 [expr {$xc - 0.115}] [expr {min($py1, $end)}] [expr {$xc + 0.115}] [expr {max($py2, $end)}]
            continue
        }
        if {$net eq $outer} {
            set end $line_y
            lappend line_x $xc
        } else {
            set end $riser_y
            set xc [expr {$net eq "inp" ? -$::in_x : $::in_x}]
        }
        rect metal1 [expr {$xc - 0.15}] [expr {min($edge, $end)}] [expr {$xc + 0.15}] [expr {max($edge, $end)}]
        if {$net eq $outer} {
            vias $xc $end 1 2
        } else {
            vias $xc $end 1 3
        }
    }
    set xo [expr {$outer eq "inp" ? -$::in_x : $::in_x}]
    rect metal2 [expr {min([lindex $line_x 0], $xo) - 0.2}] [expr {$line_y - 0.2}] \
                [expr {max([lindex $line_x end], $xo) + 0.2}] [expr {$line_y + 0.2}]
    vias $xo $line_y 2 3
    return [list $line_y $riser_y]
}

# ---- Preamp ----

# Tail: sources (even strips) on the vdd bar below, drains on the tail bar above
puts "offset_comp: preamp tail and pair"
place sky130_fd_pr__pfet_01v8 MTail 0 $tail_y w 8 l 1 nf 4 guard 1
set bars [strap MTail 8 [expr {$tail_y - 2.0}] [expr {$tail_y + 2.0}]]
lassign [ring MTail] rx1 ry1 rx2 ry2
rail [expr {$tail_y - 2.0}] [expr {$rx1 - 0.1}] $vdd_right MTail
lassign [dict get $bars bottom] gx1 gy1 gx2 gy2
rect metal1 -0.13 0.8 0.13 $gy2
vias 0 0.8 1 2
hook pd 0 0.8

# Pair, ABBA by rows
lassign [pair_row MP1 $row1_y {inp inn inn inp} bottom] line1 riser1
lassign [pair_row MP2 $row2_y {inn inp inp inn} top] line2 riser2

# Tail riser
rect metal3 -0.2 [expr {$tail_y + 2.0}] 0.2 $row2_y
foreach y [list [expr {$tail_y + 2.0}] $row1_y $row2_y] { vias 0 $y 2 3 }

# Input risers from the bottom edge
rect metal3 [expr {-$in_x - 0.2}] 0 [expr {-$in_x + 0.2}] $riser2
rect metal3 [expr {$in_x - 0.2}] 0 [expr {$in_x + 0.2}] $line2

# Pair bulk: both facing ring sides on one metal1 band, and a vdd rail along it
set band1 [expr {[lindex [ring MP1] 3] - 0.085}]
set band2 [expr {[lindex [ring MP2] 1] + 0.085}]
set band_y [expr {round(($band1 + $band2) * 50) / 100.0}]
lassign [ring MP1] bx1 by1 bx2 by2
rect metal1 $bx1 [expr {$band1 - 0.13}] $bx2 [expr {$band2 + 0.13}]
for {set x -22.0} {$x <= 22.0} {set x [expr {$x + 4.0}]} {
    vias $x $band1 0 1
    vias $x $band2 0 1
    vias $x $band_y 1 2
}
rail $band_y -27.0 $vdd_right {}

# Output risers, xb on the left and xa on the right, up to the latch input track; xb's starts
# as low as xa's, so both carry the same metal
jump xb [expr {-$riser}] [expr {$row1_y + 3.5}] [expr {$row2_y + 3.5}] $track(input)
jump xa $riser [expr {$row1_y - 3.5}] [expr {$row2_y - 3.5}] $track(input)
rect metal3 [expr {-$riser - 0.2}] [expr {$row1_y - 3.5}] [expr {-$riser + 0.2}] [expr {$row1_y + 3.5}]

# ---- Loads ----

# Segments D B A A B A B B A D, with Rlb as B and Rla as A: the two loads share one centroid and
# mirror each other, with xb and xa on the two outer segments next to the dummies. Each load
# runs outer end, bottom, top, bottom: the long bottom joins share one metal2 track below the
# array, the adjacent ones are metal1, and the two crossing top joins take two metal2 tracks.
puts "offset_comp: loads"
place sky130_fd_pr__res_high_po_1p41 RL 0 $load_y w 1.41 l 35 nx 10
set heads [heads RL]
lassign [ring RL] lx1 ly1 lx2 ly2
set ring_top [expr {$ly2 - 0.085}]
set ring_bottom [expr {$ly1 + 0.085}]
set join_low [expr {$ring_top - 0.1}]
set join_high [expr {$ring_top + 0.7}]
proc head_pad {heads k side} {
    lassign [lindex $heads $k [expr {$side eq "top" ? 1 : 2}]] x1 y1 x2 y2
    return [list [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]]
}
set pad_top [lindex [head_pad $heads 0 top] 3]
set pad_bottom [lindex [head_pad $heads 0 bottom] 1]

# Adjacent bottom joins on metal1
foreach {a b} {2 3 6 7} {
    lassign [head_pad $heads $a bottom] x1 y1
    lassign [head_pad $heads $b bottom] u1 v1 u2 v2
    rect metal1 $x1 $y1 $u2 $v2
}

# Run heads on metal1 to their metal2 tracks: long bottom joins, crossing top joins, the
# outputs, and vss (tying the ring on the way)
foreach {k side net y} [list \
        1 bottom b_low $ring_bottom 4 bottom b_low $ring_bottom \
        5 bottom a_low $ring_bottom 8 bottom a_low $ring_bottom \
        4 top b_high $join_high 6 top b_high $join_high \
        3 top a_high $join_low 5 top a_high $join_low \
        1 top xb $track(input) 8 top xa $track(input) \
        0 top vss $track(shield) 2 top vss $track(shield) \
        7 top vss $track(shield) 9 top vss $track(shield)] {
    set x [lindex $heads $k 0]
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.15}] [expr {$pad_top - 0.1}] [expr {$x + 0.15}] $y
    } else {
        rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$pad_bottom + 0.1}]
    }
    vias $x $y 1 2
    if {$net eq "vss"} {
        vias $x $ring_top 0 1
    } else {
        hook $net $x $y
    }
}

# Tie the dummies' lower heads to the ring
foreach k {0 9} {
    set x [lindex $heads $k 0]
    rect metal1 [expr {$x - 0.15}] [expr {$ring_bottom - 0.13}] [expr {$x + 0.15}] [expr {$pad_bottom + 0.1}]
    vias $x $ring_bottom 0 1
}

# The vss rail above the array also shields the latch input track from clkl
rail $track(shield) -28.0 $vss_right {}

# ---- StrongARM latch ----

puts "offset_comp: StrongARM latch"
unit nfet_01v8 Mt 0 $line(A) 2 0.15 bottom
foreach {s input cross pull reset drain_reset pos neg diff gate_net} {
    -1 Mia Mca Mxa Mra Mrc oa ob da xb
     1 Mib Mcb Mxb Mrb Mrd ob oa db xa
} {
    # Strip indices: inner is the one nearer the axis
    set in [expr {$s < 0 ? 1 : 0}]
    set out [expr {1 - $in}]

    # Row A: input device, source inner on ts, drain outer
    unit nfet_01v8_lvt $input [expr {$s * 4.2}] $line(A) 8 1 bottom
    strip_to_track $input $out $diff $ab($diff)
    strip_to_track $input $in ts $ab(ts)
    gate_to_track $input $gate_net $track(input)

    # Row B: cross-coupled NMOS, drain inner on its own output, source outer on the input's drain
    unit nfet_01v8 $cross [expr {$s * 2.5}] $line(B) 2 0.3 bottom
    strip_to_track $cross $in $pos $bc($pos)
    strip_to_track $cross $out $diff $bc(low)
    gate_to_track $cross $neg $ab($neg)

    # Row C: reset PMOS on the output, cross-coupled PMOS, reset PMOS on the input's drain
    unit pfet_01v8 $reset [expr {$s * 1.755}] $line(C) 1 0.15 top
    unit pfet_01v8 $pull [expr {$s * 5.34}] $line(C) 2 0.3 top
    unit pfet_01v8 $drain_reset [expr {$s * 8.925}] $line(C) 1 0.15 top
    foreach {inst net} [list $reset $pos $pull $pos $drain_reset $diff] {
        strip_to_track $inst $in $net [expr {$net eq $diff ? $bc(high) : $bc($net)}]
        strip_to_rail $inst $out [expr {$line(C) - 0.21}]
    }
    gate_to_track $reset clkl $cd(clkl)
    gate_to_track $pull $neg $cd($neg)
    gate_to_track $drain_reset clkl $cd(clkl)

    # Jumpers: the input's drain from AB to both its BC tracks, and the opposite output through
    # every channel
    jump $diff [expr {$s * 6.5}] $ab($diff) $bc(low) $bc(high)

    # Give both tracks of the input's drain the same span
    hook $diff [lindex $::strips($drain_reset) $in 0] $bc(low)
    hook $diff [lindex $::strips($cross) $out 0] $bc(high)
    jump $neg [expr {$s * 7.5}] $ab($neg) $bc($neg) $cd($neg) $et($neg)
}

# Tail switch, clkl from the gating block and its mirror stub
strip_to_track Mt 0 ts $ab(ts)
strip_to_rail Mt 1 [expr {$line(A) + 0.21}]
gate_to_track Mt clkl $track(clkl)
jump clkl 0 $track(clkl) $cd(clkl)
hook clkl 5.2 $track(clkl)

rail [expr {$line(A) + 0.21}] -17.0 $vss_right {Mia Mt Mib}
rail [expr {$line(B) + 0.21}] -17.0 $vss_right {Mca Mcb}
rail [expr {$line(C) - 0.21}] -17.0 $vdd_right {Mrc Mxa Mra Mrb Mxb Mrd}

# ---- SR latch and output inverter ----

# a side on the right: oa -> ia, qb = NOR(ia, q), cmp = not qb; b side mirrored on the left:
# ob -> ib, q = NOR(ib, qb), qd = not q (a dummy load that matches cmp's inverter)
puts "offset_comp: SR latch"
foreach {s n2 n1 nb no p2 p1 pb po in_net out_net nor opp s_net o_net} {
     1 Msn2 Msn1 Mnba Mno Msp2 Msp1 Mpba Mpo oa ia qb q s1 cmp
    -1 Msn4 Msn3 Mnbb Mnd2 Msp4 Msp3 Mpbb Mpd2 ob ib q qb s2 qd
} {
    set in [expr {$s < 0 ? 1 : 0}]
    set out [expr {1 - $in}]
    foreach {x n p l} [list 2.0 $n2 $p2 0.15 6.4 $n1 $p1 0.15 10.4 $nb $pb 1 14.4 $no $po 0.15] {
        set w [expr {$n eq $nb ? 0.42 : ($n eq $no ? 1 : 0.5)}]
        unit nfet_01v8 $n [expr {$s * $x}] $line(D) $w $l bottom
        unit pfet_01v8 $p [expr {$s * $x}] $line(E) 2 0.15 top
        strip_to_rail $n $in [expr {$line(D) + 0.21}]
    }

    # NMOS drains and gates
    strip_to_track $n2 $out $nor $de($nor)
    strip_to_track $n1 $out $nor $de($nor)
    strip_to_track $nb $out $out_net $de($out_net)
    strip_to_track $no $out $o_net $de($o_net)
    gate_to_track $n2 $opp $cd(inner)
    gate_to_track $n1 $out_net $cd($out_net)
    gate_to_track $nb $in_net $cd($in_net)
    gate_to_track $no $nor $cd(outer)

    # PMOS: the series pair from vdd through s to the NOR output, the inverter and the output
    strip_to_track $p2 $in $s_net $de($s_net)
    strip_to_track $p2 $out $nor $de($nor)
    strip_to_track $p1 $in $s_net $de($s_net)
    strip_to_rail $p1 $out [expr {$line(E) - 0.21}]
    strip_to_rail $pb $in [expr {$line(E) - 0.21}]
    strip_to_track $pb $out $out_net $de($out_net)
    strip_to_rail $po $in [expr {$line(E) - 0.21}]
    strip_to_track $po $out $o_net $de($o_net)
    gate_to_track $p2 $opp $et(inner)
    gate_to_track $p1 $out_net $et($out_net)
    gate_to_track $pb $in_net $et($in_net)
    gate_to_track $po $nor $et(outer)

    # Merge the inverter's two drain pads, which lie closer than the metal1 spacing
    set xn [lindex $::strips($nb) $out 0]
    set xp [lindex $::strips($pb) $out 0]
    rect metal1 [expr {min($xn, $xp)}] [expr {$de($out_net) - 0.13}] [expr {max($xn, $xp)}] [expr {$de($out_net) + 0.13}]

    # Jumpers: the inverter output through CD, DE and the top channel; the NOR output to this
    # side's outer gates and across DE to the other side's inner ones
    jump $out_net [expr {$s * 12.4}] $cd($out_net) $de($out_net) $et($out_net)
    jump $nor [expr {$s * 4.2}] $cd(outer) $de($nor) $de(cross_$nor) $et(outer)
    jump $opp [expr {$s * 0.9}] $cd(inner) $de(cross_$opp) $et(inner)

    # Output to the top edge; qd gets the same wire, so that q and qb see equal loads
    jump $o_net [expr {$s * 16.2}] $de($o_net)
    rect metal3 [expr {$s * 16.2 - 0.2}] $de($o_net) [expr {$s * 16.2 + 0.2}] $top
}

rail [expr {$line(D) + 0.21}] -17.0 $vss_right {Mnd2 Mnbb Msn3 Msn4 Msn2 Msn1 Mnba Mno}
rail [expr {$line(E) - 0.21}] -17.0 $vdd_right {Mpd2 Mpbb Msp3 Msp4 Msp2 Msp1 Mpba Mpo}

# ---- Bias leg ----

# ncmp is the diode of the bias cell's 10 uA (Mdn through Msw); Mpass copies it to nd, and
# Mn1 into the PMOS diode pd that biases MTail. Mnoff and Mpoff hold both off when en is low.
puts "offset_comp: bias leg"
lassign $column c0 c1 c2 c3 c4
set bias_n 5.6
set bias_p 22.6
unit nfet_01v8 Mn1 $c0 $bias_n 4 1 bottom
unit nfet_01v8 Mnoff $c1 $bias_n 0.42 0.15 bottom
unit nfet_01v8_lvt Mpass $c2 $bias_n 1 0.5 bottom
unit nfet_01v8 Msw $c3 $bias_n 2 0.5 bottom
unit nfet_01v8 Mdn $c4 $bias_n 4 1 bottom
unit pfet_01v8 Mpd $c0 $bias_p 8 1 top
unit pfet_01v8 Mpoff $c1 $bias_p 0.42 0.15 top

foreach {inst k net y} {
    Mn1 1 pd 13.3  Mnoff 1 nd 12.5  Mpass 0 ncmp 11.7  Mpass 1 nd 12.5
    Msw 0 dsw 10.9  Msw 1 ncmp 11.7  Mdn 1 dsw 10.9
    Mpd 1 pd 13.3  Mpoff 0 pd 13.3
} { strip_to_track $inst $k $net $y }
foreach {inst net y} {
    Mn1 nd 4.0  Mnoff enb 3.2  Mpass enq 2.4  Msw enq 2.4  Mdn ncmp 1.6
    Mpd pd 24.2  Mpoff enq 25.0
} { gate_to_track $inst $net $y }
foreach {inst k} {Mn1 0 Mnoff 0 Mdn 0} { strip_to_rail $inst $k [expr {$bias_n + 0.21}] }
foreach {inst k} {Mpd 0 Mpoff 1} { strip_to_rail $inst $k [expr {$bias_p - 0.21}] }
rail [expr {$bias_n + 0.21}] -28.8 $vss_left {Mn1 Mnoff Mpass Msw Mdn}
rail [expr {$bias_p - 0.21}] -28.8 $vdd_left {Mpd Mpoff}

jump pd -28.3 0.8 13.3 24.2
jump nd -36.6 4.0 12.5
jump ncmp -41.5 1.6 11.7
rect metal3 -41.7 0 -41.3 1.6

# ---- Clock and enable gating ----

# clkl = NOR(clkb, enb): the latch resets while clk is low or en is low
puts "offset_comp: clock and enable gating"
set gate_n 81.0
set gate_p 91.7
foreach {col n p wp} {0 Mng1 Mpg2 4  1 Mng2 Mpg1 4  2 Mne2 Mpe2 2  3 Mne1 Mpe1 2  4 Mnc1 Mpc1 2} {
    set x [lindex $column $col]
    unit nfet_01v8 $n $x $gate_n 1 0.15 bottom
    unit pfet_01v8 $p $x $gate_p $wp 0.15 top
    strip_to_rail $n 0 [expr {$gate_n + 0.21}]
}
# clkl's track runs on into the core, to the tail switch
set clkl $track(clkl)
foreach {inst k net y} [list \
    Mng1 1 clkl $clkl  Mng2 1 clkl $clkl  Mne2 1 enq 85.65  Mne1 1 enb 84.05  Mnc1 1 clkb 83.25 \
    Mpg2 0 ng1 86.45  Mpg2 1 clkl $clkl  Mpg1 0 ng1 86.45  Mpe2 1 enq 85.65  Mpe1 1 enb 84.05 \
    Mpc1 1 clkb 83.25] { strip_to_track $inst $k $net $y }
foreach {inst k} {Mpg1 1 Mpe2 0 Mpe1 0 Mpc1 0} { strip_to_rail $inst $k [expr {$gate_p - 0.21}] }
foreach {inst net y} {
    Mng1 clkb 77.0  Mng2 enb 77.8  Mne2 enb 77.8  Mne1 en 78.6  Mnc1 clk 79.4
    Mpg2 enb 94.9  Mpg1 clkb 95.7  Mpe2 enb 94.9  Mpe1 en 94.1  Mpc1 clk 93.3
} { gate_to_track $inst $net $y }
rail [expr {$gate_n + 0.21}] -28.8 $vss_left {Mng1 Mng2 Mne2 Mne1 Mnc1}
rail [expr {$gate_p - 0.21}] -28.8 $vdd_left {Mpg2 Mpg1 Mpe2 Mpe1 Mpc1}

jump clk -50.3 79.4 93.3
jump en -42.0 78.6 94.1
jump clkb -46.0 77.0 83.25 95.7
jump enb -33.0 3.2 77.8 84.05 94.9
jump enq -37.6 2.4 25.0 85.65
rect metal3 -50.5 93.3 -50.1 $top
rect metal3 -42.2 94.1 -41.8 $top

# ---- Tracks, supplies and ports ----

puts "offset_comp: tracks, straps and ports"
tracks

# Straps on metal4: vdd on the left and top edges, vss on the right and bottom edges, and an
# inner pair beside each output riser, mirrored about the axis so that xa and xb see the same
rect metal4 [expr {$vdd_left - 1.0}] 0 [expr {$vdd_left + 1.0}] $top
rect metal4 [expr {$vss_left - 1.0}] 0 [expr {$vss_left + 1.0}] [expr {$top - 3.5}]
rect metal4 [expr {$vss_right - 1.0}] 0 [expr {$vss_right + 1.0}] $top
rect metal4 $left [expr {$top - 3.0}] [expr {$vdd_right + 1.0}] [expr {$top - 1.5}]
rect metal4 [expr {$vss_left - 1.0}] 1.5 $right 3.0
foreach sx {-1 1} {
    rect metal4 [expr {$sx * $vdd_right - 1.0}] 3.5 [expr {$sx * $vdd_right + 1.0}] $top
}
rect metal4 [expr {-$vss_right - 1.0}] 0 [expr {-$vss_right + 1.0}] [expr {$top - 3.5}]
pin vdd metal4 [expr {$vdd_left - 1.0}] [expr {$top - 3.0}] [expr {$vdd_left + 1.0}] [expr {$top - 1.5}]
pin vss metal4 [expr {$vss_right - 1.0}] 1.5 [expr {$vss_right + 1.0}] 3.0

# Port pads on metal3 at the edges
foreach {name x y} [list inp [expr {-$in_x}] 0 inn $in_x 0 ncmp -41.5 0 \
        clk -50.3 [expr {$top - 1.2}] en -42.0 [expr {$top - 1.2}] cmp 16.2 [expr {$top - 1.2}]] {
    pin $name metal3 [expr {$x - 0.6}] $y [expr {$x + 0.6}] [expr {$y + 1.2}]
}

finish offset_comp
quit -noprompt
