# Tests of meas/model_settle.tcl: known settling times, the two waveforms in both orders, bad inputs.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set edges {--up 5 --down 14 --lo 4 --hi 13}

proc near {d key want {tol 0.001}} {
    set got [dict get $d $key]
    if {abs($got - $want) > $tol} {
        return "$key = $got, expected $want"
    }
    return ok
}

test model-settle-1 {a model settling in 3.992 ns against transistors in 4.990 ns is 20% off, taken against the transistors} -body {
    lassign [run_meas model_settle --model [case model_settle_4ns.txt] --transistor [case model_settle_5ns.txt] {*}$edges] code out
    set d [figures $out]
    list $code [near $d settle_error_pct 20.0] [near $d model_settle_ns 3.99216] [near $d transistor_settle_ns 4.99020]
} -result {0 ok ok ok}

test model-settle-2 {the waveforms exchanged: 25%, since the error is taken against the transistors' time} -body {
    lassign [run_meas model_settle --model [case model_settle_5ns.txt] --transistor [case model_settle_4ns.txt] {*}$edges] code out
    set d [figures $out]
    list $code [near $d settle_error_pct 25.0] [near $d model_settle_ns 4.99020] [near $d transistor_settle_ns 3.99216]
} -result {0 ok ok ok}

test model-settle-3 {a missing transistor waveform fails} -body {
    lassign [run_meas model_settle --model [case model_settle_4ns.txt] --transistor [file join [temporaryDirectory] nothing.txt] {*}$edges] code out
    list $code [string match {*missing*} $out] [string match {*settle_error_pct*} $out]
} -result {1 1 0}

test model-settle-4 {a model waveform that ends before the step down's period is over fails} -body {
    set f [open [case model_settle_4ns.txt] r]
    set keep {}
    foreach line [split [read $f] \n] {
        if {$line ne "" && [string index $line 0] ne "#" && [lindex $line 0] < 155e-9} {
            lappend keep $line
        }
    }
    close $f
    set p [scratch short.txt $keep]
    lassign [run_meas model_settle --model $p --transistor [case model_settle_5ns.txt] {*}$edges] code out
    list $code [string match {*ends at*} $out] [string match {*settle_error_pct*} $out]
} -result {1 1 0}

test model-settle-5 {a garbled line fails} -body {
    set f [open [case model_settle_5ns.txt] r]
    set lines [split [string trim [read $f]] \n]
    close $f
    lset lines 20 "1.0e-08 0.4 1.0e-08"
    set p [scratch garbled.txt $lines]
    lassign [run_meas model_settle --model [case model_settle_4ns.txt] --transistor $p {*}$edges] code out
    list $code [string match {*columns, expected 4*} $out] [string match {*settle_error_pct*} $out]
} -result {1 1 0}

test model-settle-6 {a missing edge option fails} -body {
    lassign [run_meas model_settle --model [case model_settle_4ns.txt] --transistor [case model_settle_5ns.txt] --up 5 --down 14 --lo 4] code out
    list $code [string match {*--hi is required*} $out]
} -result {1 1}

finish
