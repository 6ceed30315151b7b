# Tests of benches/blocker_headroom.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches blocker_headroom.tcl]

# Interpolate a 20 dB a decade rise between two levels
# -70 dBc at 1x and -50 dBc at 10x cross -55 dBc at 10^0.75 = 5.623x.
lassign [headroom::largest {1 10} {-70 -50} -55] state level
check "two levels, state" $state interpolated
check "two levels, known answer" $level 5.6234 1e-3

# Interpolate a third-order rise over six levels, given out of order
# IM3 = -80 + 40 log10(level) crosses -55 dBc at 10^0.625 = 4.217x, between 3x and 5x.
set levels {10 1 5 2 7 3}
set values {}
foreach level $levels { lappend values [expr {-80 + 40 * log10($level)}] }
lassign [headroom::largest $levels $values -55] state level
check "six levels out of order" $level 4.2170 1e-3

# Take the first rise through the limit, not a later dip below it
lassign [headroom::largest {1 2 3 5} {-70 -50 -60 -40} -55] state level
check "first rise counts" $level [expr {10 ** (0.75 * log10(2))}] 1e-3
lassign [headroom::largest {5 3 2 1} {-40 -60 -50 -70} -55] state level
check "first rise counts, other order" $level [expr {10 ** (0.75 * log10(2))}] 1e-3

# Say when every level holds, and when none does
check "beyond the top level" [headroom::largest {1 3 10} {-80 -70 -60} -55] {beyond 10.0}
check "below the lowest level" [headroom::largest {1 3 10} {-50 -45 -40} -55] {below 1.0}

# Refuse missing or garbled input
check_error "one level" { headroom::largest {1} {-60} -55 }
check_error "lengths differ" { headroom::largest {1 2 3} {-60 -50} -55 }
check_error "garbled value" { headroom::largest {1 2} {-60 x} -55 }
check_error "nan value" { headroom::largest {1 2} {-60 nan} -55 }
check_error "level twice" { headroom::largest {1 1} {-60 -50} -55 }
check_error "zero level" { headroom::largest {0 1} {-60 -50} -55 }

# Refuse a tone that did not take its level
case "tone at its level" { headroom::check_tone 480.0 500e-6 }
check_error "tone at the 1x level when 10x was set" { headroom::check_tone 50.0 500e-6 }

# Copy a deck without its slope run, and refuse one without amp
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] headroom_test.[pid]]
file mkdir $tmp
set f [open $tmp/deck.sp w]
puts $f "* deck\n.param amp = 50u\n.control\ntran 1n 1u\nwrdata tone_1x.txt v(a)\nalterparam amp = 150u\nreset\ntran 1n 1u\nwrdata tone_3x.txt v(a)\n.endc\n.end"
close $f
set copy [record::slurp [headroom::copy_deck $tmp/deck.sp $tmp/copy.sp]]
check "slope run left out" [regexp {alterparam|tone_3x} $copy] 0
check "1x run kept" [regexp {tone_1x.txt.*\.endc.*\.end} $copy] 1
set f [open $tmp/noamp.sp w]
puts $f "* deck\n.param level = 50u\n.end"
close $f
check_error "deck without amp" { headroom::copy_deck $tmp/noamp.sp $tmp/copy2.sp }

# Read the amplitude that signoff gave a run, the last .param amp of its deck
set f [open $tmp/run.sp w]
puts $f "* run\n.param amp=0.0005\n.param amp = 50u\ni30 a b sin(0 {amp} 30meg)\n.param amp=0.0005\n.end"
close $f
check "amp set by signoff" [headroom::run_amp $tmp/run.sp] 0.0005 1e-12
set f [open $tmp/run.sp w]
puts $f "* run\n.param amp = 50u\n.end"
close $f
check_error "amp left at the deck's own" { headroom::run_amp $tmp/run.sp }
check_error "run with no deck" { headroom::run_amp $tmp/none.sp }

# Read the tones and window start of a bench's post line
set f [open $tmp/config.toml w]
puts $f "\[\[bench\]\]\nname = \"im3\"\ndeck = \"benches/im3.sp\"\npost = \"tclsh benches/im3.tcl\"\n\n\[\[bench\]\]\nname = \"im3_wide\"\ndeck = \"benches/im3_wide.sp\"\npost = \"tclsh benches/im3.tcl -tones 30e6 59e6 -start 1e-6\"\n\n\[\[bench\]\]\nname = \"cal\"\ndeck = \"benches/cal.sp\""
close $f
lassign [headroom::window $tmp/config.toml im3] f1 f2 start
check "narrow first tone" $f1 10e6 1
check "narrow second tone" $f2 19e6 1
check "narrow window start" $start 1.5e-6 1e-12
lassign [headroom::window $tmp/config.toml im3_wide] f1 f2 start
check "wide first tone" $f1 30e6 1
check "wide second tone" $f2 59e6 1
check "wide window start" $start 1e-6 1e-12
check_error "bench with no post" { headroom::window $tmp/config.toml cal }
check_error "bench not there" { headroom::window $tmp/config.toml im3_paths }

# Measure IM3 on a synthetic run
# Zt is 4 kOhm flat, the tones carry 100 uA and the product 0.1 uA, so IM3 reads -60 dBc.
set f [open $tmp/zt.txt w]
puts $f "frequency ztmag"
for {set m 1} {$m <= 59} {incr m} { puts $f "[expr {$m * 1e6}] 4000" }
close $f
set f [open $tmp/tone_1x.txt w]
puts $f "time vod"
set pi [expr {acos(-1)}]
for {set k 0} {$k < 4000} {incr k} {
    set t [expr {$k * 1e-9}]
    set v [expr {0.4 * cos(2 * $pi * 10e6 * $t) + 0.4 * cos(2 * $pi * 19e6 * $t) + 0.0004 * cos(2 * $pi * 1e6 * $t)}]
    puts $f "$t $v"
}
close $f
set measured [headroom::measure $tmp 10e6 19e6 2e-6]
check "synthetic IM3" [dict get $measured im3_dbc] -60.0 0.01
check "synthetic tone" [dict get $measured tone_ua] 100.0 0.01
file delete $tmp/tone_1x.txt
check_error "missing waveform" { headroom::measure $tmp 10e6 19e6 2e-6 }
file delete -force $tmp
