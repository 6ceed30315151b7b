#!/usr/bin/env tclsh
# model: the Verilog-A model of stitia against the extracted transistors

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]
source [file join [file join [file dirname [file dirname [file normalize [info script]]]] benches] im3.tcl]

namespace eval model {
    variable root
    variable dir
    variable amp 50e-6
    variable f1 10e6
    variable f2 19e6
    variable fim 1e6
    variable tstart 2e-6
    variable twin 2e-6
    # In-place stage runs: no loop to settle, one 2 us window after 1 us
    variable stage_tstart 1e-6
    variable stage_tstop 3e-6
    variable pi [expr {acos(-1)}]

    # Nets of the transistor TIA (stitia_open as x1 in tia_under_test, ota extracted)
    variable tnet {
        inp inp inn inn outp outp outn outn vcm vcm
        o1p xtia.x1.xota.o1p o1n xtia.x1.xota.o1n o2p xtia.x1.xota.o2p o2n xtia.x1.xota.o2n
        cs xtia.x1.xota.xs1_cs x xtia.x1.xota.xs1_x rcp xtia.x1.xota.xs1_rcp
        rcn xtia.x1.xota.xs1_rcn y xtia.x1.xota.xs2_y
        cmc xtia.x1.cmc nb xtia.x1.nb pb xtia.x1.pb ndac xtia.x1.ndac pdac xtia.x1.pdac
        ncmp xtia.x1.ncmp ta xtia.x1.xdda.ta tb xtia.x1.xdda.tb mid xtia.x1.xdda.mid
        pr xtia.x1.xdda.pr
    }

    # Nets of the model TIA, for the starting guess of its operating point
    variable mnet {
        o1p xtia.x1.xota.o1p o1n xtia.x1.xota.o1n o2p xtia.x1.xota.o2p o2n xtia.x1.xota.o2n
        cs xtia.x1.xota.cs x xtia.x1.xota.x rcp xtia.x1.xota.rcp rcn xtia.x1.xota.rcn
        y xtia.x1.xota.y cmc xtia.x1.cmc ta xtia.x1.ta tb xtia.x1.tb mid xtia.x1.mid
        inp inp inn inn outp outp outn outn
    }

    # Stage benches: cell and ports, the inner nets forced through the instance, the nets that
    # follow the TIA (swept, driven in place), and the outputs whose 1 MHz current is compared
    variable stages {
        s1 {cell ota_s1 ports {vdd vss inp inn o1p o1n pb} inner {cs x rcp rcn}
            free {inp inn cs o1p o1n x rcp rcn} out {o1p o1n}}
        s2 {cell ota_s2 ports {vdd vss o1p o1n o2p o2n} inner {y}
            free {o1p o1n o2p o2n y} out {o2p o2n}}
        s3 {cell ota_s3 ports {vdd vss o2p o2n o1p o1n outp outn cmc nb} inner {}
            free {o2p o2n o1p o1n outp outn cmc} out {outp outn}}
        dda {cell cmfb_dda ports {vdd vss outp outn vcm cmc nb} inner {ta tb mid pr}
             free {outp outn cmc ta tb mid} out {cmc}}
    }

    # Loads seen by the TIA, linear: cell, instance ports as TIA nets, forced nets
    variable loads {
        dac_load {cell offset_dac
                  ports {vdd vss inp inn d5 d4 d3 d2 d1 d0 ndac pdac} free {inp inn}}
        comp_load {cell offset_comp ports {vdd vss outp outn clk cmp_en cmp ncmp} free {outp outn}}
    }

    # Devices: stage, name in the cell, kit device, type, drain gate source, swept nets
    variable devices {
        s1_m1  {s1 xm1 pfet_01v8_lvt p o1p inp cs {inp o1p}}
        s1_m2  {s1 xm2 pfet_01v8_lvt p o1n inn cs {inn o1n}}
        s1_mt  {s1 xmt pfet_01v8 p cs pb vdd {cs}}
        s1_m3  {s1 xm3 nfet_01v8_lvt n o1p x vss {x o1p}}
        s1_m4  {s1 xm4 nfet_01v8_lvt n o1n x vss {x o1n}}
        s2_m5  {s2 xm5 nfet_01v8_lvt n o2p o1p vss {o1p o2p}}
        s2_m6  {s2 xm6 nfet_01v8_lvt n o2n o1n vss {o1n o2n}}
        s2_m7  {s2 xm7 pfet_01v8_lvt p o2p y vdd {y o2p}}
        s2_m8  {s2 xm8 pfet_01v8_lvt p o2n y vdd {y o2n}}
        s3_m9  {s3 xm9 pfet_01v8_lvt p outp o2p vdd {o2p outp}}
        s3_m10 {s3 xm10 pfet_01v8_lvt p outn o2n vdd {o2n outn}}
        s3_m11 {s3 xm11 nfet_01v8 n outp nb vss {outp}}
        s3_m12 {s3 xm12 nfet_01v8 n outn nb vss {outn}}
        s3_m13 {s3 xm13 nfet_01v8_lvt n outp cmc vss {cmc outp}}
        s3_m14 {s3 xm14 nfet_01v8_lvt n outn cmc vss {cmc outn}}
        s3_m15 {s3 xm15 nfet_01v8_lvt n outp o1n vss {o1n outp}}
        s3_m16 {s3 xm16 nfet_01v8_lvt n outn o1p vss {o1p outn}}
        dda_ma1 {dda xma1 pfet_01v8_lvt p vss outp ta {outp ta}}
        dda_mb1 {dda xmb1 pfet_01v8_lvt p vss outn tb {outn tb}}
        dda_mta {dda xmta pfet_01v8 p ta pr vdd {ta}}
        dda_mtb {dda xmtb pfet_01v8 p tb pr vdd {tb}}
        dda_ma2 {dda xma2 pfet_01v8_lvt p cmc vcm ta {ta cmc}}
        dda_mb2 {dda xmb2 pfet_01v8_lvt p cmc vcm tb {tb cmc}}
        dda_ms  {dda xms nfet_01v8 n cmc nb vss {cmc}}
    }

