#!/usr/bin/env tclsh
# stitia_cal through the stock flow, timed at four corners

set root [pwd]
set lib_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners {ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc last_match {pattern text} {
    set found ""
    foreach line [split $text "\n"] {
        if {[regexp $pattern $line -> value]} { set found $value }
    }
    return $found
}

proc read_text {path} {
    if {![file exists $path]} { fail "missing $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Start from an empty work folder
# Benches share no results, so every run builds the block again from the RTL.
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file join $::env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work
set results [file join $work results sky130hd stitia_cal base]
set logs [file join $work logs sky130hd stitia_cal base]
set reports [file join $work reports sky130hd stitia_cal base]

# Keep Qt's runtime folder inside the work folder
# The flow's last step draws its pictures through OpenROAD's GUI, which would otherwise write
# under /tmp.
set env(XDG_RUNTIME_DIR) [file join $work runtime]
file mkdir $env(XDG_RUNTIME_DIR)
file attributes $env(XDG_RUNTIME_DIR) -permissions 0700

# Run the flow on two threads
puts "flow: ORFS sky130hd on stitia_cal in $work"
set start [clock seconds]
if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=2 finish drc > [file join $work make.log] 2>@1} message]} {
    puts [exec tail -30 [file join $work make.log]]
    fail "make finish drc failed ($message)"
}
puts "flow: routed in [expr {[clock seconds] - $start}] s"
foreach name {6_final.v 6_final.sdc 6_final.spef 6_final.gds 6_final.odb} {
    if {![file exists [file join $results $name]]} { fail "the flow wrote no $name" }
}

# Count DRC markers and antenna violations
# violations counts the detailed router's DRC markers after its last iteration, the antenna
# checker's net and pin violations after routing, the markers of the platform's KLayout DRC deck
# on the final GDS, and the max slew, capacitance and fanout violations of every corner below.
set route_log [read_text [file join $logs 5_2_route.log]]
set drc [last_match {Number of violations = (\d+)} $route_log]
set antenna_nets [last_match {\[INFO ANT-0002\] Found (\d+) net violations} $route_log]
set antenna_pins [last_match {\[INFO ANT-0001\] Found (\d+) pin violations} $route_log]
if {$drc eq "" || $antenna_nets eq "" || $antenna_pins eq ""} {
    fail "no DRC or antenna count in [file join $logs 5_2_route.log]"
}
set markers [regexp -all -line {^\s*violation type:} [read_text [file join $reports 5_route_drc.rpt]]]
set drc [expr {max($drc, $markers)}]
set klayout_db [read_text [file join $reports 6_drc.lyrdb]]
if {![regexp {<report-database>} $klayout_db]} { fail "the KLayout DRC report is not a report database" }
set klayout [regexp -all {<item>} $klayout_db]
puts "flow: routing DRC $drc, antenna nets $antenna_nets, antenna pins $antenna_pins, KLayout DRC $klayout"
set violations [expr {$drc + $antenna_nets + $antenna_pins + $klayout}]

# Time each corner alone
set setup_worst ""
set hold_worst ""
foreach corner $corners {
    set lib [file join $lib_dir sky130_fd_sc_hd__$corner.lib]
    if {![file exists $lib]} { fail "missing Liberty $lib" }
    set env(STA_LIB) $lib
    set env(STA_RESULTS) $results
    set env(STA_CORNER) $corner
    set report [file join $work sta_$corner.log]
    if {[catch {exec sta -no_init -no_splash -exit [file join $root flow sta.tcl] > $report 2>@1} message]} {
        fail "OpenSTA failed at $corner ($message, see $report)"
    }
    set text [read_text $report]
    if {[regexp -line {^(Error|\[ERROR).*$} $text line]} { fail "OpenSTA at $corner: $line" }
    set setup [last_match {^setup_slack_ns (\S+)$} $text]
    set hold [last_match {^hold_slack_ns (\S+)$} $text]
    set drv [last_match {^drv_violations (\d+)$} $text]
    if {![string is double -strict $setup] || ![string is double -strict $hold] || $drv eq ""} {
        fail "no slack or DRV count from OpenSTA at $corner (see $report)"
    }
    puts [format "flow: %-13s setup %9.3f ns, hold %7.3f ns, slew/cap/fanout violations %d" \
              $corner $setup $hold $drv]
    if {$setup_worst eq "" || $setup < $setup_worst} { set setup_worst $setup }
    if {$hold_worst eq "" || $hold < $hold_worst} { set hold_worst $hold }
    incr violations $drv
}

# Print the figures
puts [format "setup_slack_ns = %.3f" $setup_worst]
puts [format "hold_slack_ns = %.3f" $hold_worst]
puts "violations = $violations"
