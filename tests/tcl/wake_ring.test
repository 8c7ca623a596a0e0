# Tests of meas/wake.tcl on an output that rings out of the band after first entering it: the last exit counts.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas wake.tcl]

# vp enters the band at 97.073 ns and leaves it for the last time at 162.498 ns
test wake_ring-1 {a ringing output: the last exit from the band} -body {
    set f [::wake::wake_time [case wake_ring.txt] 100e-9]
    list [within [dict get $f wake_p_ns] 162.498 0.01] [within [dict get $f wake_ns] 162.498 0.01]
} -result {ok ok}

finish