    # Resistors of the stages: name, stage, and the net pair whose conductance entry is the
    # resistor's alone (RL2, to ground, is the rest of mid's row)
    variable resistors {
        s1_rb1p {s1 x o1p} s1_rb1n {s1 x o1n} s1_rcp {s1 rcp o1p} s1_rcn {s1 rcn o1n}
        s2_rb2p {s2 y o2p} s2_rb2n {s2 y o2n} dda_rl1 {dda mid cmc}
    }

    # Kit passives of spice/stitia.spice: kind, pins, device
    variable passives {
        passive_rf  {r 3 sky130_fd_pr__res_high_po w=1.41 l=7.5}
        passive_cf  {c 2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=25}
        passive_rin {r 2 sky130_fd_pr__res_generic_po w=2 l=2}
        passive_cin {c 2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=103}
    }

    # Fit ranges about the operating point: four times the 1x run's peak swing, so that the 3x run
    # stays inside, within these bounds (V). Terms to seventh order are fitted, because with
    # fewer the higher ones fold into the cubic terms over such a range (s3 then missed its
    # in-place closure by 0.56 dB and 2.9 deg at slow).
    variable range_factor 4.0
    variable fit_order 7
    variable range_min 0.01
    variable range_max 0.15

    # Second-order products of the tones that the contributions' drive adds: f2 - f1, 2 f1,
    # f1 + f2, 2 f2
    variable products {9e6 20e6 29e6 38e6}
}

# Report progress on stderr, figures on stdout
proc model::say {msg} { puts stderr "model: $msg"; flush stderr }

# Run one ngspice deck in the run folder
# Any ngspice error, or a run that stops early, fails the bench.
proc model::ngspice {deck} {
    variable dir
    set log [file rootname $deck].log
    set t0 [clock seconds]
    set rc [catch {exec ngspice -b $deck > [file join $dir $log] 2>@1} msg]
    set f [open [file join $dir $log] r]
    set text [read $f]
    close $f
    if {$rc} { error "model: ngspice failed on $deck ($msg), see $log" }
    foreach pattern {{(?n)^Error\M.*$} {(?n)^.*[Aa]borted.*$} {(?n)^.*[Tt]imestep too small.*$}
                     {(?n)^.*singular matrix.*$} {(?n)^.*no such vector.*$}} {
        if {[regexp $pattern $text line]} { error "model: $deck: $line (see $log)" }
    }
    say "$deck done in [expr {[clock seconds] - $t0}] s"
    return $text
}

proc model::write {name text} {
    variable dir
    set f [open [file join $dir $name] w]
    puts -nonewline $f $text
    close $f
}

# Read "name value" lines that a deck echoed for this bench (prefix @)
proc model::echoed {text} {
    set out [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^@(\S+)\s+(\S+)$} $line -> n v]} {
            if {![string is double -strict $v] || [string match -nocase *n* $v]} {
                error "model: $n is not a number: '$v'"
            }
            dict set out $n $v
        }
    }
    return $out
}

proc model::need {d key what} {
    if {![dict exists $d $key]} { error "model: $what has no $key" }
    return [dict get $d $key]
}

proc model::header {title} {
    return "* $title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
}

# ---- The transistor TIA: operating point, loop gains, Zt and the two-tone run ----

proc model::tia_control {netvectors save tag} {
    set c ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append c "save $save v(oap) v(oan) i(vprbp) i(vprbn)\n"

    # Operating point of every net the stages force
    append c "op\n"
    foreach {n v} $netvectors { append c "let op_$n = v($v)\necho @op_$n \$&op_$n\n" }

    # Tian's double injection at the OTA outputs, at 1 MHz steps from 9 to 20 MHz
    append c {
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = 1
alter @vprbn[acphase] = 180
ac lin 12 9meg 20meg
let tv_dm = -(v(oap) - v(oan)) / (v(outp) - v(outn))
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbn[acmag] = 1
alter @iprbn[acphase] = 180
ac lin 12 9meg 20meg
let ti_dm = (2 + i(vprbp) - i(vprbn)) / (-(i(vprbp) - i(vprbn)))
let t_dm = ({ac1.tv_dm} * ti_dm - 1) / ({ac1.tv_dm} + ti_dm + 2)
alter @iprbp[acmag] = 0
alter @iprbn[acmag] = 0
alter @iprbn[acphase] = 0
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = 1
alter @vprbn[acphase] = 0
ac lin 12 9meg 20meg
let tv_cm = -(v(oap) + v(oan)) / (v(outp) + v(outn))
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbn[acmag] = 1
ac lin 12 9meg 20meg
let ti_cm = (2 + i(vprbp) + i(vprbn)) / (-(i(vprbp) + i(vprbn)))
let t_cm = ({ac3.tv_cm} * ti_cm - 1) / ({ac3.tv_cm} + ti_cm + 2)
let tdm_db = db({ac2.t_dm})
let tdm_deg = 180/pi * cph({ac2.t_dm})
let tcm_db = db(t_cm)
let tcm_deg = 180/pi * cph(t_cm)
wrdata loops@TAG.txt tdm_db tdm_deg tcm_db tcm_deg
alter @iprbp[acmag] = 0
alter @iprbn[acmag] = 0

* Transimpedance for the IM3 referral
alter @iac[acmag] = 1
ac lin 19 1meg 19meg
let ztmag = mag(v(outp) - v(outn))
wrdata zt@TAG.txt ztmag
alter @iac[acmag] = 0

* Two tones at 1x on a uniform grid
tran 0.1n 4u 0 0.1n
linearize
let vod = v(outp) - v(outn)
wrdata tone@TAG.txt vod
wrdata nets@TAG.txt @SAVE
}
    return [string map [list @TAG $tag @SAVE $save] $c]
}

