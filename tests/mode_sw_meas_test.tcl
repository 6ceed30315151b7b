# mode_sw bench known answers
namespace eval modesw {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable dir [file join $root build tests mode_sw_meas]
    variable channel [open [file join $root benches mode_sw.sp]]
    variable deck [read $channel]
    close $channel

    # Stand-in switches: gate line, terminals, on resistance (Ohm), off resistance (GOhm)
    # Every switch has its own values, so that a swapped or misread source shows.
    variable switches {
        narrow_in_p narrow inp vgp  11 1
        narrow_in_n narrow inn vgn  12 1.25
        cf_p        narrow cfp vgp  15 4
        cf_n        narrow cfn vgn  16 5
        cin_p       narrow cinp vss 7  0.5
        cin_n       narrow cinn vss 8  0.625
        wide_in_p   en     inp rinp 13 2
        wide_in_n   en     inn rinn 14 2.5
        out_rc_p    en     orp vss  9  0.2
        out_rc_n    en     orn vss  10 0.25
        cf_tie_p    en     cfp outp 1400 3
        cf_tie_n    en     cfn outn 1500 3.5
    }

    # Stand-in ties, always on: plate, rail, resistance (kOhm)
    variable ties {
        cin_p  cinp vss 190
        cin_n  cinn vss 210
        out_rc_p orp vdd 1300
        out_rc_n orn vdd 1500
    }
}
file mkdir $modesw::dir

# Write the deck with the stand-in after its title line, run it, return its figures
# The stand-in's gate lines are steps at the pin's mid-rail crossings (3.0005 and 9.0005 us)
# through RC filters, so their delay is tau ln 2 and their 10-90 % edge tau ln 9. The en line's
# 1 ns includes the bench's own 50 fF on en.
proc modesw::run_case {name en_ready} {
    variable deck
    variable dir
    variable switches
    variable ties
    set standin ".param vdd=1.8\n"
    append standin ".subckt mode_sw vdd vss wide inp inn vgp vgn rinp rinn cfp cfn cinp cinn orp orn"
    append standin " en outp outn\n"
    append standin "vnarrow0 narrow0 vss"
    append standin " pwl(0 1.8 3.0005u 1.8 3.0005001u 0 9.0005u 0 9.0005001u 1.8)\n"
    append standin "rnarrow narrow0 narrow 2k\ncnarrow narrow vss 1p\n"
    if {$en_ready} {
        append standin "ven0 en0 vss pwl(0 0 3.0005u 0 3.0005001u 1.8 9.0005u 1.8 9.0005001u 0)\n"
    } else {
        append standin "ven0 en0 vss 0\n"
    }
    append standin "ren en0 en 1k\ncen0 en vss 0.95p\n"
    append standin "bdd vdd vss i = v(wide) > 0.9 ? 7n : 5n\n"
    foreach {switch gate a b on off} $switches {
        set conductance "v($gate) > 0.9 ? [expr {1.0 / $on}] : [expr {1e-9 / $off}]"
        append standin "b$switch $a $b i = (v($a) - v($b)) * ($conductance)\n"
    }
    foreach {tie plate rail ohms} $ties {
        append standin "r${tie}_tie $plate $rail ${ohms}k\n"
    }
    append standin ".ends\n"
    set cut [string first "\n" $deck]
    set text "[string range $deck 0 $cut]$standin[string range $deck [expr {$cut + 1}] end]"
    set channel [open [file join $dir $name.sp] w]
    puts $channel $text
    close $channel
    return [run_deck $dir $name.sp]
}

proc modesw::value {figures name} {
    if {[dict exists $figures $name]} { return [dict get $figures $name] }
    return "(not printed)"
}

proc modesw::check {what figures name want tol} {
    set got [modesw::value $figures $name]
    uplevel 1 [list case "mode_sw_meas: $what" [list expect_near $got $want $tol $what]]
}

