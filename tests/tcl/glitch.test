# Tests of meas/glitch.tcl: a pulse of known area, the scaled-step subtraction, the update edge, the worst carry.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas glitch.tcl]

# answer +4.000 pV*s, step at edge 1, carry at edge 3
set PULSE [case glitch_pulse.txt]
# answer -0.62752 pV*s
set LATE [case glitch_late_carry.txt]

# the data lines of a case, each {t vd t vclk} passed through a command prefix that returns the new line
proc glitch_changed {path name cmd} {
    return [scratch $name [lmap l [data_lines $path] {{*}$cmd {*}$l}]]
}

test glitch-1 {a pulse of known area: a factor of 2 or a sign is far outside} -body {
    set f [::glitch::measure $PULSE 1 3]
    list [within [dict get $f glitch_net_pvs] 4.0 0.01] [within [dict get $f glitch_pvs] 4.0 0.01] \
        [within [dict get $f period_ns] 10.0 1e-5]
} -result {ok ok ok}

# the pulse file less twice its 20 mV x 0.4 ns triangle at 35.3 ns
proc negative_pulse {t vd t2 c} {
    set tri 0.0
    if {$t > 35.3e-9 && $t < 35.7e-9} {
        set tri [expr {20e-3 * (1.0 - abs($t - 35.5e-9) / 0.2e-9)}]
    }
    return [format "%.9e %.9e %.9e %.9e" $t [expr {$vd - 2 * $tri}] $t $c]
}

test glitch-2 {the same pulse negative} -body {
    set f [::glitch::measure [glitch_changed $PULSE neg.txt negative_pulse] 1 3]
    list [within [dict get $f glitch_net_pvs] -4.0 0.01] [within [dict get $f glitch_pvs] 4.0 0.01]
} -result {ok ok}

test glitch-3 {the scaled step is subtracted: a carry equal to it but 0.2 ns late gives -2 x 1.5688 mV x 0.2 ns} -body {
    within [dict get [::glitch::measure $LATE 1 3] glitch_net_pvs] -0.62752 0.002
} -result ok

test glitch-4 {the update edges are the falling ones} -body {
    set rows [::meas::read_table $PULSE 4]
    lmap e [::meas::falling_edges [::meas::column $rows 0] [::meas::column $rows 3]] {
        format %.6f [expr {$e * 1e9}]
    }
} -result {5.000000 15.000000 25.000000 35.000000 45.000000}

test glitch-5 {an inverted clock puts the step edge on the 255 -> 127 fall, which is refused} -body {
    ::glitch::measure [glitch_changed $PULSE inv.txt {apply {{t vd t2 c} {
        format "%s %s %s %.9e" $t $vd $t2 [expr {1.8 - $c}]
    }}}] 1 3
} -returnCodes error -match glob -result {*falls*}

test glitch-6 {swapped outputs fail} -body {
    ::glitch::measure [glitch_changed $PULSE swap.txt {apply {{t vd t2 c} {
        format "%s %.9e %s %s" $t [expr {-$vd}] $t2 $c
    }}}] 1 3
} -returnCodes error -match glob -result {*swapped*}

test glitch-7 {a file ending before the carry edge + T fails} -body {
    set lines {}
    foreach l [data_lines $PULSE] {
        if {[lindex $l 0] < 44e-9} {
            lappend lines $l
        }
    }
    ::glitch::measure [scratch short.txt $lines] 1 3
} -returnCodes error -match glob -result {*ends*}

test glitch-8 {a truncated last line fails} -body {
    set lines [data_lines $PULSE]
    lset lines end [join [lrange [lindex $lines end] 0 1]]
    ::glitch::measure [scratch cut.txt $lines] 1 3
} -returnCodes error -match glob -result {*columns*}

test glitch-9 {a missing edge fails} -body {
    ::glitch::measure $PULSE 1 7
} -returnCodes error -match glob -result {*missing*}

test glitch-10 {a missing file fails} -body {
    ::glitch::measure [file join [temporaryDirectory] glitch_wave.txt] 1 3
} -returnCodes error -match glob -result {*missing*}

test glitch-11 {a garbled line (a letter O for a zero) fails} -body {
    set lines [data_lines $PULSE]
    set toks [lindex $lines 10]
    lset toks 1 [string map {0 O} [lindex $toks 1]]
    lset lines 10 [join $toks]
    ::glitch::measure [scratch garbled.txt $lines] 1 3
} -returnCodes error -match glob -result {*not a number*}

