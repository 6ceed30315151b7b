# cal_meas.tcl: known-answer tests of the cal bench's measurements (benches/cal.sp).
# Run from the project's root: tclsh tests/cal_meas.tcl
# The .tran line and the .control section of benches/cal.sp run, as they are, on a synthetic
# circuit of sources whose answers are known: V(outp)-V(outn) with peaks of unequal size and
# sign in each window (both orders), the d pins at a known code, a 40 mV step for the 10 uA
# current step (4.0 kOhm), a 0.5 V common mode, and a 900 Ohm load on vdd (2 mA: 3.618 mW with
# the 10 uA ibias). A case with done never high and a case cut short before the windows must
# make the deck fail. Exits 1 on any failure; the last line says "N passed, N failed".
set deck [read [open benches/cal.sp]]
if {![regexp -line {^\.tran .*$} $deck tran] || ![regexp {\n\.control\n.*\n\.endc\n} $deck ctl]} {
    puts "cal_meas: no .tran line or .control section in benches/cal.sp"
    puts "0 passed, 1 failed"
    exit 1
}
file mkdir build/tests/cal_meas
set passed 0
set failed 0
proc check {what ok} {
    global passed failed
    if {$ok} {incr passed; puts "PASS $what"} else {incr failed; puts "FAIL $what"}
}

# one synthetic run: vod points (time value ...), code on the d pins, done level, .tran line
proc run_case {name vodpts code donelvl tranline} {
    global ctl
    set f [open build/tests/cal_meas/$name.sp w]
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
    set here [pwd]
    cd build/tests/cal_meas
    set rc [catch {exec ngspice -b $name.sp 2>@1} out]
    cd $here
    set fig [dict create rc $rc]
    foreach line [split $out "\n"] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> n v]} {dict set fig $n $v}
    }
    return $fig
}
proc near {fig name want tol} {
    if {![dict exists $fig $name]} {return 0}
    expr {abs([dict get $fig $name] - $want) <= $tol}
}

# vod: 0 to 7 us; peaks +8 mV (7.5 us) and -12 mV (8.5 us) in the before window; 30 mV during
# the SAR (outside both windows); +3 mV (17 us) and -2 mV (17.6 us) on 1 mV after done; a 40 mV
# step at 19 us.
set a "0 0 7.4u 0 7.5u 8m 7.6u 0 8.4u 0 8.5u -12m 8.6u 0 9.2u 0 9.3u 30m 16.3u 30m 16.4u 1m 16.9u 1m 17u 3m 17.1u 1m 17.5u 1m 17.6u -2m 17.7u 1m 19u 1m 19.01u 41m 23u 41m"
set f [run_case order_a $a 44 1.8 $tran]
check "order a: runs" [expr {[dict get $f rc] == 0}]
check "order a: offset_before_mv = 12 (the negative peak)" [near $f offset_before_mv 12 0.05]
check "order a: offset_after_mv = 3 (the positive peak)" [near $f offset_after_mv 3 0.05]
check "order a: code = 44" [near $f code 44 0]
check "order a: zt_kohm = 4.0" [near $f zt_kohm 4.0 0.01]
check "order a: vocm_v = 0.5" [near $f vocm_v 0.5 0.001]
check "order a: power_mw = 3.618" [near $f power_mw 3.618 0.002]

# the same with the peaks' signs swapped and another code
set b "0 0 7.4u 0 7.5u 12m 7.6u 0 8.4u 0 8.5u -8m 8.6u 0 9.2u 0 9.3u -30m 16.3u -30m 16.4u -1m 16.9u -1m 17u -3m 17.1u -1m 17.5u -1m 17.6u 2m 17.7u -1m 19u -1m 19.01u 39m 23u 39m"
set f [run_case order_b $b 19 1.8 $tran]
check "order b: runs" [expr {[dict get $f rc] == 0}]
check "order b: offset_before_mv = 12 (the positive peak)" [near $f offset_before_mv 12 0.05]
check "order b: offset_after_mv = 3 (the negative peak)" [near $f offset_after_mv 3 0.05]
check "order b: code = 19" [near $f code 19 0]
check "order b: zt_kohm = 4.0" [near $f zt_kohm 4.0 0.01]

# garbled: calibration never finishes; and a run cut short before the windows
set f [run_case no_done $a 44 0 $tran]
check "done never high: the deck fails" [expr {[dict get $f rc] != 0 && ![dict exists $f offset_after_mv]}]
set f [run_case short $a 44 1.8 ".tran 2n 12u 0 4n"]
check "run cut short: the deck fails" [expr {[dict get $f rc] != 0 && ![dict exists $f zt_kohm]}]

puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