# The extracted transistor TIA around the bench circuit, with its own control section
proc model::transistor_deck {title control} {
    variable root; variable amp; variable f1; variable f2
    set deck [header $title]
    append deck ".include $root/spice/stitia.spice\n"
    append deck ".subckt tia_under_test vdd vss ibias vcm inp inn oap oan outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp\n"
    append deck "x1 vdd vss ibias vcm inp inn oap oan outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp stitia_open\n"
    append deck ".ends\n.param amp = $amp fa = $f1 fb = $f2\n.include $root/model/model_tia.sp\n"
    append deck ".options reltol=1e-6 vntol=1e-9 abstol=1e-12 method=trap\n"
    append deck "$control.endc\n.end\n"
    return $deck
}

proc model::run_transistor_tia {} {
    variable tnet
    set save {}
    foreach {n v} $tnet { lappend save "v($v)" }
    write tia.sp [transistor_deck "model bench: the extracted transistor TIA" \
                      [tia_control $tnet [join $save] _transistor]]
    return [echoed [ngspice tia.sp]]
}

# ---- Stage benches: device sweeps and admittance matrices ----

# Forcing sources of a stage bench: every net at its operating point
proc model::force_lines {nets inst inner op {tones {}}} {
    set lines ""
    foreach n $nets {
        set node [expr {$n in $inner ? "$inst.$n" : $n}]
        set v0 [need $op $n "the operating point"]
        set prev 0
        set k 0
        if {[dict exists $tones $n]} {
            foreach tone [lrange [dict get $tones $n] 1 end] {
                lassign $tone f a p
                set next ${n}_t[incr k]
                append lines "vf_${n}_$k $next $prev dc 0 sin(0 $a $f 0 0 $p)\n"
                set prev $next
            }
            lassign [lindex [dict get $tones $n] 0] f a p
            append lines "vf_$n $node $prev dc $v0 ac 0 sin($v0 $a $f 0 0 $p)\n"
        } else {
            append lines "vf_$n $node 0 dc $v0 ac 0\n"
        }
    }
    return $lines
}

# Find a device's units in a cell of the netlist: the instance of that name in a schematic
# cell, or, in a drawn cell, every kit MOSFET of that kind between the same drain and source,
# either way round, because extraction renumbers the devices and splits their fingers. The gate
# is not matched, so that a gate wired to the wrong net shows as a model that misses, as it does
# by name. The units' currents simply add: the kit's MOSFET reports id in the direction it
# conducts, so a unit drawn with drain and source swapped reads the same as one drawn the other way.
proc model::units {cell dev kit dn sn} {
    variable netlist_text
    if {![info exists netlist_text]} {
        set f [open $::env(SIGNOFF_NETLIST) r]
        set netlist_text [string map {"\n+" " "} [read $f]]
        close $f
    }
    if {![regexp "(?s)\\.subckt $cell (.*?)\\.ends" $netlist_text -> body]} {
        error "model: $::env(SIGNOFF_NETLIST) holds no $cell subcircuit"
    }
    set out {}
    set gates {}
    foreach line [lrange [split $body "\n"] 1 end] {
        if {![regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name d g s b model]} continue
        set name [string tolower $name]
        if {[string tolower $model] ne "sky130_fd_pr__$kit"} continue
        if {$name eq $dev} { return [list $name] }
        if {($d eq $dn && $s eq $sn) || ($d eq $sn && $s eq $dn)} {
            lappend out $name
            if {$g ni $gates} { lappend gates $g }
        }
    }
    if {![llength $out]} { error "model: no $kit $dev in $cell, nor one between $dn and $sn" }
    if {[llength $gates] > 1} { error "model: the $kit units between $dn and $sn in $cell have gates [join $gates {, }]" }
    return $out
}

# Sum the drain currents of a device's units
proc model::probe_sum {units inst kit} {
    set terms [lmap name $units {set x "@m.$inst.$name.msky130_fd_pr__$kit\[id\]"}]
    return [expr {[llength $terms] == 1 ? [lindex $terms 0] : "([join $terms { + }])"}]
}

