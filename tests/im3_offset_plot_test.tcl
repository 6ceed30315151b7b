# Tests of the IM3 against offset plot

source [file join $root figures im3_offset_plot.tcl]
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] im3_offset_plot_test.[pid]]
file mkdir $tmp

# Write a sweep file
proc sweep_file {path lines {header corner,temp_c,offset_mhz,im3_dbc,view}} {
    set f [open $path w]
    puts $f $header
    foreach line $lines { puts $f $line }
    close $f
    return $path
}

# Read a known sweep, its rows out of order and its columns moved
sweep_file $tmp/good.csv {
    "model, 27, 20, -100.5, tt"
    "model, 27, 5, -120.0, tt"
    "model, 27, 10, -110.0, tt"
    "extracted, 27, 10, -107.5, tt"
    "model, 85, 10, -95.0, fast"
    "model, 85, 20, -85.0, fast"
    "extracted, 85, 20, -86.0, fast"
} view,temp_c,offset_mhz,im3_dbc,corner
set sweeps [im3plot::read_sweeps $tmp/good.csv]
check "two places" [lsort [dict keys $sweeps]] {{fast 85} {tt 27}}
check "tt model sorted by offset" [lmap p [dict get $sweeps {tt 27} model] {lindex $p 0}] {5 10 20}
check "tt model at 20 MHz" [lindex [dict get $sweeps {tt 27} model] end 1] -100.5 1e-9
check "tt extracted point" [dict get $sweeps {tt 27} extracted] {{10 -107.5}}
check "offset ticks, 1 to 100 MHz" [lmap t [im3plot::offset_ticks 1 100] {format %g $t}] {1 2 5 10 20 50 100}

# Pick the worst in both orders
foreach {a b} {-80 -90  -90 -80} {
    sweep_file $tmp/order.csv [list "tt,27,10,$a,model" "tt,27,20,-120,model" \
                                    "slow,-40,10,$b,model" "slow,-40,20,-120,model"]
    set worst [im3plot::worst [im3plot::read_sweeps $tmp/order.csv] model]
    check "worst ($a, $b): place" [lindex $worst 0] [expr {$a > $b ? "tt 27" : "slow -40"}]
    check "worst ($a, $b): value" [lindex $worst 2] -80 1e-9
}
check "worst extracted" [im3plot::worst $sweeps extracted] {{fast 85} 20 -86.0}
check "no extracted point, no worst" [im3plot::worst [im3plot::read_sweeps $tmp/order.csv] extracted] {}

# Compare model and extracted points in both orders
lassign [im3plot::agreement $sweeps] largest apart
check "model error, extracted above the model" [lindex $largest 2] 2.5 1e-9
check "model error: place" [lrange $largest 0 1] {{tt 27} 10}
check "model error: every point compared" $apart {}
foreach {a b} {-104 -96  -96 -104} {
    sweep_file $tmp/gap.csv [list "tt,27,10,-100,model" "tt,27,20,-100,model" \
                                  "tt,27,10,$a,extracted" "tt,27,20,-101,extracted"]
    check "model error ($a, -101): largest" [lindex [im3plot::agreement [im3plot::read_sweeps $tmp/gap.csv]] 0 2] 4 1e-9
}

# Keep an extracted point apart when its model run failed
sweep_file $tmp/apart.csv {"tt,27,10,-100,model" "tt,27,20,-90,model" "tt,27,15,-95,extracted" "tt,27,20,-91,extracted"}
lassign [im3plot::agreement [im3plot::read_sweeps $tmp/apart.csv]] largest apart
check "point apart: listed" $apart {{{tt 27} 15}}
check "point apart: the other compared" [lindex $largest 2] 1 1e-9

# Read the im3 row's limit
set f [open $tmp/limits.toml w]
puts $f "\[\[spec\]\]\nname = \"im3_stretch\"\nmax = -62\n\n\[\[spec\]\]\nname = \"im3\"\nmax = -55\n\n\[\[spec\]\]\nname = \"noise\"\nmax = 70"
close $f
check "limit after the stretch row" [im3plot::limit $tmp/limits.toml] -55 1e-9
set f [open $tmp/limits2.toml w]
puts $f "\[\[spec\]\]\nname = \"im3\"\nmax = -55\n\n\[\[spec\]\]\nname = \"im3_stretch\"\nmax = -62"
close $f
check "limit before the stretch row" [im3plot::limit $tmp/limits2.toml] -55 1e-9
check "limit of the project" [im3plot::limit [file join $root signoff stitia.limits.toml]] -55 1e-9
set f [open $tmp/limits3.toml w]; puts $f "\[\[spec\]\]\nname = \"noise\"\nmax = 70"; close $f
check_error "no im3 row" { im3plot::limit $tmp/limits3.toml }

# Refuse bad input
check_error "missing file" { im3plot::read_sweeps $tmp/none.csv }
foreach {name lines header} {
    column {"tt,27,10,-100"} corner,temp_c,offset_mhz,im3_dbc
    fields {"tt,27,10,-100,model,1" "tt,27,20,-90,model"} corner,temp_c,offset_mhz,im3_dbc,view
    view {"tt,27,10,-100,schematic" "tt,27,20,-90,model"} corner,temp_c,offset_mhz,im3_dbc,view
    nan {"tt,27,10,nan,model" "tt,27,20,-90,model"} corner,temp_c,offset_mhz,im3_dbc,view
    word {"tt,27,10,low,model" "tt,27,20,-90,model"} corner,temp_c,offset_mhz,im3_dbc,view
    corner {",27,10,-100,model" ",27,20,-90,model"} corner,temp_c,offset_mhz,im3_dbc,view
    offset {"tt,27,0,-100,model" "tt,27,20,-90,model"} corner,temp_c,offset_mhz,im3_dbc,view
    twice {"tt,27,10,-100,model" "tt,27,10,-99,model"} corner,temp_c,offset_mhz,im3_dbc,view
    single {"tt,27,10,-100,model" "tt,27,10,-98,extracted"} corner,temp_c,offset_mhz,im3_dbc,view
    empty {} corner,temp_c,offset_mhz,im3_dbc,view
} {
    sweep_file $tmp/$name.csv $lines $header
    check_error "bad sweep: $name" [list im3plot::read_sweeps $tmp/$name.csv]
}

# Draw a small plot
im3plot::draw $tmp/plot.png "test" $sweeps -55
check "a PNG is written" [expr {[file size $tmp/plot.png] > 1000}] 1
check "its size" [exec identify -format %wx%h $tmp/plot.png] 640x411

# Run the script
set script [file join $root figures im3_offset_plot.tcl]
check "script on a good file" [catch {exec tclsh $script $tmp/good.csv $tmp/script.png}] 0
check "script exit code on a missing file" [catch {exec tclsh $script $tmp/none.csv $tmp/none.png}] 1
check "script exit code on a garbled file" [catch {exec tclsh $script $tmp/nan.csv $tmp/nan.png}] 1
check "no PNG from a garbled file" [file exists $tmp/nan.png] 0

file delete -force $tmp