test glitch-12 {the script prints its figures from SIGNOFF_DIR} -body {
    set dir [file join [temporaryDirectory] scratch rundir]
    file mkdir $dir
    file copy -force $PULSE [file join $dir glitch_wave.txt]
    lassign [run_split glitch -dir $dir --step-edge 1 --carry-edge 3] code out err
    set f [figures $out]
    list $code [within [dict get $f glitch_pvs] 4.0 0.01] [within [dict get $f glitch_net_pvs] 4.0 0.01] $err
} -result {0 ok ok {}}

test glitch-13 {the script fails on a missing file and prints no figure} -body {
    lassign [run_split glitch [file join [temporaryDirectory] none.txt] --step-edge 1 --carry-edge 3] code out err
    list $code $out [string match {*missing*} $err]
} -result {1 {} 1}

# Codes 0, 255, 127, 128, 127, 128, 127 at update edges 0..6 (5, 15, ... 65 ns), the same 0.2 ns ramp after every
# edge, and a triangle of the given area (pV*s, 0.2 ns base) on the carries at edges 3 and 5.
proc two_carry_lines {area3 area5} {
    set lsb [expr {0.8 / 255 / 2}]
    set codes {0 255 127 128 127 128 127}
    set lines {}
    for {set i 0} {$i <= 15000} {incr i} {
        set t [expr {$i * 5e-12}]
        set vd [expr {(2 * [lindex $codes 0] - 255) * $lsb}]
        for {set k 1} {$k < [llength $codes]} {incr k} {
            set te [expr {5e-9 + 10e-9 * $k}]
            set dv [expr {2 * ([lindex $codes $k] - [lindex $codes $k-1]) * $lsb}]
            set vd [expr {$vd + $dv * min(max(($t - $te - 0.3e-9) / 0.2e-9, 0.0), 1.0)}]
        }
        foreach te {35e-9 55e-9} area [list $area3 $area5] {
            set peak [expr {2 * $area * 1e-12 / 0.2e-9}]
            set x [expr {abs($t - $te - 1.1e-9) / 0.1e-9}]
            if {$x < 1.0} {
                set vd [expr {$vd + $peak * (1.0 - $x)}]
            }
        }
        # clock high until 4.95 ns into each period, low from 5.05 to 9.95 ns
        set ph [expr {fmod($t, 10e-9)}]
        if {$ph <= 4.95e-9} {
            set clk 1.8
        } elseif {$ph < 5.05e-9} {
            set clk [expr {1.8 * (5.05e-9 - $ph) / 0.1e-9}]
        } elseif {$ph <= 9.95e-9} {
            set clk 0.0
        } else {
            set clk [expr {1.8 * ($ph - 9.95e-9) / 0.05e-9}]
        }
        lappend lines [format "%.12e %.9e %.12e %.9e" $t $vd $t $clk]
    }
    return $lines
}

set n 0
foreach {area3 area5 worst} {1.0 -3.0 -3.0  -3.0 1.0 -3.0  2.5 -0.5 2.5  -0.5 2.5 2.5} {
    incr n
    test glitch-14.$n "the worse of two carries ($area3, $area5 pV*s) in both orders" -body {
        set p [scratch two.txt [two_carry_lines $area3 $area5]]
        set out {}
        foreach order {{3 5} {5 3}} {
            set f [::glitch::measure $p 1 $order]
            lappend out [within [dict get $f glitch_pvs] [expr {abs($worst)}] 0.01] \
                [within [dict get $f glitch_net_pvs] $worst 0.01]
        }
        set f [::glitch::measure $p 1 {3 5}]
        lappend out [within [dict get $f glitch_carry1_pvs] $area3 0.01] \
            [within [dict get $f glitch_carry2_pvs] $area5 0.01]
    } -result {ok ok ok ok ok ok}
}

test glitch-15 {two carry edges from the command line} -body {
    set dir [file join [temporaryDirectory] scratch rundir2]
    file mkdir $dir
    set f [open [file join $dir glitch_wave.txt] w]
    puts $f [join [two_carry_lines 1.0 -3.0] \n]
    close $f
    lassign [run_split glitch -dir $dir --step-edge 1 --carry-edge 3 --carry-edge 5] code out err
    set f [figures $out]
    list $code [within [dict get $f glitch_pvs] 3.0 0.01] [within [dict get $f glitch_carry1_pvs] 1.0 0.01]
} -result {0 ok ok}

test glitch-16 {a carry edge given twice fails} -body {
    ::glitch::measure $PULSE 1 {3 3}
} -returnCodes error -match glob -result {*twice*}

test glitch-17 {a missing --carry-edge fails} -body {
    lassign [run_split glitch $PULSE --step-edge 1] code out err
    list $code $out [string match {*--carry-edge is required*} $err]
} -result {1 {} 1}

finish