proc model::stage_deck {stage op ranges} {
    variable stages; variable devices
    set s [dict get $stages $stage]
    set cell [dict get $s cell]
    set inst x$stage
    set inner [dict get $s inner]
    set fixed {}
    foreach p [dict get $s ports] { if {$p ni [dict get $s free]} { lappend fixed $p } }
    foreach n $inner { if {$n ni [dict get $s free]} { lappend fixed $n } }
    set deck [header "model bench: stage $stage ($cell) at the TIA's operating point"]
    append deck [force_lines [concat [dict get $s free] $fixed] $inst $inner $op]
    append deck "$inst [join [dict get $s ports]] $cell\n"
    append deck ".options reltol=1e-9 vntol=1e-12 abstol=1e-15\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"

    # Device sweeps: 11 points a swept net about the operating point
    foreach {name d} $devices {
        lassign $d st dev kit type dn gn sn swept
        if {$st ne $stage} continue
        set units [units $cell $dev $kit $dn $sn]
        set probe [probe_sum $units $inst $kit]
        set sweep ""
        foreach n $swept {
            set v0 [dict get $op $n]
            set r [dict get $ranges $n]
            # The stop lies a little past the last point, so that rounding keeps it
            append sweep [format " vf_%s %.9g %.9g %.9g" $n [expr {$v0 - $r}] [expr {$v0 + 1.02 * $r}] [expr {$r / 5.0}]]
        }
        set nodes [lmap n [list $dn $gn $sn] {expr {$n eq "vss" ? [continue] : [node_v $n $inst $inner]}}]
        append deck "save [join [lmap u $units {probe_sum [list $u] $inst $kit}]] [join $nodes]\n"
        append deck "dc$sweep\n"
        append deck "let vg_$name = [node_v $gn $inst $inner] - [node_v $sn $inst $inner]\n"
        append deck "let vd_$name = [node_v $dn $inst $inner] - [node_v $sn $inst $inner]\n"
        set sign [expr {$type eq "p" ? -1 : 1}]
        append deck "let id_$name = $sign * $probe\n"
        append deck "wrdata dev_$name.txt vg_$name vd_$name id_$name\n"
    }

    # Admittance matrix: one column a run, at 1 kHz (conductance) and 10 MHz (capacitance)
    append deck "save all\n"
    set free [dict get $s free]
    foreach j $free {
        append deck "alter @vf_$j\[acmag\] = 1\n"
        append deck "ac dec 1 1k 10meg\n"
        foreach i $free {
            append deck "let yr_${i}_$j = -real(i(vf_$i))\nlet yi_${i}_$j = -imag(i(vf_$i))\n"
        }
        append deck "wrdata y_$j.txt [join [lmap i $free {set x "yr_${i}_$j yi_${i}_$j"}]]\n"
        append deck "alter @vf_$j\[acmag\] = 0\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

proc model::node {n inst inner} { return [expr {$n in $inner ? "$inst.$n" : $n}] }
proc model::node_v {n inst inner} {
    if {$n eq "vss"} { return "0" }
    return "v([node $n $inst $inner])"
}

# Read a stage's admittance matrix: returns dict with G(i,j) and C(i,j)
proc model::read_y {free label} {
    variable dir; variable pi
    set g [dict create]; set c [dict create]
    foreach j $free {
        set rows [wrdata::rows [file join $dir y_$j.txt] [expr {1 + 2 * [llength $free]}] 2]
        set lo [lindex $rows 0]
        set hi [lindex $rows end]
        set f [lindex $hi 0]
        set k 1
        foreach i $free {
            dict set g $i,$j [lindex $lo $k]
            dict set c $i,$j [expr {[lindex $hi [expr {$k + 1}]] / (2 * $pi * $f)}]
            incr k 2
        }
    }
    return [list $g $c]
}

# Fit every device of a stage
proc model::fit_stage {stage op} {
    variable devices; variable dir
    set cards ""
    foreach {name d} $devices {
        lassign $d st dev kit type dn gn sn swept
        if {$st ne $stage} continue
        set rows [wrdata::rows [file join $dir dev_$name.txt] 4 11]
        set vg0 [expr {[node_op $op $gn] - [node_op $op $sn]}]
        set vd0 [expr {[node_op $op $dn] - [node_op $op $sn]}]
        set us {}; set vs {}; set is {}
        foreach r $rows {
            lappend us [expr {[lindex $r 1] - $vg0}]
            lappend vs [expr {[lindex $r 2] - $vd0}]
            lappend is [lindex $r 3]
        }
        variable fit_order
        set coef [modelfit::fit2 $us $vs $is $fit_order]
        append cards ".model $name fet_poly vgs0=[format %.9g $vg0] vds0=[format %.9g $vd0]"
        foreach t $modelfit::terms { append cards " [lindex $t 0]=[format %.9g [dict get $coef [lindex $t 0]]]" }
        append cards "\n"
        variable fits
        dict set fits $name $coef
    }
    return $cards
}

proc model::node_op {op n} {
    if {$n eq "vss"} { return 0.0 }
    return [need $op $n "the operating point"]
}

# Capacitance matrix as transcapacitance entries, one subcircuit
proc model::cap_lines {free c} {
    set text ""
    set k 0
    foreach i $free {
        foreach j $free {
            set v [dict get $c $i,$j]
            if {abs($v) < 1e-18} continue
            append text "n[incr k] $i $j transcap_c c0=[format %.6g $v]\n"
        }
    }
    return $text
}

proc model::cap_subckt {name free c} {
    return ".subckt $name [join $free]\n[cap_lines $free $c].ends $name\n"
}

# A linear load: DC current at the operating point, conductance and capacitance matrices
proc model::load_subckt {name free op idc g c} {
    set text ".subckt $name [join $free] vss\n"
    set k 0
    foreach i $free {
        set i0 [dict get $idc $i]
        foreach j $free { set i0 [expr {$i0 - [dict get $g $i,$j] * [dict get $op $j]}] }
        append text "i[incr k] $i vss dc [format %.9g $i0]\n"
        foreach j $free {
            set gij [dict get $g $i,$j]
            if {abs($gij) > 1e-15} { append text "g[incr k] $i vss $j vss [format %.9g $gij]\n" }
        }
    }
    append text [cap_lines $free $c]
    append text ".ends $name\n"
    return $text
}

proc model::run_stages {op ranges} {
    variable stages; variable resistors; variable dir
    set out ""
    foreach stage [dict keys $stages] {
        write stage_$stage.sp [stage_deck $stage $op $ranges]
        ngspice stage_$stage.sp
        append out [fit_stage $stage $op]
        set free [dict get $stages $stage free]
        lassign [read_y $free $stage] g c
        append out [cap_subckt ${stage}_cap $free $c]
        variable ymat
        dict set ymat $stage [list $g $c]
    }

    # Resistors from the conductance entries that hold them alone
    foreach {name r} $resistors {
        lassign $r stage a b
        set g [lindex [dict get $ymat $stage] 0]
        set gab [dict get $g $a,$b]
        if {$gab >= 0} { error "model: $name has no conductance between $a and $b" }
        append out ".param $name = [format %.9g [expr {-1.0 / $gab}]]\n"
    }
    set g [lindex [dict get $ymat dda] 0]
    set grl2 [expr {[dict get $g mid,mid] + [dict get $g mid,cmc]}]
    if {$grl2 <= 0} { error "model: dda_rl2 has no conductance" }
    append out ".param dda_rl2 = [format %.9g [expr {1.0 / $grl2}]]\n"
    return $out
}

# ---- Loads and passives ----

proc model::run_loads {op} {
    variable loads; variable dir; variable passives
    set deck [header "model bench: the DAC, the comparator and the passives at the corner"]
    set all {}
    foreach {name l} $loads {
        set ports [dict get $l ports]
        set map {}
        foreach p $ports {
            set n ${name}_$p
            lappend map $n
            if {$p in {vdd vss}} {
                set v [expr {$p eq "vdd" ? "{vdd}" : 0}]
                append deck "vf_$n $n 0 dc $v ac 0\n"
            } elseif {$p in {d5}} {
                append deck "vf_$n $n 0 dc {vdd} ac 0\n"
            } elseif {$p in {d4 d3 d2 d1 d0 clk cmp_en}} {
                append deck "vf_$n $n 0 dc 0 ac 0\n"
            } elseif {$p eq "cmp"} {
                append deck "c_$n $n 0 5f\n"
            } else {
                append deck "vf_$n $n 0 dc [need $op $p {the operating point}] ac 0\n"
            }
        }
        append deck "x$name [join $map] [dict get $l cell]\n"
    }
    foreach {name p} $passives {
        lassign $p kind pins device
        set sub [expr {$pins == 3 ? "0" : ""}]
        append deck "vf_${name}_a ${name}_a 0 dc 0.5 ac 0\nvf_${name}_b ${name}_b 0 dc 0.4 ac 0\n"
        append deck "x$name ${name}_a ${name}_b $sub $device [join [lrange $p 3 end]]\n"
    }
    append deck ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nop\n"
    foreach {name l} $loads {
        foreach p [dict get $l free] { append deck "echo @idc_${name}_$p \$&i(vf_${name}_$p)\n" }
    }
    set runs {}
    foreach {name l} $loads { foreach p [dict get $l free] { lappend runs ${name}_$p } }
    foreach {name p} $passives { lappend runs ${name}_a ${name}_b }
    foreach j $runs {
        append deck "alter @vf_$j\[acmag\] = 1\nac dec 1 1k 10meg\n"
        set vecs {}
        foreach i $runs {
            append deck "let yr_${i}_$j = -real(i(vf_$i))\nlet yi_${i}_$j = -imag(i(vf_$i))\n"
            lappend vecs yr_${i}_$j yi_${i}_$j
        }
        append deck "wrdata y_$j.txt [join $vecs]\nalter @vf_$j\[acmag\] = 0\n"
    }
    append deck ".endc\n.end\n"
    write loads.sp $deck
    set e [echoed [ngspice loads.sp]]
    lassign [read_y $runs loads] g c

    set out ""
    foreach {name l} $loads {
        set free [dict get $l free]
        set gl [dict create]; set cl [dict create]; set idc [dict create]; set opl [dict create]
        foreach i $free {
            dict set idc $i [expr {-[need $e idc_${name}_$i "the loads run"]}]
            dict set opl $i [dict get $op $i]
            foreach j $free {
                dict set gl $i,$j [dict get $g ${name}_$i,${name}_$j]
                dict set cl $i,$j [dict get $c ${name}_$i,${name}_$j]
            }
        }
        append out [load_subckt $name $free $opl $idc $gl $cl]
    }

    # Passives as a pi: series R or C, and shunt capacitance at each end
    variable passive_values
    foreach {name p} $passives {
        set a ${name}_a; set b ${name}_b
        set gab [dict get $g $a,$b]
        set cab [dict get $c $a,$b]
        set ca [expr {[dict get $c $a,$a] + $cab}]
        set cb [expr {[dict get $c $b,$b] + [dict get $c $b,$a]}]
        append out ".subckt $name a b vss\n"
        if {[lindex $p 0] eq "r"} {
            if {$gab >= 0} { error "model: $name has no series conductance" }
            set r [expr {-1.0 / $gab}]
            append out "r1 a b [format %.9g $r]\n"
            if {abs($cab) > 1e-18} { append out "c1 a b [format %.6g [expr {-$cab}]]\n" }
            dict set passive_values $name $r
        } else {
            append out "c1 a b [format %.9g [expr {-$cab}]]\n"
            dict set passive_values $name [expr {-$cab}]
        }
        if {abs($ca) > 1e-18} { append out "ca a vss [format %.6g $ca]\n" }
        if {abs($cb) > 1e-18} { append out "cb b vss [format %.6g $cb]\n" }
        append out ".ends $name\n"
    }
    return $out
}

# ---- Extracted wiring of the ota ----

proc model::wiring {} {
    set f [open $::env(SIGNOFF_NETLIST) r]
    set text [read $f]
    close $f
    if {![regexp {(?s)\.subckt ota (.*?)\.ends} $text -> body]} {
        error "model: $::env(SIGNOFF_NETLIST) holds no ota subcircuit"
    }
    if {[string first xs1_cs $body] < 0} {
        error "model: the ota in $::env(SIGNOFF_NETLIST) is not the extracted cell (no net xs1_cs)"
    }
    set rename {xs1_cs cs xs1_x x xs1_rcp rcp xs1_rcn rcn xs2_y y}
    set ports {vdd vss inp inn outp outn cmc nb pb o1p o1n o2p o2n cs x rcp rcn y}
    set out ".subckt ota_wiring [join $ports]\n"
    set kept 0.0; set dropped 0.0; set k 0
    foreach line [split $body "\n"] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        if {![string is double -strict $v]} { error "model: a wiring capacitor reads '$line'" }
        if {[dict exists $rename $a]} { set a [dict get $rename $a] }
        if {[dict exists $rename $b]} { set b [dict get $rename $b] }
        if {$a in $ports && $b in $ports} {
            append out "c[incr k] $a $b $v\n"
            set kept [expr {$kept + $v}]
        } else {
            set dropped [expr {$dropped + $v}]
        }
    }
    append out ".ends ota_wiring\n"
    if {$k == 0} { error "model: the extracted ota has no wiring capacitors" }
    return [list $out $kept $dropped]
}

# ---- The model TIA ----

proc model::model_deck {title coeffs amp control} {
    variable root; variable dir; variable mnet
    variable f1; variable f2
    set deck "* $title\n.param vdd = $::env(SIGNOFF_VDD)\n.param amp = $amp fa = $f1 fb = $f2\n"
    append deck ".include $coeffs\n.include $root/model/stitia_model.spice\n"
    append deck ".model transcap_c transcap\n"
    append deck ".subckt tia_under_test vdd vss ibias vcm inp inn oap oan outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp\n"
    append deck "x1 vdd vss ibias vcm inp inn oap oan outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp stitia_model_open\n"
    append deck ".ends\n.include $root/model/model_tia.sp\n"
    variable op
    set ns {}
    foreach {n v} $mnet { lappend ns "v($v)=[dict get $op $n]" }
    append deck ".nodeset [join $ns]\n"
    append deck ".options reltol=1e-6 vntol=1e-9 abstol=1e-12 method=trap\n"
    append deck $control
    append deck ".endc\n.end\n"
    return $deck
}

# ---- In-place stage runs ----

# Tones of each net in the transistor TIA's 1x run: {frequency amplitude phase(deg)} for each of
# freqs, as sin(w t + phase)
proc model::net_tones {freqs file nets} {
    variable dir; variable tstart; variable twin; variable pi
    set names [dict keys $nets]
    set rows [wrdata::rows [file join $dir $file] [expr {1 + [llength $names]}] 1000]
    set ts [lmap r $rows {lindex $r 0}]
    set tones [dict create]
    set k 1
    foreach n $names {
        set xs [lmap r $rows {lindex $r $k}]
        set out {}
        foreach f $freqs {
            lassign [modelfit::bin $ts $xs $f $tstart $twin] re im
            lappend out [list $f [expr {hypot($re, $im)}] [expr {atan2($re, $im) * 180 / $pi}]]
        }
        dict set tones $n $out
        incr k
    }
    return $tones
}

proc model::inplace_deck {stage which coeffs op tones tag} {
    variable stages; variable root; variable stage_tstop
    set s [dict get $stages $stage]
    set inner [dict get $s inner]
    set free [dict get $s free]
    set fixed {}
    foreach p [dict get $s ports] { if {$p ni $free} { lappend fixed $p } }
    foreach n $inner { if {$n ni $free} { lappend fixed $n } }
    set ftones [dict create]
    foreach n $free { dict set ftones $n [dict get $tones $n] }
    if {$which eq "transistor"} {
        set deck [header "model bench: stage $stage in place, transistors"]
        set inst x$stage
        append deck [force_lines [concat $free $fixed] $inst $inner $op $ftones]
        append deck "$inst [join [dict get $s ports]] [dict get $s cell]\n"
    } else {
        set deck "* model bench: stage $stage in place, model\n.param vdd = $::env(SIGNOFF_VDD)\n"
        append deck ".include $coeffs\n.include $root/model/stitia_model.spice\n.model transcap_c transcap\n"
        set inst x$stage
        append deck [force_lines [concat $free $fixed] $inst {} $op $ftones]
        switch $stage {
            s1  { append deck "$inst vdd vss inp inn o1p o1n pb cs x rcp rcn s1_model\n" }
            s2  { append deck "$inst vdd vss o1p o1n o2p o2n y s2_model\n" }
            s3  { append deck "$inst vdd vss o2p o2n o1p o1n outp outn cmc nb s3_model\n" }
            dda { append deck "$inst vdd vss outp outn vcm cmc nb ta tb mid pr dda_model\n" }
        }
    }
    append deck ".options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=trap\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append deck "save [join [lmap n $free {set x "i(vf_$n)"}]]\n"
    append deck "tran 0.1n [format %g $stage_tstop] 0 0.1n\n"
    append deck "linearize\n"
    append deck "wrdata inplace_${stage}_${which}_$tag.txt [join [lmap n $free {set x "i(vf_$n)"}]]\n"
    append deck ".endc\n.end\n"
    return $deck
}

# 1 MHz current of each forced net, complex {re im}, current into the stage
proc model::inplace_currents {stage which tag} {
    variable stages; variable dir; variable fim; variable stage_tstart; variable twin
    set free [dict get $stages $stage free]
    set rows [wrdata::rows [file join $dir inplace_${stage}_${which}_$tag.txt] [expr {1 + [llength $free]}] 1000]
    set ts [lmap r $rows {lindex $r 0}]
    set out [dict create]
    set k 1
    foreach n $free {
        set xs [lmap r $rows {lindex $r $k}]
        dict set out $n [modelfit::bin $ts $xs $fim $stage_tstart $twin]
        incr k
    }
    return $out
}

proc model::cadd {a b} { return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]] }
proc model::csub {a b} { return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]] }
proc model::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
# A bin {re im} of x = re cos(w t) + im sin(w t) as the phasor of .ac (x = Re{X exp(j w t)})
proc model::phasor {a} { return [list [lindex $a 0] [expr {-[lindex $a 1]}]] }
proc model::cmag {a} { return [expr {hypot([lindex $a 0], [lindex $a 1])}] }

