# Tests of meas/logic.tcl: failed checks and unknown outputs from known logs, and logs that must fail.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

test logic-1 {two FAIL lines of five; reset log with code4, code7 and ready unknown} -body {
    lassign [run_meas logic [case logic_checks_two_fail.log] [case logic_reset_three_unknown.log]] code out
    set f [figures $out]
    list $code [dict get $f failures] [dict get $f unknown_outputs]
} -result {0 2 3}

test logic-2 {a clean pair of logs gives zeros} -body {
    lassign [run_meas logic [case logic_checks_pass.log] [case logic_reset_known.log]] code out
    set f [figures $out]
    list $code [dict get $f failures] [dict get $f unknown_outputs]
} -result {0 0 0}

test logic-3 {reset logs are summed, in either order} -body {
    lassign [run_meas logic [case logic_checks_pass.log] [case logic_reset_known.log] \
        [case logic_reset_three_unknown.log]] c1 o1
    lassign [run_meas logic [case logic_checks_pass.log] [case logic_reset_three_unknown.log] \
        [case logic_reset_known.log]] c2 o2
    list $c1 [dict get [figures $o1] unknown_outputs] $c2 [dict get [figures $o2] unknown_outputs]
} -result {0 3 0 3}

test logic-4 {the same bit unknown in two logs counts in each} -body {
    lassign [run_meas logic [case logic_checks_pass.log] [case logic_reset_three_unknown.log] \
        [case logic_reset_three_unknown.log]] code out
    list $code [dict get [figures $out] unknown_outputs]
} -result {0 6}

test logic-5 {a checking log cut before DONE fails, with no figure} -body {
    set p [scratch cut.log {{CHECK a PASS x} {CHECK b FAIL y}}]
    lassign [run_meas logic $p [case logic_reset_known.log]] code out
    list $code [string match {*no DONE*} $out] [string match {*failures =*} $out]
} -result {1 1 0}

test logic-6 {a garbled check line fails} -body {
    set p [scratch garbled.log {{CHECK a PASS x} {CHECK b MAYBE y} {DONE checks=2 failed=0}}]
    lassign [run_meas logic $p [case logic_reset_known.log]] code out
    list $code [string match {*not a check line*} $out]
} -result {1 1}

test logic-7 {a DONE line whose counts differ from the log fails} -body {
    set p [scratch miscount.log {{CHECK a PASS x} {CHECK b FAIL y} {DONE checks=2 failed=0}}]
    lassign [run_meas logic $p [case logic_reset_known.log]] code out
    list $code [string match {*DONE says*} $out]
} -result {1 1}

test logic-8 {a reset log cut before DONE fails} -body {
    set p [scratch cutreset.log {{SAMPLE a code=10000000 ready=0}}]
    lindex [run_meas logic [case logic_checks_pass.log] $p] 0
} -result 1

test logic-9 {a short code field in a reset sample fails} -body {
    set p [scratch short.log {{SAMPLE a code=1000000 ready=0} {DONE samples=1}}]
    lassign [run_meas logic [case logic_checks_pass.log] $p] code out
    list $code [string match {*not a sample line*} $out]
} -result {1 1}

test logic-10 {a missing log fails} -body {
    lindex [run_meas logic [case logic_checks_pass.log] [file join [temporaryDirectory] none.log]] 0
} -result 1

test logic-11 {no reset log fails} -body {
    lindex [run_meas logic [case logic_checks_pass.log]] 0
} -result 1

test logic-12 {an empty checking log fails} -body {
    set p [scratch empty.log {}]
    lindex [run_meas logic $p [case logic_reset_known.log]] 0
} -result 1

test logic-13 {a check after DONE fails} -body {
    set p [scratch after.log {{CHECK a PASS x} {DONE checks=1 failed=0} {CHECK b FAIL y}}]
    lindex [run_meas logic $p [case logic_reset_known.log]] 0
} -result 1

finish
