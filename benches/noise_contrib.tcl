# Noise contributions of the TIA

namespace eval noisecontrib {
    variable groups {source load rf rin ota ota_s1 ota_s2 ota_s3 dda dac bias comp rgc mode_sw other}

    # Read the summary, one name = value a line
    # ngspice integrates each source's density on its own, and a density with a deep notch
    # overflows that integration to nan. A nan is kept (as the string nan) only when the deck
    # also wrote spectrum_total, its own integral of the total spectrum, which then stands for
    # onoise_total.
    proc read_summary {path} {
        if {![file readable $path]} { error "noise_contrib: no file $path" }
        set f [open $path r]
        set d [dict create]
        set nans {}
        while {[gets $f line] >= 0} {
            set line [string trim $line]
            if {$line eq ""} continue
            if {![regexp {^(\S+)\s*=\s*(\S+)$} $line -> name val]} {
                close $f; error "noise_contrib: unreadable line '$line'"
            }
            if {[regexp -nocase {^[-+]?nan$} $val]} {
                lappend nans $line
                dict set d $name nan
                continue
            }
            if {![string is double -strict $val] || [string match -nocase *n* $val] || $val < 0} {
                close $f; error "noise_contrib: bad value in '$line'"
            }
            dict set d $name $val
        }
        close $f
        if {![dict exists $d onoise_total]} { error "noise_contrib: no onoise_total in $path" }
        if {[llength $nans]} {
            if {![dict exists $d spectrum_total] || [dict get $d spectrum_total] eq "nan"} {
                error "noise_contrib: bad value in '[lindex $nans 0]', and no spectrum_total"
            }
        }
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
        set isname [dict create]
        dict for {k v} $d {
            if {![string match onoise_total?* $k]} continue
            dict set isname $k 1
            if {$v ne "nan"} { lappend names $k }
        }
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

    # Stage of every device of an extracted OTA
    # Magic numbers the devices (X0, X1 and so on), so each is placed by the nets on its drain and
    # source, or on its two ends. These keep the schematic's names (o1p, xs1_cs), and the unnamed
    # nets between resistor segments take the stage of the device beside them.
    variable stage_outputs {o1p 1 o1n 1 o2p 2 o2n 2 outp 3 outn 3}

    # Stage that owns a net, or nothing
    proc owner {net} {
        variable stage_outputs
        if {[regexp {^xs([0-9]+)_} $net -> s]} { return $s }
        if {[dict exists $stage_outputs $net]} { return [dict get $stage_outputs $net] }
        return ""
    }

    # One stage from a device's nets
    proc one_stage {name found} {
        set found [lsort -unique $found]
        if {[llength $found] > 1} { error "noise_contrib: device $name joins stages [join $found {, }]" }
        return [lindex $found 0]
    }

    # Read the ota cell's devices
    # A device that no net places (a decoupling capacitor from vdd to vss) is left out, and
    # group_of refuses it only if it makes noise.
    proc read_ota_netlist {path} {
        if {![file readable $path]} { error "noise_contrib: no netlist $path" }
        set f [open $path r]
        set text [read $f]
        close $f

        # Join continuation lines
        set lines {}
        foreach line [split $text "\n"] {
            if {[string index $line 0] eq "+" && [llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }

        # Collect the channel nets of the ota cell's devices
        set inside 0
        set ports {}
        set devices {}
        foreach line $lines {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            if {![llength $words]} continue
            set first [lindex $words 0]
            if {$first eq ".subckt" && [lindex $words 1] eq "ota"} {
                set inside 1
                set ports [lrange $words 2 end]
                continue
            }
            if {!$inside} continue
            if {$first eq ".ends"} break
            # Skip the stage instances of a schematic run
            if {[string index $first 0] ne "x" || [regexp {^xs[0-9]+$} $first]} continue
            set end [lsearch -glob $words *=*]
            if {$end < 0} { set end [llength $words] }
            set model [lindex $words [expr {$end - 1}]]
            set nets [lrange $words 1 [expr {$end - 2}]]
            if {[string match *fet* $model]} {
                if {[llength $nets] != 4} { error "noise_contrib: transistor $first has [llength $nets] nets" }
                lappend devices $first [list [lindex $nets 0] [lindex $nets 2]]
            } else {
                if {[llength $nets] < 2} { error "noise_contrib: device $first has [llength $nets] nets" }
                lappend devices $first [lrange $nets 0 1]
            }
        }
        if {!$inside} { return [dict create] }

        # Place devices on owned nets
        set stages [dict create]
        set open {}
        foreach {name channel} $devices {
            set found {}
            foreach net $channel {
                set s [owner $net]
                if {$s ne ""} { lappend found $s }
            }
            set s [one_stage $name $found]
            if {$s ne ""} { dict set stages $name $s } else { lappend open $name $channel }
        }

        # Spread stages across unnamed nets
        while {[llength $open]} {
            set unnamed [dict create]
            foreach {name channel} $devices {
                if {![dict exists $stages $name]} continue
                foreach net $channel {
                    if {$net in $ports || [owner $net] ne ""} continue
                    dict set unnamed $net [dict get $stages $name]
                }
            }
            set left {}
            foreach {name channel} $open {
                set found {}
                foreach net $channel {
                    if {[dict exists $unnamed $net]} { lappend found [dict get $unnamed $net] }
                }
                set s [one_stage $name $found]
                if {$s ne ""} { dict set stages $name $s } else { lappend left $name $channel }
            }
            if {[llength $left] == [llength $open]} break
            set open $left
        }
        return $stages
    }

    # Group of an instance path
    # A device of an extracted OTA (xota.x204) takes its stage from the netlist.
    proc group_of {path {stages {}}} {
        set p [string tolower $path]
        if {$p in {rsp rsn}} { return source }
        if {$p in {rlp rln}} { return load }
        if {[regexp {(^|\.)xrf[pn]$} $p]} { return rf }
        if {[regexp {(^|\.)xrin[wx]?[pn]$} $p]} { return rin }
        if {[regexp {(^|\.)xota\.xs([123])\.} $p -> _ s]} { return ota_s$s }
        if {[regexp {(^|\.)xota\.([^.]+)} $p -> _ device]} {
            if {![dict exists $stages $device]} {
                error "noise_contrib: no stage for OTA device $device (no extracted netlist, or not in it)"
            }
            return ota_s[dict get $stages $device]
        }
        foreach {g tag} {dda xdda dac xdac bias xbias comp xcomp rgc xrgc mode_sw xmode} {
            if {[regexp "(^|\\.)${tag}\\." $p]} { return $g }
        }
        return other
    }

    # Total of a summary: the deck's own integral where it wrote one, else ngspice's
    proc total {d} {
        if {[dict exists $d spectrum_total]} { return [dict get $d spectrum_total] }
        return [dict get $d onoise_total]
    }

    # Instances whose integral ngspice gave as nan
    proc nan_devices {d} {
        set found {}
        dict for {k v} $d {
            if {![string match onoise_total?* $k] || $v ne "nan"} continue
            if {[dict exists $d [parent $k]] && [string match onoise_total?* [parent $k]]} continue
            lappend found [instance $k]
        }
        return [lsort -unique $found]
    }

    # Figures by group, and the largest devices
    # With nan sources the total is the deck's own integral, and the finite devices must still
    # add up to it within 1 %, so the nan sources can hold no more than that.
    proc figures {d {stages {}}} {
        variable groups
        set total [total $d]
        set dev [devices $d]
        set pw [dict create]
        foreach g $groups { dict set pw $g 0.0 }
        set sum 0.0
        dict for {k p} $dev {
            set g [group_of $k $stages]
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
        dict set out noise_nan_sources [llength [nan_devices $d]]
        return [list $out $top]
    }
}

# Run as the post script or on a file
if {[info exists argv0] && [file tail $argv0] eq "noise_contrib.tcl"} {
    if {[llength $argv] > 0} {
        lassign $argv path netlist
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) noise_contrib.txt]
        set netlist [file join $::env(SIGNOFF_DIR) cells.spice]
    } else {
        puts stderr "noise_contrib: give the summary file and the netlist, or set SIGNOFF_DIR"; exit 1
    }
    set code [catch {
        set stages [expr {$netlist eq "" ? {} : [noisecontrib::read_ota_netlist $netlist]}]
        noisecontrib::figures [noisecontrib::read_summary $path] $stages
    } r]
    if {$code} { puts stderr $r; exit 1 }
    lassign $r out top
    dict for {k x} $out { puts [format "%s = %.4g" $k $x] }
    foreach k [noisecontrib::nan_devices [noisecontrib::read_summary $path]] {
        puts "# ngspice integrated $k ([noisecontrib::group_of $k $stages]) as nan; left out of its group"
    }
    set i 0
    foreach {k x} $top {
        incr i
        puts [format "noise_top%d_uvrms = %.4g" $i $x]
        puts "# noise_top$i is $k ([noisecontrib::group_of $k $stages])"
    }
}
