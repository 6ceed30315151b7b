# Corner crossings record

source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval crossings {}

# Rows of a configuration
# Included files are read too. Each row is a dict of its name, bench, figure, corners and stretch.
proc crossings::spec_table {path} {
    set rows {}
    set row {}
    foreach line [concat [split [record::slurp $path] "\n"] {{[end]}}] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend rows {*}[spec_table [file join $record::root $included]]
        } elseif {[regexp {^\[\[?([^\]]+)\]\]?} $line -> table]} {
            if {[dict exists $row name]} {
                if {![dict exists $row bench]} { error "crossings: row [dict get $row name] in $path has no figure" }
                lappend rows $row
            }
            set row [expr {$table eq "spec" ? [dict create corners {} stretch 0] : {}}]
        } elseif {![llength $row]} {
            continue
        } elseif {[regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            dict set row name $name
        } elseif {[regexp {^figure\s*=\s*"([^".]+)\.([^"]+)"} $line -> bench figure]} {
            dict set row bench $bench
            dict set row figure $figure
        } elseif {[regexp {^corners\s*=\s*\[(.*)\]} $line -> list]} {
            dict set row corners [regexp -all -inline {[^",\s]+} $list]
        } elseif {[regexp {^stretch\s*=\s*true} $line]} {
            dict set row stretch 1
        }
    }
    return $rows
}

# Where a wide row is judged at the crossings
proc crossings::coverage {rows benches} {
    set body {}
    foreach row $rows {
        set name [dict get $row name]
        if {![string match wide_* $name]} continue
        set bench [dict get $row bench]
        set figure "$bench.[dict get $row figure]"
        if {$bench ni $benches} {
            set where "not run, because $bench does not run at the crossings"
        } elseif {[llength [dict get $row corners]]} {
            set where "its figure only, because the row holds at [join [dict get $row corners] {, }] alone"
        } elseif {[dict get $row stretch]} {
            set where "judged, as a stretch row"
        } else {
            set where judged
        }
        lappend body [list $name $figure $where]
    }
    return $body
}

if {![info exists argv0] || [file tail $argv0] ne "crossings.tcl"} return

set root $record::root
cd $root

# Corners of the crossings
# fast_high_passives is not added, because signoff/stitia.toml has it already.
set corners {
[[corner]]
name = "fast_low_supply"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "slow_low_passives"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

}

# Crossings: name, corner, temperature, conditions
# Fast with high passives also runs hot, where cmfb_dda once latched the outputs low.
set crossings {
    slow slow -40 "ss, 1.62 V, res and cap high (the slow corner)"
    fast_low_supply fast_low_supply 85 "ff, 1.62 V, res and cap low"
    slow_low_passives slow_low_passives -40 "ss, 1.62 V, res and cap low"
    fast_high_passives fast_high_passives -40 "ff, 1.98 V, res and cap high"
    fast_high_passives_hot fast_high_passives 85 "ff, 1.98 V, res and cap high"
}

# Benches and their figures
# op runs on the schematics, because it reads device currents.
set benches {
    stb {lg_10meg_db pm_deg crossings gain_reduction_margin_db cm_lg_dc_db cm_pm_deg} {}
    op {sat_margin_min_mv sat_margin_min_idx out_cm_v in_cm_v cmc_v o1_cm_v o2_cm_v supply_ua} {--schematic}
    comp {offset_mv hyst_mv kick_mv t_dec_ns preamp_gain i_on_ua i_off_ua} {}
    dac {lsb_mv span_mv mid_mv dnl_max_lsb inl_max_lsb nonmonotonic icm_ua} {}
    noise {noise_uvrms noise_in_nv} {}
    cal {offset_before_mv offset_after_mv code zt_kohm vocm_v power_mw} {}
    ac_wide {cm_in_v cm_vg_v zt_1meg_kohm f3db_mhz rejection_3x_db peaking_db} {}
    stb_wide {pm_deg gain_margin_db crossings cm_pm_deg} {}
    stb_rgc_cm {pm_deg ugf_mhz gain_margin_db lg_dc_db} {}
    kick_wide {kick_vg_cm_mv vg_cm_pkpk_mv in_cm_pkpk_mv} {}
    noise_wide {noise_uvrms noise_in_nv} {}
    cal_wide {offset_before_mv offset_after_mv code zt_kohm vocm_v power_mw} {}
    step_wide {overshoot_pct zt_step_kohm settle_2pct_ns ripple_end_mv} {}
}

# Read the options (-benches noise_wide,cal_wide -crossings slow -record PATH)
set record doc/crossings.md
set command "make crossings"
if {[llength $argv]} { set command "tclsh benches/crossings.tcl $argv" }
foreach {option value} $argv {
    switch -- $option {
        -benches {
            set chosen {}
            foreach {bench names options} $benches { if {$bench in [split $value ,]} { lappend chosen $bench $names $options } }
            set benches $chosen
        }
        -crossings {
            set chosen {}
            foreach {name corner temp words} $crossings { if {$name in [split $value ,]} { lappend chosen $name $corner $temp $words } }
            set crossings $chosen
        }
        -record { set record $value }
        default { puts stderr "crossings: unknown option $option"; exit 1 }
    }
}
if {![llength $benches] || ![llength $crossings]} { puts stderr "crossings: no testbench or no crossing chosen"; exit 1 }

# Write the scratch configuration with the crossings as corners
set config [record::scratch_config build/crossings/stitia.toml stitia_crossings $corners]
set listed [record::spec_rows $config corners]
set stretch [record::spec_rows $config stretch]
puts "crossings: configuration $config"

# Run each bench at each crossing
set results [dict create]
set failures {}
foreach {bench names options} $benches {
    foreach {name corner temp words} $crossings {
        puts -nonewline "crossings: $bench at $name, $temp C ... "
        flush stdout
        set run [record::sim $config $bench $corner [list temp $temp] build/crossings/$name/$bench $options]
        lassign [record::pick $run $names] values faults
        dict set results $bench $name $values
        if {[llength $faults]} {
            set why [record::reason $run]
            lappend failures [list $bench $name "[join $faults {, }] ($why)"]
            puts "FAILED: [join $faults {, }]"
        } else {
            puts "done"
        }
        foreach row [dict get $run rows] {
            lassign $row row state rest
            if {$row in $listed} continue
            if {![regexp {^(.*\)) at } $rest -> value]} { set value $rest }
            if {$row in $stretch} {
                dict set results rows $row $name "$state (stretch): $value"
                continue
            }
            dict set results rows $row $name "$state: $value"
            if {![string match met* $state]} { lappend failures [list $bench $name "row $row $state: $value"] }
        }
    }
}

# Write the record
set made [record::provenance $command]
set f [open $record w]
puts $f "# Corner crossings\n"
puts $f "Generated by benches/crossings.tcl from $made. Do not edit by hand.\n"
puts $f "Each block's shortest testbench runs once at each crossing below, on the netlists that\
the sign-off configuration names (every analog block drawn and extracted). The op testbench\
reads device currents, so it runs on the schematics. The cal and cal_wide testbenches run\
without mismatch. ac_wide, stb_wide, stb_rgc_cm, kick_wide, noise_wide, cal_wide and step_wide run the wide mode\
(spice/stitia_wide.spice), whose rgc and mode_sw are schematics. The crossings are extra corners of a scratch copy of\
signoff/stitia.toml (build/crossings/stitia.toml).\n"
puts $f "The comp testbench ramps its input by 0.5 mV a decision, so offset_mv reads 0 or 0.25 mV\
and hyst_mv 0.5 mV or nearly 0, depending on how near a ramp step the trip point lies. The drawn\
comparator's segmented loads set its preamplifier's outputs about 2.6% higher than the\
schematic's single resistor does. That costs preamp_gain where the input pair has the least\
voltage across it (fast_high_passives_hot). The drawn comparator's decisions also take about a\
quarter longer than the schematic's at every crossing (doc/offset_calibration.md).\n"
set header {crossing corner temperature conditions}
set body {}
foreach {name corner temp words} $crossings { lappend body [list $name $corner "$temp C" $words] }
record::table $f $header $body

puts $f "## Figures\n"
foreach {bench names options} $benches {
    puts $f "### $bench\n"
    set header [list figure]
    foreach {name corner temp words} $crossings { lappend header $name }
    set body {}
    foreach figure $names {
        set line [list $figure]
        foreach {name corner temp words} $crossings {
            lappend line [record::cell [dict get $results $bench $name $figure]]
        }
        lappend body $line
    }
    record::table $f $header $body
}

puts $f "## Wide rows\n"
puts $f "Every row of the wide mode is listed here with the way it is judged at the crossings. A row\
that holds at named corners alone is not judged here, and its figure is given under Figures.\n"
set names {}
foreach {bench figures options} $benches { lappend names $bench }
record::table $f {row figure "at the crossings"} [crossings::coverage [crossings::spec_table $config] $names]

puts $f "## Rows\n"
puts $f "These are the states that signoff printed for the rows that hold at every corner. A stretch\
row gates nothing, so a missed stretch row is no failure.\n"
set header [list row]
foreach {name corner temp words} $crossings { lappend header $name }
set body {}
if {[dict exists $results rows]} {
    dict for {row places} [dict get $results rows] {
        set line [list $row]
        foreach {name corner temp words} $crossings {
            lappend line [expr {[dict exists $places $name] ? [dict get $places $name] : "not run"}]
        }
        lappend body $line
    }
}
record::table $f $header $body

record::finish $f crossings $record {testbench crossing failure} $failures \
    "Every testbench ran at every crossing and every row was met."
