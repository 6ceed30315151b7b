#!/usr/bin/env tclsh
# Test runner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
t::load_misses [file join $here misses.txt]
set only [lindex $argv 0]

# Run every test file, or those whose name holds the argument
foreach f [lsort [glob -directory $here *_test.tcl]] {
    if {$only ne "" && ![string match *$only* [file tail $f]]} continue
    puts "== [file tail $f]"
    if {[catch {source $f} msg]} {
        incr t::failed
        puts "FAIL  [file tail $f] did not run to its end: $msg"
    }
}

# Summarize
if {[llength $t::missed]} { puts "listed misses: [join $t::missed {, }]" }
if {[llength $t::failures]} { puts "failed: [join $t::failures {, }]" }
puts "tests: $t::passed passed, $t::failed failed"
exit [expr {$t::failed > 0}]
