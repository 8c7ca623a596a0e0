# Tests of meas/powerdown.tcl: the settled current, the worse of two runs, inputs that must fail.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

test powerdown-1 {known settled currents, the worse in the high file} -body {
    lassign [run_meas powerdown [case powerdown_settled.txt] [case powerdown_settled_hi.txt]] code out
    set f [figures $out]
    list $code [format %.4f [dict get $f idd_clk_low_ua]] [format %.4f [dict get $f idd_clk_high_ua]] \
        [format %.4f [dict get $f idd_ua]]
} -result {0 0.5001 1.2000 1.2000}

test powerdown-2 {the same with the files swapped} -body {
    lassign [run_meas powerdown [case powerdown_settled_hi.txt] [case powerdown_settled.txt]] code out
    list $code [format %.4f [dict get [figures $out] idd_ua]]
} -result {0 1.2000}

test powerdown-3 {a current still falling fails} -body {
    lassign [run_meas powerdown [case powerdown_falling.txt] [case powerdown_settled.txt]] code out
    list $code [string match {*still moving*} $out]
} -result {1 1}

test powerdown-4 {a missing file fails} -body {
    lindex [run_meas powerdown [case powerdown_settled.txt] [file join [temporaryDirectory] none.txt]] 0
} -result 1

test powerdown-5 {a garbled line fails} -body {
    set p [scratch garbled.txt {{1e-7 1e-6} {2e-7 x} {3e-7 1e-6}}]
    lindex [run_meas powerdown $p [case powerdown_settled.txt]] 0
} -result 1

test powerdown-6 {a truncated file (two windows) fails} -body {
    set p [scratch short.txt {{1e-7 1e-6} {2e-7 1e-6}}]
    lindex [run_meas powerdown $p [case powerdown_settled.txt]] 0
} -result 1

test powerdown-7 {windows with a gap fail} -body {
    set p [scratch gap.txt {{1e-7 1e-6} {2e-7 1e-6} {4e-7 1e-6}}]
    lassign [run_meas powerdown $p [case powerdown_settled.txt]] code out
    list $code [string match {*back to back*} $out]
} -result {1 1}

test powerdown-8 {no arguments and no SIGNOFF_DIR fails} -body {
    lindex [run_meas powerdown] 0
} -result 1

finish
