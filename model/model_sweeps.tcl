# IM3 against tone offset on the model, a recorded run

source [file join [file join [file dirname [file dirname [file normalize [info script]]]] benches] record.tcl]
source [file join [file dirname [file normalize [info script]]] model.tcl]
set root $record::root
cd $root

# Corners of row model_agreement, tone pairs f and 2f - 1 MHz, transistor points
set corners {tt slow fast fast_high_passives}
set offsets {3 5 7 10 15 20 30 50 70 100}
set transistor_offsets {5 30}
set out_root build/model_sweeps

# Run the model bench at one corner; its folder holds the fitted model
proc bench_run {corner} {
    global out_root
    set out [file join $out_root $corner]
    file delete -force $out
    set status [catch {exec signoff sim signoff/stitia.toml model --corner $corner --samples 0 -j 1 --out $out 2>@1} output]
    set folders [glob -nocomplain -type d [file join $out spec model *]]
    if {[llength $folders] != 1} { error "no run folder of the model bench under $out" }
    set folder [file normalize [lindex $folders 0]]
    set log [file join $folder command.log]
    set figures [record::figures [record::slurp $log]]
    if {$status} { error "the model bench failed at $corner (see $log)" }
    return [list $folder $figures]
}

# One two-tone run at tones f and 2f - 1 MHz: input-referred IM3 at 1 MHz, worse of the two
proc sweep_point {folder which f} {
    set fa [expr {$f * 1e6}]
    set fb [expr {(2 * $f - 1) * 1e6}]
    set model::f1 $fa
    set model::f2 $fb
    set control ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append control "save v(outp) v(outn)\nop\nalter @iac\[acmag\] = 1\n"
    foreach {name freq} [list zim 1e6 za $fa zb $fb] {
        append control "ac lin 1 $freq $freq\nlet z = mag(v(outp) - v(outn))\necho @$name \$&z\n"
    }
    append control "alter @iac\[acmag\] = 0\ntran 0.1n 4u 0 0.1n\nlinearize\n"
    append control "let vod = v(outp) - v(outn)\nwrdata sweep_${which}_$f.txt vod\n"
    set deck sweep_${which}_$f.sp
    if {$which eq "model"} {
        set text [model::model_deck "model sweep: tones at $f and [expr {2 * $f - 1}] MHz" \
                      [file join $folder coefficients.spice] $model::amp $control]
    } else {
        set text [model::transistor_deck "model sweep: transistors, tones at $f and [expr {2 * $f - 1}] MHz" $control]
    }
    model::write $deck $text
    set e [model::echoed [model::ngspice $deck]]
    lassign [wrdata::columns [file join $folder sweep_${which}_$f.txt]] ts xs
    set vim [im3::mag [im3::bin $ts $xs 1e6 $model::tstart $model::twin]]
    set va [im3::mag [im3::bin $ts $xs $fa $model::tstart $model::twin]]
    set vb [im3::mag [im3::bin $ts $xs $fb $model::tstart $model::twin]]
    lassign [im3::im3_dbc $vim $va $vb [dict get $e zim] [dict get $e za] [dict get $e zb]] a b worse
    return $worse
}

# Sweep each corner
set temps [dict create]
set rows {}
set failures {}
set data {}
foreach corner $corners {
    puts "model-sweeps: $corner, model bench ..."
    flush stdout
    if {[catch {bench_run $corner} result]} {
        puts "FAILED: $result"
        lappend failures [list $corner bench $result]
        continue
    }
    lassign $result folder figures

    # Point the model's procedures at this run
    set model::root $root
    set model::dir $folder
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set model::op [dict create]
    set e [model::echoed [record::slurp [file join $folder tia.log]]]
    foreach {n v} $model::tnet { dict set model::op $n [dict get $e op_$n] }
    set vdd_line [lsearch -inline -regexp [split [record::slurp $env(SIGNOFF_HEADER)] "\n"] {^\.param vdd=}]
    if {![regexp {vdd=(\S+)} $vdd_line -> vdd]} { error "no supply in $env(SIGNOFF_HEADER)" }
    set env(SIGNOFF_VDD) $vdd
    set env(SIGNOFF_CORNER) $corner
    if {![regexp -line {^\.temp\s+(\S+)} [record::slurp $env(SIGNOFF_HEADER)] -> temp]} {
        error "no temperature in $env(SIGNOFF_HEADER)"
    }
    dict set temps $corner [expr {round($temp)}]

    set here [pwd]
    cd $folder
    foreach f $offsets {
        set point [list $corner $f]
        foreach which {model transistor} {
            if {$which eq "transistor" && $f ni $transistor_offsets} {
                lappend point ""
                continue
            }
            puts -nonewline "model-sweeps: $corner, $f and [expr {2 * $f - 1}] MHz, $which ... "
            flush stdout
            if {[catch {sweep_point $folder $which $f} value]} {
                puts "FAILED: $value"
                lappend failures [list $corner "$f MHz $which" $value]
                lappend point "failed"
            } else {
                puts [format "%.2f dBc" $value]
                lappend point [format %.2f $value]
            }
        }
        if {$f == 10} { lset point 3 [format %.2f [record::figure $figures im3_transistor_dbc]] }
        lappend data $point
    }
    cd $here
    set agreement [list $corner]
    foreach name {im3_model_dbc im3_transistor_dbc im3_error_db im3_slope} {
        if {[catch {record::figure $figures $name} v]} { set v "n/a" }
        lappend agreement [record::cell $v]
    }
    lappend rows $agreement
}

# Write the data file and the record
set made [record::provenance "tclsh model/model_sweeps.tcl"]
set f [open doc/model_sweeps.csv w]
puts $f "corner,temp_c,offset_mhz,im3_dbc,view"
foreach point $data {
    lassign $point corner off m t
    set temp [dict get $temps $corner]
    if {[string is double -strict $m]} { puts $f "$corner,$temp,$off,$m,model" }
    if {[string is double -strict $t]} { puts $f "$corner,$temp,$off,$t,extracted" }
}
close $f

set f [open doc/model_sweeps.md w]
puts $f "# IM3 against tone offset\n"
puts $f "Generated by model/model_sweeps.tcl (the recipe of `make model-sweeps`) from $made. Do not edit by hand.\n"
puts $f "The model runs two tones of 50 uA at f and 2f - 1 MHz, so that the third-order product falls at 1 MHz, for f from 3 to 100 MHz. Each corner's model is fitted by the model bench at that corner (`signoff sim signoff/stitia.toml model --corner CORNER`), and the extracted transistor TIA runs the same tones at a few offsets beside it. IM3 is input-referred as in the im3 bench, the worse of the two tones. The data are in doc/model_sweeps.csv.\n"
puts $f "## The model bench at each corner\n"
record::table $f {corner im3_model_dbc im3_transistor_dbc im3_error_db im3_slope} $rows
puts $f "## IM3 against offset (dBc)\n"
set table {}
foreach point $data {
    lassign $point corner off m t
    lappend table [list $corner "$off and [expr {2 * $off - 1}] MHz" $m [expr {$t eq "" ? "" : $t}]]
}
record::table $f {corner tones model transistor} $table
if {[llength $failures]} {
    puts $f "## Runs that failed\n"
    record::table $f {corner run reason} $failures
} else {
    puts $f "Every run finished.\n"
}
close $f
puts "model-sweeps: wrote doc/model_sweeps.md and doc/model_sweeps.csv"
if {[llength $failures]} { exit 1 }
