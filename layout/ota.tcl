# ota: the drawn three-stage OTA

drc off
snap internal
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here ota_s1.tcl]
source [file join $here ota_s23.tcl]

# Place a stage cell with its origin at (0, y); return its box in the top cell, in um
proc stage {cell inst y} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    load ota
    box $x1 [expr {[i $y] + $y1}] $x1 [expr {[i $y] + $y1}]
    getcell $cell
    identify $inst
    select clear
    return [list [expr {$x1 / 200.0}] [expr {$y + $y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y + $y2 / 200.0}]]
}

# Shift a port pad of a stage placed at height y
proc at {ports name y} {
    lassign [dict get $ports $name] x1 y1 x2 y2
    return [list $x1 [expr {$y1 + $y}] $x2 [expr {$y2 + $y}]]
}

proc centre {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Draw a Manhattan wire of width w through the points (x y x y ...)
proc wire {layer w points} {
    set h [expr {$w / 2.0}]
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
        if {$xb eq ""} break
        rect $layer [expr {min($xa, $xb) - $h}] [expr {min($ya, $yb) - $h}] \
                    [expr {max($xa, $xb) + $h}] [expr {max($ya, $yb) + $h}]
    }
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

save ota
gds write ota.gds
quit -noprompt
