# bias: the drawn bias mirrors

source [file join [file dirname [info script]] draw.tcl]
load bias

# Unit map of MNDF, top row first: U is a unit, - a dummy; a ring of dummies is added around it
set unit_map {
    -UU
    UUU
    UUU
    UUU
    UUU
    UUU
    UUU
    UUU
    UU-
}

# Floor plan (um), from the bottom edge up
# The rows sit side by side with their bottoms aligned: pb, nb, then the ibias devices.
set line_pb 3.2
set line_nb 4.0
set row_bottom 5.5
set row_p [expr {$row_bottom + 4.83}]
set row_n [expr {$row_bottom + 2.785}]
set row_i [expr {$row_bottom + 8.785}]
set x_p -31.0
set x_n -19.5
set x_i 5.0
set x_b 31.0
set bus_pdac 24.5
set bus_ndac 25.3
set array_bottom 26.5
set unit_pitch 15.43
set lane 42.0

# Metal3 trunk of each net over an array column, about the column's centre
set trunk {vdd -6.2 pdac -4.6 ndac 3.4}

# Draw one row of single-finger devices, each in its own diffusion, in one guard ring
# fingers lists each finger's drain and gate; a finger with both on the supply is a dummy.
# Sources and dummies go to the supply track, gates of one net share a metal1 bar, and a diode's
# drain strip joins that bar. A dummy has every terminal on the supply, so LVS drops it as shorted.
# Returns each drain's exit on metal3 as {net x y}.
proc mirror_row {type inst x y w l fingers supply supply_y drain_y} {
    set nf [llength $fingers]
    place sky130_fd_pr__${type}_01v8 $inst $x $y w $w l $l nf $nf guard 1 doverlap 0
    set t [mos_terms $inst $w]
    set strips [dict get $t strips]
    set pads [dict get $t top]
    set bars {}
    set exits {}
    set f 0
    foreach pair $fingers {
        lassign $pair drain gate
        lassign [lindex $strips [expr {2 * $f}]] xl
        lassign [lindex $strips [expr {2 * $f + 1}]] xr y1 top
        lassign [lindex $pads $f] gx1 gy1 gx2 gy2
        vias $xl $supply_y 1 2
        if {$drain eq $supply} {
            vias $xr $supply_y 1 2
            rect metal1 [expr {$xl - 0.115}] [expr {$top - 0.1}] [expr {$gx1 + 0.08}] $gy2
        } else {
            dict lappend bars $gate $gx1 $gx2
            if {$drain eq $gate} {
                rect metal1 [expr {$xr - 0.115}] [expr {$top - 0.1}] [expr {$xr + 0.115}] $gy2
                rect metal1 $gx1 $gy1 [expr {$xr + 0.115}] $gy2
            }
            vias $xr $drain_y 1 3
            lappend exits [list $drain $xr $drain_y]
        }
        incr f
    }
    dict for {net xs} $bars {
        set xs [lsort -real $xs]
        lassign [lindex $pads 0] gx1 gy1 gx2 gy2
        rect metal1 [lindex $xs 0] $gy1 [lindex $xs end] $gy2
    }
    lassign [ring $inst] rx1 ry1 rx2 ry2
    wire metal2 0.3 [list $rx1 $supply_y $rx2 $supply_y]
    tie $inst $supply_y
    return $exits
}

# Wire every unit of a column: source to vdd, drain and gate to their trunks
proc wire_units {inst xc marks} {
    set r 0
    foreach u [column_units $inst] {
        if {[string index $marks $r] eq "U"} {
            set drain ndac
            set gate pdac
        } else {
            set drain vdd
            set gate vdd
        }
        wire_unit $xc $::trunk $u $drain $gate
        incr r
    }
}

# PMOS row on pb: MPB's diode between its two copies
puts "bias: drawing the pb row"
set exits [mirror_row pfet MP $x_p $row_p 8 1 {
    {vdd vdd} {nb pb} {pb pb} {ncmp pb} {vdd vdd}
} vdd [expr {$row_p - 3.0}] [expr {$row_p + 1.0}]]

# NMOS rows, on one vss track: MNB between its dummies, MREF beside MPDF, MPBF alone
# MPBF is 1.25 % wider than MREF, so it cannot share MREF's generator row.
puts "bias: drawing the nb and ibias rows"
set vss_y [expr {$row_n - 1.4}]
set exits [concat $exits [mirror_row nfet MN $x_n $row_n 4 1 {
    {vss vss} {nb nb} {vss vss}
} vss $vss_y [expr {$row_n + 0.8}]]]
set exits [concat $exits [mirror_row nfet MI $x_i $row_i 16 8 {
    {vss vss} {ibias ibias} {pdac ibias} {vss vss}
} vss $vss_y $row_i]]
set exits [concat $exits [mirror_row nfet MB $x_b $row_i 16.2 8 {
    {pb ibias}
} vss $vss_y $row_i]]

