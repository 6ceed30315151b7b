# Blocker recovery figures

namespace eval recovery {
    # Times of benches/recovery.sp, in seconds
    variable before {0.5e-6 1e-6}
    variable burst {1e-6 3e-6}
    variable settled {7e-6 8e-6}
    variable band 1e-3

    # Read the trace: time, vod, vocm, idd a line
    proc read_wave {path} {
        if {![file readable $path]} { error "recovery: no file $path" }
        set f [open $path r]
        set rows {}
        set last -1e99
        while {[gets $f line] >= 0} {
            set line [string trim $line]
            if {$line eq ""} continue
            if {[llength $line] != 4} { close $f; error "recovery: bad line '$line'" }
            foreach x $line {
                # string is double accepts NaN and Inf, which are no sample
                if {![string is double -strict $x] || [string match -nocase *n* $x] || abs($x) > 1e300} {
                    close $f; error "recovery: not a finite number in '$line'"
                }
            }
            if {[lindex $line 0] <= $last} { close $f; error "recovery: time does not rise at '$line'" }
            set last [lindex $line 0]
            lappend rows $line
        }
        close $f
        if {[llength $rows] < 2} { error "recovery: [llength $rows] samples in $path" }
        return $rows
    }

    # Mean of one column over a window
    proc mean {rows column window} {
        lassign $window t0 t1
        set sum 0.0
        set n 0
        foreach r $rows {
            set t [lindex $r 0]
            if {$t >= $t0 && $t <= $t1} { set sum [expr {$sum + [lindex $r $column]}]; incr n }
        }
        if {$n == 0} { error "recovery: no samples from $t0 to $t1 s" }
        return [expr {$sum / $n}]
    }

    # Figures of one trace, as a dict
    proc figures {rows} {
        variable before
        variable burst
        variable settled
        variable band
        lassign $burst tb0 tb1
        lassign $settled ts0 ts1
        if {[lindex $rows end 0] < $ts1} { error "recovery: the trace ends before [expr {$ts1 * 1e6}] us" }

        # Take the levels before and long after the burst
        set vod0 [mean $rows 1 $before]
        set vocm0 [mean $rows 2 $before]
        set idd0 [mean $rows 3 $before]
        set vodf [mean $rows 1 $settled]
        set vocmf [mean $rows 2 $settled]
        set iddf [mean $rows 3 $settled]

        # Find the swing during the burst
        set peak 0.0
        set cmlo 1e99
        set cmhi -1e99
        foreach r $rows {
            lassign $r t vod vocm
            if {$t < $tb0 || $t > $tb1} continue
            if {abs($vod - $vodf) > $peak} { set peak [expr {abs($vod - $vodf)}] }
            if {$vocm < $cmlo} { set cmlo $vocm }
            if {$vocm > $cmhi} { set cmhi $vocm }
        }

        # Find the last sample outside the band and count the sign changes after the burst
        set last -1
        set side 0
        set swings 0
        for {set i 0} {$i < [llength $rows]} {incr i} {
            lassign [lindex $rows $i] t vod
            set deviation [expr {$vod - $vodf}]
            if {$t < $tb1 || abs($deviation) <= $band} continue
            set now [expr {$deviation > 0 ? 1 : -1}]
            if {$side != 0 && $now != $side} { incr swings }
            set side $now
            set last $i
        }
        set unsettled "recovery: V(outp)-V(outn) is not back within 1 mV of its final value by [expr {$ts0 * 1e6}] us"
        if {$last == [llength $rows] - 1} { error $unsettled }

        # Interpolate the return into the band
        if {$last < 0} {
            set tback $tb1
        } else {
            lassign [lindex $rows $last] t1 v1
            lassign [lindex $rows [expr {$last + 1}]] t2 v2
            set d1 [expr {$v1 - $vodf}]
            set d2 [expr {$v2 - $vodf}]
            set edge [expr {$d1 > 0 ? $band : -$band}]
            set tback [expr {$t1 + ($t2 - $t1) * ($d1 - $edge) / ($d1 - $d2)}]
        }
        if {$tback >= $ts0} { error $unsettled }

        return [dict create \
            recovery_ns [expr {($tback - $tb1) * 1e9}] \
            swings $swings \
            burst_peak_mv [expr {$peak * 1e3}] \
            burst_vocm_min_v $cmlo \
            burst_vocm_max_v $cmhi \
            settled_mv [expr {$vodf * 1e3}] \
            vod_shift_mv [expr {($vodf - $vod0) * 1e3}] \
            vocm_shift_mv [expr {($vocmf - $vocm0) * 1e3}] \
            idd_shift_ua [expr {($iddf - $idd0) * 1e6}]]
    }
}

# Run as the post script or on a file
if {[info exists argv0] && [file tail $argv0] eq "recovery.tcl"} {
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) recovery_wave.txt]
    } else {
        puts stderr "recovery: give the trace file, or set SIGNOFF_DIR"; exit 1
    }
    if {[catch {recovery::figures [recovery::read_wave $path]} d]} { puts stderr $d; exit 1 }
    dict for {k x} $d { puts [format "%s = %.6g" $k $x] }
}
