# Stability of the swing replicas' servo loops: phase and gain margins, the worse of the two driver loads.
#
# Input: replica_loop.txt, lines `name = value` that the replica_loop bench picks from each loop gain T with
# ngspice's meas (the unary driver's load u, b0's b):
#   dc1 dc2      |T| at 1 kHz
#   ugf1 ugf2    the unity-gain frequency (|T| falling through 1), Hz
#   ph1 ph2      T's phase there, degrees
#   f180u f180b  the frequency at which the phase falls through -180 deg, Hz
#   g180u g180b  |T| there
# A pick that ngspice could not make is not written, and a missing pick fails the measurement (a loop whose phase
# never reaches -180 deg has no gain margin to report).
#
# Rules: phase margin = 180 deg + phase at the unity-gain frequency; gain margin = -20 log10 |T| at the -180 deg
# frequency; pm_deg and gm_db are the smaller of the two loads.
#
# Usage: tclsh meas/replica_loop.tcl ?replica_loop.txt?

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval ::replica_loop {
    variable PICKS {dc1 dc2 ugf1 ugf2 ph1 ph2 f180u f180b g180u g180b}
}

# Dict of the picks; every one of PICKS exactly once.
proc ::replica_loop::read_picks {path} {
    variable PICKS
    if {![file exists $path]} {
        ::meas::fail "$path: missing"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set picks [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            ::meas::fail "$path:$n: expected `name = value`: '[string range $line 0 79]'"
        }
        if {$name ni $PICKS} {
            ::meas::fail "$path:$n: unknown pick '$name'"
        }
        if {[dict exists $picks $name]} {
            ::meas::fail "$path:$n: $name appears twice"
        }
        dict set picks $name [::meas::number $value "$path:$n"]
    }
    foreach {name what} {dc1 "DC gain (unary load)" dc2 "DC gain (b0 load)" ugf1 "unity-gain crossing (unary load)"
                         ugf2 "unity-gain crossing (b0 load)" ph1 "phase at unity gain (unary load)"
                         ph2 "phase at unity gain (b0 load)" f180u "-180 deg crossing (unary load)"
                         f180b "-180 deg crossing (b0 load)" g180u "gain at -180 deg (unary load)"
                         g180b "gain at -180 deg (b0 load)"} {
        if {![dict exists $picks $name]} {
            ::meas::fail "$path: no $what ($name)"
        }
    }
    return $picks
}

# Figures as a dict (in print order); an error when the input can't decide them.
proc ::replica_loop::measure {path} {
    set p [read_picks $path]
    foreach name {g180u g180b} {
        if {[dict get $p $name] <= 0} {
            ::meas::fail "$path: $name = [dict get $p $name] is not a gain magnitude"
        }
    }
    set pm1 [expr {180 + [dict get $p ph1]}]
    set pm2 [expr {180 + [dict get $p ph2]}]
    set gm1 [expr {-20 * log10([dict get $p g180u])}]
    set gm2 [expr {-20 * log10([dict get $p g180b])}]
    return [dict create dc_gain_unary [dict get $p dc1] dc_gain_b0 [dict get $p dc2] \
        ugf_unary_hz [dict get $p ugf1] ugf_b0_hz [dict get $p ugf2] \
        pm_unary_deg $pm1 pm_b0_deg $pm2 pm_deg [expr {min($pm1, $pm2)}] \
        f180_unary_hz [dict get $p f180u] f180_b0_hz [dict get $p f180b] \
        gm_unary_db $gm1 gm_b0_db $gm2 gm_db [expr {min($gm1, $gm2)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::meas::main replica_loop.tcl {
        if {[llength $argv] > 1} {
            ::meas::fail "usage: tclsh meas/replica_loop.tcl \[replica_loop.txt\]"
        }
        set path [expr {[llength $argv] ? [lindex $argv 0] : [::meas::run_file replica_loop.txt]}]
        dict for {k v} [::replica_loop::measure $path] {
            ::meas::figure $k $v
        }
    }
}
