# Tests of meas/sfdr.tcl: a planted spur of known level, two unequal spurs in both orders, bad records.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set rec {--period 10e-9 --start 0 --n 1024 --cycles 103}

proc near {d key want {tol 0.1}} {
    set got [dict get $d $key]
    if {abs($got - $want) > $tol} {
        return "$key = $got, expected $want"
    }
    return ok
}

# the case file's data lines, kept while keep (a command prefix on the line's index and text) is true
proc kept {case name keep} {
    set out {}
    set f [open [case $case] r]
    set i 0
    foreach line [split [read $f] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[{*}$keep $i $line]} {
            lappend out $line
        }
        incr i
    }
    close $f
    return [scratch $name $out]
}

test sfdr-1 {a spur 60 dB under the tone reads 60 dBc within 0.1 dB (a factor of 2 in amplitude is 6 dB); the period means cancel the wobble between a period's two samples} -body {
    lassign [run_meas sfdr [case sfdr_spur60.txt] {*}$rec] code out
    set d [figures $out]
    list $code [near $d sfdr_dbc 60.0] [dict get $d spur_bin] [near $d tone_amplitude_v 0.4 1e-6]
} -result {0 ok 309 ok}

test sfdr-2 {two unequal spurs, the larger at the lower bin: the larger one decides} -body {
    lassign [run_meas sfdr [case sfdr_spurs_low_high.txt] {*}$rec] code out
    set d [figures $out]
    list $code [near $d sfdr_dbc 55.0] [dict get $d spur_bin]
} -result {0 ok 206}

test sfdr-3 {the same spurs with the levels exchanged: the larger one at the higher bin decides} -body {
    lassign [run_meas sfdr [case sfdr_spurs_high_low.txt] {*}$rec] code out
    set d [figures $out]
    list $code [near $d sfdr_dbc 55.0] [dict get $d spur_bin]
} -result {0 ok 309}

test sfdr-4 {the record from SIGNOFF_DIR, as the model bench runs it} -body {
    set dir [file join [temporaryDirectory] scratch rundir]
    file mkdir $dir
    file copy -force [case sfdr_spur60.txt] [file join $dir model_tone.txt]
    lassign [run_meas sfdr -dir $dir {*}$rec] code out
    list $code [near [figures $out] sfdr_dbc 60.0]
} -result {0 ok}

test sfdr-5 {a record of the wrong length (1023 periods against --n 1024) fails} -body {
    set p [kept sfdr_spurs_low_high.txt short.txt {apply {{i line} {expr {$i < 1023}}}}]
    lassign [run_meas sfdr $p {*}$rec] code out
    list $code [string match {*1023 data lines, expected at least 1024*} $out] [string match {*sfdr_dbc*} $out]
} -result {1 1 0}

test sfdr-6 {a period that lost one of its two samples fails} -body {
    set p [kept sfdr_spur60.txt lost.txt {apply {{i line} {expr {$i != 700}}}}]
    lassign [run_meas sfdr $p {*}$rec] code out
    list $code [string match {*period 350 holds 1 samples*} $out] [string match {*sfdr_dbc*} $out]
} -result {1 1 0}

test sfdr-7 {a last line cut inside its value fails} -body {
    set f [open [case sfdr_spurs_low_high.txt] r]
    set text [string trimright [read $f]]
    close $f
    set p [scratch cut.txt [list [string range $text 0 end-20]]]
    lassign [run_meas sfdr $p {*}$rec] code out
    list $code [string match {*columns, expected 2*} $out] [string match {*sfdr_dbc*} $out]
} -result {1 1 0}

test sfdr-8 {a garbled value fails} -body {
    set p [kept sfdr_spurs_low_high.txt garbled.txt {apply {{i line} {expr {1}}}}]
    set f [open $p r]
    set text [read $f]
    close $f
    set lines [split [string trim $text] \n]
    lset lines 500 "5.000000000000e-06 0.1x7"
    set p [scratch garbled.txt $lines]
    lassign [run_meas sfdr $p {*}$rec] code out
    list $code [string match {*not a number*} $out] [string match {*sfdr_dbc*} $out]
} -result {1 1 0}

test sfdr-9 {a missing file fails} -body {
    lassign [run_meas sfdr [file join [temporaryDirectory] nothing.txt] {*}$rec] code out
    list $code [string match {*missing*} $out] [string match {*sfdr_dbc*} $out]
} -result {1 1 0}

test sfdr-10 {a tone that is not at the stated bin (cycles 101 for a record of 103) fails} -body {
    lassign [run_meas sfdr [case sfdr_spur60.txt] --period 10e-9 --start 0 --n 1024 --cycles 101] code out
    list $code [string match {*not the tone's bin 101*} $out] [string match {*sfdr_dbc*} $out]
} -result {1 1 0}

test sfdr-11 {a record length that is not a power of two, and cycles that share a factor with it, fail} -body {
    lassign [run_meas sfdr [case sfdr_spur60.txt] --period 10e-9 --start 0 --n 1000 --cycles 103] c1 o1
    lassign [run_meas sfdr [case sfdr_spur60.txt] --period 10e-9 --start 0 --n 1024 --cycles 102] c2 o2
    list $c1 [string match {*power of two*} $o1] $c2 [string match {*prime to N*} $o2]
} -result {1 1 1 1}

finish
