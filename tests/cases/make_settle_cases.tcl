# Writes the settle measurement's test cases: settle_late_down.txt and settle_late_up.txt.
#
# Both follow the settle bench's code list (update edges every 10 ns from 10 ns; held 0 at edges 0 to 4, the step
# up at 5, held 255 at 10 to 13, the step down at 14), as piecewise-linear vd and clock, so that every answer is
# exact. Levels: code 0 at -0.395 V, code 255 at +0.405 V, one LSB = 0.8/255 V.
#   late_down: the step up enters the band at 4.25 ns; the step down at 1.75 ns, but a 0.8 LSB bump at 7.5 ns
#              leaves it until 7.6875 ns. Every held period shows a 0.3 LSB clock-edge bump 0.5 ns after its edge
#              (away from mid-scale); the launch periods add -0.25 LSB (code 0) and +0.4 LSB (code 255) at 6.5 ns.
#   late_up:   the same with the late bump after the step up (settle_up 7.6875, settle_down 1.75 ns) and the hold
#              moves exchanged (code 0 -0.4 LSB, code 255 +0.25 LSB).
# Usage: tclsh tests/cases/make_settle_cases.tcl (from the project's root)

set v0 -0.395
set v255 0.405
set lsb [expr {0.8 / 255.0}]
set vdd 1.8

# a triangle bump of peak p (LSB) centred at tc with half-width hw, on top of level
proc bump {level tc hw p} {
    global lsb
    return [list [expr {$tc - $hw}] $level $tc [expr {$level + $p * $lsb}] [expr {$tc + $hw}] $level]
}

proc make {name late holdlo holdhi} {
    global v0 v255 lsb vdd
    # vd breakpoints, ns and volts
    set vd [list 0 $v0]
    # quiet period of held 0 (edge 3, 40 to 50 ns) and its launch period (edge 4)
    lappend vd {*}[bump $v0 40.5 0.25 -0.3]
    lappend vd {*}[bump $v0 50.5 0.25 -0.3]
    lappend vd {*}[bump $v0 56.5 0.5 [expr {-$holdlo}]]
    # step up at edge 5 (60 ns): overshoot 4 LSB at 62.5 ns, back to the level at 64.5 ns (band at 64.25)
    lappend vd 60.5 $v0 62.5 [expr {$v255 + 4 * $lsb}] 64.5 $v255
    if {$late eq "up"} {
        lappend vd {*}[bump $v255 67.5 0.5 0.8]
    }
    # back to 0 at edge 6, held to edge 10
    lappend vd 70.5 $v255 72.5 $v0
    # step to 255 at edge 10, held; quiet period at edge 12, launch period at edge 13
    lappend vd 110.5 $v0 112.5 $v255
    lappend vd {*}[bump $v255 130.5 0.25 0.3]
    lappend vd {*}[bump $v255 140.5 0.25 0.3]
    lappend vd {*}[bump $v255 146.5 0.5 $holdhi]
    # step down at edge 14 (150 ns): undershoot 2 LSB at 151 ns, at the level at 152 ns (band at 151.75)
    lappend vd 150.5 $v255 151.0 [expr {$v0 - 2 * $lsb}] 152.0 $v0
    if {$late eq "down"} {
        lappend vd {*}[bump $v0 157.5 0.5 -0.8]
    }
    lappend vd 160.5 $v0 162.5 $v255 200.5 $v255

    # clock: low at 0, rising edges at 5 + 10k ns, falling (update) edges at 10k ns, 100 ps edges
    set ck [list 0 0]
    for {set k 0} {$k < 20} {incr k} {
        set r [expr {10.0 * $k + 5}]
        set f [expr {10.0 * $k + 10}]
        lappend ck [expr {$r - 0.05}] 0 [expr {$r + 0.05}] $vdd [expr {$f - 0.05}] $vdd [expr {$f + 0.05}] 0
    }
    lappend ck 200.5 0

    set times {}
    foreach {t x} $vd {
        lappend times $t
    }
    foreach {t x} $ck {
        lappend times $t
    }
    set times [lsort -real -unique $times]
    set f [open $name w]
    puts $f "# settle measurement test case, written by tests/cases/make_settle_cases.tcl"
    foreach t $times {
        set ts [expr {$t * 1e-9}]
        puts $f [format "%.9e %.9e %.9e %.9e" $ts [pwl $vd $t] $ts [pwl $ck $t]]
    }
    close $f
}

# value of a breakpoint list {t v ...} at t (the last breakpoint at or before t, linear to the next)
proc pwl {pts t} {
    set pt [lindex $pts 0]
    set pv [lindex $pts 1]
    foreach {bt bv} [lrange $pts 2 end] {
        if {$t <= $bt} {
            if {$bt == $pt} {
                return $bv
            }
            return [expr {$pv + ($bv - $pv) * ($t - $pt) / ($bt - $pt)}]
        }
        set pt $bt
        set pv $bv
    }
    return $pv
}

set here [file dirname [file normalize [info script]]]
make [file join $here settle_late_down.txt] down 0.25 0.4
make [file join $here settle_late_up.txt] up 0.4 0.25
