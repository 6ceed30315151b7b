#!/usr/bin/env tclsh
# run.tcl: runs the project's own tests (tests/*_test.tcl) and prints "N passed, N failed".
# Exit 1 on any failure that is not a listed miss (tests/misses.txt).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
t::load_misses [file join $here misses.txt]
set only [lindex $argv 0]
foreach f [lsort [glob -directory $here *_test.tcl]] {
    if {$only ne "" && ![string match *$only* [file tail $f]]} continue
    puts "== [file tail $f]"
    if {[catch {source $f} msg]} {
        incr t::failed
        puts "FAIL  [file tail $f] did not run to its end: $msg"
    }
}
if {[llength $t::missed]} { puts "listed misses: [join $t::missed {, }]" }
if {[llength $t::failures]} { puts "failed: [join $t::failures {, }]" }
puts "tests: $t::passed passed, $t::failed failed"
exit [expr {$t::failed > 0}]
