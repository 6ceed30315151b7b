# Known-answer tests of the comparator bench's measurements (benches/comp.sp).
# Run by tests/run.tcl (tclsh tests/run.tcl cal_comp_meas); each check is one case of
# tests/lib.tcl. The deck runs as it is, except that offset_comp is a behavioural stand-in
# (a continuous comparator with a known offset, a preamp of gain 9 about 0.64 V, 49 uA from its
# supply and 10 uA into ncmp when en is high, nothing when low) and the bench's kit PMOS mirror
# into ncmp is a 100 kOhm resistor from its supply. Known answers: the offset (+1.3 mV, then
# -0.7 mV: both signs), hysteresis 0, preamp gain 9, 59 uA on, 0 off, and the noise estimate:
# the stand-in is noiseless and flat, so only the two 10 Ohm source resistors count,
# sqrt(4kT x 20 Ohm x (10 GHz - 1 kHz)) = 57.6 uV at 27 C. An offset beyond the ramp must make
# the deck fail.
namespace eval calcomp {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable dir [file join $root build tests cal_comp_meas]
    variable deck [read [open [file join $root benches comp.sp]]]
}
file mkdir $calcomp::dir

proc calcomp::run_case {name vos} {
    variable deck
    variable dir
    set body {}
    foreach line [split $deck "\n"] {
        if {[regexp {^x(pr|pm|pmn) } $line]} continue
        lappend body $line
    }
    set body [join $body "\n"]
    set standin [string map [list VOS $vos] {
.param vdd=1.8
rpm vddb ncmp 100k
rpmn vddn nncmp 100k
.subckt offset_comp vdd vss inp inn clk en cmp ncmp
bi vdd vss i = 49u * (v(en) > 0.9 ? 1 : 0)
bn ncmp vss i = 10u * (v(en) > 0.9 ? 1 : 0)
bxa xa vss v = 0.64 - 4.5*(v(inp) - v(inn) - VOS)
bxb xb vss v = 0.64 + 4.5*(v(inp) - v(inn) - VOS)
btail tail vss v = 1.0
bc cmp vss v = (v(inp) - v(inn) > VOS) ? 1.8 : 0
.ends
}]
    # the stand-in goes after the title line
    set i [string first "\n" $body]
    set text "[string range $body 0 $i]$standin[string range $body [expr {$i+1}] end]"
    set f [open [file join $dir $name.sp] w]; puts $f $text; close $f
    return [run_deck $dir $name.sp]
}
proc calcomp::value {fig name} {
    if {[dict exists $fig $name]} { return [dict get $fig $name] }
    return "(not printed)"
}
proc calcomp::check {what fig name want tol} {
    uplevel 1 [list case "cal_comp_meas: $what" [list expect_near [calcomp::value $fig $name] $want $tol $what]]
}

set f [calcomp::run_case pos 1.3m]
case "cal_comp_meas: +1.3 mV runs" { if {[dict get $f rc] != 0} { error "ngspice exited non-zero" } }
calcomp::check "+1.3 mV: offset_signed_mv" $f offset_signed_mv 1.3 0.01
calcomp::check "+1.3 mV: offset_mv" $f offset_mv 1.3 0.01
calcomp::check "+1.3 mV: hyst_mv = 0" $f hyst_mv 0 0.01
calcomp::check "+1.3 mV: preamp_gain = 9" $f preamp_gain 9 0.01
calcomp::check "+1.3 mV: i_on_ua = 59" $f i_on_ua 59 0.1
calcomp::check "+1.3 mV: i_off_ua = 0" $f i_off_ua 0 0.01
calcomp::check "+1.3 mV: noise_gain_1k = 9" $f noise_gain_1k 9 0.01
calcomp::check "+1.3 mV: noise_in_uvrms = 57.6 (20 Ohm to 10 GHz)" $f noise_in_uvrms 57.6 0.5

set f [calcomp::run_case neg -0.7m]
case "cal_comp_meas: -0.7 mV runs" { if {[dict get $f rc] != 0} { error "ngspice exited non-zero" } }
calcomp::check "-0.7 mV: offset_signed_mv" $f offset_signed_mv -0.7 0.01
calcomp::check "-0.7 mV: offset_mv (absolute)" $f offset_mv 0.7 0.01

set f [calcomp::run_case beyond 20m]
case "cal_comp_meas: an offset beyond the ramp makes the deck fail" {
    if {[dict get $f rc] == 0 || [dict exists $f offset_mv]} { error "the deck passed or printed an offset" }
}
