# offset_dac: the drawn 6-bit current-steering DAC

source [file join [file dirname [info script]] draw.tcl]
load offset_dac

# Unit map of the source array, top row first
# A digit is a unit of that bit, D a unit of the pdac diode MPD and - a dummy. Bit 0 sits at the
# centre and every other cell has its point-symmetric twin in the same group, so each group's
# centroid is the array's centre. A ring of dummies is added around the map.
set unit_map {
    453D5
    5424-
    DD5D5
    -D35D
    D55D4
    5-554
    5D-D5
    355D3
    5444D
    21012
    D4445
    3D553
    5D-D5
    455-5
    4D55D
    D53D-
    5D5DD
    -4245
    5D354
}

# Floor plan (um), from the bottom edge up
set unit_pitch 15.43
set row_n 4.0
set row_p 7.6
set row_s 11.5
set rail_vgn [expr {$row_s + 1.8}]
set rail_vgp [expr {$row_s + 2.6}]
set row_k [expr {$row_s + 7.6}]
set sink_pad [expr {$row_k + 6.3 / 2 + 0.12}]
set sink_rail [expr {$sink_pad + 0.51}]
set array_bottom [expr {$sink_rail + 6.2}]
set lane 57.0

# Metal3 trunk of each net over an array column, about the column's centre
set trunk {vdd -6.2 pdac -4.6 x5 -3.0 x4 -1.4 x3 0.2 x2 1.8 x1 3.4 x0 5.0}

