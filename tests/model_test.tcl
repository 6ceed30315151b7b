# Tests of the model bench's readers

source [file join $root model model.tcl]

# Wiring: renamed nets kept, nets inside a modelled device dropped, other cells ignored
set saved [array get env SIGNOFF_NETLIST]
set env(SIGNOFF_NETLIST) [file join $root tests cases model_wiring.spice]
lassign [model::wiring] text kept dropped
check "wiring keeps the capacitors on model nets" $kept 1.073e-13 1e-18
check "wiring drops the capacitors inside a device" $dropped 7.0e-15 1e-20
case "wiring renames the stage nets" {
    expect_true {[string first "c2 cs vss 5.0e-15" $text] >= 0} "cs"
    expect_true {[string first "c3 x rcp 1.0e-13" $text] >= 0} "x and rcp"
    expect_true {[string first "c4 outp y 3.0e-16" $text] >= 0} "y"
}
check "wiring reads the ota alone" [regexp {vdd vss 1e-12} $text] 0
set env(SIGNOFF_NETLIST) [file join $root tests cases model_wiring_garbled.spice]
check_error "wiring fails on a garbled capacitor" { model::wiring }
set env(SIGNOFF_NETLIST) [file join $root tests cases stb_standin.spice]
check_error "wiring fails without the extracted ota" { model::wiring }
set env(SIGNOFF_NETLIST) [file join $root tests cases none.spice]
check_error "wiring fails on a missing netlist" { model::wiring }
if {[llength $saved]} { set env(SIGNOFF_NETLIST) [lindex $saved 1] } else { unset env(SIGNOFF_NETLIST) }

# Units: a schematic device by its name, a drawn one by its drain and source with its fingers
# summed, whatever its gate
set saved [array get env SIGNOFF_NETLIST]
set env(SIGNOFF_NETLIST) [file join $root tests cases model_units.spice]
unset -nocomplain model::netlist_text
check "units finds both fingers of a drawn device" [model::units drawn_pair xma1 pfet_01v8_lvt vss ta] {x0 x1}
check "units takes the drain and source either way" [model::units drawn_pair xma1 pfet_01v8_lvt ta vss] {x0 x1}
check "units reads a device on a continued line" [model::units drawn_pair xma2 pfet_01v8_lvt cmc ta] x2
check "units finds a drawn device whose gate is on another net" [model::units drawn_gate xma1 pfet_01v8_lvt vss ta] x0
check "units finds a schematic device by its name" [model::units schematic_pair xma1 pfet_01v8_lvt cmc vss] xma1
check "units finds a schematic device by its nets" [model::units schematic_pair xmb2 pfet_01v8_lvt cmc ta] xma2
check "units sums the probes" [model::probe_sum {x0 x1} xdda pfet_01v8_lvt] \
    "(@m.xdda.x0.msky130_fd_pr__pfet_01v8_lvt\[id\] + @m.xdda.x1.msky130_fd_pr__pfet_01v8_lvt\[id\])"
check_error "units fails on a device of another kind" { model::units drawn_pair xms nfet_01v8 cmc ta }
check_error "units fails on a device that is not there" { model::units drawn_pair xma1 pfet_01v8_lvt cmc vss }
check_error "units fails on units with two gates" { model::units drawn_gate xma2 pfet_01v8_lvt cmc ta }
check_error "units fails on a cell that is not there" { model::units cmfb_dda xma1 pfet_01v8_lvt cmc ta }
unset -nocomplain model::netlist_text
set env(SIGNOFF_NETLIST) [file join $root tests cases none.spice]
check_error "units fails on a missing netlist" { model::units drawn_pair xma2 pfet_01v8_lvt cmc ta }
unset -nocomplain model::netlist_text
if {[llength $saved]} { set env(SIGNOFF_NETLIST) [lindex $saved 1] } else { unset env(SIGNOFF_NETLIST) }

# Echoed figures: a garbled value fails
set e [model::echoed "noise\n@op_o1p 0.71799\n@op_cs 1.116\ntext @x 1"]
check "echoed reads a value" [dict get $e op_o1p] 0.71799
check "echoed reads only its own lines" [dict size $e] 2
check_error "echoed fails on a garbled value" { model::echoed "@op_x nan(ind)" }
check_error "echoed fails on nan" { model::echoed "@op_x nan" }
check_error "need fails on a missing value" { model::need $e op_x "the test" }

# Phasors: a sampled cos(w t + 0.4) reads as .ac's exp(j 0.4)
set ts {}; set xs {}
for {set k 0} {$k < 1000} {incr k} {
    set t [expr {$k * 1e-9}]
    lappend ts $t
    lappend xs [expr {2.0 * cos(2 * $modelfit::pi * 1e6 * $t + 0.4)}]
}
set p [model::phasor [modelfit::bin $ts $xs 1e6 0 1e-6]]
check "phasor keeps the amplitude" [model::cmag $p] 2.0 1e-9
check "phasor has .ac's sign of phase" [expr {atan2([lindex $p 1], [lindex $p 0])}] 0.4 1e-9

# Complex helpers: unequal values in both orders
check "cmul" [model::cmul {1 2} {3 -1}] {5 5}
check "cmul in the other order" [model::cmul {3 -1} {1 2}] {5 5}
check "csub" [model::csub {1 2} {3 -1}] {-2 3}
check "csub in the other order" [model::csub {3 -1} {1 2}] {2 -3}
