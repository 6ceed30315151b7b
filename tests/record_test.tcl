# Tests of benches/record.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches record.tcl]

# Read figures as ngspice prints them
set log {Circuit: * stb
lg_dc_db = 4.7124e+01
pm_deg           =  7.5265e+01
bmax = 8.116e-04 at= 7.500e-06
vdd#branch                        -5.73113e-05
code = 31
offset_mv = 5e-06
ugf_mhz = 44.248
ugf_mhz = 44.248
noise_uvrms = nan
cm_pm_deg = 9.5e+01
cm_pm_deg = 8.9e+01
}
set figures [record::figures $log]
check "figure in exponent form" [record::figure $figures lg_dc_db] 47.124 1e-9
check "figure with spaces" [record::figure $figures pm_deg] 75.265 1e-9
check "figure of a meas with its time" [record::figure $figures bmax] 8.116e-4 1e-12
check "whole number" [record::figure $figures code] 31
check "small figure" [record::figure $figures offset_mv] 5e-6 1e-15
check "same value printed twice" [record::figure $figures ugf_mhz] 44.248 1e-9
case "missing figure" { expect_error { record::figure $figures gain_reduction_margin_db } {not printed} "missing figure" }
case "garbled figure" { expect_error { record::figure $figures noise_uvrms } {not a number} "garbled figure" }
case "two values" { expect_error { record::figure $figures cm_pm_deg } {different values} "two values" }

# Refuse two values in the other order too
set figures [record::figures "cm_pm_deg = 8.9e+01\ncm_pm_deg = 9.5e+01\n"]
case "two values, other order" { expect_error { record::figure $figures cm_pm_deg } {different values} "two values, other order" }

# Read rows and failure reasons from signoff's output
set output {stb slow ibias_ua=3.0 temp=85.0: lg_10meg_db=-1.7423, pm_deg=53.116
cal tt temp=-40: sim_args: there is no file build/rtl/stitia_cal.vvp
row loop_gain_10meg, missed on the schematic: -1.742275 dB (at least 6) at slow ibias_ua=3.0 temp=85.0
row output_cm, met on the schematic: 0.5 V (at least 0.45, at most 0.55) at tt temp=27.0
row power, not measured: 1 of 1 runs gave no value: at tt, sim_args: there is no file
Not a sign-off. Schematic of bias; runs in build/x/spec}
set rows [record::rows $output]
check "row count" [llength $rows] 3
check "missed row" [lrange [lindex $rows 0] 0 1] {loop_gain_10meg {missed on the schematic}}
check "met row" [lindex $rows 1 0] output_cm
check "unmeasured row" [lindex $rows 2 1] {not measured}
check "reason" [record::reason [dict create output $output log ""]] {sim_args: there is no file build/rtl/stitia_cal.vvp}

# Pick figures and name the missing ones
set run [dict create figures [record::figures "a = 1\nb = x1\n"]]
lassign [record::pick $run {a b c}] values faults
check "picked value" [dict get $values a] 1
check "picked faults" [llength $faults] 2
check "missing value shown" [dict get $values c] n/a

# Find the rows that set a key, through an include
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] record_test.[pid]]
file mkdir $tmp
set f [open $tmp/limits.toml w]
puts $f {[[corner]]
name = "tt"

[[spec]]
name = "power"
figure = "cal.power_mw"
corners = ["tt"]

[[spec]]
stretch = true
name = "noise_stretch"

[[spec]]
name = "noise"
stretch = false
figure = "noise.noise_uvrms"}
close $f
set f [open $tmp/top.toml w]
puts $f "include = \"$tmp/limits.toml\"\n\n\[\[bench\]\]\nname = \"cal\"\ncorners = \[\"tt\"\]\n\n\[\[spec\]\]\nname = \"offset\"\ncorners = \[\"tt\", \"slow\"\]"
close $f
check "rows at listed corners" [lsort [record::spec_rows $tmp/top.toml corners]] {offset power}
check "stretch rows, key before name" [record::spec_rows $tmp/top.toml stretch] noise_stretch
case "missing configuration" { expect_error { record::spec_rows $tmp/none.toml corners } {no file} "missing configuration" }
file delete -force $tmp

# Format table cells
check "cell of a large number" [record::cell 123456] 1.23e+05
check "cell of a plain number" [record::cell 3.98113] 3.981
check "cell of text" [record::cell n/a] n/a
