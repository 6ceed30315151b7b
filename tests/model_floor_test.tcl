# Tests of the model deck around a linear stand-in

source [file join $root model model.tcl]

# Set up a run folder with the compiled model
set dir [file join [pwd] build tests model_floor]
file delete -force $dir
file mkdir $dir
set osdi [file join $dir stitia_model.osdi]
exec openvaf [file join $root model stitia_model.va] -o $osdi 2>@1
set f [open [file join $dir .spiceinit] w]
puts $f "set ngbehavior=hsa\nset num_threads=1\nosdi $osdi"
close $f

# Operating point of the tt fit
set model::root $root
set model::dir $dir
set env(SIGNOFF_VDD) 1.8
set model::op [dict create o1p 0.71799 o1n 0.717928 o2p 1.09451 o2n 1.09471 cs 1.11605 \
    x 0.717959 rcp 0.71799 rcn 0.717928 y 1.09461 cmc 0.639677 ta 1.0144 tb 1.01396 \
    mid 0.474758 inp 0.498968 inn 0.49897 outp 0.495496 outn 0.494684]

# Run loops, Zt and the 1x two tones on the linear stand-in
set save {}
foreach {n v} $model::mnet { lappend save "v($v)" }
set control [model::tia_control $model::mnet [join $save] _1x]
set coeffs [file join $root tests cases model_linear_coefficients.spice]
model::write floor.sp [model::model_deck "model floor test" $coeffs $model::amp $control]
set here [pwd]
cd $dir
set rc [catch {model::ngspice floor.sp} msg]
cd $here
check "the model deck runs on the linear stand-in" $rc 0

# Known answer: the tt fit's loop gain at 10 MHz (16.0 dB, -124 deg)
case "the linear stand-in keeps the loop gain at 10 MHz" {
    foreach row [wrdata::rows [file join $dir loops_1x.txt] 5 12] {
        if {abs([lindex $row 0] - 10e6) < 1} { lassign $row f lg ph }
    }
    expect_near $lg 16.0 0.3 "loop gain (dB)"
    expect_near $ph -124.2 2 "loop phase (deg)"
}

# Floor: at least 30 dB below the deepest model figure (about -111 dBc)
case "the model deck's IM3 floor lies 30 dB below the figures" {
    lassign [wrdata::columns [file join $dir zt_1x.txt]] fs zs
    lassign [wrdata::columns [file join $dir tone_1x.txt]] ts xs
    set vim [im3::mag [im3::bin $ts $xs 1e6 2e-6 2e-6]]
    set v1 [im3::mag [im3::bin $ts $xs 10e6 2e-6 2e-6]]
    set v2 [im3::mag [im3::bin $ts $xs 19e6 2e-6 2e-6]]
    set floor [lindex [im3::im3_dbc $vim $v1 $v2 [im3::zt_at $fs $zs 1e6] \
                           [im3::zt_at $fs $zs 10e6] [im3::zt_at $fs $zs 19e6]] 2]
    puts "      floor [format %.1f $floor] dBc"
    expect_true {$floor < -141} "floor"
}
