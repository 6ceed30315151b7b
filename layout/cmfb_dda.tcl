# cmfb_dda: the drawn CMFB amplifier

source [file join [file dirname [info script]] draw.tcl]
load cmfb_dda

# Nets of the two pairs: device, column, row, gate, drain, source
# A1 B2 over B1 A2 gives each pair one centroid.
set quad {
    MA1 0 1 outp vss ta
    MB2 1 1 vcm  cmc tb
    MB1 0 0 outn vss tb
    MA2 1 0 vcm  cmc ta
}

# Tail row drains, strips 1 3 5 7 9: MTA and MTB as ABBA, MPR on the last strip
set tail_drains {ta tb tb ta pr}

# Net of C2's top plate (the bottom plate is the vss rail)
set plate mid

# Floor plan (um)
set column {8.5 13.1}
set row {8.0 26.0}
set tail_x 10.8
set tail_y 38.6
set sink_x 19.9
set sink_y 17.0
set ref_y [expr {$tail_y - 1.5}]
set rl1 {25.0 11.2}
set rl2 {27.5 26.2}
set cap {56.0 26.2}
set top 54.4
set rail_y 52.7

# Channel tracks between the rows (metal2), and where each leaves the channel
set track {vss 14.6 cmc 15.4 ta 16.2 tb 17.0 outn 17.8 vcm 18.6 outp 19.4}
set riser {outp 0.8 vcm 2.8 outn 4.8 ta 5.6 tb 6.4}
set reach [dict create]
foreach {net x} $riser { dict lappend reach $net $x }

# Draw the quad
# Each device's metal3 stubs and gate stub take their own x, so the rows' stubs never meet.
puts "cmfb_dda: drawing the pairs"
set stub {0 {0.4 1.2 0.4} 1 {-1.2 -0.4 -0.4}}
foreach {dev col r gate drain source} $quad {
    set x [lindex $column $col]
    set y [lindex $row $r]
    set toward [expr {$r ? -1 : 1}]
    place sky130_fd_pr__pfet_01v8_lvt $dev $x $y w 10 l 0.5 nf 2 guard 1
    set terms [mos_terms $dev 10]
    lassign [dict get $stub $r] xs xd xg

    # Strap source (outer strips) and drain, tie the ring to the source
    set ys [expr {$y - $toward * 1.5}]
    set yd [expr {$y + $toward * 1.5}]
    foreach yb [list $ys $yd] {
        rect metal2 [expr {$x - 1.5}] [expr {$yb - 0.2}] [expr {$x + 1.5}] [expr {$yb + 0.2}]
    }
    set k 0
    foreach s [dict get $terms strips] {
        vias [lindex $s 0] [expr {$k % 2 ? $yd : $ys}] 1 2
        incr k
    }
    tie $dev $ys

    # Drop source and drain to their tracks
    foreach {dx yb net} [list $xs $ys $source $xd $yd $drain] {
        set xt [expr {$x + $dx}]
        set yt [dict get $track $net]
        vias $xt $yb 2 3
        wire metal3 0.4 [list $xt $yb $xt $yt]
        vias $xt $yt 2 3
        dict lappend reach $net $xt
    }

    # Run the gate bar on the channel side to its track
    set pads [dict get $terms [expr {$r ? "bottom" : "top"}]]
    lassign [lindex $pads 0] gx1 gy1
    lassign [lindex $pads end] - - gx2 gy2
    rect metal1 $gx1 $gy1 $gx2 $gy2
    set xt [expr {$x + $xg}]
    set yt [dict get $track $gate]
    wire metal1 0.3 [list $xt [expr {$r ? $gy1 : $gy2}] $xt $yt]
    vias $xt $yt 1 2
    dict lappend reach $gate $xt
}