# Run the known answer
set figures [modesw::run_case known 1]
case "mode_sw_meas: the stand-in runs" {
    if {[dict get $figures rc] != 0} { error "ngspice exited non-zero" }
}

# Check each on resistance and each leakage
# Off, the others have 0.5 V across them, except the wide input's, whose pin side carries the
# narrow input's 1 mV, and the Cf tie's, whose plate carries it.
# The output R-C ties feed their plates from vdd, so each output R-C switch reads its tie's
# current beside the 1 mV test current.
foreach {tie plate rail kohms} $modesw::ties { set tie_kohms($tie) $kohms }
foreach {switch gate a b on off} $modesw::switches {
    set want $on
    if {$switch in {out_rc_p out_rc_n}} {
        set want [expr {1e-3 / (1e-3 / $on - (1.8 - 1e-3) / (1e3 * $tie_kohms($switch)))}]
    }
    modesw::check "ron_${switch}_ohm = [format %.4g $want]" $figures ron_${switch}_ohm $want [expr {1e-3 * $want}]
    if {$switch in {cin_p cin_n out_rc_p out_rc_n}} continue
    set across [expr {$switch in {wide_in_p wide_in_n cf_tie_p cf_tie_n} ? 0.501 : 0.5}]
    set leak [expr {$across / $off}]
    set name leak_${switch}_na
    modesw::check "$name = $leak nA" $figures $name $leak [expr {0.002 * $leak}]
}

# Check each tie, read with its off switch to vss beside it
# The plate sits at 0.5 V, so a vss tie reads 0.5 V over its current and a vdd tie 1.3 V.
foreach {switch gate a b on off} $modesw::switches { set offs($switch) $off }
foreach {tie plate rail kohms} $modesw::ties {
    if {$rail eq "vss"} {
        set want [expr {1.0 / (1.0 / $kohms + 1e-6 / $offs($tie))}]
    } else {
        set current [expr {1.3 / $kohms - 0.5e-6 / $offs($tie)}]
        set want [expr {1.3 / $current}]
    }
    set name tie_${tie}_kohm
    modesw::check "$name = [format %.4g $want]" $figures $name $want [expr {1e-3 * $want}]
}

# Check the supply current and the gate lines' timing
# Add the output R-C ties' current: their plates sit at 0.5 V in narrow and at 1 mV in wide.
set tie_narrow [expr {1.3e6 / $tie_kohms(out_rc_p) + 1.3e6 / $tie_kohms(out_rc_n)}]
set tie_wide [expr {1.799e6 / $tie_kohms(out_rc_p) + 1.799e6 / $tie_kohms(out_rc_n)}]
modesw::check "idd_narrow_na = [format %.5g [expr {5 + $tie_narrow}]]" $figures idd_narrow_na [expr {5 + $tie_narrow}] 0.01
modesw::check "idd_wide_na = [format %.5g [expr {7 + $tie_wide}]]" $figures idd_wide_na [expr {7 + $tie_wide}] 0.01
set en_tau 1.0
set narrow_tau 2.0
foreach {name tau factor} [list en_rise_delay_ns $en_tau 0.6931 en_fall_delay_ns $en_tau 0.6931 \
        narrow_fall_delay_ns $narrow_tau 0.6931 narrow_rise_delay_ns $narrow_tau 0.6931 \
        en_rise_ns $en_tau 2.1972 en_fall_ns $en_tau 2.1972 \
        narrow_fall_ns $narrow_tau 2.1972 narrow_rise_ns $narrow_tau 2.1972] {
    set want [expr {$tau * $factor}]
    modesw::check "$name = [format %.3f $want]" $figures $name $want 0.02
}

# Check that a gate line that never moves makes the deck fail
set figures [modesw::run_case stuck 0]
case "mode_sw_meas: an en line that never rises makes the deck fail" {
    if {[dict get $figures rc] == 0 || [dict exists $figures ron_wide_in_p_ohm]} {
        error "the deck passed or printed an on resistance"
    }
}
