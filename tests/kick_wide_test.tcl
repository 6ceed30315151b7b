# Tests of the kick_wide testbench's measurements

# Run benches/kick_wide.sp around the linear stand-in
# edits are pairs of a stand-in line's pattern and its replacement.
proc kick_run {name edits} {
    global root
    set standin [edit_standin [file join $root tests cases kick_standin.spice] $edits]
    return [standin_run kick_wide $name [file join $root benches kick_wide.sp] \
        {.include $ROOT/spice/stitia_wide.spice} $standin]
}

# Set the sine amplitudes of the virtual grounds and outputs (common mode, differential)
proc kick_sines {vgcm vgdm outcm outdm} {
    return [list \
        {^bgp (.*) \(0 \+ 0\) \*} "bgp \\1 ($vgcm + $vgdm) *" \
        {^bgn (.*) \(0 - 0\) \*} "bgn \\1 ($vgcm - $vgdm) *" \
        {^bop (.*) \(0 \+ 0\) \*} "bop \\1 ($outcm + $outdm) *" \
        {^bon (.*) \(0 - 0\) \*} "bon \\1 ($outcm - $outdm) *"]
}

# The kick moves the pins by 2 uA into 500 Ohm (1 mV), and the stand-in's virtual grounds by
# twice that. Sines of 2 mV common mode and 5 mV differential on the virtual grounds read
# 4 mV pk-pk of common mode; 3 mV common mode and 1 mV a side on the outputs read 6 mV of
# common mode and 4 mV differential.
case "kick_wide: known swings of a stand-in, common mode and differential apart" {
    set fig [kick_run known [kick_sines 2e-3 5e-3 3e-3 1e-3]]
    foreach {k want tol} {
        kick_vg_cm_mv 2.0 0.05  vg_cm_pkpk_mv 4.0 0.04  rgc_cm_pkpk_mv 0 0.001  in_cm_pkpk_mv 0 0.001
        out_cm_pkpk_mv 6.0 0.06  out_dm_pkpk_mv 4.0 0.04
    } {
        expect_true {[dict exists $fig $k]} "$k printed"
        expect_near [dict get $fig $k] $want $tol $k
    }
}

case "kick_wide: a kick read from the other side of the level" {
    set edits [list {^bgp vgp 0 v = 0.5 \+ 2 \*} {bgp vgp 0 v = 0.5 - 2 *} {^bgn vgn 0 v = 0.5 \+ 2 \*} {bgn vgn 0 v = 0.5 - 2 *}]
    set fig [kick_run inverted $edits]
    expect_near [dict get $fig kick_vg_cm_mv] 2.0 0.05 kick_vg_cm_mv
    expect_near [dict get $fig vg_cm_pkpk_mv] 0 0.001 vg_cm_pkpk_mv
}

case "kick_wide: a kick that does not reach the virtual grounds stops the run" {
    set edits [list {^bgp vgp 0 v = 0.5 \+ 2 \*} {bgp vgp 0 v = 0.5 + 0 *} {^bgn vgn 0 v = 0.5 \+ 2 \*} {bgn vgn 0 v = 0.5 + 0 *}]
    set fig [kick_run nokick $edits]
    expect_true {[dict get $fig rc] != 0} "the run fails"
    expect_true {![dict exists $fig vg_cm_pkpk_mv]} "no vg_cm_pkpk_mv"
}

case "kick_wide: a stand-in without the virtual-ground nodes gives no figure" {
    set edits [list {^bgp vgp 0} {bgp vgx 0} {^rgp vgp 0} {rgp vgx 0}]
    set fig [kick_run novg $edits]
    expect_true {![dict exists $fig vg_cm_pkpk_mv]} "no vg_cm_pkpk_mv"
}