# Tail row
puts "cmfb_dda: drawing the tails and the reference leg"
place sky130_fd_pr__pfet_01v8 MT $tail_x $tail_y w 8 l 1 nf 9 guard 1
set terms [mos_terms MT 8]
set strips [dict get $terms strips]
lassign [ring MT] tx1 ty1 tx2 ty2
set bar [dict create vdd [expr {$tail_y + 2.5}] ta [expr {$tail_y + 0.5}] \
    tb [expr {$tail_y - 1.0}] pr [expr {$tail_y - 2.5}]]

# Join the strips on their bars: sources on vdd, drains by the pattern
set ends [dict create vdd [list $tx1 $tx2] \
    ta [list [expr {[dict get $riser ta] - 0.2}]] tb [list [expr {[dict get $riser tb] - 0.2}]] \
    pr [list [expr {$sink_x - 0.445}]]]
set k 0
foreach s $strips {
    set net [expr {$k % 2 ? [lindex $tail_drains [expr {$k / 2}]] : "vdd"}]
    set xs [lindex $s 0]
    vias $xs [dict get $bar $net] 1 2
    dict lappend ends $net [expr {$xs - 0.2}] [expr {$xs + 0.2}]
    incr k
}
foreach net {vdd ta tb pr} {
    set y [dict get $bar $net]
    set xs [dict get $ends $net]
    rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.2}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.2}]
}
tie MT [dict get $bar vdd]

# Gate bars, and the diode: the lower bar runs on under MPR's drain strip
set top_pads [dict get $terms top]
rect metal1 [lindex $top_pads 0 0] [lindex $top_pads 0 1] [lindex $top_pads end 2] [lindex $top_pads 0 3]
set low_pads [dict get $terms bottom]
lassign [lindex $strips end] xd
rect metal1 [lindex $low_pads 0 0] [lindex $low_pads 0 1] [expr {$xd + 0.115}] [lindex $low_pads 0 3]
rect metal1 [expr {$xd - 0.115}] [lindex $low_pads 0 1] [expr {$xd + 0.115}] [expr {$tail_y - 3.9}]

# Tail risers from the channel
foreach net {ta tb} {
    set x [dict get $riser $net]
    set y [dict get $bar $net]
    vias $x $y 2 3
    vias $x [dict get $track $net] 2 3
    wire metal3 0.4 [list $x [dict get $track $net] $x $y]
}

# Supply riser to the top edge
vias $tail_x [dict get $bar vdd] 2 3
wire metal3 0.6 [list $tail_x [dict get $bar vdd] $tail_x [expr {$top - 1.0}]]
pin vdd metal3 [expr {$tail_x - 1.0}] [expr {$top - 2.0}] [expr {$tail_x + 1.0}] $top

# Reference MR: drain on the pr bar, source on a vss bar to the vss riser
set vss_x 22.5
place sky130_fd_pr__nfet_01v8 MR $sink_x $ref_y w 4 l 1 nf 1 guard 1
set terms [mos_terms MR 4]
lassign [dict get $terms strips] sd ss
vias [lindex $sd 0] [dict get $bar pr] 1 2
set yv [expr {$ref_y + 1.0}]
lassign [ring MR] rx1
rect metal2 $rx1 [expr {$yv - 0.2}] [expr {$vss_x + 0.2}] [expr {$yv + 0.2}]
vias [lindex $ss 0] $yv 1 2
tie MR $yv
vias $vss_x $yv 2 3
set nb_low [gate_vias [lindex [dict get $terms bottom] 0] bottom $sink_x 3]

# Sink MS on the vss and cmc tracks
puts "cmfb_dda: drawing the sink, the load and C2"
place sky130_fd_pr__nfet_01v8 MS $sink_x $sink_y w 8 l 1 nf 1 guard 1
set terms [mos_terms MS 8]
lassign [dict get $terms strips] ss sd
vias [lindex $ss 0] [dict get $track vss] 1 2
vias [lindex $sd 0] [dict get $track cmc] 1 2
tie MS [dict get $track vss]
dict lappend reach cmc [lindex $sd 0]
set nb_high [gate_vias [lindex [dict get $terms top] 0] top $sink_x 3]

