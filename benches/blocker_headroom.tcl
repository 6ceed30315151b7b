# Blocker headroom record

set here [file dirname [file normalize [info script]]]
source [file join $here record.tcl]
source [file join $here im3.tcl]

namespace eval headroom {
    variable unit  50e-6
    variable limit -55.0
    variable levels {1 2 3 5 7 10}

    # Modes: name, bench, conditions
    variable modes {
        narrow im3 "narrow mode, tones at 10 and 19 MHz"
        wide im3_wide "wide mode, tones at 30 and 59 MHz"
    }
}

# Check a list of numbers
proc headroom::numbers {values what} {
    if {![llength $values]} { error "headroom: no $what" }
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "headroom: $what '$value' is not a number"
        }
    }
}

# Largest level that holds a limit
# The levels are taken in rising order, and the first rise through the limit is interpolated in dB
# against the log of the level, so a dip above it is not counted as headroom. Returns the state
# (interpolated, beyond or below) and the level, which is the top level when it lies beyond and the
# lowest when even that one misses.
proc headroom::largest {levels values limit} {
    numbers $levels levels
    numbers $values "IM3 values"
    if {[llength $levels] != [llength $values]} { error "headroom: [llength $levels] levels but [llength $values] IM3 values" }
    if {[llength $levels] < 2} { error "headroom: two levels at least are needed" }
    set points {}
    foreach level $levels value $values {
        if {$level <= 0} { error "headroom: level $level is not positive" }
        lappend points [list [expr {double($level)}] [expr {double($value)}]]
    }
    set points [lsort -real -index 0 $points]
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {[lindex $points $i 0] == [lindex $points $i-1 0]} { error "headroom: level [lindex $points $i 0] is given twice" }
    }

    # Find the first level that misses
    lassign [lindex $points 0] low lowvalue
    if {$lowvalue > $limit} { return [list below $low] }
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points $i] high highvalue
        if {$highvalue > $limit} {
            set x [expr {log10($low) + ($limit - $lowvalue) / ($highvalue - $lowvalue) * (log10($high) - log10($low))}]
            return [list interpolated [expr {10 ** $x}]]
        }
        set low $high
        set lowvalue $highvalue
    }
    return [list beyond $low]
}

# Tones and window start of a bench, from its post line
proc headroom::window {config bench} {
    set tones [list $im3::f1 $im3::f2]
    set start $im3::tstart
    set found 0
    set current ""
    foreach line [split [record::slurp $config] "\n"] {
        if {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} { set current $name }
        if {$current eq $bench && [regexp {^\s*post\s*=\s*"([^"]+)"} $line -> post]} {
            set found 1
            if {![string match *im3.tcl* $post]} { error "headroom: bench $bench's post is not benches/im3.tcl: $post" }
            if {[regexp {\-tones\s+(\S+)\s+(\S+)} $post -> f1 f2]} { set tones [list $f1 $f2] }
            regexp {\-start\s+(\S+)} $post -> start
        }
    }
    if {!$found} { error "headroom: bench $bench has no post line in $config" }
    numbers [concat $tones $start] "tone or window start of $bench"
    return [list {*}$tones $start]
}

# Copy a deck without its slope run
# The record reads the 1x run alone, so the 3x run is left out to halve each point's time.
proc headroom::copy_deck {source target} {
    set text [record::slurp $source]
    if {![regexp -line {^\s*\.param\s+amp\s*=} $text]} { error "headroom: $source sets no .param amp" }
    set lines {}
    set cut 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*alterparam\s+amp\s*=} $line]} { set cut 1 }
        if {[regexp -nocase {^\s*\.endc} $line]} { set cut 0 }
        if {!$cut} { lappend lines $line }
    }
    file mkdir [file dirname $target]
    set f [open $target w]
    puts -nonewline $f [join $lines "\n"]
    close $f
    return $target
}

# IM3 of the 1x run in a run folder
# Returns the worse input-referred IM3, each tone's, and the input tone that the run carried.
proc headroom::measure {dir f1 f2 start} {
    lassign [wrdata::columns [file join $dir zt.txt]] fs zs
    set zim [im3::zt_at $fs $zs $im3::fim]
    set z1 [im3::zt_at $fs $zs $f1]
    set z2 [im3::zt_at $fs $zs $f2]
    lassign [wrdata::columns [file join $dir tone_1x.txt]] ts xs
    set vim [im3::mag [im3::bin $ts $xs $im3::fim $start $im3::twin]]
    set v1 [im3::mag [im3::bin $ts $xs $f1 $start $im3::twin]]
    set v2 [im3::mag [im3::bin $ts $xs $f2 $start $im3::twin]]
    lassign [im3::im3_dbc $vim $v1 $v2 $zim $z1 $z2] a b worse
    return [dict create im3_dbc $worse first_dbc $a second_dbc $b tone_ua [expr {$v1 / $z1 * 1e6}]]
}

