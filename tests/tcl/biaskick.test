# Tests of meas/biaskick.tcl: a bias line's largest departure from its settled level.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas biaskick.tcl]

# two lines at 1.0 V and 0.5 V; the first kicked +0.3 mV at sample 2, the second -1.2 mV at sample 5; 6 settled
proc kick_lines {} {
    set lines {"# t a b"}
    for {set i 0} {$i < 14} {incr i} {
        set a 1.0
        set b 0.5
        if {$i == 2} { set a 1.0003 }
        if {$i == 5} { set b 0.4988 }
        lappend lines "[expr {$i * 1e-8}] $a $b"
    }
    return $lines
}

test biaskick-1 {known kicks on each line, the larger picked} -body {
    set d [::meas::bias_kick [scratch k1.txt [kick_lines]] {a b} 6]
    list [format %.4f [dict get $d kick_a_mv]] [format %.4f [dict get $d kick_b_mv]] [format %.4f [dict get $d kick_mv]]
} -result {0.3000 1.2000 1.2000}

test biaskick-2 {the columns swapped: the same kicks under the other names} -body {
    set lines {}
    foreach l [kick_lines] {
        if {[string index $l 0] eq "#"} { lappend lines $l; continue }
        lassign $l t a b
        lappend lines "$t $b $a"
    }
    set d [::meas::bias_kick [scratch k2.txt $lines] {b a} 6]
    list [format %.4f [dict get $d kick_a_mv]] [format %.4f [dict get $d kick_b_mv]]
} -result {0.3000 1.2000}

test biaskick-3 {samples before --from are left out} -body {
    set d [::meas::bias_kick [scratch k3.txt [kick_lines]] {a b} 6 3e-8]
    list [format %.4f [dict get $d kick_a_mv]] [format %.4f [dict get $d kick_b_mv]]
} -result {0.0000 1.2000}

test biaskick-4 {the script prints figures; no names, a short line or no input fails} -body {
    set p [scratch k4.txt [kick_lines]]
    lassign [run_meas biaskick $p --names "a b" --final 6] c1 out
    set bad [scratch k5.txt [lreplace [kick_lines] 4 4 "3e-8 1.0"]]
    list $c1 [format %.3f [dict get [figures $out] kick_mv]] \
        [lindex [run_meas biaskick $p] 0] [lindex [run_meas biaskick $bad --names "a b"] 0] \
        [lindex [run_meas biaskick --names "a b"] 0]
} -result {0 1.200 1 1 1}

finish
