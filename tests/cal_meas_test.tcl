# Known-answer tests of the cal benches' measurements (benches/cal.sp, benches/cal_wide.sp).
# Run by tests/run.tcl (tclsh tests/run.tcl cal_meas); each check is one case of tests/lib.tcl.
# The .tran line and the .control section of each deck run, as they are, on a synthetic
# circuit of sources whose answers are known: V(outp)-V(outn) with peaks of unequal size and
# sign in each window (both orders), the d pins at a known code, a 40 mV step for the 10 uA
# current step (4.0 kOhm), a 0.5 V common mode, and a 900 Ohm load on vdd (2 mA: 3.618 mW with
# the 10 uA ibias). A case with done never high and a case cut short before the windows must
# make the deck fail.
namespace eval calmeas {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable dir [file join $root build tests cal_meas]

    # Start of the offset windows and time of the current step in each deck (us)
    variable timeline {
        cal      {before 4 after 13.5 step 16}
        cal_wide {before 5 after 17.5 step 20}
    }
}
file mkdir $calmeas::dir

# Read a deck's .tran line and .control section
proc calmeas::parts {deck} {
    variable root
    set f [open [file join $root benches $deck.sp]]; set text [read $f]; close $f
    if {![regexp -line {^\.tran .*$} $text tran]} { error "no .tran line" }
    if {![regexp {\n\.control\n.*\n\.endc\n} $text ctl]} { error "no .control section" }
    return [list $text $tran $ctl]
}

# Write the vod points of one order
# Peaks of +p1 and -p2 mV in the before window, 30 mV during the SAR (outside both windows),
# +q1 and -q2 mV on s mV after done, and s + 40 mV after the step. Times are in us.
proc calmeas::vod {deck p1 p2 q1 q2 s} {
    variable timeline
    set b [dict get $timeline $deck before]
    set a [dict get $timeline $deck after]
    set t [dict get $timeline $deck step]
    set pts {0 0}
    foreach {dt v} [list 0.4 0 0.5 $p1 0.6 0 1.4 0 1.5 -$p2 1.6 0 2.2 0 2.3 [expr {30 * $s}]] {
        lappend pts [format %gu [expr {$b + $dt}]] [format %gm $v]
    }
    foreach {dt v} [list -0.2 [expr {30 * $s}] -0.1 $s 0.4 $s 0.5 $q1 0.6 $s 1.0 $s 1.1 -$q2 1.2 $s] {
        lappend pts [format %gu [expr {$a + $dt}]] [format %gm $v]
    }
    lappend pts [format %gu $t] [format %gm $s]
    lappend pts [format %gu [expr {$t + 0.01}]] [format %gm [expr {$s + 40}]]
    lappend pts 40u [format %gm [expr {$s + 40}]]
    return [join $pts]
}

# Run one synthetic case: vod points, code on the d pins, done level, .tran line
proc calmeas::run_case {deck name vodpts code donelvl tranline} {
    variable dir
    lassign [parts $deck] text tran ctl
    set f [open [file join $dir ${deck}_$name.sp] w]
    puts $f "* cal_meas: synthetic circuit for the $deck bench's measurements ($name)"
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

    # Run in the case's folder, where the deck writes its waveform file
    return [run_deck $dir ${deck}_$name.sp]
}
proc calmeas::check {what fig name want tol} {
    uplevel 1 [list case "cal_meas: $what" [list expect_near [calmeas::figure_or_none $fig $name] $want $tol $what]]
}
proc calmeas::figure_or_none {fig name} {
    if {[dict exists $fig $name]} { return [dict get $fig $name] }
    return "(not printed)"
}

# Read the from= and to= of one measure (us)
proc calmeas::window {text name} {
    if {![regexp -line "^meas tran $name \\w+ \\S+ from=(\[0-9.\]+)u to=(\[0-9.\]+)u\$" $text -> t0 t1]} {
        error "no window for $name"
    }
    return [list $t0 $t1]
}

