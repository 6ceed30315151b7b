# Known-answer tests of the cal bench's measurements (benches/cal.sp).
# Run by tests/run.tcl (tclsh tests/run.tcl cal_meas); each check is one case of tests/lib.tcl.
# The .tran line and the .control section of benches/cal.sp run, as they are, on a synthetic
# circuit of sources whose answers are known: V(outp)-V(outn) with peaks of unequal size and
# sign in each window (both orders), the d pins at a known code, a 40 mV step for the 10 uA
# current step (4.0 kOhm), a 0.5 V common mode, and a 900 Ohm load on vdd (2 mA: 3.618 mW with
# the 10 uA ibias). A case with done never high and a case cut short before the windows must
# make the deck fail.
namespace eval calmeas {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable dir [file join $root build tests cal_meas]
    variable tran ""
    variable ctl ""
}
set calmeas::deck [read [open [file join $calmeas::root benches cal.sp]]]
case "cal_meas: benches/cal.sp has a .tran line and a .control section" {
    if {![regexp -line {^\.tran .*$} $calmeas::deck calmeas::tran]} { error "no .tran line" }
    if {![regexp {\n\.control\n.*\n\.endc\n} $calmeas::deck calmeas::ctl]} { error "no .control section" }
}
file mkdir $calmeas::dir

# one synthetic run: vod points (time value ...), code on the d pins, done level, .tran line
proc calmeas::run_case {name vodpts code donelvl tranline} {
    variable ctl
    variable dir
    set f [open [file join $dir $name.sp] w]
    puts $f "* cal_meas: synthetic circuit for the cal bench's measurements ($name)"
    puts $f ".param vdd=1.8"
    puts $f "vdd vdd 0 {vdd}"
    puts $f "rload vdd 0 900"
    puts $f "vod vod 0 pwl($vodpts)"
    puts $f "ecm cm 0 vdd 0 [expr {0.5/1.8}]"
    puts $f "ep outp cm vod 0 0.5"
    puts $f "en outn cm vod 0 -0.5"
    for {set k 0} {$k < 6} {incr k} {
        set lvl [expr {($code >> $k) & 1 ? 1.8 : 0}]
        puts $f "vd$k d$k 0 $lvl"
    }
    puts $f "vdone done 0 $donelvl"
    puts $f "vcmpen cmp_en 0 0"
    puts $f $tranline
    puts $f $ctl
    puts $f ".end"
    close $f
    # run in the case's folder: the deck writes its waveform file where it runs
    return [run_deck $dir $name.sp]
}
proc calmeas::check {what fig name want tol} {
    uplevel 1 [list case "cal_meas: $what" [list expect_near [calmeas::figure_or_none $fig $name] $want $tol $what]]
}
proc calmeas::figure_or_none {fig name} {
    if {[dict exists $fig $name]} { return [dict get $fig $name] }
    return "(not printed)"
}

# vod: 0 to 7 us; peaks +8 mV (7.5 us) and -12 mV (8.5 us) in the before window; 30 mV during
# the SAR (outside both windows); +3 mV (17 us) and -2 mV (17.6 us) on 1 mV after done; a 40 mV
# step at 19 us.
set a "0 0 7.4u 0 7.5u 8m 7.6u 0 8.4u 0 8.5u -12m 8.6u 0 9.2u 0 9.3u 30m 16.3u 30m 16.4u 1m 16.9u 1m 17u 3m 17.1u 1m 17.5u 1m 17.6u -2m 17.7u 1m 19u 1m 19.01u 41m 23u 41m"
set f [calmeas::run_case order_a $a 44 1.8 $calmeas::tran]
case "cal_meas: order a runs" { if {[dict get $f rc] != 0} { error "ngspice exited non-zero" } }
calmeas::check "order a: offset_before_mv = 12 (the negative peak)" $f offset_before_mv 12 0.05
calmeas::check "order a: offset_after_mv = 3 (the positive peak)" $f offset_after_mv 3 0.05
calmeas::check "order a: code = 44" $f code 44 0
calmeas::check "order a: zt_kohm = 4.0" $f zt_kohm 4.0 0.01
calmeas::check "order a: vocm_v = 0.5" $f vocm_v 0.5 0.001
calmeas::check "order a: power_mw = 3.618" $f power_mw 3.618 0.002

# the same with the peaks' signs swapped and another code
set b "0 0 7.4u 0 7.5u 12m 7.6u 0 8.4u 0 8.5u -8m 8.6u 0 9.2u 0 9.3u -30m 16.3u -30m 16.4u -1m 16.9u -1m 17u -3m 17.1u -1m 17.5u -1m 17.6u 2m 17.7u -1m 19u -1m 19.01u 39m 23u 39m"
set f [calmeas::run_case order_b $b 19 1.8 $calmeas::tran]
case "cal_meas: order b runs" { if {[dict get $f rc] != 0} { error "ngspice exited non-zero" } }
calmeas::check "order b: offset_before_mv = 12 (the positive peak)" $f offset_before_mv 12 0.05
calmeas::check "order b: offset_after_mv = 3 (the negative peak)" $f offset_after_mv 3 0.05
calmeas::check "order b: code = 19" $f code 19 0
calmeas::check "order b: zt_kohm = 4.0" $f zt_kohm 4.0 0.01

# garbled: calibration never finishes; and a run cut short before the windows
set f [calmeas::run_case no_done $a 44 0 $calmeas::tran]
case "cal_meas: done never high makes the deck fail" {
    if {[dict get $f rc] == 0 || [dict exists $f offset_after_mv]} { error "the deck passed or printed figures" }
}
set f [calmeas::run_case short $a 44 1.8 ".tran 2n 12u 0 4n"]
case "cal_meas: a run cut short makes the deck fail" {
    if {[dict get $f rc] == 0 || [dict exists $f zt_kohm]} { error "the deck passed or printed figures" }
}