# Closed-loop transfer from a current into each stage net to the differential output, 1 MHz
proc model::paths {coeffs nets} {
    variable dir; variable mnet; variable amp
    set control ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append control "save v(outp) v(outn)\nop\n"
    foreach n $nets {
        append control "alter @iinj_$n\[acmag\] = 1\nac lin 1 1meg 1meg\n"
        append control "let zr = real(v(outp) - v(outn))\nlet zi = imag(v(outp) - v(outn))\n"
        append control "echo @zr_$n \$&zr\necho @zi_$n \$&zi\nalter @iinj_$n\[acmag\] = 0\n"
    }
    set deck [model_deck "model bench: paths from the stage nets to the output" $coeffs $amp $control]
    set lines ""
    foreach n $nets { append lines "iinj_$n 0 [dict get $mnet $n] dc 0 ac 0\n" }
    set deck [string map [list ".options " "$lines.options "] $deck]
    write model_paths.sp $deck
    set e [echoed [ngspice model_paths.sp]]
    set z [dict create]
    foreach n $nets {
        dict set z $n [list [need $e zr_$n "the paths run"] [need $e zi_$n "the paths run"]]
    }
    return $z
}

# ---- The bench ----

proc model::main {} {
    variable root; variable dir
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists ::env($v)]} { error "model: $v is not set (run through signoff)" }
    }
    set root [pwd]
    set dir $::env(SIGNOFF_DIR)
    say "corner $::env(SIGNOFF_CORNER), vdd $::env(SIGNOFF_VDD), run folder $dir"

    # Compile the model into the run folder
    set osdi [file join $dir stitia_model.osdi]
    if {[catch {exec openvaf [file join $root model stitia_model.va] -o $osdi 2>@1} msg]} {
        error "model: openvaf failed: $msg"
    }
    write .spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nosdi $osdi\n"
    set here [pwd]
    cd $dir

    # Transistor TIA first: its operating point sets every stage bench
    say "extracted transistor TIA: operating point, loops, Zt, two tones at 1x"
    set e [run_transistor_tia]
    lassign [fit $e] coeffs tones full
    close_loops $coeffs
    lassign [im3_both] t_im3 m_im3 slope
    set inplace [close_stages $coeffs $tones $full]
    contributions $coeffs $inplace
    puts [format "im3_transistor_dbc = %.3f" $t_im3]
    puts [format "im3_model_dbc = %.3f" $m_im3]
    puts [format "im3_error_db = %.3f" [expr {abs($m_im3 - $t_im3)}]]
    puts [format "im3_slope = %.3f" $slope]
    cd $here
}

