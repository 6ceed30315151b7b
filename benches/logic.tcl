#!/usr/bin/env tclsh
# stitia_cal logic bench in Icarus

set root [pwd]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work $::env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

# Behavioural TIA and comparator settings, one run each
# The second and third runs stand for the slow and fast DAC gain, with the comparator's offset
# at about 3 sigma of its mismatch and its noise at and beyond the comparator bench's estimate.
set runs {
    {name nominal LSB_UV 1600 CMP_OFFSET_UV 0     CMP_NOISE_UV 0   SEED 1}
    {name slow    LSB_UV 1750 CMP_OFFSET_UV 2500  CMP_NOISE_UV 75  SEED 2}
    {name fast    LSB_UV 1400 CMP_OFFSET_UV -3000 CMP_NOISE_UV 400 SEED 3}
}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

set failures 0
set unknown 0
foreach run $runs {
    set name [dict get $run name]

    # Compile the RTL with this run's parameters
    set vvp [file join $work cal_logic_$name.vvp]
    set options {}
    dict for {key value} $run {
        if {$key ne "name"} { lappend options -Pcal_logic_tb.$key=$value }
    }
    if {[catch {exec iverilog -g2012 -o $vvp {*}$options [file join $root rtl stitia_cal.sv] \
            [file join $root tests cal_logic_tb.sv] 2>@1} message]} {
        fail "iverilog failed for run $name: $message"
    }

    # Run it and keep its log
    set log [file join $work cal_logic_$name.log]
    if {[catch {exec vvp -N $vvp > $log 2>@1} message]} {
        puts [exec tail -20 $log]
        fail "vvp failed for run $name ($message)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    # Echo the failures and progress, then read the summary
    set shown 0
    foreach line [split $text "\n"] {
        if {[string match "FAIL *" $line]} {
            incr shown
            if {$shown <= 40} { puts "logic: $name: $line" }
        } elseif {[regexp {^(cal_logic_tb|sweep|ties|random|mid-run resets|clock stops|mode changes|codes reached):} $line]} {
            puts "logic: $name: $line"
        }
    }
    if {$shown > 40} { puts "logic: $name: [expr {$shown - 40}] more FAIL lines in $log" }
    if {![regexp -line {^summary: (\d+) cases, (\d+) checks, (\d+) failures, (\d+) unknown outputs$} \
            $text -> cases checks run_failures run_unknown]} {
        fail "no summary line from run $name (see $log)"
    }
    if {$cases == 0 || $checks == 0} { fail "run $name checked nothing" }
    puts "logic: $name: $cases cases, $checks checks, $run_failures failures, $run_unknown unknown outputs"
    incr failures $run_failures
    set unknown [expr {max($unknown, $run_unknown)}]
}

# Print the figures
# unknown_outputs is the largest number of output bits seen x or z after reset in any one run.
puts "failures = $failures"
puts "unknown_outputs = $unknown"
