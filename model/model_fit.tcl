# Model fits: device polynomials and bins

source [file join [file join [file dirname [file dirname [file normalize [info script]]]] benches] wrdata.tcl]

namespace eval modelfit {
    variable pi [expr {acos(-1)}]
    # Taylor terms that the model keeps, as {name gate_power drain_power}
    variable terms {
        {i0 0 0} {gm 1 0} {gds 0 1} {gm2 2 0} {gmd 1 1} {gds2 0 2}
        {gm3 3 0} {gm2d 2 1} {gmd2 1 2} {gds3 0 3}
    }
}

# Solve least squares by modified Gram-Schmidt
# a is a list of rows, b the right-hand side. Returns x minimising |a x - b|.
proc modelfit::lsq {a b} {
    set m [llength $a]
    set n [llength [lindex $a 0]]
    if {$m < $n} { error "model: $m points cannot fit $n coefficients" }

    # Columns of a
    for {set j 0} {$j < $n} {incr j} {
        set col {}
        foreach row $a { lappend col [lindex $row $j] }
        set q($j) $col
    }

    # Orthogonalise column by column
    for {set j 0} {$j < $n} {incr j} {
        for {set k 0} {$k < $j} {incr k} {
            set dot 0.0
            foreach x $q($k) y $q($j) { set dot [expr {$dot + $x * $y}] }
            set r($k,$j) $dot
            set new {}
            foreach x $q($k) y $q($j) { lappend new [expr {$y - $dot * $x}] }
            set q($j) $new
        }
        set norm 0.0
        foreach y $q($j) { set norm [expr {$norm + $y * $y}] }
        set norm [expr {sqrt($norm)}]
        if {$norm < 1e-12} { error "model: the fit is singular (column $j)" }
        set r($j,$j) $norm
        set new {}
        foreach y $q($j) { lappend new [expr {$y / $norm}] }
        set q($j) $new
    }

    # Back-substitute R x = Q' b
    for {set j 0} {$j < $n} {incr j} {
        set dot 0.0
        foreach x $q($j) y $b { set dot [expr {$dot + $x * $y}] }
        set qb($j) $dot
    }
    for {set j [expr {$n - 1}]} {$j >= 0} {incr j -1} {
        set s $qb($j)
        for {set k [expr {$j + 1}]} {$k < $n} {incr k} { set s [expr {$s - $r($j,$k) * $sol($k)}] }
        set sol($j) [expr {$s / $r($j,$j)}]
    }
    set out {}
    for {set j 0} {$j < $n} {incr j} { lappend out $sol($j) }
    return $out
}

# Fit a device current to a polynomial in two variables
# us, vs, is: gate and drain offsets from the operating point and the current at each point.
# Terms up to total degree order are fitted so that the higher ones do not bias the kept ones.
# Returns a dict of the Taylor terms (i0, gm, gds, ... gds3) with their signs.
proc modelfit::fit2 {us vs is {order 5}} {
    variable terms
    if {[llength $us] != [llength $vs] || [llength $us] != [llength $is]} {
        error "model: the sweep's columns differ in length"
    }

    # Scale both variables to [-1, 1] for conditioning; a variable held constant has no terms
    set su 0.0; set sv 0.0
    foreach u $us v $vs { set su [expr {max($su, abs($u))}]; set sv [expr {max($sv, abs($v))}] }
    # A variable that moves by less than a microvolt was held (rounding of the forced values)
    if {$su < 1e-6} { set su 0.0 }
    if {$sv < 1e-6} { set sv 0.0 }
    set powers {}
    for {set t 0} {$t <= $order} {incr t} {
        for {set j $t} {$j >= 0} {incr j -1} {
            set k [expr {$t - $j}]
            if {$j > 0 && $su == 0} continue
            if {$k > 0 && $sv == 0} continue
            lappend powers [list $j $k]
        }
    }
    set a {}
    foreach u $us v $vs {
        set x [expr {$su > 0 ? $u / $su : 0.0}]
        set y [expr {$sv > 0 ? $v / $sv : 0.0}]
        set row {}
        foreach p $powers {
            lassign $p j k
            lappend row [expr {pow($x, $j) * pow($y, $k)}]
        }
        lappend a $row
    }
    set c [lsq $a $is]

    # Undo the scaling and keep the terms up to third order
    set out [dict create]
    foreach term $terms {
        lassign $term name j k
        dict set out $name 0.0
        set idx [lsearch -exact $powers [list $j $k]]
        if {$idx < 0} continue
        set scale [expr {($j > 0 ? pow($su, $j) : 1.0) * ($k > 0 ? pow($sv, $k) : 1.0)}]
        dict set out $name [expr {[lindex $c $idx] / $scale}]
    }
    return $out
}

# Evaluate the kept polynomial at offsets u, v
proc modelfit::eval2 {coef u v} {
    variable terms
    set s 0.0
    foreach term $terms {
        lassign $term name j k
        set s [expr {$s + [dict get $coef $name] * pow($u, $j) * pow($v, $k)}]
    }
    return $s
}

# Complex amplitude {re im} of a tone over a window of a uniform grid
# x(t) = re cos(w t) + im sin(w t) over whole periods.
proc modelfit::bin {ts xs f t0 tw} {
    variable pi
    set n [llength $ts]
    if {$n < 2 || [llength $xs] != $n} { error "model: a waveform has too few samples" }
    set dt [expr {([lindex $ts end] - [lindex $ts 0]) / double($n - 1)}]
    if {$dt <= 0} { error "model: time does not increase" }
    set k0 [expr {int(round(($t0 - [lindex $ts 0]) / $dt))}]
    set nw [expr {int(round($tw / $dt))}]
    if {$k0 < 0 || $k0 + $nw > $n} { error "model: the window is not inside the run" }
    set re 0.0; set im 0.0
    for {set k $k0} {$k < $k0 + $nw} {incr k} {
        set t [lindex $ts $k]
        set x [lindex $xs $k]
        set w [expr {2 * $pi * $f * $t}]
        set re [expr {$re + $x * cos($w)}]
        set im [expr {$im + $x * sin($w)}]
    }
    return [list [expr {2.0 * $re / $nw}] [expr {2.0 * $im / $nw}]]
}

# Compare two complex values: {dB of a over b, degrees of a over b, wrapped to +-180}
proc modelfit::compare {a b} {
    variable pi
    lassign $a ar ai
    lassign $b br bi
    set ma [expr {hypot($ar, $ai)}]
    set mb [expr {hypot($br, $bi)}]
    if {$ma <= 0 || $mb <= 0} { error "model: a compared value is zero" }
    set db [expr {20 * log10($ma / $mb)}]
    set deg [expr {(atan2($ai, $ar) - atan2($bi, $br)) * 180 / $pi}]
    while {$deg > 180} { set deg [expr {$deg - 360}] }
    while {$deg <= -180} { set deg [expr {$deg + 360}] }
    return [list $db $deg]
}

# Worst of a list of figures by magnitude, keeping its sign
proc modelfit::worst {values} {
    if {![llength $values]} { error "model: no values to compare" }
    set w [lindex $values 0]
    foreach v $values { if {abs($v) > abs($w)} { set w $v } }
    return $w
}
