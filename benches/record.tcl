# Recorded runs through signoff

namespace eval record {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Read a text file, or fail naming it
proc record::slurp {path} {
    if {![file readable $path]} { error "record: no file $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Write a scratch configuration
proc record::scratch_config {path name extra} {
    variable root
    set base [slurp [file join $root signoff stitia.toml]]
    file mkdir [file dirname $path]
    set f [open $path w]
    puts $f "name = \"$name\""
    puts $f $base
    puts $f $extra
    close $f
    return $path
}

# Rows that set a key
# A key set to false does not count, and included files are read too.
proc record::spec_rows {path key} {
    variable root
    set rows {}
    set inspec 0
    set name ""
    set flagged 0
    foreach line [concat [split [slurp $path] "\n"] {{[end]}}] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend rows {*}[spec_rows [file join $root $included] $key]
        } elseif {[regexp {^\[\[?([^\]]+)\]\]?} $line -> table]} {
            if {$inspec && $flagged && $name ne ""} { lappend rows $name }
            set inspec [expr {$table eq "spec"}]
            set name ""
            set flagged 0
        } elseif {$inspec && [regexp {^name\s*=\s*"([^"]+)"} $line -> row]} {
            set name $row
        } elseif {$inspec && [regexp "^${key}\\s*=\\s*(.*)\$" $line -> value] && $value ne "false"} {
            set flagged 1
        }
    }
    return $rows
}

# Figures of a log
# A name printed without a number is kept as garbled text, so that its figure fails later.
proc record::figures {text} {
    variable number
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} continue
        if {![regexp "^${number}\$" $value]} { set value "garbled: $value" }
        dict lappend figures $name $value
    }
    return $figures
}

# One figure of a run
proc record::figure {figures name} {
    if {![dict exists $figures $name]} { error "$name not printed" }
    set values [lsort -unique [dict get $figures $name]]
    if {[llength $values] != 1} { error "$name printed [llength $values] times with different values" }
    set value [lindex $values 0]
    if {[string match garbled:* $value]} { error "$name is not a number ([string range $value 9 end])" }
    return $value
}

# Rows that signoff judged
proc record::rows {output} {
    set rows {}
    foreach line [split $output "\n"] {
        if {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> name state rest]} {
            lappend rows [list $name $state $rest]
        }
    }
    return $rows
}

# Run one bench at one corner
proc record::sim {config bench corner at out {options {}}} {
    variable root
    file delete -force $out
    set command [list signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $out {*}$options]
    foreach {key value} $at { lappend command --at $key=$value }
    set status [catch {exec {*}$command 2>@1} output]

    # Read its log and post log
    set run [dict create output $output status $status figures {} rows [rows $output] log ""]
    set folders [glob -nocomplain -type d [file join $out spec $bench *]]
    if {[llength $folders] != 1} {
        dict set run log "no run folder of $bench under $out"
        return $run
    }
    set log [file join [lindex $folders 0] run.log]
    if {![file readable $log]} {
        dict set run log "no run.log in [lindex $folders 0]"
        return $run
    }
    set text [slurp $log]
    set post [file join [lindex $folders 0] post.log]
    if {[file readable $post]} { append text "\n" [slurp $post] }
    dict set run figures [figures $text]
    dict set run log [file join [lindex $folders 0] run.log]
    return $run
}

# Pick figures of a run
proc record::pick {run names} {
    set values [dict create]
    set faults {}
    foreach name $names {
        if {[catch {figure [dict get $run figures] $name} value]} {
            lappend faults $value
            dict set values $name "n/a"
        } else {
            dict set values $name $value
        }
    }
    return [list $values $faults]
}

# Reason a run gave nothing
proc record::reason {run} {
    foreach line [split [dict get $run output] "\n"] {
        if {[regexp {^\w+ \S+( \S+=\S+)*: (.*)$} $line -> _ text] && ![regexp {^\w+=} $text]} {
            return $text
        }
    }
    return [dict get $run log]
}

# Format a figure for a table
proc record::cell {value} {
    if {![string is double -strict $value]} { return $value }
    if {$value == 0} { return 0 }
    if {abs($value) >= 1e5 || abs($value) < 1e-3} { return [format %.3g $value] }
    return [format %.4g $value]
}

# Write a Markdown table
proc record::table {channel header rows} {
    puts $channel "| [join $header { | }] |"
    puts $channel "|[string repeat ---| [llength $header]]"
    foreach row $rows { puts $channel "| [join $row { | }] |" }
    puts $channel ""
}

# Name the run
proc record::provenance {command} {
    variable root
    set commit "unknown commit"
    catch {
        set commit [exec git -C $root rev-parse --short HEAD]
        if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
            append commit " with uncommitted changes"
        }
    }
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    return "`$command` on commit $commit, $date"
}

# Close a record with its failures, then exit non-zero if there were any
proc record::finish {channel name path header failures clean} {
    puts $channel "## Failures\n"
    if {[llength $failures]} {
        record::table $channel $header $failures
    } else {
        puts $channel "$clean\n"
    }
    close $channel
    puts "$name: wrote $path, [llength $failures] failures"
    exit [expr {[llength $failures] > 0}]
}
