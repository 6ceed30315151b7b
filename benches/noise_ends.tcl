# Noise at the ends of the DAC's code

source [file join [file dirname [file normalize [info script]]] noise_contrib.tcl]

namespace eval noiseends {
    variable codes {0 63}

    # Read each code's summary
    proc read_codes {dir} {
        variable codes
        set summaries [dict create]
        foreach code $codes {
            dict set summaries $code [noisecontrib::read_summary [file join $dir noise_code$code.txt]]
        }
        return $summaries
    }

    # Pick the code with the larger total
    # Returns the code and its total in uV rms.
    proc worst {summaries} {
        if {[dict size $summaries] == 0} { error "noise_ends: no code to compare" }
        set code ""
        set most 0.0
        dict for {k d} $summaries {
            set total [noisecontrib::total $d]
            if {$code eq "" || $total > $most} {
                set code $k
                set most $total
            }
        }
        return [list $code [expr {$most * 1e6}]]
    }
}

# Run as the post script or on a folder
if {[info exists argv0] && [file tail $argv0] eq "noise_ends.tcl"} {
    if {[llength $argv] > 0} {
        set dir [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        puts stderr "noise_ends: give the run's folder, or set SIGNOFF_DIR"; exit 1
    }
    set netlist [file join $dir cells.spice]
    set code [catch {
        set summaries [noiseends::read_codes $dir]
        lassign [noiseends::worst $summaries] worse uv
        set stages [noisecontrib::read_ota_netlist $netlist]
        lassign [noisecontrib::figures [dict get $summaries $worse] $stages] groups top
        list $worse $uv $groups $top $stages
    } r]
    if {$code} { puts stderr $r; exit 1 }
    lassign $r worse uv groups top stages

    # Print the worse code and what makes its noise
    puts [format "noise_ends_uvrms = %.4g" $uv]
    puts "noise_ends_code = $worse"
    foreach g {dac bias ota source} {
        puts [format "noise_ends_%s_uvrms = %.4g" $g [dict get $groups noise_${g}_uvrms]]
    }
    set i 0
    foreach {k x} [lrange $top 0 5] {
        incr i
        puts [format "noise_ends_top%d_uvrms = %.4g" $i $x]
        puts "# noise_ends_top$i is $k ([noisecontrib::group_of $k $stages])"
    }
}
