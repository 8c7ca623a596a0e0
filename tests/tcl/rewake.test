# Tests of meas/rewake.tcl: re-wake times over sleeps, the worst picked, inputs that must fail.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set enFile [case rewake_en.txt]
# exact crossings, tau * ln(0.2 / 1.56e-3) for vp and tau * ln(0.18 / 1.56e-3) for vn; samples 10 ns apart, so
# linear interpolation lands within 1 ns (a factor of 2 in tau or a period's slip is far outside)
set lnP [expr {log(0.2 / 1.56e-3)}]
set lnN [expr {log(0.18 / 1.56e-3)}]

proc near {got want} {
    expr {abs($got - $want) <= 1.0}
}

# Lines of a case file with data rows passed through a script (row in $r; returns the new row or "" to drop).
proc rewrite {name body} {
    set out {}
    set f [open [case $name]]
    foreach line [split [string trimright [read $f]] \n] {
        if {[string index $line 0] eq "#"} {
            lappend out $line
            continue
        }
        set r $line
        set new [eval $body]
        if {$new ne ""} {
            lappend out $new
        }
    }
    close $f
    return $out
}

test rewake-1 {known crossings: the worst is vn after the 30 ns sleep} -body {
    lassign [run_meas rewake [case rewake_a_samples.txt] $enFile] code out
    set f [figures $out]
    list $code [near [dict get $f rewake_ns] [expr {35 * $lnN}]] \
        [near [dict get $f rewake_sleep10_ns] [expr {20 * $lnP}]] \
        [near [dict get $f rewake_sleep30_ns] [expr {35 * $lnN}]] \
        [near [dict get $f rewake_sleep100_ns] [expr {25 * $lnP}]]
} -result {0 1 1 1 1}

test rewake-2 {outputs swapped: the same worst} -body {
    set p [scratch swapped.txt [rewrite rewake_a_samples.txt {lassign $r t a b; list $t $b $a}]]
    lassign [run_meas rewake $p $enFile] code out
    list $code [near [dict get [figures $out] rewake_ns] [expr {35 * $lnN}]]
} -result {0 1}

test rewake-3 {the worst in the first re-wake, on vp} -body {
    lassign [run_meas rewake [case rewake_b_samples.txt] $enFile] code out
    set f [figures $out]
    list $code [near [dict get $f rewake_ns] [expr {36 * $lnP}]] [near [dict get $f rewake_sleep30_ns] [expr {20 * $lnP}]]
} -result {0 1 1}

test rewake-4 {en 5 ns earlier in every re-wake: 5 ns more} -body {
    set p [scratch en_early.txt [rewrite rewake_en.txt {
        lassign $r t d
        if {$d == 1 && $t > 20e-9} { set t [expr {$t - 5e-9}] }
        list $t $d
    }]]
    lassign [run_meas rewake [case rewake_a_samples.txt] $p] code out
    list $code [near [dict get [figures $out] rewake_ns] [expr {35 * $lnN + 5}]]
} -result {0 1}

test rewake-5 {a missing samples file fails} -body {
    lassign [run_meas rewake [file join [temporaryDirectory] none.txt] $enFile] code out
    list $code [string match *missing* $out]
} -result {1 1}

test rewake-6 {no arguments and no SIGNOFF_DIR fails} -body {
    lindex [run_meas rewake] 0
} -result 1

test rewake-7 {a truncated run (last window 245 ns) fails} -body {
    set p [scratch cut.txt [rewrite rewake_a_samples.txt {expr {[lindex $r 0] < 2.2e-6 ? $r : ""}}]]
    lassign [run_meas rewake $p $enFile] code out
    list $code [string match {*less than 300 ns*} $out]
} -result {1 1}

test rewake-8 {a garbled line fails} -body {
    set p [scratch garbled.txt [rewrite rewake_a_samples.txt {
        expr {abs([lindex $r 0] - 1.5998e-6) < 1e-12 ? "1.5998e-06 1.6x 1.62" : $r}
    }]]
    lindex [run_meas rewake $p $enFile] 0
} -result 1

test rewake-9 {en edges out of turn fail (rise and fall swapped)} -body {
    set p [scratch en_swapped.txt [rewrite rewake_en.txt {lassign $r t d; list $t [expr {1 - $d}]}]]
    lassign [run_meas rewake [case rewake_a_samples.txt] $p] code out
    list $code [string match {*must rise first*} $out]
} -result {1 1}

test rewake-10 {an output that never wakes again fails} -body {
    set p [scratch asleep.txt [rewrite rewake_a_samples.txt {
        lassign $r t a b
        expr {$t > 1.855e-6 ? [list $t 1.8 $b] : $r}
    }]]
    lassign [run_meas rewake $p $enFile] code out
    list $code [string match {*still outside the band*} $out]
} -result {1 1}

test rewake-11 {a first window still drifting fails} -body {
    set p [scratch drift.txt [rewrite rewake_a_samples.txt {
        lassign $r t a b
        expr {$t < 1.015e-6 ? [list $t [expr {$a + 1e3 * $t}] $b] : $r}
    }]]
    lassign [run_meas rewake $p $enFile] code out
    list $code [string match {*still drifts*} $out]
} -result {1 1}

test rewake-12 {a sleep that never shows fails} -body {
    set p [scratch nosleep.txt [rewrite rewake_a_samples.txt {
        lassign $r t a b
        expr {$t > 1.4e-6 && $t < 1.86e-6 ? [list $t 1.6 1.62] : $r}
    }]]
    lassign [run_meas rewake $p $enFile] code out
    list $code [string match {*does not show*} $out]
} -result {1 1}

test rewake-13 {a first awake window shorter than 1 us fails} -body {
    set p [scratch en_short.txt [rewrite rewake_en.txt {
        lassign $r t d
        expr {$t < 20e-9 ? [list 115e-9 1] : $r}
    }]]
    lassign [run_meas rewake [case rewake_a_samples.txt] $p] code out
    list $code [string match {*less than 1 us*} $out]
} -result {1 1}

finish