# Fit the model at the transistor TIA's operating point and swings; returns the coefficients
# file and the tones (and the tones with their second-order products) on every net
proc model::fit {e} {
    variable dir; variable tnet; variable range_min; variable range_max; variable range_factor
    variable f1; variable f2; variable products; variable op
    set op [dict create vdd $::env(SIGNOFF_VDD) vss 0.0]
    foreach {n v} $tnet { dict set op $n [need $e op_$n "the transistor TIA's operating point"] }
    set tones [net_tones [list $f1 $f2] nets_transistor.txt $tnet]
    set full [net_tones [concat $f1 $f2 $products] nets_transistor.txt $tnet]

    # Fit ranges from the swings
    set ranges [dict create]
    foreach n [dict keys $tones] {
        set a 0.0
        foreach tone [dict get $tones $n] { set a [expr {$a + [lindex $tone 1]}] }
        dict set ranges $n [expr {min($range_max, max($range_min, $range_factor * $a))}]
    }

    # Stage benches, loads, passives, wiring
    say "stage benches: device sweeps and admittance matrices"
    set coeffs "* model coefficients at corner $::env(SIGNOFF_CORNER), written by model/model.tcl\n"
    append coeffs [run_stages $op $ranges]
    say "loads and passives"
    append coeffs [run_loads $op]
    lassign [wiring] wtext kept dropped
    append coeffs $wtext
    foreach n {nb pb pr} { append coeffs ".param bias_$n = [dict get $op $n]\n" }
    write coefficients.spice $coeffs
    puts [format "wiring_kept_ff = %.1f" [expr {$kept * 1e15}]]
    puts [format "wiring_dropped_ff = %.1f" [expr {$dropped * 1e15}]]
    return [list [file join $dir coefficients.spice] $tones $full]
}

