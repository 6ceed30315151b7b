# Noise contributions of the TIA

namespace eval noisecontrib {
    variable groups {source load rf rin ota ota_s1 ota_s2 ota_s3 dda dac bias comp other}

    # Read the summary, one name = value a line
    proc read_summary {path} {
        if {![file readable $path]} { error "noise_contrib: no file $path" }
        set f [open $path r]
        set d [dict create]
        while {[gets $f line] >= 0} {
            set line [string trim $line]
            if {$line eq ""} continue
            if {![regexp {^(\S+)\s*=\s*(\S+)$} $line -> name val]} {
                close $f; error "noise_contrib: unreadable line '$line'"
            }
            if {![string is double -strict $val] || [string match -nocase *n* $val] || $val < 0} {
                close $f; error "noise_contrib: bad value in '$line'"
            }
            dict set d $name $val
        }
        close $f
        if {![dict exists $d onoise_total]} { error "noise_contrib: no onoise_total in $path" }
        return $d
    }

    # Cut the last segment of a name
    proc parent {name} {
        set i [expr {max([string last . $name], [string last _ $name])}]
        if {$i <= 0} { return "" }
        return [string range $name 0 [expr {$i - 1}]]
    }

    # Sum device powers by instance
    # In ngspice's summary a MOS device is onoise_total.m.PATH.msky130_..., a kit resistor
    # onoise_total_r.PATH.rbody and .rhead, a bench resistor onoise_total_NAME. A name is a part
    # (.id, .1overf, _thermal) when cutting its last "." or "_" segment gives another name.
    proc devices {d} {
        set names {}
        dict for {k v} $d {
            if {[string match onoise_total?* $k]} { lappend names $k }
        }
        set isname [dict create]
        foreach n $names { dict set isname $n 1 }
        set dev [dict create]
        foreach n $names {
            if {[dict exists $isname [parent $n]]} continue
            set key [instance $n]
            set v [dict get $d $n]
            set old [expr {[dict exists $dev $key] ? [dict get $dev $key] : 0.0}]
            dict set dev $key [expr {$old + $v * $v}]
        }
        if {[dict size $dev] == 0} { error "noise_contrib: no device in the summary" }
        return $dev
    }

    # Instance path of a device total
    proc instance {n} {
        if {[regexp {^onoise_total\.m\.(.*)\.m[^.]*$} $n -> p]} { return $p }
        if {[regexp {^onoise_total_r\.(.*)\.r[^.]*$} $n -> p]} { return $p }
        if {[regexp {^onoise_total_(.*)$} $n -> p]} { return $p }
        return $n
    }

    # Group of an instance path
    proc group_of {path} {
        set p [string tolower $path]
        if {$p in {rsp rsn}} { return source }
        if {$p in {rlp rln}} { return load }
        if {[regexp {(^|\.)xrf[pn]$} $p]} { return rf }
        if {[regexp {(^|\.)xrin[pn]$} $p]} { return rin }
        if {[regexp {(^|\.)xota\.xs([123])\.} $p -> _ s]} { return ota_s$s }
        if {[regexp {(^|\.)xota\.} $p]} { return ota }
        foreach {g tag} {dda xdda dac xdac bias xbias comp xcomp} {
            if {[regexp "(^|\\.)${tag}\\." $p]} { return $g }
        }
        return other
    }

    # Figures by group, and the largest devices
    proc figures {d} {
        variable groups
        set total [dict get $d onoise_total]
        set dev [devices $d]
        set pw [dict create]
        foreach g $groups { dict set pw $g 0.0 }
        set sum 0.0
        dict for {k p} $dev {
            set g [group_of $k]
            dict set pw $g [expr {[dict get $pw $g] + $p}]
            if {[string match ota_s* $g]} { dict set pw ota [expr {[dict get $pw ota] + $p}] }
            set sum [expr {$sum + $p}]
        }
        if {$total <= 0} { error "noise_contrib: onoise_total is not positive" }
        set check [expr {$sum / ($total * $total)}]
        if {$check < 0.99 || $check > 1.01} {
            error "noise_contrib: devices add up to [format %.4f $check] of onoise_total^2"
        }
        set out [dict create]
        foreach g $groups { dict set out noise_${g}_uvrms [expr {sqrt([dict get $pw $g]) * 1e6}] }
        set ranked [lsort -real -decreasing -stride 2 -index 1 $dev]
        set top {}
        foreach {k p} [lrange $ranked 0 9] { lappend top $k [expr {sqrt($p) * 1e6}] }
        dict set out noise_sum_check $check
        return [list $out $top]
    }
}

# Run as the post script or on a file
if {[info exists argv0] && [file tail $argv0] eq "noise_contrib.tcl"} {
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) noise_contrib.txt]
    } else {
        puts stderr "noise_contrib: give the summary file, or set SIGNOFF_DIR"; exit 1
    }
    if {[catch {noisecontrib::figures [noisecontrib::read_summary $path]} r]} { puts stderr $r; exit 1 }
    lassign $r out top
    dict for {k x} $out { puts [format "%s = %.4g" $k $x] }
    set i 0
    foreach {k x} $top {
        incr i
        puts [format "noise_top%d_uvrms = %.4g" $i $x]
        puts "# noise_top$i is $k ([noisecontrib::group_of $k])"
    }
}
