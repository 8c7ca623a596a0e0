# Tests of meas/sfdr_mc.tcl: a draw's scaled parameters, the spread of the draws' SFDR, bad inputs.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas sfdr_mc.tcl]

# segments.txt lines: 255 units of 4 uA, each segment times its factor (u1..u7 b4..b0)
proc segment_lines {factors} {
    set lines {"# units amperes"}
    foreach n {32 32 32 32 32 32 32 16 8 4 2 1} f $factors {
        lappend lines "$n [expr {$n * 4e-6 * $f}]"
    }
    return $lines
}

# a params file: i_seg_K of alternating sign, K+1 times 1 uA, and two other parameters
proc params_lines {} {
    set lines {"# params" "r_load 4.0e+02" "tau_sw 5.0e-11"}
    for {set k 0} {$k < 12} {incr k} {
        lappend lines "i_seg_$k [expr {($k % 2 ? -1 : 1) * ($k + 1) * 1e-6}]"
    }
    return $lines
}

# `seed sfdr spur_bin` lines for a list of values, seeds from 1, the third harmonic's bin
proc record_lines {values} {
    set lines {"# seed sfdr_dbc spur_bin"}
    set seed 0
    foreach v $values {
        lappend lines "[incr seed] $v 309"
    }
    return $lines
}

# 100 values 50.0, 50.1 .. 59.9, in a fixed shuffled order
proc hundred {} {
    set out {}
    for {set k 0} {$k < 100} {incr k} {
        lappend out [format %.1f [expr {50.0 + 0.1 * (($k * 37) % 100)}]]
    }
    return $out
}

set ones [lrepeat 12 1.0]

test sfdr_mc-1 {scale: u1 2% high, b3 5% low, b0 10% low; each i_seg keeps its sign, other parameters kept} -body {
    set draw [lreplace [lreplace [lreplace $ones 0 0 1.02] 8 8 0.95] 11 11 0.9]
    set p [::sfdr_mc::scale [::sfdr_mc::read_params [scratch p1.txt [params_lines]]] \
        [::sfdr_mc::read_segments [scratch n1.txt [segment_lines $ones]]] \
        [::sfdr_mc::read_segments [scratch d1.txt [segment_lines $draw]]]]
    list [format %.4e [dict get $p i_seg_0]] [format %.4e [dict get $p i_seg_1]] [format %.4e [dict get $p i_seg_8]] \
        [format %.4e [dict get $p i_seg_11]] [dict get $p r_load] [dict get $p tau_sw]
} -result {1.0200e-06 -2.0000e-06 8.5500e-06 -1.0800e-05 400.0 5e-11}

