# Tests of the noise_wide testbench's integration and its contributions

source [file join $root benches noise_contrib.tcl]

# Run benches/noise_wide.sp around the passive stand-in
proc noisewide_run {name edits} {
    global root
    set standin [edit_standin [file join $root tests cases noise_wide_standin.spice] $edits]
    return [standin_run noise_wide $name [file join $root benches noise_wide.sp] \
        {.include $ROOT/spice/stitia_wide.spice} $standin]
}

# Differential noise of two R-C outputs from 10 kHz to 10 MHz, in uV rms
# Each side is 4kTR / (1 + (f/fc)^2) integrated, R the parallel of 10k, 10k and 1.001 MOhm.
proc noisewide_expected {c_pf} {
    set r [expr {1.0 / (1.0 / 10e3 + 1.0 / 10e3 + 1.0 / 1.001e6)}]
    set fc [expr {1.0 / (2 * acos(-1) * $r * ($c_pf + 1.0) * 1e-12)}]
    set kt4 [expr {4 * 1.380649e-23 * 300.15}]
    set side [expr {$kt4 * $r * $fc * (atan(10e6 / $fc) - atan(10e3 / $fc))}]
    return [expr {sqrt(2 * $side) * 1e6}]
}

# The notched sources make ngspice's own total nan, and the deck's integral must still read
# the R-C answer (15.52 uV rms), which 30.83 pF against 61.66 pF tells apart by a factor of 2.
case "noise_wide: known total of a passive stand-in with a notched source" {
    set fig [noisewide_run known {}]
    expect_true {[dict exists $fig noise_uvrms]} "noise_uvrms printed"
    expect_near [dict get $fig noise_uvrms] [noisewide_expected 30.83] 0.05 noise_uvrms
    set d [noisecontrib::read_summary [file join [dict get $fig dir] noise_contrib.txt]]
    expect_true {[dict get $d onoise_total] eq "nan"} "ngspice's own total is nan here"
    lassign [noisecontrib::figures $d] out top
    # The stand-in's own resistors read as one instance, x1, as a kit resistor's parts do.
    expect_near [dict get $out noise_nan_sources] 1 0 "nan sources (x1, which holds both 1 kOhm resistors)"
    expect_near [dict get $out noise_load_uvrms] [expr {[noisewide_expected 30.83] / sqrt(2)}] 0.05 "load (rlp, rln)"
}

case "noise_wide: twice the capacitance reads a lower total" {
    set fig [noisewide_run double {{^cop outp 0 30.83p$} {cop outp 0 62.66p} {^con outn 0 30.83p$} {con outn 0 62.66p}}]
    expect_near [dict get $fig noise_uvrms] [noisewide_expected 62.66] 0.05 noise_uvrms
}

case "noise_wide: outputs out of range stop the run" {
    set fig [noisewide_run lowout {{^rop outp vh 10k$} {rop outp 0 100} {^ron outn vh 10k$} {ron outn 0 100}}]
    expect_true {[dict get $fig rc] != 0} "the run fails"
    expect_true {![dict exists $fig noise_uvrms]} "no noise_uvrms"
}
