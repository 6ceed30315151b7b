# Tests of the curves testbench's figures

# Run benches/curves.sp around a stand-in
# The header that signoff gives (supply parameter, temperature) is added after the title line.
proc curves_run {name standin} {
    global root
    set dir [file join [pwd] build tests datasheet_curves $name]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $root benches curves.sp]]; set deck [read $f]; close $f
    set n 0
    set out {}
    foreach line [split $deck "\n"] {
        if {[regexp {^\.include \$ROOT/spice/stitia\.spice} $line]} {
            incr n
            lappend out ".include $standin"
            continue
        }
        lappend out $line
    }
    if {$n != 1} { error "the deck's include of the TIA was not found" }
    set out [linsert $out 1 ".param vdd=1.8" ".temp 27"]
    set f [open [file join $dir run.sp] w]; puts $f [join $out "\n"]; close $f
    return [run_deck $dir run.sp]
}

# Read the linear stand-in's known curves
# Rf 2 kOhm and Cf 31.6 pF a side give 4.0 kOhm with a pole at 2.518 MHz. Rf and the 500 Ohm
# source resistor make 4kT (Rf + Rf^2 / Rs) at each output, 18.2 nV/rtHz differential at 27 C.
# A 900 Ohm load on vdd gives it the 2 mA that the deck's operating-point check expects.
set f [open [file join $root tests cases linear_stitia.spice]]; set text [read $f]; close $f
set linear [file join [pwd] build tests datasheet_curves linear.spice]
file mkdir [file dirname $linear]
set f [open $linear w]; puts $f [string map {".ends stitia" "rvdd vdd 0 900\n.ends stitia"} $text]; close $f
set fig [curves_run linear $linear]
case "curves: the deck runs around the linear stand-in" { expect_true {[dict get $fig rc] == 0} "exit status" }
set kt [expr {1.380649e-23 * 300.15}]
set density [expr {sqrt(2 * 4 * $kt * (2000 + 2000.0 * 2000 / 500)) * 1e9}]
foreach {name want tol} [list zt_1k_kohm 4.0 0.01 zt_3db_mhz 2.518 0.08 noise_100k_nv $density 0.3] {
    check "curves: $name of the stand-in" [expr {[dict exists $fig $name] ? [dict get $fig $name] : "(not printed)"}] $want $tol
}

# Refuse a stand-in whose transimpedance never falls
set flat [file join [pwd] build tests datasheet_curves flat.spice]
set f [open $flat w]
puts $f {.subckt stitia vdd vss ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp
rvdd vdd 0 900
eop outp vcm inn inp 2
eon outn vcm inp inn 2
rin inp inn 1meg
rb ibias 0 10k
.ends stitia}
close $f
set fig [curves_run flat $flat]
case "curves: a transimpedance that never falls makes the deck fail" {
    expect_true {[dict get $fig rc] != 0 && ![dict exists $fig zt_3db_mhz]} "the deck failed and printed no bandwidth"
}
