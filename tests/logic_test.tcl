# logic bench script tests
namespace eval logictest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build tests logic]
}

# Copy the parts the logic bench reads into a scratch project
proc logictest::copy {name} {
    variable root
    variable work
    set dir [file join $work $name]
    file delete -force $dir
    file mkdir $dir
    foreach part {rtl tests benches} { file copy [file join $root $part] $dir }
    return $dir
}

# Run benches/logic.tcl in a project folder: exit status, figures and output
proc logictest::run {dir name} {
    variable work
    set here [pwd]
    cd $dir
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join $work $name.run]
    file delete -force $::env(SIGNOFF_DIR)
    file mkdir $::env(SIGNOFF_DIR)
    set rc [catch {exec tclsh benches/logic.tcl 2>@1} out]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    cd $here
    set figures [dict create]
    foreach line [split $out "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [dict create rc $rc figures $figures out $out]
}

proc logictest::patch {dir patch} {
    exec patch -s -p1 -d $dir -i $patch
}

case "logic: the committed RTL passes every check with no unknown output" {
    set result [logictest::run $logictest::root committed]
    if {[dict get $result rc]} { error "the bench failed: [dict get $result out]" }
    set figures [dict get $result figures]
    if {[dict keys $figures] ne {failures unknown_outputs}} { error "figures printed: $figures" }
    same [dict get $figures failures] 0 "failures"
    same [dict get $figures unknown_outputs] 0 "unknown_outputs"
}

case "logic: an RTL that does not compile exits non-zero and prints no figure" {
    set dir [logictest::copy broken_rtl]
    set channel [open [file join $dir rtl stitia_cal.sv] a]
    puts $channel "module stitia_cal_broken ("
    close $channel
    set result [logictest::run $dir broken_rtl]
    if {![dict get $result rc]} { error "exit status 0" }
    if {[dict size [dict get $result figures]]} { error "figures printed: [dict get $result figures]" }
}

case "logic: a bench that stops on its watchdog exits non-zero and prints no figure" {
    set dir [logictest::copy watchdog]
    set path [file join $dir tests cal_logic_tb.sv]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regsub {#50ms;} $text {#1ms;} text]} { error "no watchdog delay found in the bench" }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set result [logictest::run $dir watchdog]
    if {![dict get $result rc]} { error "exit status 0" }
    if {[dict size [dict get $result figures]]} { error "figures printed: [dict get $result figures]" }
}

# Check the planted logic faults against their own figures
foreach {patch figure} {cal_trial_bit_kept failures cal_done_unreset unknown_outputs} {
    case "logic: fault $patch raises $figure" {
        set dir [logictest::copy $patch]
        logictest::patch $dir [file join $logictest::root tests faults $patch.patch]
        set result [logictest::run $dir $patch]
        if {[dict get $result rc]} { error "the bench failed: [dict get $result out]" }
        set value [dict get [dict get $result figures] $figure]
        if {!($value > 0)} { error "$figure = $value" }
    }
}

case "flow: a flow that cannot run exits non-zero and prints no figure" {
    set dir [file join $logictest::work no_flow]
    file delete -force $dir
    file mkdir [file join $dir flow_home]
    set saved [concat [array get ::env SIGNOFF_DIR] [array get ::env FLOW_HOME]]
    set ::env(SIGNOFF_DIR) $dir
    set ::env(FLOW_HOME) [file join $dir flow_home]
    set here [pwd]
    cd $logictest::root
    set rc [catch {exec tclsh benches/flow.tcl 2>@1} out]
    cd $here
    unset ::env(SIGNOFF_DIR) ::env(FLOW_HOME)
    array set ::env $saved
    if {!$rc} { error "exit status 0" }
    if {[regexp -line {^\w+ = } $out]} { error "figures printed: $out" }
}