foreach deck {cal cal_wide} {
    case "cal_meas: benches/$deck.sp has a .tran line and a .control section" {
        lassign [calmeas::parts $deck] text tran ctl
    }
    lassign [calmeas::parts $deck] text tran ctl

    # Check the offset windows against the timeline
    case "cal_meas: $deck offset windows are 2 us long where the timeline puts them" {
        foreach {name key} {bmax before bmin before amax after amin after} {
            lassign [calmeas::window $text $name] t0 t1
            expect_near [expr {$t1 - $t0}] 2.0 1e-9 "$name window length (us)"
            expect_near $t0 [dict get $calmeas::timeline $deck $key] 1e-9 "$name window start (us)"
        }
    }

    # Known answers in both orders
    set a [calmeas::vod $deck 8 12 3 2 1]
    set f [calmeas::run_case $deck order_a $a 44 1.8 $tran]
    case "cal_meas: $deck order a runs" { if {[dict get $f rc] != 0} { error "ngspice exited non-zero" } }
    calmeas::check "$deck order a: offset_before_mv = 12 (the negative peak)" $f offset_before_mv 12 0.05
    calmeas::check "$deck order a: offset_after_mv = 3 (the positive peak)" $f offset_after_mv 3 0.05
    calmeas::check "$deck order a: code = 44" $f code 44 0
    calmeas::check "$deck order a: zt_kohm = 4.0" $f zt_kohm 4.0 0.01
    calmeas::check "$deck order a: vocm_v = 0.5" $f vocm_v 0.5 0.001
    calmeas::check "$deck order a: power_mw = 3.618" $f power_mw 3.618 0.002

    set b [calmeas::vod $deck 12 8 2 3 -1]
    set f [calmeas::run_case $deck order_b $b 19 1.8 $tran]
    case "cal_meas: $deck order b runs" { if {[dict get $f rc] != 0} { error "ngspice exited non-zero" } }
    calmeas::check "$deck order b: offset_before_mv = 12 (the positive peak)" $f offset_before_mv 12 0.05
    calmeas::check "$deck order b: offset_after_mv = 3 (the negative peak)" $f offset_after_mv 3 0.05
    calmeas::check "$deck order b: code = 19" $f code 19 0
    calmeas::check "$deck order b: zt_kohm = 4.0" $f zt_kohm 4.0 0.01

    # Fail when calibration never finishes, and on a run cut short before the after window
    set f [calmeas::run_case $deck no_done $a 44 0 $tran]
    case "cal_meas: $deck done never high makes the deck fail" {
        if {[dict get $f rc] == 0 || [dict exists $f offset_after_mv]} { error "the deck passed or printed figures" }
    }
    set cut [expr {[dict get $calmeas::timeline $deck after] - 1}]
    set f [calmeas::run_case $deck short $a 44 1.8 ".tran 2n ${cut}u 0 4n"]
    case "cal_meas: $deck a run cut short makes the deck fail" {
        if {[dict get $f rc] == 0 || [dict exists $f zt_kohm]} { error "the deck passed or printed figures" }
    }
}

# Check the wide mode starts at a steady supply, 2 us before its offset window
case "cal_meas: cal_wide raises wide after the ramp and at least 2 us before the offset window" {
    lassign [calmeas::parts cal_wide] text
    if {![regexp -line {^vdd\s+vdd\s+0\s+pwl\(0 0 ([0-9.]+)u \{vdd\}\)$} $text -> ramp]} { error "no vdd ramp" }
    if {![regexp -line {^vwide\s+wides\s+0\s+pwl\(0 0 ([0-9.]+)u 0 ([0-9.]+)u \{vdd\}\)$} $text -> w0 w1]} {
        error "no single rising edge on wide"
    }
    lassign [calmeas::window $text bmax] t0
    puts "      ramp ends at ${ramp} us, wide rises at $w0 us, offset window from $t0 us"
    expect_true {$w0 > $ramp} "wide rises after the ramp"
    expect_true {$t0 - $w1 >= 2.0 - 1e-9} "2 us from wide to the offset window"
}
