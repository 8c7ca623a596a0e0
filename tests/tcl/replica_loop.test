# Tests of meas/replica_loop.tcl: known margins, the worse load in both orders, missing or garbled picks.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas replica_loop.tcl]

set A [case replica_loop_a.txt]
set B [case replica_loop_b.txt]

proc margins {f} {
    lmap k {pm_unary_deg pm_b0_deg pm_deg gm_unary_db gm_b0_db gm_db} {format %.4f [dict get $f $k]}
}

test replica_loop-1 {known margins: the unary load's phase and b0's gain are the worse} -body {
    margins [::replica_loop::measure $A]
} -result {85.7400 88.7850 85.7400 12.0412 6.0206 6.0206}

test replica_loop-2 {the loads the other way round} -body {
    margins [::replica_loop::measure $B]
} -result {88.7850 85.7400 85.7400 6.0206 12.0412 6.0206}

test replica_loop-3 {the script prints every figure in order from SIGNOFF_DIR} -body {
    set dir [file join [temporaryDirectory] scratch rundir]
    file mkdir $dir
    file copy -force $A [file join $dir replica_loop.txt]
    lassign [run_split replica_loop -dir $dir] code out err
    list $code [dict keys [figures $out]] $err
} -result {0 {dc_gain_unary dc_gain_b0 ugf_unary_hz ugf_b0_hz pm_unary_deg pm_b0_deg pm_deg f180_unary_hz f180_b0_hz gm_unary_db gm_b0_db gm_db} {}}

test replica_loop-4 {no -180 deg crossing on the unary load fails, with no figure printed} -body {
    set lines [lsearch -all -inline -not -glob [data_lines $A] {f180u *}]
    lassign [run_split replica_loop [scratch picks.txt $lines]] code out err
    list $code $out [string match {*no -180 deg crossing (unary load)*} $err]
} -result {1 {} 1}

test replica_loop-5 {a pick cut short fails} -body {
    set lines [data_lines $A]
    lset lines end "g180b ="
    ::replica_loop::measure [scratch picks.txt $lines]
} -returnCodes error -match glob -result {*expected `name = value`*}

test replica_loop-6 {a garbled value fails} -body {
    set lines [data_lines $A]
    lset lines 4 "ph1 = -94.26deg"
    ::replica_loop::measure [scratch picks.txt $lines]
} -returnCodes error -match glob -result {*not a number*}

test replica_loop-7 {a pick given twice fails} -body {
    ::replica_loop::measure [scratch picks.txt [concat [data_lines $A] [list "ph2 = -90"]]]
} -returnCodes error -match glob -result {*ph2 appears twice}

test replica_loop-8 {a missing file fails} -body {
    ::replica_loop::measure [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*missing}

finish
