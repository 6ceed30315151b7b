# Tests of the electrical characteristics table

source [file join $root benches datasheet_table.tcl]
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] datasheet_table_test.[pid]]
file delete -force $tmp
file mkdir $tmp/run/spec

# Write a configuration with an included limits file
set f [open $tmp/limits.toml w]
puts $f {[[corner]]
name = "tt"

[[spec]]
name = "gain"
figure = "stb.lg_db"
min = 6
unit = "dB"
about = "Loop gain at 10 MHz"

[[spec]]
name = "offset"
figure = "cal.offset_mv"
max = 10
unit = "mV"
samples = 2
about = "Largest |output| after calibration"

[[spec]]
name = "gain_stretch"
figure = "stb.lg_db"
min = 9
unit = "dB"
stretch = true
about = "Loop gain, stretch"

[[spec]]
name = "zt"
figure = "cal.zt_kohm"
min = 3.2
max = 4.9
unit = "kOhm"
about = "Transimpedance"

[[spec]]
name = "model_agreement"
figure = "model.err_db"
max = 3
unit = "dB"}
close $f
set f [open $tmp/top.toml w]
puts $f "include = \"$tmp/limits.toml\"\n\n\[\[bench\]\]\nname = \"stb\"\ndeck = \"x.sp\""
close $f

# Write a values file and an empty datasheet
proc values {path lines} {
    set f [open $path w]
    puts $f "row,where,value,unit,netlist"
    foreach line $lines { puts $f $line }
    close $f
}
proc sheet {path} {
    set f [open $path w]
    puts $f "# Sheet\n\nabove\n\n$dstable::begin\nold table\n$dstable::end\n\nbelow"
    close $f
}
proc table_row {path name} {
    foreach line [split [record::slurp $path] "\n"] {
        if {![string match "*(`$name`)*" $line]} continue
        set line [string map [list \\| \x01] [string trim $line |]]
        return [lmap cell [split $line |] {string trim [string map [list \x01 |] $cell]}]
    }
    error "no line for $name"
}

# Read a known table, with the extremes in both orders
set known {
    {gain,tt temp=27,16.14,dB,schematic}
    {gain,slow temp=-40,20.5,dB,schematic}
    {gain,fast temp=85,11.78,dB,schematic}
    {offset,tt sample 1,0.5,mV,schematic}
    {offset,tt sample 2,2.25,mV,schematic}
    {gain_stretch,tt temp=27,16.14,dB,schematic}
    {zt,fast temp=-40,3.349,kOhm,schematic}
    {zt,tt temp=27,3.981,kOhm,schematic}
    {zt,slow temp=85,4.615,kOhm,schematic}
}
foreach {order lines} [list forward $known reverse [lreverse $known]] {
    values $tmp/run/spec/values.csv $lines
    sheet $tmp/sheet.md
    dstable::generate $tmp/top.toml $tmp/run/spec/values.csv $tmp/sheet.md "the test run"
    set gain [table_row $tmp/sheet.md gain]
    check "$order: gain min" [lindex $gain 2] "11.78 (fast, 85 C)"
    check "$order: gain typ" [lindex $gain 3] 16.14
    check "$order: gain max" [lindex $gain 4] "20.5 (slow, -40 C)"
    check "$order: gain limit with its stretch twin" [lindex $gain 6] ">= 6 (stretch >= 9)"
    check "$order: gain view" [lindex $gain 7] schematic
    set zt [table_row $tmp/sheet.md zt]
    check "$order: zt min" [lindex $zt 2] "3.349 (fast, -40 C)"
    check "$order: zt max" [lindex $zt 4] "4.615 (slow, 85 C)"
    check "$order: zt limit" [lindex $zt 6] "3.2 to 4.9"
    set offset [table_row $tmp/sheet.md offset]
    check "$order: offset max" [lindex $offset 4] "2.25 (tt, sample 2)"
    check "$order: offset typ is empty" [lindex $offset 3] ""
    check "$order: offset conditions" [lindex $offset 1] "tt, 2 samples each"
}
set text [record::slurp $tmp/sheet.md]
check "pipes are escaped" [string match {*Largest \\|output\\| after*} $text] 1
check "stretch twin has no line" [string match *gain_stretch* $text] 0
check "row without figures is listed" [string match {*no figure in this run: `model_agreement`*} $text] 1
check "text above the markers stays" [string match "# Sheet\n\nabove\n\n*" $text] 1
check "text below the markers stays" [string match "*$dstable::end\n\nbelow\n" $text] 1
check "old table is gone" [string match "*old table*" $text] 0
check "run is named" [string match "*of the test run.*" $text] 1

