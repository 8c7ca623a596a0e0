# Tests of meas/precharge.tcl: vbn's error at the end of the precharge, either sign, inputs that must fail.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

test precharge-1 {known error above the final level, and the pulse's width} -body {
    lassign [run_meas precharge 15e-9 [case precharge_vbn.txt] [case precharge_end.txt]] code out
    set f [figures $out]
    list $code [format %.3f [dict get $f vbn_precharge_mv]] [format %.2f [dict get $f precharge_ns]]
} -result {0 4.000 60.00}

test precharge-2 {known error below the final level} -body {
    lassign [run_meas precharge 15e-9 [case precharge_vbn.txt] [case precharge_end_low.txt]] code out
    list $code [format %.3f [dict get [figures $out] vbn_precharge_mv]]
} -result {0 3.000}

test precharge-3 {a run shorter than 1 us after en fails} -body {
    set p [scratch short.txt [lrange [split [string trim [read [set f [open [case precharge_vbn.txt]]]][close $f]] \n] 0 80]]
    lindex [run_meas precharge 15e-9 $p [case precharge_end.txt]] 0
} -result 1

test precharge-4 {vbn still drifting fails} -body {
    set rows {}
    for {set k 1} {$k <= 120} {incr k} {
        set t [expr {$k * 10e-9 - 0.2e-9}]
        lappend rows "$t [expr {0.85 + 1e3 * $t}]"
    }
    lassign [run_meas precharge 15e-9 [scratch drift.txt $rows] [case precharge_end.txt]] code out
    list $code [string match {*still drifts*} $out]
} -result {1 1}

test precharge-5 {a precharge end before en fails} -body {
    lindex [run_meas precharge 100e-9 [case precharge_vbn.txt] [case precharge_end.txt]] 0
} -result 1

test precharge-6 {a missing or garbled end file fails} -body {
    list [lindex [run_meas precharge 15e-9 [case precharge_vbn.txt] [file join [temporaryDirectory] none.txt]] 0] \
        [lindex [run_meas precharge 15e-9 [case precharge_vbn.txt] [scratch g.txt {{7.5e-08 0.85x}}]] 0] \
        [lindex [run_meas precharge 15e-9 [case precharge_vbn.txt] [scratch two.txt {{7.5e-08 0.85} {8e-08 0.85}}]] 0]
} -result {1 1 1}

test precharge-7 {no SIGNOFF_DIR fails} -body {
    lindex [run_meas precharge 15e-9] 0
} -result 1

finish
