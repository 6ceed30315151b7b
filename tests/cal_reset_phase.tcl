# cal_reset_phase.tcl: compile and run the stitia_cal reset-phase bench in Icarus.
# Run from the project's root: tclsh tests/cal_reset_phase.tcl
# Fails (exit 1) when it can't compile or run, when the bench exits non-zero, or when its last
# line is not "N passed, 0 failed" with N > 0.
file mkdir build/tests
set vvp build/tests/cal_reset_phase_tb.vvp
if {[catch {exec iverilog -g2012 -o $vvp rtl/stitia_cal.sv tests/cal_reset_phase_tb.sv} msg]} {
    puts "cal_reset_phase: compile failed: $msg"
    exit 1
}
set rc [catch {exec vvp -N $vvp} out]
puts $out
set last [lindex [split [string trimright $out] "\n"] end]
if {$rc || ![regexp {^(\d+) passed, (\d+) failed$} $last -> np nf] || $nf != 0 || $np == 0} {
    puts "cal_reset_phase: FAIL"
    exit 1
}
puts "cal_reset_phase: PASS"
