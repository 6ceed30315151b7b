# The reset-phase bench of stitia_cal (tests/cal_reset_phase_tb.sv) in Icarus.
# Run by tests/run.tcl (tclsh tests/run.tcl cal_reset_phase); one case of tests/lib.tcl.
# The case fails when the bench can't compile or run, when it exits non-zero (vvp -N: a failed
# check ends in $stop), or when its last line is not "N passed, 0 failed" with N > 0.
namespace eval calreset {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
case "cal_reset_phase: stitia_cal released in both clock phases, known codes, no unknown output" {
    set root $calreset::root
    set out [file join $root build tests]
    file mkdir $out
    set vvp [file join $out cal_reset_phase_tb.vvp]
    exec iverilog -g2012 -o $vvp [file join $root rtl stitia_cal.sv] [file join $root tests cal_reset_phase_tb.sv]
    set rc [catch {exec vvp -N $vvp} log]
    set last [lindex [split [string trimright $log "\n"] "\n"] end]
    if {$rc} { error "the bench exited non-zero; last line: $last" }
    if {![regexp {^(\d+) passed, (\d+) failed$} $last -> np nf]} { error "no count on the last line: $last" }
    if {$nf != 0 || $np == 0} { error "$last" }
}
