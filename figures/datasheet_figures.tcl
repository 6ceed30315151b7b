# Datasheet figures

source [file join [file join [file dirname [file dirname [file normalize [info script]]]] benches] record.tcl]
source [file join [file dirname [file normalize [info script]]] curve_plot.tcl]
set root $record::root
cd $root
set out build/datasheet
set figures doc/figures

# Parts to draw: narrow, wide and cal, every one by default
set parts [expr {[llength $argv] ? $argv : {narrow wide cal}}]
foreach part $parts {
    if {$part ni {narrow wide cal}} { puts stderr "datasheet: unknown part $part (narrow, wide or cal)"; exit 1 }
}

# Corners of the curves: typical, the transimpedance extremes and the least loop gain
set places {tt 27 slow 85 fast -40 fast_high_passives 85}

# Run one bench at one corner and return its run folders
# A run whose only fault is a missed row still draws its curve, because the curve shows the miss.
proc sim {config bench corner folder args} {
    file delete -force $folder
    set command [list signoff sim $config $bench --corner $corner --out $folder {*}$args]
    puts "datasheet: [join $command { }]"
    set status [catch {exec {*}$command 2>@1} output]
    set runs [lsort [glob -nocomplain -type d [file join $folder spec $bench *]]]
    if {$status} {
        set missed [lmap row [record::rows $output] {
            expr {[string match missed* [lindex $row 1]] ? [lindex $row 0] : [continue]}
        }]
        if {![llength $runs] || ![llength $missed] || [regexp -line {^\w+ \S+( \S+=\S+)*: (?!\w+=)} $output]} {
            error "datasheet: $bench at $corner failed:\n$output"
        }
        puts "datasheet: $bench at $corner missed [join $missed {, }]"
    }
    if {![llength $runs]} { error "datasheet: no run folder of $bench under $folder" }
    return $runs
}

# Read one figure from a run's log
proc figure {run name} {
    return [record::figure [record::figures [record::slurp [file join $run run.log]]] $name]
}

# Read a two-column table written without its names
# ac_wide writes its curve with no header line, so the names are added to a copy that
# wrdata::columns then checks.
proc headless_columns {path} {
    set copy [file rootname $path].named.txt
    set f [open $copy w]
    puts $f "frequency value"
    puts -nonewline $f [record::slurp $path]
    close $f
    return [wrdata::columns $copy]
}

# Add the curves testbench to a scratch configuration
set bench {
[[bench]]
name = "curves"
deck = "benches/curves.sp"
}
set config [record::scratch_config $out/stitia.toml stitia_datasheet $bench]

# Plot the narrow curves
if {"narrow" in $parts} {

    # Plot the loop gain at 27 C
    set loops {}
    foreach corner {tt slow fast fast_high_passives} {
        set run [lindex [sim signoff/stitia.toml stb $corner $out/stb_$corner --samples 0 -j 1 --at temp=27] 0]
        lappend loops $corner [file join $run stb_loops.txt]
    }
    exec tclsh figures/stb_plot.tcl $figures/stb_loop_gain.png "stb, every block extracted, 27 C" {*}$loops >@stdout

    # Plot transimpedance and noise density
    set impedances {}
    set densities {}
    foreach {corner temp} $places {
        set run [lindex [sim $config curves $corner $out/curves_${corner}_$temp --samples 0 -j 1 --at temp=$temp] 0]
        set label "$corner, $temp C"
        lassign [wrdata::columns [file join $run zt_curve.txt]] xs ys
        lappend impedances [list $label $xs [lmap y $ys {expr {$y / 1e3}}]]
        lassign [wrdata::columns [file join $run noise_curve.txt]] xs ys
        lappend densities [list $label $xs [lmap y $ys {expr {$y * 1e9}}]]
        puts [format "datasheet: %s, Zt %.4g kOhm, -3 dB at %.4g MHz, %.4g nV/rtHz at 100 kHz" $label \
            [figure $run zt_1k_kohm] [figure $run zt_3db_mhz] [figure $run noise_100k_nv]]
    }
    curveplot::draw $figures/zt_corners.png "Differential transimpedance, every block extracted" \
        {fmin 1e3 fmax 1e9 ymin 0.01 ymax 10 ylog 1 yticks {0.01 0.1 1 10} ylabel "|Zt| (kOhm)"} \
        $impedances {1e4 2.5e6 "10 kHz to 2.5 MHz"}
    curveplot::draw $figures/noise_density.png "Differential output noise density, every block extracted" \
        {fmin 1e3 fmax 1e8 ymin 1 ymax 1000 ylog 1 yticks {1 10 100 1000} ylabel "nV/rtHz"} \
        $densities {1e4 2.5e6 "10 kHz to 2.5 MHz"}
}

