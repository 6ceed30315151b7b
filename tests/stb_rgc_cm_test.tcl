# Tests of the stb_rgc_cm testbench's loop-gain measurement

# Run benches/stb_rgc_cm.sp around the linear stand-in
# edits are pairs of a stand-in line's pattern and its replacement, dedit a lambda on the deck.
proc rgccm_run {name edits {dedit {t {return $t}}}} {
    global root
    set standin [edit_standin [file join $root tests cases stb_rgc_cm_standin.spice] $edits]
    return [standin_run stb_rgc_cm $name [file join $root benches stb_rgc_cm.sp] \
        {.include $ROOT/spice/stitia_wide.spice} $standin $dedit]
}

# Expected figures of the stand-in, worked out from its transfer function
# T = 100 / ((1 + s/w1)(1 + s/w2)(1 + s/w3)) with poles at 10 kHz, 1 MHz and 5 MHz: one crossing
# at 0.7793 MHz with 43.95 deg, -180 deg at 2.249 MHz with 15.67 dB of gain margin, -3.18 dB and
# -145.74 deg at 1 MHz, and 39.96 dB at the first point (1 kHz).
case "stb_rgc_cm: known loop gain and margins of a linear stand-in" {
    set fig [rgccm_run known {}]
    foreach {k want tol} {
        lg_dc_db 39.957 0.05  lg_1meg_db -3.181 0.05  phase_1meg_deg -145.74 0.3  crossings 1 0
        ugf_mhz 0.7793 0.008  pm_deg 43.95 0.5  gain_margin_db 15.67 0.2
    } {
        expect_true {[dict exists $fig $k]} "$k printed"
        expect_near [dict get $fig $k] $want $tol $k
    }
}

# With the notch at 300 kHz the gain dips under 0 dB and comes back: crossings at 0.2775 MHz
# (9.04 deg), 0.3305 MHz (132.06 deg) and 0.7634 MHz (57.76 deg), so the worst is the first. The
# sweep's 40 points a decade read the steep first crossing about 1 deg high.
case "stb_rgc_cm: the worst of three crossings, the first" {
    set fig [rgccm_run notch {{^rs m8 0 1e12$} {rs m8 0 50}}]
    expect_near [dict get $fig crossings] 3 0 crossings
    expect_near [dict get $fig pm_deg] 9.04 1.5 pm_deg
    expect_near [dict get $fig ugf_mhz] 0.7634 0.01 "ugf_mhz (the last crossing)"
}

# With the main poles at 20 and 100 MHz and the resonant branch on (10 mS), the crossings are at
# 1.090 MHz (111.58 deg), 3.874 MHz (144.44 deg) and 5.905 MHz (36.87 deg): the worst is the last.
case "stb_rgc_cm: the worst of three crossings, the last" {
    set fig [rgccm_run bump {{^c1 m2 0 159.15p$} {c1 m2 0 7.9577p} {^c2 m4 0 31.831p$} {c2 m4 0 1.5915p} {^g3 ncm vh b1 0 0$} {g3 ncm vh b1 0 10m}}]
    expect_near [dict get $fig crossings] 3 0 crossings
    expect_near [dict get $fig pm_deg] 36.87 1.0 pm_deg
    expect_near [dict get $fig ugf_mhz] 5.905 0.06 "ugf_mhz (the last crossing)"
}

case "stb_rgc_cm: a loop of the wrong sign reads no passing margin" {
    set fig [rgccm_run flipped {{^g1 ncm vh m9 0 1m$} {g1 ncm vh m9 0 -1m}}]
    expect_true {[dict exists $fig lf_phase_deg]} "lf_phase_deg printed"
    expect_true {abs([dict get $fig lf_phase_deg]) > 170} "phase at 1 kHz reads the wrong sign"
    if {[dict exists $fig pm_deg]} {
        expect_true {[dict get $fig pm_deg] < 0} "pm_deg of a positive-feedback loop is negative"
    }
}

case "stb_rgc_cm: a deck whose voltage probe is missing prints no margin" {
    set noprobe {t {
        if {![regsub -line {^vprb .*$} $t {} t]} { error "probe line not found" }
        return $t }}
    set fig [rgccm_run noprobe {} $noprobe]
    expect_true {![dict exists $fig pm_deg]} "no pm_deg without the voltage probe"
    expect_true {![dict exists $fig ugf_mhz]} "no ugf_mhz without the voltage probe"
}

case "stb_rgc_cm: inputs pulled away from the common mode stop the run" {
    set fig [rgccm_run lowinputs {{^rinp inp vh 1meg$} {rinp inp 0 100} {^rinn inn vh 1meg$} {rinn inn 0 100}}]
    expect_true {[dict get $fig rc] != 0} "the run fails"
    expect_true {![dict exists $fig pm_deg]} "no pm_deg"
}