# Amplitude that a run was given
# signoff writes a swept parameter after the deck's own .param line, and the last one counts.
proc headroom::run_amp {deck} {
    set amp ""
    foreach line [split [record::slurp $deck] "\n"] {
        if {[regexp -nocase {^\s*\.param\s+amp\s*=\s*(\S+)} $line -> value]} { set amp $value }
    }
    if {![string is double -strict $amp] || $amp <= 0} { error "headroom: no amp in $deck that signoff set" }
    return $amp
}

# Check that the tone took its level
# A factor of 2 either way means that amp did not reach the deck.
proc headroom::check_tone {tone_ua amp} {
    set want [expr {$amp * 1e6}]
    if {$tone_ua <= 0 || abs(20 * log10($tone_ua / $want)) > 6.0} {
        error "headroom: the first tone reads [format %.1f $tone_ua] uA against [format %.1f $want] uA set by amp"
    }
}

# Run as the record
if {[info exists argv0] && [file tail $argv0] eq "blocker_headroom.tcl"} {
    set root $record::root
    cd $root

    # Read the options (-levels 1,10 -modes wide -record PATH)
    set levels $headroom::levels
    set chosen {}
    set record doc/blocker_headroom.md
    set command "make blocker-headroom"
    if {[llength $argv]} { set command "tclsh benches/blocker_headroom.tcl $argv" }
    foreach {option value} $argv {
        switch -- $option {
            -levels { set levels [split $value ,] }
            -modes { set chosen [split $value ,] }
            -record { set record $value }
            default { puts stderr "blocker-headroom: unknown option $option"; exit 1 }
        }
    }
    headroom::numbers $levels levels
    set modes {}
    foreach {mode bench words} $headroom::modes {
        if {[llength $chosen] && $mode ni $chosen} continue
        lappend modes $mode $bench $words
    }
    if {![llength $modes]} { puts stderr "blocker-headroom: no mode among $chosen"; exit 1 }

    # Write the deck copies and the scratch configuration
    set extra ""
    foreach {mode bench words} $modes {
        set copy [headroom::copy_deck benches/$bench.sp build/blocker_headroom/$bench.sp]
        append extra "\n\[\[bench\]\]\nname = \"headroom_$bench\"\ndeck = \"$copy\"\nminutes = 30\n"
    }
    set config [record::scratch_config build/blocker_headroom/stitia.toml stitia_headroom $extra]
    puts "blocker-headroom: configuration $config"

    # Run every level of both modes in one signoff call, two runs at a time
    set out build/blocker_headroom/runs
    set amps [join [lmap level $levels {expr {$level * $headroom::unit}}] ,]
    set names [lmap {mode bench words} $modes {string cat headroom_ $bench}]
    file delete -force $out
    set sweep [list signoff sim $config {*}$names --corner tt --samples 0 -j 2 --out $out --at amp=$amps]
    puts "blocker-headroom: [join $sweep { }]"
    set pipe [open |[concat $sweep [list 2>@1]] r]
    set output ""
    while {[gets $pipe line] >= 0} {
        puts "blocker-headroom: $line"
        append output $line "\n"
    }
    catch {close $pipe}

    # Measure each mode at each level
    set results [dict create]
    set failures {}
    foreach {mode bench words} $modes {
        lassign [headroom::window signoff/stitia.toml $bench] f1 f2 start
        set folders [dict create]
        foreach folder [glob -nocomplain -type d [file join $out spec headroom_$bench *]] {
            if {[catch {headroom::run_amp [file join $folder run.sp]} amp]} continue
            dict set folders [format %.6g [expr {$amp / $headroom::unit}]] $folder
        }
        foreach level $levels {
            set amp [expr {$level * $headroom::unit}]
            set status [catch {
                set key [format %.6g $level]
                if {![dict exists $folders $key]} { error "no run folder ([record::reason [dict create output $output log {}]])" }
                set folder [dict get $folders $key]
                set figures [record::figures [record::slurp [file join $folder run.log]]]
                set values [headroom::measure $folder $f1 $f2 $start]
                headroom::check_tone [dict get $values tone_ua] $amp
                if {[dict exists $figures im3_dbc]} {
                    dict set values im3_dbc [record::figure $figures im3_dbc]
                }
                foreach name [dict keys $figures] {
                    if {[regexp -nocase {^(zt_1meg_kohm|.*cg.*)$} $name]} {
                        dict set values $name [record::figure $figures $name]
                    }
                }
                set values
            } values]
            if {$status} {
                lappend failures [list $mode "${level}x" $values]
                puts "blocker-headroom: $mode at ${level}x FAILED: $values"
                continue
            }
            dict set results $mode $level $values
            puts "blocker-headroom: $mode at ${level}x ([format %g [expr {$amp * 1e6}]] uA), IM3 [format %.1f [dict get $values im3_dbc]] dBc"
        }
    }

    # Find each mode's headroom
    set summary {}
    foreach {mode bench words} $modes {
        if {![dict exists $results $mode] || [dict size [dict get $results $mode]] < 2} {
            lappend summary [list $mode $words "not found" "fewer than two levels ran"]
            continue
        }
        set done [dict keys [dict get $results $mode]]
        set values {}
        foreach level $done { lappend values [dict get $results $mode $level im3_dbc] }
        lassign [headroom::largest $done $values $headroom::limit] state level
        set top [tcl::mathfunc::max {*}$done]
        set bottom [tcl::mathfunc::min {*}$done]
        switch $state {
            interpolated {
                set text "[format %.2f $level]x ([format %.0f [expr {$level * $headroom::unit * 1e6}]] uA)"
                set where "inside the levels run (${bottom}x to ${top}x)"
            }
            beyond {
                set text "beyond ${top}x"
                set where "holds at every level run, so it lies beyond the ${top}x point"
            }
            below {
                set text "below ${bottom}x"
                set where "misses at the lowest level run"
            }
        }
        lappend summary [list $mode $words $text $where]
        puts "blocker-headroom: $mode holds [format %g $headroom::limit] dBc up to $text"
    }

    # Write the record
    set made [record::provenance $command]
    set f [open $record w]
    puts $f "# Blocker headroom\n"
    puts $f "Generated by benches/blocker_headroom.tcl from $made. Do not edit by hand.\n"
    puts $f "A SAW-less receiver sees its blockers at the TIA's input, so the tone level that the\
TIA takes before its IM3 passes [format %g $headroom::limit] dBc sets the headroom left to the\
stage ahead. The im3 and im3_wide testbenches run at tt with their tone amplitude (amp) raised\
from the specification's [format %g [expr {$headroom::unit * 1e6}]] uA peak, the 1x level below.\
Each run is a copy of the testbench in build/blocker_headroom without its 3x slope run, and IM3 is\
read from its 1x run against the worse tone, input-referred, as the im3 rows read it. The largest\
level is interpolated in dB against the log of the level between the last level that holds and\
the first that misses.\n"
    puts $f "The tone column is the first tone at the output, referred to the input through the small-signal\
transimpedance at its frequency. Where it reads below the level that was set, the TIA compresses\
the blocker.\n"
    puts $f "## Headroom\n"
    record::table $f [list mode conditions "largest level at [format %g $headroom::limit] dBc" where] $summary

    puts $f "## IM3 against the tone level\n"
    set header {mode level "tone (uA)" "IM3 (dBc)" "IM3 re first tone (dBc)" "IM3 re second tone (dBc)" "Zt at 1 MHz (kOhm)"}
    set cg_printed 0
    set body {}
    foreach {mode bench words} $modes {
        if {![dict exists $results $mode]} continue
        foreach level [lsort -real [dict keys [dict get $results $mode]]] {
            set values [dict get $results $mode $level]
            set line [list $mode "${level}x"]
            foreach name {tone_ua im3_dbc first_dbc second_dbc zt_1meg_kohm} {
                lappend line [expr {[dict exists $values $name] ? [record::cell [dict get $values $name]] : "n/a"}]
            }
            set cg {}
            dict for {name value} $values {
                if {[regexp -nocase {cg} $name]} { lappend cg "$name = [record::cell $value]"; set cg_printed 1 }
            }
            lappend line [join $cg ", "]
            lappend body $line
        }
    }
    lappend header "CG bias"
    record::table $f $header $body
    if {!$cg_printed} {
        puts $f "The im3_wide testbench prints no bias current of the rgc's common-gate devices, so the\
CG bias column is empty. In wide mode these devices carry what Cwin leaves of the blocker.\n"
    }

    record::finish $f blocker-headroom $record {mode level failure} $failures \
        "Every level ran in every mode."
}