# nb column from MS over MR to the top edge
wire metal3 0.4 [list $sink_x $nb_high $sink_x [expr {$top - 1.0}]]
pin nb metal3 [expr {$sink_x - 1.0}] [expr {$top - 2.0}] [expr {$sink_x + 1.0}] $top

# Load: RL1 from cmc down to mid, RL2 from mid up to vss
# Each is one straight segment, not a chain of equal ones, so that each carries the single head
# resistance of its schematic device.
place sky130_fd_pr__res_high_po_0p35 RL1 {*}$rl1 w 0.35 l 15 guard 1
place sky130_fd_pr__res_high_po_0p35 RL2 {*}$rl2 w 0.35 l 45 guard 1
lassign [lindex [heads RL1] 0] x1 cmc_head mid_head1
lassign [lindex [heads RL2] 0] x2 vss_head mid_head2
lassign [centre $cmc_head] hx hy
rect metal1 [expr {$hx - 0.2}] [expr {$hy - 0.4}] [expr {$hx + 0.2}] [expr {$hy + 0.4}]
vias $hx $hy 1 2
wire metal2 0.4 [list $hx [dict get $track cmc] $hx $hy]
dict lappend reach cmc $hx
lassign [centre $mid_head1] mx my
rect metal1 [expr {$x1 - 0.125}] [expr {$my - 0.25}] [expr {$x2 + 0.125}] [expr {$my + 0.25}]
foreach inst {RL1 RL2} { tie $inst [dict get $track vss] }
lassign [ring RL2] - - gx2
dict lappend reach vss $gx2

# vss riser from the channel to the top rail, and RL2's head onto it
vias $vss_x [dict get $track vss] 2 3
wire metal3 0.4 [list $vss_x [dict get $track vss] $vss_x $rail_y]
lassign [centre $vss_head] vx vy
vias $vx $vy 1 3
wire metal3 0.4 [list $vx $vy $vx $rail_y]

# cmc riser to the bottom edge
set cmc_x 23.3
vias $cmc_x [dict get $track cmc] 2 3
wire metal3 0.4 [list $cmc_x 1.0 $cmc_x [dict get $track cmc]]
dict lappend reach cmc $cmc_x
pin cmc metal3 [expr {$cmc_x - 0.8}] 0 [expr {$cmc_x + 0.8}] 2.0

# Channel tracks
foreach {net y} $track {
    set xs [dict get $reach $net]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
}

# Gate nets down to the bottom edge
foreach net {outp vcm outn} {
    set x [dict get $riser $net]
    set y [dict get $track $net]
    vias $x $y 2 3
    wire metal3 0.4 [list $x 1.0 $x $y]
    pin $net metal3 [expr {$x - 0.8}] 0 [expr {$x + 0.8}] 2.0
}

# C2, the bottom plate's metal3 grown up into the vss rail
# The generator stops at 30 um unless wmax and lmax are raised. One 50 x 50 unit is drawn
# because units of another size would not match the schematic's C2 in LVS.
lassign $cap cx cy
place sky130_fd_pr__cap_mim_m3_1 C2 $cx $cy w 50 l 50 wmax 50 lmax 50
rect metal3 [expr {$cx - 25.93}] [expr {$cy + 25.0}] [expr {$cx + 25.93}] $rail_y
rect metal3 [expr {$vss_x - 0.4}] $rail_y [expr {$cx + 25.93}] $top
pin vss metal3 [expr {$vss_x - 0.4}] [expr {$top - 1.7}] [expr {$vss_x + 1.6}] $top

# Top plate: a metal4 tab from the plate's net at its landing
set landing [dict create mid [list [expr {($x1 + $x2) / 2.0}] $my] cmc [list $hx $hy]]
lassign [dict get $landing $plate] lx ly
vias $lx $ly 1 4
rect metal3 [expr {$lx - 0.3}] [expr {$ly - 0.3}] [expr {$lx + 0.3}] [expr {$ly + 0.3}]
wire metal4 1.0 [list $lx $ly [expr {$cx - 23.0}] $ly]

finish cmfb_dda
quit -noprompt
