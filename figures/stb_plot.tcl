# Loop gain plot

lassign $argv outpath caption
set runs [lrange $argv 2 end]
if {[llength $runs] < 2 || [llength $runs] % 2} { error "usage: stb_plot.tcl OUT.png caption LABEL FILE ..." }

# Find the font file
if {[catch {exec fc-match -f %{file} {DejaVu Sans}} font] || ![file readable $font]} {
    error "stb_plot: no font file found by fc-match"
}

# Read f, |L|, phase, |Lcm| and phase from wrdata's pairs of columns
proc read_loops {path} {
    set f [open $path]; set rows {}
    foreach line [split [read $f] "\n"] {
        set c [regexp -all -inline {\S+} $line]
        if {[llength $c] < 8} continue
        lappend rows [list [lindex $c 0] [lindex $c 1] [lindex $c 3] [lindex $c 5] [lindex $c 7]]
    }
    close $f
    if {![llength $rows]} { error "$path: no rows" }
    return $rows
}

# Scale the panels
set W 720; set H 520; set x0 70; set x1 690
set fmin 1e3; set fmax 1e10
proc px {f} { global x0 x1 fmin fmax; expr {$x0 + ($x1 - $x0) * log10($f / $fmin) / log10($fmax / $fmin)} }
proc pym {db} { expr {40 + (60.0 - $db) / 100.0 * 220} }
proc pyp {ph} { expr {300 + (0.0 - $ph) / 270.0 * 180} }
proc clampm {db} { expr {$db > 60 ? 60 : ($db < -40 ? -40 : $db)} }
proc clampp {ph} { expr {$ph > 0 ? 0 : ($ph < -270 ? -270 : $ph)} }

# Draw in MVG
proc poly {pts} {
    set s "polyline"
    foreach {x y} $pts { append s [format " %.1f,%.1f" $x $y] }
    return "$s\n"
}
proc text {x y str {size 11}} {
    return "fill \"#000000\"\nstroke none\nfont-size $size\ntext $x,$y '[string map {' {}} $str]'\nfill none\n"
}
proc hline {y colour} { global x0 x1; return "stroke \"$colour\"\nstroke-width 1\nline $x0,$y $x1,$y\n" }

# Draw axes and grid
set m "viewbox 0 0 $W $H\nfill \"#ffffff\"\nrectangle 0,0 $W,$H\nfont \"$font\"\nfill none\n"
append m [text $x0 22 "TIA loop gain (Tian probe at the OTA outputs), $caption" 13]
foreach db {-40 -20 0 20 40 60} {
    set y [pym $db]
    append m [hline $y [expr {$db == 0 ? "#888888" : "#dddddd"}]] [text [expr {$x0 - 30}] [expr {$y + 4}] $db]
}
foreach ph {0 -90 -180 -270} {
    set y [pyp $ph]
    append m [hline $y [expr {$ph == -180 ? "#888888" : "#dddddd"}]] [text [expr {$x0 - 34}] [expr {$y + 4}] $ph]
}
foreach e {3 4 5 6 7 8 9 10} {
    set x [px [expr {pow(10, $e)}]]
    append m "stroke \"#eeeeee\"\nstroke-width 1\nline $x,40 $x,480\n" [text [expr {$x - 10}] 498 "1e$e"]
}
append m [text [expr {($x0 + $x1) / 2 - 40}] 514 "frequency (Hz)"]
append m [text 8 34 "|L| dB"] [text 8 294 "phase deg"]

# Draw each run
set colours {#1f4e9a #b03020 #2a8a3a #8a5a00 #6a3a9a}
set k 0
foreach {label path} $runs {
    puts "stb_plot: $label from $path"
    set rows [read_loops $path]
    set col [lindex $colours [expr {$k % [llength $colours]}]]
    set pm {}; set pp {}; set cm {}; set cp {}
    foreach r $rows {
        lassign $r f ldb lph cdb cph
        if {$f < $fmin || $f > $fmax} continue
        lappend pm [px $f] [pym [clampm $ldb]]
        lappend pp [px $f] [pyp [clampp $lph]]
        lappend cm [px $f] [pym [clampm $cdb]]
        lappend cp [px $f] [pyp [clampp $cph]]
    }
    append m "stroke \"$col\"\nstroke-width 1.6\nfill none\n" [poly $pm] [poly $pp]
    append m "stroke-dasharray 5 3\n" [poly $cm] [poly $cp] "stroke-dasharray none\n"
    set y [expr {56 + 15 * $k}]
    append m "stroke \"$col\"\nstroke-width 2\nline 455,[expr {$y - 4}] 480,[expr {$y - 4}]\n" [text 485 $y $label]
    incr k
}
append m [text 455 [expr {56 + 15 * $k}] "solid: differential, dashed: common mode"]

# Render the PNG
set mvg [file rootname $outpath].mvg
set f [open $mvg w]; puts -nonewline $f $m; close $f
exec convert -size ${W}x${H} mvg:$mvg -strip -colors 64 PNG8:$outpath
file delete $mvg
puts "stb_plot: wrote $outpath"
