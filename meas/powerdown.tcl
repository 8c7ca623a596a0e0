# Power-down current once settled: the worse of the clock stopped low and high.
#
# Inputs (the powerdown bench writes both in $SIGNOFF_DIR, or give the two paths): powerdown_low.txt and
# powerdown_high.txt, rows `t_end i`: the mean current from all supplies (A) over equal, back-to-back windows
# after the clock has stopped.
# Rule: the settled current is the last window's mean; it counts as settled when it differs from the window before
# by at most 1% of itself, or the measurement fails (run longer). At least three windows.
# Prints idd_clk_low_ua, idd_clk_high_ua and idd_ua (the worse).
#
# Usage: tclsh meas/powerdown.tcl [powerdown_low.txt powerdown_high.txt]

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval ::powerdown {
    variable changeMax 0.01
}

proc ::powerdown::settled {path} {
    variable changeMax
    set rows [::meas::read_table $path 2 3]
    set t [::meas::column $rows 0]
    set i [::meas::column $rows 1]
    set span [expr {[lindex $t 1] - [lindex $t 0]}]
    for {set k 1} {$k < [llength $t]} {incr k} {
        set d [expr {[lindex $t $k] - [lindex $t [expr {$k - 1}]]}]
        if {$d <= 0 || abs($d - $span) > 1e-3 * $span} {
            ::meas::fail "$path: windows not equal and back to back at line [expr {$k + 1}] of the data"
        }
    }
    set last [lindex $i end]
    set before [lindex $i end-1]
    if {$last <= 0} {
        ::meas::fail "$path: the last window's current is [format %.4g $last] A, not a supply current"
    }
    if {abs($last - $before) > $changeMax * $last} {
        ::meas::fail [format "%s: still moving: %.4g uA after %.4g uA in the window before (more than 1%%); run longer" \
            $path [expr {$last * 1e6}] [expr {$before * 1e6}]]
    }
    return $last
}

::meas::main powerdown.tcl {
    if {[llength $::argv] == 2} {
        lassign $::argv low high
    } elseif {[llength $::argv] == 0} {
        set low [::meas::run_file powerdown_low.txt]
        set high [::meas::run_file powerdown_high.txt]
    } else {
        ::meas::fail "usage: tclsh meas/powerdown.tcl \[powerdown_low.txt powerdown_high.txt\]"
    }
    set il [expr {[::powerdown::settled $low] * 1e6}]
    set ih [expr {[::powerdown::settled $high] * 1e6}]
    ::meas::figure idd_clk_low_ua $il
    ::meas::figure idd_clk_high_ua $ih
    ::meas::figure idd_ua [expr {max($il, $ih)}]
}
