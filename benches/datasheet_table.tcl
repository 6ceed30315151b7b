# Electrical characteristics table

source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval dstable {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable begin "<!-- electrical characteristics: begin -->"
    variable end "<!-- electrical characteristics: end -->"

    # Benches whose figures are not a transistor run, with their view and conditions
    variable own_views {
        model {{model against extracted} {}}
        logic {{RTL, Icarus} {no SPICE corner}}
        flow  {{routed, OpenSTA} {ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95}}
    }
}

# Read the rows of a configuration and its includes, in order
# Returns a list of dicts with name, figure, about, unit, min, max and stretch.
proc dstable::spec_rows {path} {
    variable root
    set rows {}
    set row {}
    foreach line [concat [split [record::slurp $path] "\n"] {{[end]}}] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend rows {*}[spec_rows [file join $root $included]]
        } elseif {[regexp {^\[\[?([^\]]+)\]\]?} $line -> table]} {
            if {[dict exists $row name]} { lappend rows $row }
            set row [expr {$table eq "spec" ? [dict create stretch false] : {}}]
        } elseif {[llength $row] && [regexp {^(\w+)\s*=\s*"([^"]*)"\s*$} $line -> key value]} {
            dict set row $key $value
        } elseif {[llength $row] && [regexp {^(min|max|stretch)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set row $key $value
        }
    }
    return $rows
}

# Read signoff's values.csv
# Returns a dict from row name to a list of {where value unit netlist}, in file order.
proc dstable::read_values {path} {
    set lines [split [string trim [record::slurp $path]] "\n"]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "datasheet_table: $path does not start with row,where,value,unit,netlist"
    }
    set values [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set fields [split [string trim $line] ,]
        if {[llength $fields] != 5} { error "datasheet_table: $path line $n has [llength $fields] fields" }
        lassign $fields row where value unit netlist
        # Refuse NaN and Inf, which string is double accepts
        if {![string is double -strict $value] || [string match -nocase *n* $value] || abs($value) > 1e300} {
            error "datasheet_table: $path line $n has no finite value: '$line'"
        }
        if {$row eq "" || $where eq ""} { error "datasheet_table: $path line $n has no row or place" }
        dict lappend values $row [list $where $value $unit $netlist]
    }
    if {[dict size $values] == 0} { error "datasheet_table: $path holds no figure" }
    return $values
}

# Place of a figure in words
proc dstable::place {where} {
    if {[regexp {^(\S+) temp=(\S+)$} $where -> corner temp]} { return "$corner, [format %g $temp] C" }
    if {[regexp {^(\S+) sample (\d+)$} $where -> corner sample]} { return "$corner, sample $sample" }
    return $where
}

# Format a figure with four significant digits
proc dstable::number {value} {
    if {$value == 0} { return 0 }
    set text [format %.4g $value]
    if {[string match *e* $text]} { return [format %.3e $value] }
    return $text
}

# Limit of a row, with the stretch limit of its twin
proc dstable::limit {row twin} {
    set words {}
    if {[dict exists $row min] && [dict exists $row max]} {
        lappend words "[dict get $row min] to [dict get $row max]"
    } elseif {[dict exists $row min]} {
        lappend words ">= [dict get $row min]"
    } elseif {[dict exists $row max]} {
        lappend words "<= [dict get $row max]"
    } else {
        lappend words "printed"
    }
    if {[llength $twin]} {
        foreach key {min max} sign {>= <=} {
            if {[dict exists $twin $key]} { lappend words "(stretch $sign [dict get $twin $key])" }
        }
    }
    return [join $words " "]
}

# Conditions of a row: its corners, temperatures and samples
proc dstable::conditions {entries} {
    set corners {}
    set temps {}
    set samples 0
    foreach entry $entries {
        set where [lindex $entry 0]
        set corner [lindex $where 0]
        if {$corner ni $corners} { lappend corners $corner }
        if {[regexp {temp=(\S+)} $where -> temp] && [format %g $temp] ni $temps} { lappend temps [format %g $temp] }
        if {[regexp {sample (\d+)} $where -> sample] && $sample > $samples} { set samples $sample }
    }
    set text [join $corners ", "]
    if {[llength $temps]} { append text " at [join $temps {, }] C" }
    if {$samples} { append text ", $samples samples each" }
    return $text
}

# View of a row's figures
# signoff's netlist column reads schematic in a models configuration, so a run that extracted
# the drawn OTA is named by its extraction in the run folder.
# A wide row is one whose bench (ac_wide) or name (wide_cm_kick) says so.
proc dstable::view {entries extracted bench {name ""}} {
    variable own_views
    if {[dict exists $own_views $bench]} { return [lindex [dict get $own_views $bench] 0] }
    set netlist [lindex $entries 0 3]
    if {[string match -nocase *model* $netlist]} { return model }
    set wide [expr {[string match *_wide $bench] || [string match wide_* $name]}]
    if {$wide && ([string match -nocase *extract* $netlist] || $extracted)} {
        return "extracted, rgc and mode_sw schematics"
    }
    if {[string match -nocase *extract* $netlist] || $extracted} { return extracted }
    return $netlist
}

