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

# Run a testbench deck around a stand-in in its own folder
# The deck's include line is swapped for the stand-in, the header that signoff gives (supply
# parameter, temperature) goes after the title line, and dedit is a lambda applied to the
# deck's text. Returns rc, dir and every "name = number" that the run printed.
proc standin_run {group name deck include standin {dedit {t {return $t}}}} {
    set dir [file join [pwd] build tests $group $name]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir standin.spice] w]; puts $f $standin; close $f
    set f [open $deck]; set text [read $f]; close $f
    if {[string first $include $text] < 0} { error "the deck's include of the TIA was not found" }
    set text [string map [list $include ".include [file join $dir standin.spice]"] $text]
    set text [join [linsert [split $text "\n"] 1 ".param vdd=1.8" ".temp 27"] "\n"]
    set f [open [file join $dir run.sp] w]; puts $f [apply $dedit $text]; close $f
    puts "$group test: running $name"
    set rc [catch {exec sh -c "cd '$dir' && ngspice -b run.sp 2>&1"} out]
    set fig [dict create rc $rc dir $dir]
    foreach line [split $out "\n"] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> k v]} { dict set fig $k $v }
    }
    return $fig
}

# Read a stand-in and apply pairs of a line's pattern and its replacement
proc edit_standin {path edits} {
    set f [open $path]; set text [read $f]; close $f
    foreach {from to} $edits {
        if {![regsub -line $from $text $to text]} { error "stand-in line $from not found" }
    }
    return $text
}
