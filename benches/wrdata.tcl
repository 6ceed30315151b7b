# ngspice wrdata tables

namespace eval wrdata {}

# Read a table with its header line
# The first line names the columns (wrdata with wr_vecnames). Every other line must hold ncols
# finite numbers. A missing file, a short table or a garbled line is an error.
proc wrdata::rows {path ncols {minrows 2}} {
    if {![file readable $path]} { error "wrdata: cannot read $path" }
    set f [open $path r]
    set lines [split [string trim [read $f]] "\n"]
    close $f
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != $ncols || [string is double -strict [lindex $header 0]]} {
        error "wrdata: $path does not start with a header of $ncols names"
    }
    set rows {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set cols [regexp -all -inline {\S+} $line]
        if {[llength $cols] != $ncols} { error "wrdata: $path line $n has [llength $cols] columns, not $ncols" }

        # Refuse NaN and Inf, which string is double accepts
        foreach c $cols {
            if {![string is double -strict $c] || [string match -nocase *n* $c] || abs($c) > 1e300} {
                error "wrdata: $path line $n is not numeric: '$line'"
            }
        }
        lappend rows $cols
    }
    if {[llength $rows] < $minrows} { error "wrdata: $path has [llength $rows] rows, fewer than $minrows" }
    return $rows
}

# Read a two-column table as its two columns
proc wrdata::columns {path} {
    set xs {}
    set ys {}
    foreach row [rows $path 2] {
        lassign $row x y
        lappend xs $x
        lappend ys $y
    }
    return [list $xs $ys]
}
