# Tests of benches/crossings.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches crossings.tcl]

# Write a configuration with an included file
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] crossings_test.[pid]]
file mkdir $tmp
set f [open $tmp/limits.toml w]
puts $f {[[spec]]
name = "wide_bandwidth"
at = {temp = [-40, 27, 85]}
figure = "ac_wide.f3db_mhz"
min = 7

[[spec]]
name = "wide_power"
figure = "cal_wide.power_mw"
corners = ["tt"]

[[spec]]
name = "noise"
figure = "noise.noise_uvrms"}
close $f
set f [open $tmp/config.toml w]
puts $f "include = \"$tmp/limits.toml\"\n"
puts $f {[[bench]]
name = "ac_wide"
deck = "benches/ac_wide.sp"

[[spec]]
name = "wide_offset_before_cal"
figure = "cal_wide.offset_before_mv"
corners = ["tt", "slow", "fast"]
stretch = true

[[spec]]
name = "wide_noise_stretch"
figure = "noise_wide.noise_uvrms"
stretch = true

[[spec]]
name = "wide_overshoot"
figure = "step_wide.overshoot_pct"}
close $f

# Read every row, through the include
set rows [crossings::spec_table $tmp/config.toml]
check "row count" [llength $rows] 6
check "included row's bench" [dict get [lindex $rows 0] bench] ac_wide
check "included row's figure" [dict get [lindex $rows 0] figure] f3db_mhz
check "named corners" [dict get [lindex $rows 1] corners] tt
check "three named corners" [dict get [lindex $rows 3] corners] {tt slow fast}
check "stretch" [dict get [lindex $rows 4] stretch] 1
check "not stretch" [dict get [lindex $rows 0] stretch] 0

# Place each wide row, and leave the narrow rows out
set body [crossings::coverage $rows {ac_wide stb_wide noise_wide cal_wide}]
check "wide rows only" [llength $body] 5
check "judged row" [lindex $body 0] {wide_bandwidth ac_wide.f3db_mhz judged}
check "row at tt alone" [string match "its figure only*tt alone" [lindex $body 1 2]] 1
check "stretch row with named corners" [string match "its figure only*tt, slow, fast alone" [lindex $body 2 2]] 1
check "stretch row" [lindex $body 3 2] "judged, as a stretch row"
check "bench not run" [lindex $body 4 2] "not run, because step_wide does not run at the crossings"

# Refuse a row with no figure, and a missing file
set f [open $tmp/bad.toml w]
puts $f "\[\[spec\]\]\nname = \"wide_noise\"\nmax = 140\n\n\[\[bench\]\]\nname = \"x\""
close $f
check_error "row with no figure" { crossings::spec_table $tmp/bad.toml }
check_error "missing configuration" { crossings::spec_table $tmp/none.toml }
file delete -force $tmp
