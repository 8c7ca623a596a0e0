# Tests of meas/swdelay.tcl: known delays in both orders, and inputs that must fail.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc near {d key want {tol 0.01}} {
    set got [dict get $d $key]
    if {abs($got - $want) > $tol} {
        return "$key = $got, expected $want"
    }
    return ok
}

# the case file's data lines, each passed through a command prefix (an empty result drops the line)
proc changed {case name cmd} {
    set out {}
    set f [open [case $case] r]
    foreach line [split [string trim [read $f]] \n] {
        set r [{*}$cmd {*}$line]
        if {$r ne ""} {
            lappend out $r
        }
    }
    close $f
    return [scratch $name $out]
}

test swdelay-1 {150 ps after q's falling edge, 250 ps after its rising edge: the worse is the rising one} -body {
    lassign [run_meas swdelay [case swdelay_known.txt]] code out
    set d [figures $out]
    list $code [near $d delay_ps 250] [near $d delay_rise_ps 250] [near $d delay_fall_ps 150]
} -result {0 ok ok ok}

test swdelay-2 {the same delays on the other edges: the worse is the falling one} -body {
    lassign [run_meas swdelay [case swdelay_swapped.txt]] code out
    set d [figures $out]
    list $code [near $d delay_ps 250] [near $d delay_rise_ps 150] [near $d delay_fall_ps 250]
} -result {0 ok ok ok}

test swdelay-3 {read from SIGNOFF_DIR as the bench's post script} -body {
    set dir [file join [::tcltest::temporaryDirectory] scratch run]
    file mkdir $dir
    file copy -force [case swdelay_known.txt] [file join $dir swdelay_wave.txt]
    lassign [run_meas swdelay -dir $dir] code out
    list $code [near [figures $out] delay_ps 250]
} -result {0 ok}

test swdelay-4 {a file cut before q's rising edge fails} -body {
    set path [changed swdelay_known.txt cut.txt {apply {args {expr {[lindex $args 0] < 5e-9 ? [join $args] : ""}}}}]
    lindex [run_meas swdelay $path] 0
} -result 1

test swdelay-5 {an output current that stays on one side fails} -body {
    set path [changed swdelay_known.txt stuck.txt {apply {args {lset args 5 -4e-6; lset args 7 0; join $args}}}]
    lindex [run_meas swdelay $path] 0
} -result 1

test swdelay-6 {a garbled line fails} -body {
    set path [changed swdelay_known.txt garbled.txt {apply {args {expr {[lindex $args 0] == 3e-9 ? "3e-9 1.4 x" : [join $args]}}}}]
    lindex [run_meas swdelay $path] 0
} -result 1

test swdelay-7 {a missing file fails} -body {
    lindex [run_meas swdelay [file join [::tcltest::temporaryDirectory] scratch none.txt]] 0
} -result 1

finish