# Run the model TIA and close its operating point and both loops against the transistor's
proc model::close_loops {coeffs} {
    variable dir; variable mnet; variable amp; variable op
    say "model TIA: operating point, loops, Zt, two tones at 1x and 3x"
    set save {}
    foreach {n v} $mnet { lappend save "v($v)" }
    set control [tia_control $mnet [join $save] _1x]
    append control "alterparam amp = [expr {3 * $amp}]\nreset\ntran 0.1n 4u 0 0.1n\n"
    append control "linearize\nlet vod = v(outp) - v(outn)\nwrdata tone_3x.txt vod\n"
    write model_tia.sp [model_deck "model bench: the model TIA" $coeffs $amp $control]
    file delete [file join $dir loops_1x.txt]
    set failed [catch {echoed [ngspice model_tia.sp]} e]

    # Close the loops first, because their .ac runs come before the two-tone transients: a model
    # whose transient fails still prints how far its loops lie from the transistors', and the
    # bench then fails.
    if {[file exists [file join $dir loops_1x.txt]]} { print_loops }
    if {$failed} { error $e }
    set worst 0.0
    set wnet none
    foreach {n v} $mnet {
        set d [expr {[need $e op_$n "the model's operating point"] - [dict get $op $n]}]
        if {abs($d) > abs($worst)} { set worst $d; set wnet $n }
    }
    puts [format "op_err_mv = %.3f" [expr {abs($worst) * 1e3}]]
    say "model operating point: largest difference [format %.2f [expr {$worst * 1e3}]] mV at $wnet"
}

# Print the model's loop gains against the transistor TIA's (loops_transistor.txt, loops_1x.txt)
proc model::print_loops {} {
    variable dir
    set lt [wrdata::rows [file join $dir loops_transistor.txt] 5 12]
    set lm [wrdata::rows [file join $dir loops_1x.txt] 5 12]
    set lin [dict create]
    foreach rt $lt rm $lm {
        set f [expr {round([lindex $rt 0] / 1e6)}]
        set ddm [expr {[lindex $rm 1] - [lindex $rt 1]}]
        set pdm [expr {[lindex $rm 2] - [lindex $rt 2]}]
        while {$pdm > 180} { set pdm [expr {$pdm - 360}] }
        while {$pdm <= -180} { set pdm [expr {$pdm + 360}] }
        set dcm [expr {[lindex $rm 3] - [lindex $rt 3]}]
        dict set lin $f [list [lindex $rt 1] [lindex $rt 2] $ddm $pdm [lindex $rt 3] $dcm]
    }
    foreach f {10 19} {
        lassign [dict get $lin $f] gdb gph ddm pdm
        puts [format "lin_lg%d_transistor_db = %.3f" $f $gdb]
        puts [format "lin_lg%d_err_db = %.3f" $f $ddm]
        puts [format "lin_ph%d_err_deg = %.3f" $f $pdm]
    }
    foreach f {9 20} {
        lassign [dict get $lin $f] gdb gph ddm pdm cdb dcm
        puts [format "lin_cm%d_transistor_db = %.3f" $f $cdb]
        puts [format "lin_cm%d_err_db = %.3f" $f $dcm]
    }
}

