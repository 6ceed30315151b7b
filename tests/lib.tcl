# Test harness

namespace eval t {
    variable passed 0
    variable failed 0
    variable failures {}
    variable missed {}
    # Listed misses are run and printed, and do not fail the run.
    variable misses {}
}

# Read the listed misses
proc t::load_misses {path} {
    variable misses
    if {![file exists $path]} { return }
    set f [open $path]
    foreach line [split [read $f] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $f
}

# Run one case
# The body passes when it returns and fails when it raises an error with its reason.
proc case {name body} {
    set r [catch {uplevel 1 $body} msg]
    if {$r == 0 || $r == 2} {
        incr t::passed
        puts "ok    $name"
    } elseif {$name in $t::misses} {
        lappend t::missed $name
        puts "MISS  $name (listed in tests/misses.txt): $msg"
    } else {
        incr t::failed
        lappend t::failures $name
        puts "FAIL  $name: $msg"
    }
}

# Assertions
proc expect_near {got want tol what} {
    if {![string is double -strict $got] || abs($got - $want) > $tol} {
        error "$what: got $got, want $want +- $tol"
    }
}
proc expect_true {cond what} {
    if {![uplevel 1 [list expr $cond]]} { error "$what: not true: $cond" }
}
proc expect_error {script pattern what} {
    if {![catch {uplevel 1 $script} msg]} { error "$what: no error raised" }
    if {![regexp -- $pattern $msg]} { error "$what: wrong error '$msg' (want /$pattern/)" }
}

# One-line checks
proc same {got want what} { if {$got ne $want} { error "$what: got $got, want $want" } }
proc check {what got want {tol 1e-9}} {
    if {[string is double -strict $want]} {
        uplevel 1 [list case $what [list expect_near $got $want $tol $what]]
    } else {
        uplevel 1 [list case $what [list same $got $want $what]]
    }
}
proc check_error {what script} {
    uplevel 1 [list case $what [list expect_error $script . $what]]
}

# Run a deck in its own folder
# Returns its exit status (rc) and every "name = number" line that it printed.
proc run_deck {dir deck} {
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $deck 2>@1} out]
    cd $here
    set fig [dict create rc $rc]
    foreach line [split $out "\n"] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> n v]} {dict set fig $n $v}
    }
    return $fig
}