# Join MPBF's gate to the ibias gates on metal2
set pad_b [lindex [dict get [mos_terms MB 16.2] top] 0]
set pad_i [lindex [dict get [mos_terms MI 16] top] 2]
set y_gate [expr {[lindex $pad_b 1] + 0.1}]
set x_gate_b [expr {([lindex $pad_b 0] + [lindex $pad_b 2]) / 2.0}]
set x_gate_i [expr {[lindex $pad_i 2] - 0.3}]
vias $x_gate_b $y_gate 1 2
vias $x_gate_i $y_gate 1 2
wire metal2 0.3 [list $x_gate_i $y_gate $x_gate_b $y_gate]

# MNDF array, 25 units
# Each column is one generator instance of stacked units inside its own guard ring; the
# columns abut, so neighbours share a ring side and one n-well.
set core [lreverse $unit_map]
set columns [expr {[string length [lindex $core 0]] + 2}]
set rows [expr {[llength $core] + 2}]
puts "bias: placing MNDF ($columns x $rows units)"
set array_y [expr {$array_bottom + ($rows * 2.825 + 0.485) / 2.0}]
for {set c 0} {$c < $columns} {incr c} {
    set xc [expr {($c - ($columns - 1) / 2.0) * $unit_pitch}]
    place sky130_fd_pr__pfet_01v8 A$c $xc $array_y w 2 l 14 nf 1 m $rows guard 1 topc 1 botc 0
    set marks -
    foreach line $core {
        append marks [expr {$c == 0 || $c == $columns - 1 ? "-" : [string index $line [expr {$c - 1}]]}]
    }
    append marks -
    wire_units A$c $xc $marks
    set column_x($c) $xc
}
lassign [ring A0] rx1 ry1 rx2 ry2
set ring_bottom [expr {$ry1 + 0.085}]
set ring_top [expr {$ry2 - 0.085}]
set top_vdd [expr {$ring_top + 1.2}]
set cell_top [expr {$top_vdd + 1.0}]

# Trunks: vdd up to the top bus, pdac and ndac down to their buses
puts "bias: drawing the trunks"
for {set c 0} {$c < $columns} {incr c} {
    set xc $column_x($c)
    vdd_trunk A$c [expr {$xc + [dict get $trunk vdd]}] $ring_bottom $ring_top $top_vdd
    if {$c == 0 || $c == $columns - 1} continue
    set units [column_units A$c]
    foreach net {pdac ndac} bus [list $bus_pdac $bus_ndac] {
        set x [expr {$xc + [dict get $trunk $net]}]
        wire metal3 0.4 [list $x [lindex $units end-1 3] $x $bus]
        vias $x $bus 2 3
    }
}
set right [expr {$columns - 1}]
wire metal2 0.4 [list [expr {-$lane}] $top_vdd [expr {$column_x($right) + [dict get $trunk vdd]}] $top_vdd]
lane_via [expr {-$lane}] $top_vdd

# Signal routing below the array
# pb and nb cross between the rows on metal2 lines and leave under the PMOS row; every net has a
# pad on the bottom edge, at its first exit.
puts "bias: routing the rows"
set xs {}
foreach e $exits {
    lassign $e net x y
    dict lappend xs $net $x
}
set x_ndac 0.0
set pdac_xs [list [expr {$column_x(1) + [dict get $trunk pdac]}] [dict get $xs pdac]]
set ndac_xs [list [expr {$column_x(1) + [dict get $trunk ndac]}] \
                  [expr {$column_x([expr {$right - 1}]) + [dict get $trunk ndac]}] $x_ndac]
wire metal2 0.4 [list [tcl::mathfunc::min {*}$pdac_xs] $bus_pdac [tcl::mathfunc::max {*}$pdac_xs] $bus_pdac]
wire metal2 0.4 [list [tcl::mathfunc::min {*}$ndac_xs] $bus_ndac [tcl::mathfunc::max {*}$ndac_xs] $bus_ndac]
vias $x_ndac $bus_ndac 2 3
wire metal3 0.4 [list $x_ndac $bus_ndac $x_ndac 1.0]
pad ndac [expr {$x_ndac - 0.5}] 0 [expr {$x_ndac + 0.5}] 2

set pinned {}
foreach e $exits {
    lassign $e net x y
    set pin 1
    switch -- $net {
        pdac {
            vias $x $bus_pdac 2 3
            wire metal3 0.4 [list $x $bus_pdac $x 1.0]
        }
        pb - nb {
            set line [expr {$net eq "pb" ? $line_pb : $line_nb}]
            vias $x $line 2 3
            set pin [expr {$net ni $pinned}]
            wire metal3 0.4 [list $x $y $x [expr {$pin ? 1.0 : $line}]]
        }
        default {
            wire metal3 0.4 [list $x $y $x 1.0]
        }
    }
    if {$pin} {
        pad $net [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 2
        lappend pinned $net
    }
}
foreach net {pb nb} line [list $line_pb $line_nb] {
    set ends [lsort -real [dict get $xs $net]]
    wire metal2 0.4 [list [lindex $ends 0] $line [lindex $ends end] $line]
}

# Supply tracks to the lanes
wire metal2 0.3 [list [expr {-$lane}] [expr {$row_p - 3.0}] $x_p [expr {$row_p - 3.0}]]
wire metal2 0.3 [list $x_n $vss_y $lane $vss_y]
lane_via [expr {-$lane}] [expr {$row_p - 3.0}]
lane_via $lane $vss_y
supply_lanes $lane $cell_top

finish bias
quit -noprompt
