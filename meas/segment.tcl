# Each segment's current over its share of the array's total, for the segment-sigma sweep.
#
# Input: segments.txt, lines `units amperes`, one a segment, 255 units in all. A segment's relative current is
# I / (I_total * units / 255), so a reference error common to every segment cancels and what is left is the
# segment's own mismatch. Prints rel_u1 (the first 32-unit line), rel_b0 (the 1-unit line) and i_total_ma.
# Usage: tclsh meas/segment.tcl [segments.txt]
source [file join [file dirname [file normalize [info script]]] table.tcl]

proc ::meas::segment_shares {path} {
    set rows [::meas::read_table $path 2 12]
    set units 0
    set total 0.0
    foreach r $rows {
        lassign $r n i
        if {$n < 1 || $n != round($n)} {
            ::meas::fail "$path: unit count '$n' is not a whole number of units"
        }
        if {$i <= 0} {
            ::meas::fail "$path: segment of $n units carries [format %.4g $i] A, not a positive current"
        }
        set units [expr {$units + int($n)}]
        set total [expr {$total + $i}]
    }
    if {$units != 255} {
        ::meas::fail "$path: $units units in all, expected 255"
    }
    set out [dict create i_total_ma [expr {$total * 1e3}]]
    foreach r $rows {
        lassign $r n i
        set rel [expr {$i / ($total * $n / 255.0)}]
        if {$n == 32 && ![dict exists $out rel_u1]} {
            dict set out rel_u1 $rel
        }
        if {$n == 1} {
            dict set out rel_b0 $rel
        }
    }
    foreach k {rel_u1 rel_b0} {
        if {![dict exists $out $k]} {
            ::meas::fail "$path: no segment for $k"
        }
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::meas::main segment.tcl {
        set path [expr {[llength $argv] ? [lindex $argv 0] : [::meas::run_file segments.txt]}]
        dict for {k v} [::meas::segment_shares $path] {
            ::meas::figure $k $v
        }
    }
}