test sfdr_mc-2 {scale: a nominal run of other currents divides out (the ratio, not the draw's own current)} -body {
    set nominal [lreplace $ones 3 3 1.1]
    set draw [lreplace $ones 3 3 1.21]
    set p [::sfdr_mc::scale [::sfdr_mc::read_params [scratch p2.txt [params_lines]]] \
        [::sfdr_mc::read_segments [scratch n2.txt [segment_lines $nominal]]] \
        [::sfdr_mc::read_segments [scratch d2.txt [segment_lines $draw]]]]
    format %.4e [dict get $p i_seg_3]
} -result {-4.4000e-06}

test sfdr_mc-3 {scale through the script writes the draw's file} -body {
    set out [file join [temporaryDirectory] scratch p3.out]
    lassign [run_split sfdr_mc scale --params [scratch p3.txt [params_lines]] \
        --nominal [scratch n3.txt [segment_lines $ones]] \
        --draw [scratch d3.txt [segment_lines [lreplace $ones 11 11 2.0]]] --out $out] code stdout
    set p [::sfdr_mc::read_params $out]
    list $code $stdout [format %.4e [dict get $p i_seg_11]] [format %.4e [dict get $p i_seg_10]]
} -result {0 {} -2.4000e-05 1.1000e-05}

test sfdr_mc-4 {scale: a truncated draw, segments out of order and a params file without i_seg_5 fail} -body {
    set p [scratch p4.txt [params_lines]]
    set n [scratch n4.txt [segment_lines $ones]]
    set short [scratch d4a.txt [lrange [segment_lines $ones] 0 11]]
    set swapped [scratch d4b.txt [lreplace [segment_lines $ones] 11 12 "1 4e-6" "2 8e-6"]]
    set noseg [scratch p4c.txt [lsearch -all -inline -not [params_lines] {i_seg_5 *}]]
    set out [file join [temporaryDirectory] scratch p4.out]
    list [lindex [run_split sfdr_mc scale --params $p --nominal $n --draw $short --out $out] 0] \
        [lindex [run_split sfdr_mc scale --params $p --nominal $n --draw $swapped --out $out] 0] \
        [lindex [run_split sfdr_mc scale --params $noseg --nominal $n --draw $n --out $out] 0] [file exists $out]
} -result {1 1 1 0}

test sfdr_mc-5 {scale: a garbled parameter value and a missing nominal run fail} -body {
    set bad [scratch p5.txt [lreplace [params_lines] 1 1 "r_load 4.0x02"]]
    set n [scratch n5.txt [segment_lines $ones]]
    list [catch {::sfdr_mc::read_params $bad} msg] [string match {*not a number*} $msg] \
        [catch {::sfdr_mc::read_segments [file join [temporaryDirectory] scratch none.txt]}]
} -result {1 1 1}

test sfdr_mc-6 {spread of 50.0 .. 59.9: median 54.95, worst 50.0, 5th percentile 50.4, sigma 2.901} -body {
    set d [::sfdr_mc::spread [hundred]]
    list [within [dict get $d sfdr_median_dbc] 54.95 1e-9] [within [dict get $d sfdr_worst_dbc] 50.0 1e-9] \
        [within [dict get $d sfdr_p5_dbc] 50.4 1e-9] [within [dict get $d sfdr_sigma_db] 2.90115 1e-5] \
        [dict get $d draws]
} -result {ok ok ok ok 100}

test sfdr_mc-7 {spread: one low draw first or last decides the worst alike; 5th percentile from the low end} -body {
    set rest {}
    for {set k 0} {$k < 19} {incr k} {
        lappend rest [expr {70.0 + $k}]
    }
    set a [::sfdr_mc::spread [linsert $rest 0 41.5]]
    set b [::sfdr_mc::spread [linsert $rest end 41.5]]
    list [dict get $a sfdr_worst_dbc] [dict get $b sfdr_worst_dbc] [dict get $a sfdr_p5_dbc] [dict get $b sfdr_p5_dbc] \
        [dict get $a sfdr_median_dbc] [dict get $b sfdr_median_dbc]
} -result {41.5 41.5 41.5 41.5 78.5 78.5}

test sfdr_mc-8 {spread through the script prints the figures} -body {
    lassign [run_split sfdr_mc spread [scratch r8.txt [record_lines [hundred]]] --count 100] code out
    set d [figures $out]
    list $code [within [dict get $d sfdr_p5_dbc] 50.4 1e-4] [dict get $d draws]
} -result {0 ok 100}

test sfdr_mc-9 {spread: a truncated record, a garbled line and a repeated seed fail with no figure printed} -body {
    set lines [record_lines [hundred]]
    set short [scratch r9a.txt [lrange $lines 0 end-1]]
    set garbled [scratch r9b.txt [lreplace $lines 40 40 "40 5a.1 309"]]
    set twice [scratch r9c.txt [lreplace $lines 40 40 "39 55.0 309"]]
    set out {}
    foreach path [list $short $garbled $twice [file join [temporaryDirectory] scratch none.txt]] {
        lassign [run_split sfdr_mc spread $path --count 100] code stdout
        lappend out $code $stdout
    }
    set out
} -result {1 {} 1 {} 1 {} 1 {}}

test sfdr_mc-10 {spread: a missing count or an unknown mode fails} -body {
    list [lindex [run_split sfdr_mc spread [scratch r10.txt [record_lines {60 61}]]] 0] \
        [lindex [run_split sfdr_mc median [scratch r10.txt [record_lines {60 61}]]] 0]
} -result {1 1}

finish
