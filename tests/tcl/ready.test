# Tests of meas/ready.tcl: known ready crossings, the later and the smaller picked either way, bad inputs.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas ready.tcl]

set EARLY [case ready_early.txt]
set LATE [case ready_late.txt]
set WAKE [case wake_exp.txt]
set T_EN 100e-9
# wake_exp.txt's wake: vn's band crossing, 30 ns ln(0.2 / 1.56e-3), within 1 ns on its 10 ns grid
set WAKE_NS [expr {30 * log(0.2 / 1.56e-3)}]

proc ready_opts {early late} {
    return [dict create t-en $::T_EN t-en-late $::T_EN vdd 1.8 early $early late $late \
        samples $::WAKE late-samples $::WAKE]
}

test ready-1 {a known crossing, 181 ns after en} -body {
    format %.4f [expr {[::ready::ready_time $EARLY $T_EN 1.8] * 1e9}]
} -result 181.0000

test ready-2 {the later ready and the smaller margin, early run first} -body {
    set f [::ready::figures [ready_opts $EARLY $LATE]]
    list [format %.3f [dict get $f ready_ns]] [format %.3f [dict get $f ready_early_ns]] \
        [format %.3f [dict get $f ready_late_ns]] [within [dict get $f ready_margin_ns] [expr {181 - $WAKE_NS}] 1.0]
} -result {190.000 181.000 190.000 ok}

test ready-3 {the same figures with the runs given the other way round} -body {
    set f [::ready::figures [ready_opts $LATE $EARLY]]
    list [format %.3f [dict get $f ready_ns]] [within [dict get $f ready_margin_ns] [expr {181 - $WAKE_NS}] 1.0]
} -result {190.000 ok}

test ready-4 {ready that falls again fails} -body {
    ::ready::ready_time [case ready_pulse.txt] $T_EN 1.8
} -returnCodes error -match glob -result {*crosses half its swing 2 times*}

test ready-5 {ready that never rises fails} -body {
    set flat [scratch ready_flat.txt [lmap l [data_lines $EARLY] {list [lindex $l 0] 0.0}]]
    ::ready::ready_time $flat $T_EN 1.8
} -returnCodes error -match glob -result {*never rises*}

test ready-6 {ready already high at en fails} -body {
    ::ready::ready_time $EARLY 300e-9 1.8
} -returnCodes error -match glob -result {*already high*}

test ready-7 {a run cut before ready rises fails} -body {
    set cut [scratch ready_cut.txt [lrange [data_lines $EARLY] 0 250]]
    ::ready::ready_time $cut $T_EN 1.8
} -returnCodes error -match glob -result {*never rises*}

test ready-8 {a garbled line fails} -body {
    set bad [scratch ready_bad.txt [linsert [data_lines $EARLY] 100 "1.0e-7 x"]]
    ::ready::ready_time $bad $T_EN 1.8
} -returnCodes error -match glob -result {*not a number*}

test ready-9 {a missing file fails, and the script prints no figure} -body {
    lassign [run_meas ready --t-en 1e-7 --t-en-late 1e-7 --vdd 1.8 --early [case no_such_file.txt] --late $LATE \
        --samples $WAKE --late-samples $WAKE] code out
    list $code [regexp {ready_ns =} $out]
} -result {1 0}

test ready-10 {the script prints the figures} -body {
    lassign [run_meas ready --t-en 1e-7 --t-en-late 1e-7 --vdd 1.8 --early $EARLY --late $LATE \
        --samples $WAKE --late-samples $WAKE] code out
    list $code [regexp {ready_ns = 190\n} $out] [regexp {ready_early_ns = 181\n} $out]
} -result {0 1 1}

finish
