# Tests of meas/replica_wake.tcl: known exits from the 2% band on a 10 ns grid, bad inputs.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas replica_wake.tcl]

set CASE [case replica_wake.txt]

# the last grid point (3 ns + 10 ns j after t = 0, en at 100 ns) before tau ln 50
proc expected_ns {tau} {
    set x [expr {$tau * log(50)}]
    return [expr {floor(($x - 3) / 10) * 10 + 3}]
}

test replica_wake-1 {exponential wakes of known time constants (a band of 4% or 1% is far off)} -body {
    set f [::replica_wake::measure $CASE 100e-9]
    set out {}
    set k 0
    foreach seg {u1 u2 u3 u4 u5 u6 u7 b4 b3 b2 b1 b0} {
        lappend out [within [dict get $f replica_${seg}_ns] [expected_ns [expr {8 + 3 * $k}]] 1e-6]
        incr k
    }
    set out
} -result [lrepeat 12 ok]

test replica_wake-2 {t_en moves every answer} -body {
    within [dict get [::replica_wake::measure $CASE 90e-9] replica_b0_ns] 163 1e-6
} -result ok

test replica_wake-3 {a replica that never leaves the band fails} -body {
    set lines [lmap l [data_lines $CASE] {lreplace $l 5 5 0.6}]
    ::replica_wake::measure [scratch flat.txt $lines] 100e-9
} -returnCodes error -match glob -result {*vsw_u5 is never outside*}

test replica_wake-4 {a run shorter than 1 us after en fails} -body {
    ::replica_wake::measure [scratch short.txt [lrange [data_lines $CASE] 0 100]] 100e-9
} -returnCodes error -match glob -result {*shorter*}

test replica_wake-5 {a truncated last line fails} -body {
    set lines [data_lines $CASE]
    lset lines end [join [lrange [lindex $lines end] 0 6]]
    ::replica_wake::measure [scratch cut.txt $lines] 100e-9
} -returnCodes error -match glob -result {*7 columns, expected 13*}

test replica_wake-6 {a garbled value fails} -body {
    set lines [data_lines $CASE]
    lset lines 20 [lreplace [lindex $lines 20] 3 3 0.5.1]
    ::replica_wake::measure [scratch garbled.txt $lines] 100e-9
} -returnCodes error -match glob -result {*not a number*}

test replica_wake-7 {the script reads SIGNOFF_DIR and needs --t-en} -body {
    set dir [file join [temporaryDirectory] scratch rundir]
    file mkdir $dir
    file copy -force $CASE [file join $dir wake_vsw.txt]
    lassign [run_split replica_wake -dir $dir --t-en 100e-9] code1 out1 err1
    lassign [run_split replica_wake -dir $dir] code2 out2 err2
    list $code1 [llength [dict keys [figures $out1]]] $code2 $out2 [string match {*--t-en is required*} $err2]
} -result {0 12 1 {} 1}

finish
