# Offset DAC plot

source [file join [file dirname [file dirname [file normalize [info script]]]] benches dac_dnl.tcl]
lassign $argv inpath outpath caption
set rows [dacdnl::read_codes $inpath]
set d [dacdnl::figures $rows]
set lsb [expr {[dict get $d lsb_mv] / 1e3}]
set v {}; foreach r $rows { lappend v [lindex $r 0] }

# Scale the panels
set W 640; set H 400; set x0 70; set x1 610
proc px {c} { global x0 x1; expr {$x0 + ($x1 - $x0) * $c / 63.0} }
proc py1 {mv} { expr {40 + (60.0 - $mv) / 120.0 * 190} }
proc py2 {l} { expr {280 + (0.5 - $l) / 1.0 * 90} }
# Draw a curve as segments
# ImageMagick's own SVG renderer draws line segments, not long paths.
proc segments {pts colour} {
    set out ""
    foreach {xa ya} [lrange $pts 0 end-2] {xb yb} [lrange $pts 2 end] {
        if {$xb eq ""} break
        append out [format "<line x1='%.1f' y1='%.1f' x2='%.1f' y2='%.1f' stroke='%s' stroke-width='2'/>\n" $xa $ya $xb $yb $colour]
    }
    return $out
}

# Draw axes
set s "<svg xmlns='http://www.w3.org/2000/svg' width='$W' height='$H' font-family='DejaVu Sans' font-size='11'>\n"
append s "<rect width='$W' height='$H' fill='white'/>\n"
append s "<text x='$x0' y='20' font-size='13'>offset_dac: vod and DNL against code; $caption</text>\n"
foreach {mv} {-60 -30 0 30 60} {
    set y [py1 $mv]
    append s "<line x1='$x0' y1='$y' x2='$x1' y2='$y' stroke='#e4e4e4'/><text x='[expr {$x0-8}]' y='[expr {$y+4}]' text-anchor='end'>$mv</text>\n"
}
foreach {l} {-0.5 0 0.5} {
    set y [py2 $l]
    append s "<line x1='$x0' y1='$y' x2='$x1' y2='$y' stroke='#e4e4e4'/><text x='[expr {$x0-8}]' y='[expr {$y+4}]' text-anchor='end'>$l</text>\n"
}
foreach c {0 16 32 48 63} {
    append s "<text x='[px $c]' y='392' text-anchor='middle'>$c</text>\n"
}
append s "<text x='18' y='135' transform='rotate(-90 18 135)' text-anchor='middle'>vod (mV)</text>\n"
append s "<text x='18' y='325' transform='rotate(-90 18 325)' text-anchor='middle'>DNL (LSB)</text>\n"

# Draw transfer and DNL
set pts {}
for {set k 0} {$k < 64} {incr k} { lappend pts [px $k] [py1 [expr {[lindex $v $k] * 1e3}]] }
append s [segments $pts #1f4e9a]
set pts {}
for {set k 1} {$k < 64} {incr k} {
    set dnl [expr {([lindex $v $k] - [lindex $v [expr {$k-1}]]) / $lsb - 1}]
    lappend pts [px $k] [py2 $dnl]
}
append s [segments $pts #b03020]
append s [format "<text x='%d' y='262'>LSB %.3f mV, span %.1f mV, code 32 at %+.2f mV, worst DNL %.3f LSB (code %d)</text>\n" \
    $x0 [dict get $d lsb_mv] [dict get $d span_mv] [dict get $d mid_mv] [dict get $d dnl_max_lsb] [dict get $d dnl_worst_code]]
append s "</svg>\n"
set f [open $outpath w]; puts -nonewline $f $s; close $f
puts "dac_plot: wrote $outpath"