# Plot the wide curves
if {"wide" in $parts} {

    # Plot the transimpedance at the -3 dB frequency's extremes
    # Each curve's dot is its rejection point, three times its own -3 dB frequency.
    set impedances {}
    set marks {}
    foreach {corner temp} {tt 27 slow 85 fast -40} {
        set run [lindex [sim signoff/stitia.toml ac_wide $corner $out/ac_wide_${corner}_$temp --samples 0 -j 1 --at temp=$temp] 0]
        set f3db [figure $run f3db_mhz]
        set rejection [figure $run rejection_3x_db]
        lassign [headless_columns [file join $run ac_wide.txt]] xs ys
        lappend marks [list [llength $impedances] [expr {3e6 * $f3db}]]
        lappend impedances [list [format "%s, %d C: %.1f MHz, %.1f dB at 3x" $corner $temp $f3db $rejection] \
            $xs [lmap y $ys {expr {$y / 1e3}}]]
        puts [format "datasheet: wide, %s, %d C, Zt %.4g kOhm at 1 MHz, -3 dB at %.4g MHz, %.4g dB down at 3x" \
            $corner $temp [figure $run zt_1meg_kohm] $f3db $rejection]
    }
    curveplot::draw $figures/zt_wide_corners.png "Wide mode differential transimpedance (ac_wide)" \
        {fmin 1e5 fmax 1e9 ymin 0.001 ymax 10 ylog 1 yticks {0.001 0.01 0.1 1 10} ylabel "|Zt| (kOhm)" legend 250} \
        $impedances {7e6 15e6 "7 to 15 MHz"} $marks

    # Plot the wide loop gain at 27 C
    set loops {}
    foreach corner {tt slow fast fast_high_passives} {
        set run [lindex [sim signoff/stitia.toml stb_wide $corner $out/stb_wide_$corner --samples 0 -j 1 --at temp=27] 0]
        lappend loops $corner [file join $run stb_wide_loops.txt]
    }
    exec tclsh figures/stb_plot.tcl $figures/stb_wide_loop_gain.png "stb_wide, wide mode, 27 C" {*}$loops >@stdout
}

# Plot the calibration of mismatch sample 2
# signoff runs no fewer than two samples.
if {"cal" in $parts} {
    set runs [sim signoff/stitia.toml cal tt $out/cal --samples 2 -j 2 --at temp=27]
    set run [lsearch -inline -glob $runs *sample_2]
    if {$run eq ""} { error "datasheet: no run folder of cal sample 2" }
    set caption [format "tt, 27 C, sample 2: %.2f mV before, code %d, %.2f mV after" \
        [figure $run offset_before_mv] [figure $run code] [figure $run offset_after_mv]]
    exec tclsh figures/cal_plot.tcl [file join $run cal_wave.txt] $figures/cal_transient.png $caption >@stdout
}

# Name the run
set command [expr {[llength $argv] ? "tclsh figures/datasheet_figures.tcl $argv" : "make datasheet"}]
puts "datasheet: figures from [record::provenance $command]"
