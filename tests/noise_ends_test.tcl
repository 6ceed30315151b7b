# Tests of the noise at the DAC's ends

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches noise_ends.tcl]

set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] noise_ends_test.[pid]]
file mkdir $tmp

# Write one code's summary in ngspice's form
proc write_code {dir code total {lines {}}} {
    file mkdir $dir
    set f [open [file join $dir noise_code$code.txt] w]
    puts $f "inoise_total = 1.0e-08"
    puts $f "onoise_total = $total"
    puts $f "onoise_total.m.x1.x1.xbias.x18.msky130_fd_pr__nfet_01v8 = $total"
    foreach line $lines { puts $f $line }
    close $f
}

# Read a known pair
write_code $tmp/known 0 70.42e-6
write_code $tmp/known 63 55.26e-6
lassign [noiseends::worst [noiseends::read_codes $tmp/known]] code uv
check "known: worse code" $code 0
check "known: uV rms" $uv 70.42 1e-6

# Pick the worse of unequal totals in both orders
foreach {a b want} {64.2e-6 59.3e-6 0  59.3e-6 64.2e-6 63} {
    write_code $tmp/order 0 $a
    write_code $tmp/order 63 $b
    lassign [noiseends::worst [noiseends::read_codes $tmp/order]] code uv
    check "order ($a, $b): worse code" $code $want
    check "order ($a, $b): uV rms" $uv [expr {max($a, $b) * 1e6}] 1e-6
}

# Take the deck's own total where a summary has one, in both orders
foreach {a b want} {64.2e-6 59.3e-6 0  59.3e-6 64.2e-6 63} {
    write_code $tmp/spectrum 0 nan [list "spectrum_total = $a"]
    write_code $tmp/spectrum 63 nan [list "spectrum_total = $b"]
    lassign [noiseends::worst [noiseends::read_codes $tmp/spectrum]] code uv
    check "spectrum_total ($a, $b): worse code" $code $want
    check "spectrum_total ($a, $b): uV rms" $uv [expr {max($a, $b) * 1e6}] 1e-6
}

# Refuse a missing code
file mkdir $tmp/missing
write_code $tmp/missing 0 50e-6
check_error "code 63 missing" { noiseends::read_codes $tmp/missing }

# Refuse a garbled total and a summary with no total
write_code $tmp/garbled 0 50e-6
write_code $tmp/garbled 63 nan
check_error "total nan" { noiseends::read_codes $tmp/garbled }
write_code $tmp/garbled 63 "5.0e-05 V"
check_error "total with a word after it" { noiseends::read_codes $tmp/garbled }
file mkdir $tmp/nototal
set f [open $tmp/nototal/noise_code0.txt w]; puts $f "inoise_total = 1.0e-08"; close $f
write_code $tmp/nototal 63 50e-6
check_error "no onoise_total" { noiseends::read_codes $tmp/nototal }
check_error "no code at all" { noiseends::worst [dict create] }

# Run the script on the known pair, with a netlist and without one
puts "running benches/noise_ends.tcl on the known pair"
set f [open $tmp/known/cells.spice w]; puts $f ".subckt bias vdd vss ibias\n.ends"; close $f
set out [exec tclsh [file join $root benches noise_ends.tcl] $tmp/known]
check "script: figure line" [regexp -line {^noise_ends_uvrms = 70.42$} $out] 1
check "script: bias group" [regexp -line {^noise_ends_bias_uvrms = 70.42$} $out] 1
file delete $tmp/known/cells.spice
check_error "script without cells.spice" { exec tclsh [file join $root benches noise_ends.tcl] $tmp/known }

file delete -force $tmp
