# Numerical floor of the im3 testbench

source [file join $root benches im3.tcl]

# Deepest transistor IM3 of the im3 row
# It is -113.70 dBc at fast_high_passives, -40 C, from `signoff run signoff/stitia.toml
# --release` on a clean clone of commit daca962 (every block extracted, 12 points from -113.70
# to -92.81 dBc). Follow the row when the design moves.
set deepest_transistor_dbc -113.70
set floor_max [expr {$deepest_transistor_dbc - 30.0}]

# Run a two-tone deck around a linear stand-in in a fresh folder
# The deck's include of the TIA level is replaced by the stand-in, and the header that signoff
# gives is added.
proc run_standin {deck level standin dir} {
    global root
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $root benches $deck]]; set text [read $f]; close $f
    set n 0
    set out {}
    foreach line [split $text "\n"] {
        if {[regexp "^\\.include \\\$ROOT/spice/${level}\\.spice" $line]} {
            incr n
            lappend out ".include [file join $root tests cases $standin]"
            continue
        }
        lappend out $line
    }
    expect_true {$n == 1} "the deck's include of the TIA was found and replaced"
    foreach line [lsearch -all -inline -regexp $out {^\s*tran }] { puts "      $deck: [string trim $line]" }
    set out [linsert $out 1 ".param vdd=1.8" ".temp 27"]
    set f [open [file join $dir run.sp] w]; puts $f [join $out "\n"]; close $f
    set rc [catch {exec sh -c "cd '$dir' && ngspice -b run.sp > run.log 2>&1"} msg]
    expect_true {$rc == 0} "ngspice ran (see $dir/run.log)"
}

# Run benches/im3.sp around the linear stand-in
# A linear circuit has no IM3, so what is read is the floor of the settings and the measurement.
case "im3 floor: the deck around a linear stand-in reads at least 30 dB below the deepest figure" {
    set dir [file join [pwd] build tests im3_floor]
    run_standin im3.sp stitia linear_stitia.spice $dir
    set fl [dict get [im3::analyse $dir] im3_dbc]
    puts "      floor: im3_dbc = [format %.1f $fl] dBc (bound [format %.1f $floor_max] dBc)"
    expect_true {$fl <= $floor_max} "floor [format %.1f $fl] dBc not below [format %.1f $floor_max] dBc"
}

# Deepest transistor IM3 of the wide_im3 row
# It is -86.57 dBc at fast_high_passives (85 C), from `.ci/run` on a clean clone of commit aab4206
# (4 points from -86.57 to -80.29 dBc). Follow the row when the design moves.
set deepest_wide_dbc -86.57
set floor_wide_max [expr {$deepest_wide_dbc - 30.0}]

# Run benches/im3_wide.sp around the linear stand-in, with its own tones and window
case "im3_wide floor: the deck around a linear stand-in reads at least 30 dB below the deepest figure" {
    set dir [file join [pwd] build tests im3_wide_floor]
    run_standin im3_wide.sp stitia_wide linear_stitia_wide.spice $dir
    set rc [catch {exec tclsh [file join $root benches im3.tcl] -tones 30e6 59e6 -start 1e-6 $dir} printed]
    expect_true {$rc == 0} "im3.tcl read the run ($printed)"
    expect_true {[regexp {im3_dbc = (-?[0-9.]+)} $printed -> fl]} "im3_dbc printed"
    puts "      floor: im3_dbc = [format %.1f $fl] dBc (bound [format %.1f $floor_wide_max] dBc)"
    expect_true {$fl <= $floor_wide_max} "floor [format %.1f $fl] dBc not below [format %.1f $floor_wide_max] dBc"
}
