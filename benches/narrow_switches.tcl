# Narrow mode through the mode switches

source [file join [file dirname [file normalize [info script]]] record.tcl]
set root $record::root
cd $root
set dir build/narrow_switches

# Benches and the post scripts they keep
set benches {
    stb {}
    noise {tclsh benches/noise_contrib.tcl}
    cal {}
}

# Messages of an operating point that needed help, and of one that fell back
set helped {{gmin stepping} {source stepping}}
set fallbacks {{gmin stepping failed} {source stepping failed} {transient op}}

# Make a narrow deck's twin on stitia_wide with wide low
# The twin differs in its title, its include and its TIA instance, which gains the wide pin
# driven low through 50 Ohm from a 0 V source. A deck that has a node named wide already, or
# not exactly one include and one instance, fails.
proc twin {bench} {
    global dir
    set text [record::slurp benches/$bench.sp]
    foreach line [split $text "\n"] {
        if {[string index $line 0] ne "*" && "wide" in [split $line]} {
            error "$bench.sp has a node named wide already"
        }
    }
    set include {.include $ROOT/spice/stitia.spice}
    if {[llength [regexp -all -inline -indices -line "^[string map {. \\. $ \\$} $include]\$" $text]] != 1} {
        error "$bench.sp does not include spice/stitia.spice exactly once"
    }
    set instance {^(x\w+ .*) (stitia|stitia_open)$}
    if {[regexp -all -line $instance $text] != 1} { error "$bench.sp has no single stitia instance" }
    set lines [split $text "\n"]
    set title "[lindex $lines 0] (stitia_wide, wide low; made by benches/narrow_switches.tcl)"
    set body [join [lrange $lines 1 end] "\n"]
    set body [string map [list $include {.include $ROOT/spice/stitia_wide.spice}] $body]
    regexp -line $instance $body line ports cell
    set pin "$ports wide [dict get {stitia stitia_wide stitia_open stitia_wide_open} $cell]\n\n* Mode pin, low through 50 Ohm\nvwidelow widelow 0 0\nrwidelow widelow wide 50"
    set body [string map [list $line $pin] $body]
    file mkdir $dir
    set f [open $dir/${bench}_sw.sp w]
    puts -nonewline $f "$title\n$body"
    close $f
    return $dir/${bench}_sw.sp
}

# Report how the operating point converged
proc convergence {run} {
    global helped fallbacks
    set log [dict get $run log]
    if {![file readable $log]} { return "no log" }
    set text [string tolower [record::slurp $log]]
    set found {}
    foreach pattern $fallbacks {
        if {[string first $pattern $text] >= 0} { lappend found $pattern }
    }
    if {[llength $found]} { return "fell back ([join $found {, }])" }
    foreach pattern $helped {
        if {[string first $pattern $text] >= 0} { lappend found $pattern }
    }
    if {[llength $found]} { return "converged by [join $found { and }]" }
    return direct
}

# Write the scratch configuration with the twins as benches
set extra ""
foreach {bench post} $benches {
    append extra "\n\[\[bench\]\]\nname = \"${bench}_sw\"\ndeck = \"[twin $bench]\"\n"
    if {$post ne ""} { append extra "post = \"$post\"\n" }
}
set config [record::scratch_config $dir/stitia.toml stitia_narrow_switches $extra]
puts "narrow-switches: configuration $config"

# Run each bench and its twin at tt
set failures {}
set sections {}
foreach {bench post} $benches {
    set runs {}
    foreach {name level} [list $bench stitia ${bench}_sw stitia_wide] {
        puts -nonewline "narrow-switches: $bench on $level ... "
        flush stdout
        set run [record::sim $config $name tt {temp 27} $dir/$name]
        set state [convergence $run]
        if {[dict get $run status] != 0 || ![dict size [dict get $run figures]]} {
            lappend failures [list $bench $level [record::reason $run]]
            puts "FAILED: [record::reason $run]"
        } elseif {[string match "fell back*" $state] || $state eq "no log"} {
            lappend failures [list $bench $level "operating point $state"]
            puts "FAILED: operating point $state"
        } else {
            puts "done, operating point $state"
        }
        dict set runs $level [list $run $state]
    }

    # Collect every figure that either run printed, in the order printed
    lassign [dict get $runs stitia] narrow narrow_state
    lassign [dict get $runs stitia_wide] wide wide_state
    set names [dict keys [dict get $narrow figures]]
    foreach name [dict keys [dict get $wide figures]] {
        if {$name ni $names} { lappend names $name }
    }
    set body [list [list "operating point" $narrow_state $wide_state "" ""]]
    foreach name $names {
        set values {}
        foreach run [list $narrow $wide] {
            if {![dict exists [dict get $run figures] $name]} {
                lappend values "not printed"
            } elseif {[catch {record::figure [dict get $run figures] $name} value]} {
                lappend values "n/a"
                lappend failures [list $bench [expr {$run eq $narrow ? "stitia" : "stitia_wide"}] $value]
            } else {
                lappend values $value
            }
        }
        lassign $values a b
        set change ""
        set relative ""
        if {[string is double -strict $a] && [string is double -strict $b]} {
            set change [record::cell [expr {$b - $a}]]
            if {abs($a) >= 1e-6} { set relative [format %+.2f [expr {100.0 * ($b - $a) / abs($a)}]] }
        }
        lappend body [list $name [record::cell $a] [record::cell $b] $change $relative]
    }
    lappend sections $bench $body
}

# Write the record
set made [record::provenance "make narrow-switches"]
set f [open doc/narrow_switches.md w]
puts $f "# Narrow mode through the mode switches\n"
puts $f "Generated by benches/narrow_switches.tcl from $made. Do not edit by hand.\n"
puts $f "The narrow testbenches stb, noise and cal run at tt, once on spice/stitia.spice and once on\
spice/stitia_wide.spice with the wide pin held low through 50 Ohm, so that every narrow signal\
passes through mode_sw's switches and the rgc is off. The second deck of each pair is made at run\
time from the first (build/narrow_switches), with only its include and its TIA instance\
changed. The drawn blocks are extracted, and rgc and mode_sw are schematics. The change is the\
stitia_wide figure less the stitia figure, and the relative change is taken against the stitia\
figure where that is 1e-6 or more in size.\n"
puts $f "An operating point reads direct when ngspice found it by Newton's method alone. One that\
needed gmin or source stepping is noted, and one that fell back to ngspice's transient operating\
point is a failure.\n"
foreach {bench body} $sections {
    puts $f "## $bench\n"
    record::table $f {figure stitia {stitia_wide, wide low} change {change (%)}} $body
}
record::finish $f narrow-switches doc/narrow_switches.md {testbench level failure} $failures \
    "Every run printed its figures, and no operating point fell back."
