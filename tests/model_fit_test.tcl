# Tests of the model's device fits

source [file join $root model model_fit.tcl]

# Build a synthetic device sweep
# Gate and drain offsets on an 11 x 11 grid of +-ru and +-rv, the current from the given Taylor
# terms plus fourth- and fifth-order terms that a plain cubic fit would fold into gm3 and gds3.
proc synth_sweep {coef ru rv} {
    set us {}; set vs {}; set is {}
    for {set a -5} {$a <= 5} {incr a} {
        for {set b -5} {$b <= 5} {incr b} {
            set u [expr {$ru * $a / 5.0}]
            set v [expr {$rv * $b / 5.0}]
            set i [expr {[modelfit::eval2 $coef $u $v] + 0.4 * pow($u, 4) - 2.0 * pow($u, 5)
                         + 0.05 * pow($v, 4) + 0.3 * pow($u, 2) * pow($v, 2)}]
            lappend us $u; lappend vs $v; lappend is $i
        }
    }
    return [list $us $vs $is]
}

# A stage with gm3 and gds3 of opposite signs (the case appendix A's magnitudes lose)
set truth [dict create i0 3.0e-4 gm 6.0e-3 gds 8.0e-5 gm2 2.0e-2 gmd -1.5e-3 gds2 4.0e-4 \
               gm3 -0.12 gm2d 0.03 gmd2 -0.01 gds3 0.006]
lassign [synth_sweep $truth 0.03 0.1] us vs is
set fit [modelfit::fit2 $us $vs $is]
foreach name {i0 gm gds gm2 gmd gds2 gm3 gm2d gmd2 gds3} {
    set want [dict get $truth $name]
    check "fit2 recovers $name with its sign" [dict get $fit $name] $want [expr {abs($want) * 1e-6}]
}

set fit7 [modelfit::fit2 $us $vs $is 7]
check "fit2 at seventh order recovers gm3" [dict get $fit7 gm3] [dict get $truth gm3] 1e-6
check "fit2 at seventh order recovers gds3" [dict get $fit7 gds3] [dict get $truth gds3] 1e-8
case "a plain cubic fit folds the higher terms into gm3" {
    set fit3 [modelfit::fit2 $us $vs $is 3]
    expect_true {abs([dict get $fit3 gm3] - [dict get $truth gm3]) > 1e-3} "cubic fit"
}

# A slip of a factor of 2 or of a sign must not pass for the truth
case "fit2 tells gm3 from twice gm3" {
    set got [dict get $fit gm3]
    expect_true {abs($got - 2 * [dict get $truth gm3]) > 0.5 * abs([dict get $truth gm3])} "factor 2"
    expect_true {abs($got + [dict get $truth gm3]) > 0.5 * abs([dict get $truth gm3])} "sign"
}
case "fit2 on swapped gate and drain gives the swapped terms" {
    set fit_swapped [modelfit::fit2 $vs $us $is]
    expect_near [dict get $fit_swapped gds3] [dict get $truth gm3] 1e-6 "gds3 of the swapped fit"
    expect_near [dict get $fit_swapped gm3] [dict get $truth gds3] 1e-8 "gm3 of the swapped fit"
}

# A device swept in its drain alone has no gate terms
set line [dict create i0 1.0e-4 gm 0 gds 2.0e-5 gm2 0 gmd 0 gds2 -3.0e-5 gm3 0 gm2d 0 gmd2 0 gds3 1.0e-4]
set us {}; set vs {}; set is {}
for {set b -10} {$b <= 10} {incr b} {
    set v [expr {0.01 * $b}]
    lappend us 0.0; lappend vs $v; lappend is [modelfit::eval2 $line 0.0 $v]
}
set fit1 [modelfit::fit2 $us $vs $is]
check "fit2 in one variable keeps gds3" [dict get $fit1 gds3] 1.0e-4 1e-10
check "fit2 in one variable has no gm" [dict get $fit1 gm] 0.0 0.0

# Sweeps that cannot be fitted
check_error "fit2 refuses columns of unequal length" { modelfit::fit2 {0 1 2} {0 1} {0 1 2} }
check_error "fit2 refuses too few points" { modelfit::fit2 {0 0.1} {0 0.1} {1 2} }

# Tables: a missing, garbled or short sweep fails
set tmp [file join [pwd] build tests model_fit]
file delete -force $tmp
file mkdir $tmp
set good [file join $tmp good.txt]
set f [open $good w]
puts $f "v-sweep vg id"
foreach row {{0.1 0.2 1e-4} {0.2 0.3 2e-4} {0.3 0.4 3e-4}} { puts $f [join $row " "] }
close $f
check "wrdata reads a sweep" [llength [wrdata::rows $good 3]] 3
check_error "wrdata fails on a missing sweep" { wrdata::rows [file join $tmp none.txt] 3 }
set bad [file join $tmp bad.txt]
file copy -force [file join $root tests cases model_garbled_sweep.txt] $bad
check_error "wrdata fails on a garbled sweep" { wrdata::rows $bad 3 }
check_error "wrdata fails on a short sweep" { wrdata::rows $good 3 10 }
check_error "wrdata fails on a wrong column count" { wrdata::rows $good 4 }

# Bins and comparisons: a known answer in both orders
set ts {}; set xs {}
for {set k 0} {$k < 2000} {incr k} {
    set t [expr {$k * 1e-9}]
    lappend ts $t
    lappend xs [expr {0.5 * cos(2 * $modelfit::pi * 1e6 * $t - 0.7) + 0.1 * sin(2 * $modelfit::pi * 10e6 * $t)}]
}
set b1 [modelfit::bin $ts $xs 1e6 0 1e-6]
check "bin reads the 1 MHz amplitude" [expr {hypot([lindex $b1 0], [lindex $b1 1])}] 0.5 1e-9
set ref [list [expr {0.25 * cos(0.7 - 0.1)}] [expr {0.25 * sin(0.7 - 0.1)}]]
lassign [modelfit::compare $b1 $ref] db deg
check "compare gives +6.02 dB for twice the size" $db [expr {20 * log10(2)}] 1e-6
lassign [modelfit::compare $ref $b1] db2 deg2
check "compare in the other order gives -6.02 dB" $db2 [expr {-20 * log10(2)}] 1e-6
check "compare's phases in both orders are opposite" [expr {$deg + $deg2}] 0.0 1e-9
check "compare reads the phase step" [expr {abs($deg)}] [expr {0.1 * 180 / $modelfit::pi}] 1e-6
check "worst keeps the sign of the larger" [modelfit::worst {0.2 -0.5 0.3}] -0.5
check "worst in the other order" [modelfit::worst {0.3 -0.5 0.2}] -0.5
check_error "worst of nothing fails" { modelfit::worst {} }