# Mark the figures extracted when the run extracted the OTA
file mkdir $tmp/run/cells/ota
set f [open $tmp/run/cells/ota/flat.spice w]; close $f
dstable::generate $tmp/top.toml $tmp/run/spec/values.csv $tmp/sheet.md "the test run"
check "extracted view" [lindex [table_row $tmp/sheet.md gain] 7] extracted

# Add a row to the limits file
proc add_spec {path name figure bound unit} {
    set f [open $path a]
    puts $f "\n\[\[spec\]\]\nname = \"$name\"\nfigure = \"$figure\"\n$bound\nunit = \"$unit\""
    close $f
}

# Name the view of the model's and the logic's own benches
add_spec $tmp/limits.toml logic_bench logic.failures "max = 0" checks
values $tmp/run/spec/values.csv [concat $known {{model_agreement,tt,0.35,dB,schematic} {logic_bench,tt,0,checks,schematic}}]
dstable::generate $tmp/top.toml $tmp/run/spec/values.csv $tmp/sheet.md "the test run"
check "model view" [lindex [table_row $tmp/sheet.md model_agreement] 7] "model against extracted"
check "model conditions" [lindex [table_row $tmp/sheet.md model_agreement] 1] tt
check "logic view" [lindex [table_row $tmp/sheet.md logic_bench] 7] "RTL, Icarus"
check "logic conditions" [lindex [table_row $tmp/sheet.md logic_bench] 1] "no SPICE corner"
check "gain view stays extracted" [lindex [table_row $tmp/sheet.md gain] 7] extracted

# Name the wide mode's schematic cells beside the extracted blocks
add_spec $tmp/limits.toml wide_gain ac_wide.gain_db "min = 10" dB
values $tmp/run/spec/values.csv [concat $known {{wide_gain,tt,12.5,dB,schematic}}]
dstable::generate $tmp/top.toml $tmp/run/spec/values.csv $tmp/sheet.md "the test run"
check "wide view" [lindex [table_row $tmp/sheet.md wide_gain] 7] "extracted, rgc and mode_sw schematics"
check "gain view is still extracted beside a wide row" [lindex [table_row $tmp/sheet.md gain] 7] extracted

# Name a wide row by its name where its bench is not a wide one
add_spec $tmp/limits.toml wide_loop stb_rgc_cm.pm_deg "min = 45" deg
values $tmp/run/spec/values.csv [concat $known {{wide_gain,tt,12.5,dB,schematic} {wide_loop,tt,70,deg,schematic}}]
dstable::generate $tmp/top.toml $tmp/run/spec/values.csv $tmp/sheet.md "the test run"
check "wide view by the row's name" [lindex [table_row $tmp/sheet.md wide_loop] 7] "extracted, rgc and mode_sw schematics"
check "gain view is still extracted beside a wide-named row" [lindex [table_row $tmp/sheet.md gain] 7] extracted

# Refuse bad input
check_error "missing values file" { dstable::read_values $tmp/none.csv }
values $tmp/empty.csv {}
check_error "no figure" { dstable::read_values $tmp/empty.csv }
set f [open $tmp/header.csv w]; puts $f "row,value\ngain,16"; close $f
check_error "wrong header" { dstable::read_values $tmp/header.csv }
foreach bad {{gain,tt temp=27,abc,dB,schematic} {gain,tt temp=27,nan,dB,schematic} {gain,tt temp=27,16.1,dB} {gain,,16.1,dB,schematic}} {
    values $tmp/bad.csv [list $bad]
    check_error "garbled line: $bad" { dstable::read_values $tmp/bad.csv }
}
values $tmp/run/spec/values.csv {{gain,tt temp=27,16.14,deg,schematic}}
check_error "wrong unit" { dstable::generate $tmp/top.toml $tmp/run/spec/values.csv $tmp/sheet.md "x" }
values $tmp/run/spec/values.csv {{phase,tt temp=27,60,deg,schematic}}
check_error "unknown row" { dstable::generate $tmp/top.toml $tmp/run/spec/values.csv $tmp/sheet.md "x" }
values $tmp/run/spec/values.csv [list [lindex $known 0]]
set f [open $tmp/nomarks.md w]; puts $f "# Sheet"; close $f
check_error "no markers" { dstable::generate $tmp/top.toml $tmp/run/spec/values.csv $tmp/nomarks.md "x" }
check_error "values outside a checkout" { dstable::provenance $tmp/run/spec/values.csv }
check "script exit code on a missing file" \
    [catch {exec tclsh [file join $root benches datasheet_table.tcl] -run x $tmp/none.csv $tmp/sheet.md}] 1
file delete -force $tmp