# Drop a via1 on a narrow strip or pad, its metal1 and metal2 widened along the given axes
# Neighbouring strips of a small device sit 0.44 um apart, too close for via1_draw's side flaps.
proc via1 {x y {m1 ns} {m2 ns}} {
    set h [expr {round(0.13 * $::um)}]
    set grow [expr {round(0.05 * $::um)}]
    set cx [i $x]
    set cy [i $y]
    box [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    paint via1
    foreach layer {m1 m2} axis [list $m1 $m2] {
        if {$axis eq "ns"} {
            box [expr {$cx - $h}] [expr {$cy - $h - $grow}] [expr {$cx + $h}] [expr {$cy + $h + $grow}]
        } else {
            box [expr {$cx - $h - $grow}] [expr {$cy - $h}] [expr {$cx + $h + $grow}] [expr {$cy + $h}]
        }
        paint $layer
    }
}

# Widen a small device's gate pads outward, to the metal1 minimum area
proc pads {inst w} {
    set t [mos_terms $inst $w]
    foreach side {top bottom} dy {0.1 -0.1} {
        foreach p [dict get $t $side] {
            lassign $p x1 y1 x2 y2
            if {$dy > 0} { rect metal1 $x1 $y1 $x2 [expr {$y2 + $dy}] } else { rect metal1 $x1 [expr {$y1 + $dy}] $x2 $y2 }
        }
    }
}

# Rows of the full grid, bottom up, with the dummy ring
set core [lreverse $unit_map]
set columns [expr {[string length [lindex $core 0]] + 2}]
set grid [list [string repeat - $columns]]
foreach line $core { lappend grid "-$line-" }
lappend grid [string repeat - $columns]
set rows [llength $grid]

# Place the array columns
# Each column is one generator instance of stacked units inside its own guard ring; the
# columns abut, so neighbours share a ring side and one n-well.
puts "offset_dac: placing the array ($columns x $rows units)"
set array_half [expr {($rows * 2.825 + 0.485) / 2.0}]
set array_y [expr {$array_bottom + $array_half}]
for {set c 0} {$c < $columns} {incr c} {
    set xc [expr {($c - ($columns - 1) / 2.0) * $unit_pitch}]
    place sky130_fd_pr__pfet_01v8 A$c $xc $array_y w 2 l 14 nf 1 m $rows guard 1 topc 1 botc 0
    set column_x($c) $xc
}
lassign [ring A0] rx1 ry1 rx2 ry2
set ring_bottom [expr {$ry1 + 0.085}]
set ring_top [expr {$ry2 - 0.085}]
if {abs($rx2 - $rx1 - 0.17 - $unit_pitch) > 0.001} { error "offset_dac: column pitch is not $unit_pitch" }

# Wire every unit: source to vdd, drain and gate to their trunks
# Dummies have all three terminals on vdd, so LVS drops them as shorted.
puts "offset_dac: wiring the units"
array set reach {}
for {set c 0} {$c < $columns} {incr c} {
    set xc $column_x($c)
    set r 0
    foreach u [column_units A$c] {
        set mark [string index [lindex $grid $r] $c]
        switch -- $mark {
            - { set drain vdd; set gate vdd }
            D { set drain pdac; set gate pdac }
            default { set drain x$mark; set gate pdac }
        }
        set yd [wire_unit $xc $trunk $u $drain $gate]
        foreach {net y} [list $drain $yd $gate [lindex $u 3]] {
            lappend reach($c,$net) $y
        }
        incr r
    }
}

# Bus lines under the array, one for each bit, and the drops to the switches
# The drops run down the seams between columns, clear of every trunk.
set bus_y {}
for {set k 0} {$k < 6} {incr k} {
    dict set bus_y x$k [expr {$ring_bottom - 1.2 - 0.8 * $k}]
}
set slice_x {}
for {set k 0} {$k < 6} {incr k} {
    dict set slice_x $k [expr {(2.5 - $k) * $unit_pitch}]
}

# Draw the trunks
puts "offset_dac: drawing the trunks and buses"
set top_pdac [expr {$ring_top + 1.0}]
set top_vdd [expr {$ring_top + 1.8}]
array set span {}
for {set c 0} {$c < $columns} {incr c} {
    set xc $column_x($c)
    vdd_trunk A$c [expr {$xc + [dict get $trunk vdd]}] $ring_bottom $ring_top $top_vdd
    foreach net {pdac x0 x1 x2 x3 x4 x5} {
        if {![info exists reach($c,$net)]} continue
        set x [expr {$xc + [dict get $trunk $net]}]
        set ys [lsort -real $reach($c,$net)]
        if {$net eq "pdac"} {
            wire metal3 0.4 [list $x [lindex $ys 0] $x $top_pdac]
            vias $x $top_pdac 2 3
        } else {
            set yb [dict get $bus_y $net]
            wire metal3 0.4 [list $x [lindex $ys end] $x $yb]
            vias $x $yb 2 3
            lappend span($net) $x
        }
    }
}

# Join the bus lines and drop each bit to its switch pair
for {set k 0} {$k < 6} {incr k} {
    set xs [dict get $slice_x $k]
    set yb [dict get $bus_y x$k]
    set xs_all [lsort -real [concat $span(x$k) $xs]]
    wire metal2 0.4 [list [lindex $xs_all 0] $yb [lindex $xs_all end] $yb]
    vias $xs $yb 2 3
    wire metal3 0.4 [list $xs $yb $xs $row_s]
    vias $xs $row_s 2 3
}

# Top buses: pdac to a pad on the top edge, vdd to the left lane
set right [expr {$columns - 1}]
set pdac_x1 [expr {$column_x(1) + [dict get $trunk pdac]}]
set pdac_x2 [expr {$column_x([expr {$right - 1}]) + [dict get $trunk pdac]}]
wire metal2 0.4 [list $pdac_x1 $top_pdac $pdac_x2 $top_pdac]
wire metal2 0.4 [list [expr {-$lane}] $top_vdd [expr {$column_x($right) + [dict get $trunk vdd]}] $top_vdd]
lane_via [expr {-$lane}] $top_vdd
set cell_top [expr {$top_vdd + 2.4}]
vias 0 $top_pdac 2 3
wire metal3 0.4 [list 0 $top_pdac 0 [expr {$cell_top - 1}]]
pad pdac -1 [expr {$cell_top - 2}] 1 $cell_top

# Sink row: dummy, MKP, MND, MKN, dummy, mirrored about the axis, gate pads on one bar
# Keep each sink one W=6.3 finger as in the schematic: halves of W=3.15 fall in another model
# bin and sink 6.5% less, which leaves the DAC a common-mode current of 1.7 uA.
puts "offset_dac: drawing the sink row"
set sink_pitch 10.0
set sinks {DK0 vss MKP vgp MND ndac MKN vgn DK4 vss}
set k 0
foreach {inst drain} $sinks {
    set x [expr {($k - 2) * $sink_pitch}]
    if {$drain eq "ndac"} {
        place sky130_fd_pr__nfet_01v8 $inst $x [expr {$row_k + (6.3 - 5) / 2}] w 5 l 8 nf 1 guard 1 topc 1 botc 0
    } else {
        place sky130_fd_pr__nfet_01v8 $inst $x $row_k w 6.3 l 8 nf 1 guard 1 topc 1 botc 0
    }
    set t [mos_terms $inst [expr {$drain eq "ndac" ? 5 : 6.3}]]
    lassign [dict get $t strips] left right
    set strip_y [expr {([lindex $left 1] + [lindex $left 2]) / 2.0}]
    set inner [expr {$x < 0 ? $right : $left}]
    set outer [expr {$x < 0 ? $left : $right}]
    vias $x $sink_rail 0 2
    switch -- $drain {
        vss {
            foreach s [list $left $right] {
                vias [lindex $s 0] $strip_y 1 2
                wire metal2 0.26 [list [lindex $s 0] $strip_y [lindex $s 0] $sink_rail]
            }
            vias $x $sink_pad 1 2
            wire metal2 0.26 [list $x $sink_pad $x $sink_rail]
        }
        ndac {
            # Diode: drain strip joined to the gate bar on metal1
            lassign $right xr y1 y2
            rect metal1 [expr {$xr - 0.115}] [expr {$y2 - 0.1}] [expr {$xr + 0.115}] [expr {$sink_pad + 0.115}]
            vias [lindex $left 0] $strip_y 1 2
            wire metal2 0.26 [list [lindex $left 0] $strip_y [lindex $left 0] $sink_rail]
        }
        default {
            vias [lindex $outer 0] $strip_y 1 2
            wire metal2 0.26 [list [lindex $outer 0] $strip_y [lindex $outer 0] $sink_rail]
            set rail [expr {$drain eq "vgp" ? $rail_vgp : $rail_vgn}]
            vias [lindex $inner 0] $strip_y 1 3
            wire metal3 0.4 [list [lindex $inner 0] $strip_y [lindex $inner 0] $rail]
            vias [lindex $inner 0] $rail 2 3
        }
    }
    incr k
}
set bar_x [expr {$sink_pitch + 3.98}]
rect metal1 [expr {-$bar_x}] [expr {$sink_pad - 0.115}] $bar_x [expr {$sink_pad + 0.115}]
wire metal2 0.3 [list [expr {-$lane}] $sink_rail $lane $sink_rail]

# ndac down the axis to the bottom edge
vias 0 $sink_pad 1 3
wire metal3 0.4 [list 0 $sink_pad 0 1.0]
pad ndac -1 0 1 2

# Switch and inverter slices, one for each bit
# Every slice is the same: the first inverter on the left, the second on the right, and the
# switch pair above them with x between its two devices, vgn on the left and vgp on the right.
puts "offset_dac: drawing the slices"
proc slice {k xs} {
    set xa [expr {$xs - 0.79}]
    set xb [expr {$xs + 0.79}]
    set ld [expr {$xs - 2.2}]
    set lt [expr {$xs + 2.2}]
    foreach {row type w first second} [list \
            $::row_n nfet 0.42 MIAN$k MIBN$k \
            $::row_p pfet 0.84 MIAP$k MIBP$k] {
        place sky130_fd_pr__${type}_01v8 $first $xa $row w $w l 0.15 nf 1 guard 1
        place sky130_fd_pr__${type}_01v8 $second $xb $row w $w l 0.15 nf 1 guard 1
        lassign [ring $first] gx1 gy1
        set rail [expr {$gy1 + 0.085}]
        # Source to the rail, drain to its lane, gate from its lane
        foreach inst [list $first $second] gate_x [list $ld $xs] drain_x [list $xs $lt] {
            set t [mos_terms $inst $w]
            lassign [dict get $t strips] left right
            lassign [centre [lindex [dict get $t top] 0]] px py
            via1 [lindex $left 0] $row
            wire metal2 0.26 [list [lindex $left 0] $row [lindex $left 0] $rail]
            via1 [lindex $right 0] $row
            vias $drain_x $row 2 3
            wire metal2 0.26 [list [lindex $right 0] $row $drain_x $row]
            via1 $px $py ew ew
            vias $gate_x $py 2 3
            wire metal2 0.26 [list $px $py $gate_x $py]
            lassign $::origin($inst) ox
            vias $ox $rail 0 2
            pads $inst $w
        }
        set gate_y($row) $py
        rect metal2 [expr {$xs - 0.14}] $row [expr {$xs + 0.14}] $py
    }

    # Switch pair
    set w 1
    place sky130_fd_pr__nfet_01v8 MWN$k $xa $::row_s w $w l 0.15 nf 1 guard 1
    place sky130_fd_pr__nfet_01v8 MWP$k $xb $::row_s w $w l 0.15 nf 1 guard 1
    lassign [ring MWN$k] gx1 gy1
    set rail [expr {$gy1 + 0.085}]
    set tn [mos_terms MWN$k $w]
    set tp [mos_terms MWP$k $w]
    lassign [dict get $tn strips] nl nr
    lassign [dict get $tp strips] pl pr
    via1 [lindex $nr 0] $::row_s
    via1 [lindex $pl 0] $::row_s
    wire metal2 0.26 [list [lindex $nr 0] $::row_s [lindex $pl 0] $::row_s]
    foreach s [list $nl $pr] rail_y [list $::rail_vgn $::rail_vgp] {
        via1 [lindex $s 0] $::row_s
        vias [lindex $s 0] $::row_s 2 3
        wire metal3 0.4 [list [lindex $s 0] $::row_s [lindex $s 0] $rail_y]
        vias [lindex $s 0] $rail_y 2 3
    }
    lassign [centre [lindex [dict get $tn top] 0]] px py
    via1 $px $py ew ew
    vias $lt $py 2 3
    wire metal2 0.26 [list $px $py $lt $py]
    wire metal3 0.4 [list $lt $::row_n $lt $py]
    lassign [centre [lindex [dict get $tp bottom] 0]] px qy
    via1 $px $qy ew ew
    vias $xs $qy 2 3
    wire metal2 0.26 [list $px $qy $xs $qy]
    wire metal3 0.4 [list $xs $::row_n $xs $qy]
    vias $xa $rail 0 2
    vias $xb $rail 0 2
    pads MWN$k $w
    pads MWP$k $w

    # Input lane and pad on the bottom edge
    wire metal3 0.4 [list $ld 1.0 $ld $gate_y($::row_p)]
    pad d$k [expr {$ld - 0.7}] 0 [expr {$ld + 0.7}] 2
}

for {set k 0} {$k < 6} {incr k} {
    slice $k [dict get $slice_x $k]
}

# Rails across the slices, and the supply lanes
# vgn and vgp run the full width side by side and leave on opposite edges, so they see the same
# wiring.
puts "offset_dac: drawing the rails"
set rail_n [expr {[lindex [ring MIAN0] 1] + 0.085}]
set rail_p [expr {[lindex [ring MIAP0] 1] + 0.085}]
set rail_s [expr {[lindex [ring MWN0] 1] + 0.085}]
foreach y [list $rail_n $rail_p $rail_s] {
    wire metal2 0.3 [list [expr {-$lane}] $y $lane $y]
}
foreach y [list $rail_n $rail_s $sink_rail] { lane_via $lane $y }
lane_via [expr {-$lane}] $rail_p
set far [expr {$lane + 3.0}]
wire metal2 0.4 [list [expr {-$far}] $rail_vgn $lane $rail_vgn]
wire metal2 0.4 [list [expr {-$lane}] $rail_vgp $far $rail_vgp]
vias [expr {-$far}] $rail_vgn 2 3
vias $far $rail_vgp 2 3
pad vgn [expr {-$far - 1}] [expr {$rail_vgn - 1}] [expr {-$far + 1}] [expr {$rail_vgn + 1}]
pad vgp [expr {$far - 1}] [expr {$rail_vgp - 1}] [expr {$far + 1}] [expr {$rail_vgp + 1}]
supply_lanes $lane $cell_top

finish offset_dac
quit -noprompt
