# Tests of meas/holdmargin.tcl
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas holdmargin.tcl]

set LATE2 [case holdmargin_late_second.txt]
set LATE1 [case holdmargin_late_first.txt]
set EARLY [case holdmargin_early.txt]

proc margin_of {path} {
    lassign [::holdmargin::measure $path] m seg close
    return [list [within [expr {$m * 1e9}] [lindex $::want 0] 1e-6] $seg [format %.2f [expr {$close * 1e9}]]]
}

test holdmargin-1 {the worst at the second edge: b1's sb against its own latch's close} -body {
    set ::want 0.25
    margin_of $LATE2
} -result {ok b1 15.60}

test holdmargin-2 {the worst at the first edge} -body {
    set ::want 0.25
    margin_of $LATE1
} -result {ok b1 5.60}

test holdmargin-3 {a move before its latch closes comes out negative} -body {
    set ::want -0.13
    margin_of $EARLY
} -result {ok u6 15.60}

test holdmargin-4 {the script reads holdmargin.txt from SIGNOFF_DIR and prints one figure} -body {
    set dir [file join [temporaryDirectory] scratch rundir]
    file mkdir $dir
    file copy -force $LATE2 [file join $dir holdmargin.txt]
    lassign [run_split holdmargin -dir $dir] code out err
    list $code $out $err
} -result {0 {hold_margin_ns = 0.25} {}}

test holdmargin-5 {no s or sb line moves: fails} -body {
    set ::first [regexp -all -inline {\S+} [lindex [data_lines $LATE2] 0]]
    set lines [map_rows $LATE2 {
        for {set k 4} {$k < 39} {incr k 3} {
            lset row $k [lindex $::first $k]
            lset row $k+1 [lindex $::first $k+1]
        }
        return $row
    }]
    ::holdmargin::measure [scratch hm.txt $lines]
} -returnCodes error -match glob -result {*no s or sb line moves*}

test holdmargin-6 {a latch whose clock never falls: fails} -body {
    ::holdmargin::measure [scratch hm.txt [map_rows $LATE2 {lset row 3 1.8}]]
} -returnCodes error -match glob -result {*latch u1 never closes*}

test holdmargin-7 {a missing file fails, with no figure printed} -body {
    lassign [run_split holdmargin [file join [temporaryDirectory] none.txt]] code out err
    list $code $out [string match {*missing*} $err]
} -result {1 {} 1}

test holdmargin-8 {a truncated last line fails} -body {
    set lines [data_lines $LATE2]
    lset lines end [join [lrange [lindex $lines end] 0 20]]
    ::holdmargin::measure [scratch hm.txt $lines]
} -returnCodes error -match glob -result {*21 columns, expected 39*}

test holdmargin-9 {a missing column fails} -body {
    ::holdmargin::measure [scratch hm.txt [map_rows $LATE2 {lrange $row 0 end-1}]]
} -returnCodes error -match glob -result {*38 columns, expected 39*}

test holdmargin-10 {a garbled value fails} -body {
    set lines [data_lines $LATE2]
    set l [lindex $lines 30]
    lset l 5 [string map {0 O} [lindex $l 5]]
    lset lines 30 [join $l]
    ::holdmargin::measure [scratch hm.txt $lines]
} -returnCodes error -match glob -result {*not a number*}

test holdmargin-11 {no arguments and no SIGNOFF_DIR fails} -body {
    lassign [run_split holdmargin] code out err
    list $code $out [string match {*SIGNOFF_DIR*} $err]
} -result {1 {} 1}

finish
