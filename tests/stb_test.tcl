# Tests of the stb testbench's loop-gain measurement

# Run benches/stb.sp around the linear stand-in
# sedit and dedit are lambdas applied to the stand-in's text and to the deck's text. The header
# that signoff gives (supply parameter, temperature) is added after the title line.
proc stb_run {name sedit dedit} {
    global root
    set dir [file join [pwd] build tests stb $name]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $root benches stb.sp]]; set deck [read $f]; close $f
    set f [open [file join $root tests cases stb_standin.spice]]; set standin [read $f]; close $f
    set f [open [file join $dir standin.spice] w]; puts $f [apply $sedit $standin]; close $f
    set n 0
    set out {}
    foreach line [split $deck "\n"] {
        if {[regexp {^\.include \$ROOT/spice/stitia\.spice} $line]} {
            incr n
            lappend out ".include [file join $dir standin.spice]"
            continue
        }
        lappend out $line
    }
    if {$n != 1} { error "the deck's include of the TIA was not found" }
    set out [linsert $out 1 ".param vdd=1.8" ".temp 27"]
    set f [open [file join $dir run.sp] w]; puts $f [apply $dedit [join $out "\n"]]; close $f
    catch {exec sh -c "cd '$dir' && ngspice -b run.sp > run.log 2>&1"}
    set fig [dict create]
    set f [open [file join $dir run.log]]
    foreach line [split [read $f] "\n"] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> k v]} { dict set fig $k $v }
    }
    close $f
    return $fig
}
set keep {t {return $t}}

# Expected figures of the stand-in, worked by hand
# Its joined node is 2.857 kOhm and 3 pF with the bench's load, a pole at 18.57 MHz.
# Differential T = 5.714 / ((1 + s/w1)(1 + s/2pi 100 MHz)(1 + s/2pi 400 MHz)), so the phase
# reaches -180 deg at 222.0 MHz where |T| is -15.34 dB. Common mode T = 14.29 / ((1 + s/w1)
# (1 + s/2pi 50 MHz)), crossing at 109.0 MHz. The modes have unequal margins, so a swap is caught.
case "stb: known loop gain and margins of a linear stand-in" {
    set fig [stb_run known $keep $keep]
    foreach {k want tol} {
        lg_dc_db 15.14 0.1  lg_10meg_db 13.99 0.15  ugf_mhz 79.37 1.5  pm_deg 53.50 1.0
        crossings 1 0  gain_reduction_margin_db -15.34 0.3  cm_lg_dc_db 23.10 0.1  cm_pm_deg 34.31 1.0
    } {
        expect_true {[dict exists $fig $k]} "$k printed"
        expect_near [dict get $fig $k] $want $tol $k
    }
}

case "stb: a differential loop of the wrong sign reads no passing margin" {
    set flip {t {
        regsub {gdp oap vh dd3 0 2m} $t {gdp oap vh dd3 0 -2m} t
        regsub {gdn oan vh dd3 0 -2m} $t {gdn oan vh dd3 0 2m} t
        return $t }}
    set fig [stb_run flipped $flip $keep]
    expect_true {[dict exists $fig lf_phase_deg]} "lf_phase_deg printed"
    expect_true {abs([dict get $fig lf_phase_deg]) > 170} "phase at 1 kHz reads the wrong sign"
    if {[dict exists $fig pm_deg]} {
        expect_true {[dict get $fig pm_deg] < 0} "pm_deg of a positive-feedback loop is negative"
    }
    # the common-mode loop is untouched and still reads its own margin
    expect_near [dict get $fig cm_pm_deg] 34.31 1.0 cm_pm_deg
}

case "stb: a deck whose probes are missing prints no margin" {
    set noprobe {t {
        regsub -all -line {^vprb[pn] .*$} $t {} t
        return $t }}
    set fig [stb_run noprobe $keep $noprobe]
    expect_true {![dict exists $fig pm_deg]} "no pm_deg without the voltage probes"
    expect_true {![dict exists $fig cm_pm_deg]} "no cm_pm_deg without the voltage probes"
}