# Read IM3 of the transistor and model runs; im3.tcl reads the model's run as zt.txt,
# tone_1x.txt and tone_3x.txt. Returns the transistor's and the model's IM3 and the slope.
proc model::im3_both {} {
    variable dir; variable f1; variable f2; variable fim; variable tstart; variable twin
    file copy -force [file join $dir zt_1x.txt] [file join $dir zt.txt]

    # Read the model's run over the transistor's window, not the im3 bench's shorter one
    set im3::tstart $tstart
    set im3::twin $twin
    set rm [im3::analyse $dir]
    lassign [wrdata::columns [file join $dir zt_transistor.txt]] fs zs
    lassign [wrdata::columns [file join $dir tone_transistor.txt]] ts xs
    set vim [im3::mag [im3::bin $ts $xs $fim $tstart $twin]]
    set v1 [im3::mag [im3::bin $ts $xs $f1 $tstart $twin]]
    set v2 [im3::mag [im3::bin $ts $xs $f2 $tstart $twin]]
    lassign [im3::im3_dbc $vim $v1 $v2 [im3::zt_at $fs $zs $fim] [im3::zt_at $fs $zs $f1] [im3::zt_at $fs $zs $f2]] a b t_im3
    return [list $t_im3 [dict get $rm im3_dbc] [dict get $rm im3_slope]]
}

# Close each stage in place: driven with the tones (the closure) and then with the tones and
# their second-order products (the contributions). Returns both runs' currents by stage.
proc model::close_stages {coeffs tones full} {
    variable stages; variable op
    set inplace [dict create]
    say "stages in place: transistor and model driven with the TIA's swings"
    foreach stage [dict keys $stages] {
        foreach {tag drive} [list tones $tones full $full] {
            foreach which {transistor model} {
                write inplace_${stage}_${which}_$tag.sp [inplace_deck $stage $which $coeffs $op $drive $tag]
                ngspice inplace_${stage}_${which}_$tag.sp
            }
            set it [inplace_currents $stage transistor $tag]
            set im [inplace_currents $stage model $tag]
            set out [dict get $stages $stage out]
            if {[llength $out] == 2} {
                set ct [csub [dict get $it [lindex $out 0]] [dict get $it [lindex $out 1]]]
                set cm [csub [dict get $im [lindex $out 0]] [dict get $im [lindex $out 1]]]
            } else {
                set ct [dict get $it $out]
                set cm [dict get $im $out]
            }
            lassign [modelfit::compare $cm $ct] ddb ddeg
            set name [expr {$tag eq "tones" ? "inplace_$stage" : "inplace_full_$stage"}]
            puts [format "%s_na = %.4g" $name [expr {[cmag $ct] * 1e9}]]
            puts [format "%s_err_db = %.3f" $name $ddb]
            puts [format "%s_err_deg = %.3f" $name $ddeg]
            dict set inplace $tag $stage [list $it $im]
        }
    }
    return $inplace
}

# Print each stage's contribution to the output, referred to the input like im3_dbc
proc model::contributions {coeffs inplace} {
    variable dir; variable stages; variable f1; variable f2; variable fim; variable tstart; variable twin
    say "stage contributions through the model's closed loop"
    set nets {}
    foreach stage [dict keys $stages] {
        foreach n [dict get $stages $stage free] { if {$n ni $nets} { lappend nets $n } }
    }
    set z [paths $coeffs $nets]
    lassign [wrdata::columns [file join $dir zt.txt]] fs zs
    lassign [wrdata::columns [file join $dir tone_1x.txt]] ts xs
    set ref [expr {min([im3::mag [im3::bin $ts $xs $f1 $tstart $twin]] / [im3::zt_at $fs $zs $f1],
                       [im3::mag [im3::bin $ts $xs $f2 $tstart $twin]] / [im3::zt_at $fs $zs $f2])}]
    set zim [im3::zt_at $fs $zs $fim]
    set total {0.0 0.0}
    set contrib [dict create]
    foreach stage [dict keys $stages] {
        set v {0.0 0.0}
        foreach n [dict get $stages $stage free] {
            set v [cadd $v [cmul [phasor [dict get [lindex [dict get $inplace full $stage] 1] $n]] [dict get $z $n]]]
        }
        dict set contrib $stage $v
        set total [cadd $total $v]
    }
    foreach stage [dict keys $stages] {
        set v [dict get $contrib $stage]
        puts [format "contrib_%s_dbc = %.3f" $stage [expr {20 * log10([cmag $v] / $zim / $ref)}]]
        set vt {0.0 0.0}
        foreach n [dict get $stages $stage free] {
            set vt [cadd $vt [cmul [phasor [dict get [lindex [dict get $inplace full $stage] 0] $n]] [dict get $z $n]]]
        }
        puts [format "contrib_%s_transistor_dbc = %.3f" $stage [expr {20 * log10([cmag $vt] / $zim / $ref)}]]
        puts [format "contrib_%s_deg = %.1f" $stage [lindex [modelfit::compare $v $total] 1]]
    }
    puts [format "contrib_sum_dbc = %.3f" [expr {20 * log10([cmag $total] / $zim / $ref)}]]
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    if {[catch {model::main} msg]} {
        puts stderr $msg
        exit 1
    }
}
