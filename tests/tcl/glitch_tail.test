# Tests of meas/glitch.tcl on a carry with a slow tail and a static error: window length, window start, step scale.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas glitch.tcl]

# A window of half a period gives 8.25, one of 2 ns 2.46, one started a tenth early 12.0, the step scaled by the
# carry's own step instead of full scale / 255 about 8.0: each is far outside 0.01.
test glitch_tail-1 {a tail and a static error of known area (12.5 pV*s)} -body {
    set f [::glitch::measure [case glitch_tail_static.txt] 1 3]
    list [within [dict get $f glitch_net_pvs] 12.5 0.01] [within [dict get $f glitch_pvs] 12.5 0.01]
} -result {ok ok}

finish
