# Static figures of the offset DAC

namespace eval dacdnl {
    variable ncodes 64

    # Read the codes table
    proc read_codes {path} {
        variable ncodes
        if {![file readable $path]} { error "dac_dnl: no file $path" }
        set f [open $path r]
        set rows {}
        set expect 0
        while {[gets $f line] >= 0} {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {[llength $line] != 4} { close $f; error "dac_dnl: bad line '$line'" }
            lassign $line code v ip in
            foreach x [list $code $v $ip $in] {
                # Refuse NaN and Inf, which string is double accepts
                if {![string is double -strict $x] || [string match -nocase *n* $x] || abs($x) > 1e300} {
                    close $f; error "dac_dnl: not a finite number in '$line'"
                }
            }
            if {$code != $expect} { close $f; error "dac_dnl: code $code where $expect was expected" }
            lappend rows [list $v $ip $in]
            incr expect
        }
        close $f
        if {[llength $rows] != $ncodes} { error "dac_dnl: [llength $rows] codes, $ncodes expected" }
        return $rows
    }

    # Figures of the table
    # The LSB is the end-point LSB, signed, and positive when a higher code raises
    # V(outp)-V(outn). DNL and INL are in LSB, against that line.
    proc figures {rows} {
        variable ncodes
        set last [expr {$ncodes - 1}]
        set v {}
        foreach r $rows { lappend v [lindex $r 0] }
        set v0 [lindex $v 0]
        set lsb [expr {([lindex $v $last] - $v0) / double($last)}]
        if {$lsb == 0} { error "dac_dnl: zero full scale" }
        set dnlmax 0.0; set dnlcode 0; set inlmax 0.0; set nonmono 0
        for {set k 1} {$k <= $last} {incr k} {
            set step [expr {[lindex $v $k] - [lindex $v [expr {$k - 1}]]}]
            set dnl [expr {$step / $lsb - 1.0}]
            if {abs($dnl) > $dnlmax} { set dnlmax [expr {abs($dnl)}]; set dnlcode $k }
            if {$step * $lsb <= 0} { incr nonmono }
            set inl [expr {([lindex $v $k] - $v0 - $k * $lsb) / $lsb}]
            if {abs($inl) > $inlmax} { set inlmax [expr {abs($inl)}] }
        }
        set vmin [tcl::mathfunc::min {*}$v]
        set vmax [tcl::mathfunc::max {*}$v]
        set mid [lindex $rows [expr {$ncodes / 2}]]
        return [dict create \
            lsb_mv [expr {$lsb * 1e3}] \
            span_mv [expr {($vmax - $vmin) * 1e3}] \
            vod_min_mv [expr {$vmin * 1e3}] \
            vod_max_mv [expr {$vmax * 1e3}] \
            mid_mv [expr {[lindex $mid 0] * 1e3}] \
            dnl_max_lsb $dnlmax \
            dnl_worst_code $dnlcode \
            inl_max_lsb $inlmax \
            nonmonotonic $nonmono \
            icm_ua [expr {([lindex $mid 1] + [lindex $mid 2]) * 1e6}]]
    }
}

# Run as the post script or on a file
if {[info exists argv0] && [file tail $argv0] eq "dac_dnl.tcl"} {
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) dac_codes.txt]
    } else {
        puts stderr "dac_dnl: give the codes file, or set SIGNOFF_DIR"; exit 1
    }
    if {[catch {dacdnl::figures [dacdnl::read_codes $path]} d]} { puts stderr $d; exit 1 }
    dict for {k x} $d { puts [format "%s = %.6g" $k $x] }
}
