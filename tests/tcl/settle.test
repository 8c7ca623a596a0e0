# Tests of meas/settle.tcl: known settling times and hold moves, both orders, swapped edges, bad inputs.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set edges {--up 5 --down 14 --lo 4 --hi 13}

proc near {d key want {tol 0.005}} {
    set got [dict get $d $key]
    if {abs($got - $want) > $tol} {
        return "$key = $got, expected $want"
    }
    return ok
}

# the case file's data lines, changed by a command prefix applied to each {t vd t vclk}
proc changed {case name cmd} {
    set out {}
    set f [open [case $case] r]
    foreach line [split [read $f] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set r [{*}$cmd {*}$line]
        if {$r ne ""} {
            lappend out $r
        }
    }
    close $f
    return [scratch $name $out]
}

test settle-1 {late bump after the step down (a doubled band or a window under 8 ns gives 1.75 ns); the hold figure counts the clock-edge bump (0.3 LSB) where it is larger than the next code's move (0.25 LSB at code 0); the next code's part alone is printed beside it} -body {
    lassign [run_meas settle [case settle_late_down.txt] {*}$edges] code out
    set d [figures $out]
    list $code [near $d settle_ns 7.6875] [near $d settle_up_ns 4.25] [near $d settle_down_ns 7.6875] \
        [near $d hold_feedthrough_lsb 0.4] [near $d hold_lo_lsb 0.3] [near $d hold_hi_lsb 0.4] \
        [near $d hold_next_lsb 0.4] [near $d hold_quiet_lsb 0.3] [near $d lsb_mv 3.1373 0.001] \
        [near $d period_ns 10 1e-6]
} -result {0 ok ok ok ok ok ok ok ok ok ok}

test settle-2 {the other order: the worse step and the worse hold are taken from the other side} -body {
    lassign [run_meas settle [case settle_late_up.txt] {*}$edges] code out
    set d [figures $out]
    list $code [near $d settle_ns 7.6875] [near $d settle_up_ns 7.6875] [near $d settle_down_ns 1.75] \
        [near $d hold_feedthrough_lsb 0.4] [near $d hold_lo_lsb 0.4] [near $d hold_hi_lsb 0.3]
} -result {0 ok ok ok ok ok ok}

test settle-3 {the file from SIGNOFF_DIR, as signoff runs it} -body {
    set dir [file join [temporaryDirectory] scratch rundir]
    file mkdir $dir
    file copy -force [case settle_late_down.txt] [file join $dir settle_wave.txt]
    lassign [run_meas settle -dir $dir {*}$edges] code out
    list $code [near [figures $out] settle_ns 7.6875]
} -result {0 ok}

test settle-4 {up and down edges swapped fail} -body {
    lassign [run_meas settle [case settle_late_down.txt] --up 14 --down 5 --lo 4 --hi 13] code out
    list $code [string match {*no full-scale*step*} $out]
} -result {1 1}

test settle-5 {held levels swapped (lo and hi edges exchanged) fail} -body {
    lassign [run_meas settle [case settle_late_down.txt] --up 5 --down 14 --lo 13 --hi 4] code out
    list $code [string match {*swapped*} $out]
} -result {1 1}

test settle-6 {outputs swapped (vd negated) fail} -body {
    set p [changed settle_late_down.txt neg.txt {apply {{t v t2 c} {format "%s %.9e %s %s" $t [expr {-$v}] $t2 $c}}}]
    lassign [run_meas settle $p {*}$edges] code out
    list $code [string match {*swapped*} $out]
} -result {1 1}

test settle-7 {a file that ends before the step down's period is over fails} -body {
    set p [changed settle_late_down.txt short.txt {apply {{t v t2 c} {expr {$t < 155e-9 ? "$t $v $t2 $c" : ""}}}}]
    lassign [run_meas settle $p {*}$edges] code out
    list $code [string match {*ends at*} $out]
} -result {1 1}

test settle-8 {a truncated last line fails} -body {
    set f [open [case settle_late_down.txt] r]
    set lines [lrange [split [string trim [read $f]] \n] 0 end-1]
    close $f
    lappend lines "2.00e-07 4.05e-01"
    lassign [run_meas settle [scratch cut.txt $lines] {*}$edges] code out
    list $code [string match {*columns*} $out]
} -result {1 1}

test settle-9 {a garbled number fails} -body {
    set p [changed settle_late_down.txt word.txt {apply {{t v t2 c} {expr {$t == 6.25e-08 ? "$t x$v $t2 $c" : "$t $v $t2 $c"}}}}]
    lassign [run_meas settle $p {*}$edges] code out
    list $code [string match {*not a number*} $out]
} -result {1 1}

test settle-10 {a missing file fails} -body {
    lassign [run_meas settle [file join [temporaryDirectory] none.txt] {*}$edges] code out
    list $code [string match {*missing*} $out]
} -result {1 1}

test settle-11 {no SIGNOFF_DIR and no path fails} -body {
    lassign [run_meas settle {*}$edges] code out
    list $code [string match {*SIGNOFF_DIR*} $out]
} -result {1 1}

test settle-12 {an edge past the file's last fails} -body {
    lassign [run_meas settle [case settle_late_down.txt] --up 5 --down 14 --lo 4 --hi 30] code out
    list $code [string match {*missing*} $out]
} -result {1 1}

test settle-13 {a missing edge option fails} -body {
    lassign [run_meas settle [case settle_late_down.txt] --up 5 --down 14 --lo 4] code out
    list $code [string match {*--hi is required*} $out]
} -result {1 1}

test settle-14 {a clock that never switches fails} -body {
    set p [changed settle_late_down.txt flat.txt {apply {{t v t2 c} {format "%s %s %s 1.8" $t $v $t2}}}]
    lassign [run_meas settle $p {*}$edges] code out
    list $code [string match {*does not switch*} $out]
} -result {1 1}

finish