# Build the table's lines from the rows and the values
proc dstable::table {rows values extracted} {
    set lines {}
    lappend lines "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | View |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    set missing {}
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $row figure]} { error "datasheet_table: row $name has no figure" }

        # Fold a stretch row into the row that shares its figure
        set twin {}
        set shared 0
        foreach other $rows {
            if {[dict get $other name] eq $name || [dict get $other figure] ne [dict get $row figure]} continue
            if {[dict get $other stretch] && ![dict get $row stretch]} { set twin $other }
            if {![dict get $other stretch] && [dict get $row stretch]} { set shared 1 }
        }
        if {$shared} continue
        if {![dict exists $values $name]} { lappend missing $name; continue }

        # Check units and take the extremes and the typical figure
        set entries [dict get $values $name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set low {}
        set high {}
        set typical ""
        foreach entry $entries {
            lassign $entry where value got
            if {$got ne $unit} { error "datasheet_table: row $name in $got, not $unit" }
            if {![llength $low] || $value < [lindex $low 1]} { set low [list $where $value] }
            if {![llength $high] || $value > [lindex $high 1]} { set high [list $where $value] }
            if {$where in {tt {tt temp=27} {tt temp=27.0}}} { set typical [number $value] }
        }
        set about [string map {| \\|} [expr {[dict exists $row about] ? [dict get $row about] : $name}]]
        set min "[number [lindex $low 1]] ([place [lindex $low 0]])"
        set max "[number [lindex $high 1]] ([place [lindex $high 0]])"
        if {[llength $entries] == 1} {
            set min ""
            set max ""
            set typical [number [lindex $low 1]]
        }
        set bench [lindex [split [dict get $row figure] .] 0]
        set where [conditions $entries]
        if {[dict exists $dstable::own_views $bench] && [lindex [dict get $dstable::own_views $bench] 1] ne ""} {
            set where [lindex [dict get $dstable::own_views $bench] 1]
        }
        lappend lines "| $about (`$name`) | $where | $min | $typical | $max | $unit | [limit $row $twin] | [view $entries $extracted $bench $name] |"
    }
    return [list $lines $missing]
}

# Name the run from the project that holds the values
proc dstable::provenance {path} {
    set dir [file dirname [file normalize $path]]
    while {![file exists [file join $dir .git]]} {
        if {[file dirname $dir] eq $dir} { error "datasheet_table: $path lies in no git checkout, so its run has no commit" }
        set dir [file dirname $dir]
    }
    set commit [exec git -C $dir rev-parse --short HEAD]
    if {[exec git -C $dir status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    set date [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    return "`signoff run signoff/stitia.toml` on commit $commit, $date"
}

# Write the table between the markers of a document
proc dstable::write {document lines} {
    variable begin
    variable end
    set text [record::slurp $document]
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} { error "datasheet_table: $document has no table markers in order" }
    if {[string first $begin $text [expr {$first + 1}]] >= 0} { error "datasheet_table: $document has two begin markers" }
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    set tail [string range $text $last end]
    set f [open $document w]
    puts -nonewline $f "$head\n[join $lines \n]\n$tail"
    close $f
}

# Make the whole block from a values file
proc dstable::generate {config csv document run} {
    set rows [spec_rows $config]
    set values [read_values $csv]
    foreach name [dict keys $values] {
        if {$name ni [lmap row $rows {dict get $row name}]} { error "datasheet_table: row $name is not in $config" }
    }
    set extracted [file exists [file join [file dirname [file dirname $csv]] cells ota flat.spice]]
    lassign [table $rows $values $extracted] lines missing
    set block [list "" "Generated by benches/datasheet_table.tcl from spec/values.csv of $run. Do not edit by hand." ""]
    lappend block {*}$lines
    if {[llength $missing]} {
        lappend block "" "Rows with no figure in this run: [join [lmap name $missing {format `%s` $name}] {, }]."
    }
    lappend block ""
    write $document $block
    return [llength $lines]
}

# Run on the command line
if {[info exists argv0] && [file tail $argv0] eq "datasheet_table.tcl"} {
    set config [file join $dstable::root signoff stitia.toml]
    set run ""
    set positional {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set arg [lindex $argv $i]
        switch -- $arg {
            -config { set config [lindex $argv [incr i]] }
            -run { set run [lindex $argv [incr i]] }
            default { lappend positional $arg }
        }
    }
    set csv [lindex $positional 0]
    set document [lindex $positional 1]
    if {$csv eq ""} { set csv [file join $dstable::root build signoff stitia spec values.csv] }
    if {$document eq ""} { set document [file join $dstable::root doc datasheet.md] }
    if {[catch {
        if {$run eq ""} { set run [dstable::provenance $csv] }
        puts "datasheet_table: $csv"
        puts "datasheet_table: run $run"
        set n [dstable::generate $config $csv $document $run]
        puts "datasheet_table: wrote [expr {$n - 2}] rows into $document"
    } message]} {
        puts stderr $message
        exit 1
    }
}
