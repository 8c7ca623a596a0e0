# Tests of meas/flow.tcl: the worst slacks over two corners, the violation count, and reports that must fail.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc flow_figures {slack route klayout args} {
    lassign [run_meas flow [case $slack] [case $route] [case $klayout] {*}$args] code out
    if {$code} {
        return [list $code $out]
    }
    set f [figures $out]
    return [list $code [dict get $f setup_slack_ns] [dict get $f hold_slack_ns] [dict get $f violations]]
}

test flow-1 {setup worst at slow, hold worst at fast; clean reports} -body {
    flow_figures flow_slack_slow_first.rpt flow_route_drc_clean.rpt flow_klayout_clean.rpt
} -result {0 1.6800 0.1581 0}

test flow-2 {the other order: setup worst at fast, hold worst at slow, both negative} -body {
    flow_figures flow_slack_fast_first.rpt flow_route_drc_clean.rpt flow_klayout_clean.rpt
} -result {0 -0.2500 -0.0300 0}

test flow-3 {the corners named in the other order on the command line} -body {
    flow_figures flow_slack_fast_first.rpt flow_route_drc_clean.rpt flow_klayout_clean.rpt --corners {fast slow}
} -result {0 -0.2500 -0.0300 0}

test flow-4 {two router records and a KLayout count of three} -body {
    lassign [run_meas flow [case flow_slack_slow_first.rpt] [case flow_route_drc_two.rpt] \
        [case flow_klayout_three.rpt]] code out
    set f [figures $out]
    list $code [dict get $f route_drc] [dict get $f klayout_drc] [dict get $f violations]
} -result {0 2 3 5}

test flow-5 {a corner without its hold line fails} -body {
    set p [scratch nohold.rpt {{slow setup_ns 1.0} {slow hold_ns 0.2} {fast setup_ns 1.5}}]
    lassign [run_meas flow $p [case flow_route_drc_clean.rpt] [case flow_klayout_clean.rpt]] code out
    list $code [string match {*no hold_ns line for corner fast*} $out] [string match {*slack_ns =*} $out]
} -result {1 1 0}

test flow-6 {only one corner in the report fails} -body {
    set p [scratch onecorner.rpt {{slow setup_ns 1.0} {slow hold_ns 0.2}}]
    lindex [run_meas flow $p [case flow_route_drc_clean.rpt] [case flow_klayout_clean.rpt]] 0
} -result 1

test flow-7 {an unconstrained slack (1e30) fails} -body {
    set p [scratch unconstrained.rpt {{slow setup_ns 1e+30} {slow hold_ns 0.2} {fast setup_ns 1.5} {fast hold_ns 0.1}}]
    lassign [run_meas flow $p [case flow_route_drc_clean.rpt] [case flow_klayout_clean.rpt]] code out
    list $code [string match {*no constrained path*} $out]
} -result {1 1}

test flow-8 {a garbled slack line fails} -body {
    set p [scratch garbled.rpt {{slow setup_ns 1.0} {slow hold_ns} {fast setup_ns 1.5} {fast hold_ns 0.1}}]
    lindex [run_meas flow $p [case flow_route_drc_clean.rpt] [case flow_klayout_clean.rpt]] 0
} -result 1

test flow-9 {a corner given twice fails} -body {
    set p [scratch twice.rpt {{slow setup_ns 1.0} {slow hold_ns 0.2} {slow hold_ns 0.3} {fast setup_ns 1.5}
        {fast hold_ns 0.1}}]
    lindex [run_meas flow $p [case flow_route_drc_clean.rpt] [case flow_klayout_clean.rpt]] 0
} -result 1

test flow-10 {a missing slack report fails} -body {
    lindex [run_meas flow [file join [temporaryDirectory] none.rpt] [case flow_route_drc_clean.rpt] \
        [case flow_klayout_clean.rpt]] 0
} -result 1

test flow-11 {a router report cut inside a record fails} -body {
    set p [scratch cut.rpt {{  violation type: Short} {    srcs: net:a net:b}}]
    lassign [run_meas flow [case flow_slack_slow_first.rpt] $p [case flow_klayout_clean.rpt]] code out
    list $code [string match {*records of three*} $out]
} -result {1 1}

test flow-12 {a KLayout count that is not a number fails} -body {
    set p [scratch count.rpt {{DRC not supported on this platform}}]
    lindex [run_meas flow [case flow_slack_slow_first.rpt] [case flow_route_drc_clean.rpt] $p] 0
} -result 1

test flow-13 {a missing router report fails} -body {
    lindex [run_meas flow [case flow_slack_slow_first.rpt] [file join [temporaryDirectory] none.rpt] \
        [case flow_klayout_clean.rpt]] 0
} -result 1

finish
