# Writes the SFDR measurement's test cases: sfdr_spur60.txt, sfdr_spurs_low_high.txt and sfdr_spurs_high_low.txt.
#
# Each is a coherent record of N = 1024 periods of 10 ns from t = 0 with a 0.4 V tone of 103 cycles.
#   spur60:         a spur at bin 309 (the third harmonic) 60 dB under the tone, two samples a period that differ by
#                   a slow wobble of 0.1 V at bin 5, which the period means cancel.
#   spurs_low_high: spurs at bin 206 (-55 dBc) and bin 309 (-65 dBc), one sample a period.
#   spurs_high_low: the same bins with the levels exchanged (bin 206 at -65 dBc, bin 309 at -55 dBc).
# Usage: tclsh tests/cases/make_sfdr_cases.tcl (from the project's root)

set n 1024
set cycles 103
set period 10e-9
set amp 0.4
set pi [expr {acos(-1)}]

proc tone {k bin} {
    global n pi
    return [expr {sin(2.0 * $pi * $bin * $k / $n)}]
}

# spurs: a list of {bin dBc}; wobble: the half-difference of the two samples of a period, or 0 for one sample
proc write {name spurs wobble} {
    global n cycles period amp
    set f [open [file join tests cases $name] w]
    puts $f "# $name: written by tests/cases/make_sfdr_cases.tcl (do not edit by hand); t v"
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$amp * [tone $k $cycles]}]
        foreach s $spurs {
            lassign $s bin dbc
            set x [expr {$x + $amp * pow(10.0, $dbc / 20.0) * [tone $k $bin]}]
        }
        if {$wobble == 0} {
            puts $f [format "%.12e %.12e" [expr {$k * $period}] $x]
        } else {
            set w [expr {$wobble * [tone $k 5]}]
            puts $f [format "%.12e %.12e" [expr {$k * $period}] [expr {$x + $w}]]
            puts $f [format "%.12e %.12e" [expr {($k + 0.5) * $period}] [expr {$x - $w}]]
        }
    }
    close $f
}

write sfdr_spur60.txt {{309 -60}} 0.1
write sfdr_spurs_low_high.txt {{206 -55} {309 -65}} 0
write sfdr_spurs_high_low.txt {{206 -65} {309 -55}} 0
