# Writes the model parameters' test cases: the folders model_known/, model_b3_negative/ and model_away_tail/, each
# with the three files of the model bench's block runs (model_levels.txt, model_ac.txt, model_wave.txt).
#
# The outputs are those of the model's own equations with known parameters: R_L 400 ohm, C_L 1.25 pF, segment
# currents of 1 mA / 255 a unit, tau_sw 150 ps, a_mid -0.02 with tau_mid 1 ns, a_tail 0.004 with tau_tail 5 ns,
# every segment's delay 1.2 ns but b3's, 1.3 ns. In model_b3_negative, b3's current has the other sign. In
# model_away_tail, every step that ends at a code other than 0 or 255 has a tail five times as large (a_tail 0.02).
# The staircase follows the model bench: 128 96 64 32 0 16 0 8 0 4 0 2 0 1 0 159 191 223 255, update edges at
# 30 + 30 i ns, the clock high for the 5 ns before each, each code (the first too) read 24.8 ns after its edge.
# Usage: tclsh tests/cases/make_model_cases.tcl (from the project's root)

set staircase {128 96 64 32 0 16 0 8 0 4 0 2 0 1 0 159 191 223 255}
set r_load 400.0
set c_load 1.25e-12
set tau_out [expr {$r_load * $c_load}]
set parts {{0.984 150e-12} {-0.02 1e-9} {0.004 5e-9}}
set parts_away {{0.968 150e-12} {-0.02 1e-9} {0.02 5e-9}}
set weights {32 32 32 32 32 32 32 16 8 4 2 1}
set vdd 1.8

proc on {code k} {
    if {$k < 7} {
        return [expr {($code >> 5) >= $k + 1}]
    }
    return [expr {($code >> (11 - $k)) & 1}]
}

# residual of a unit step, y after its start, with the parts given
proc residual {y parts} {
    global tau_out
    if {$y <= 0} {
        return 1.0
    }
    set r 0.0
    foreach p $parts {
        lassign $p share tau
        set r [expr {$r + $share * ($tau * exp(-$y / $tau) - $tau_out * exp(-$y / $tau_out)) / ($tau - $tau_out)}]
    }
    return $r
}

proc write {dir sign_b3 away_tail} {
    global staircase r_load c_load tau_out weights vdd parts parts_away
    file mkdir $dir
    set current {}
    set delay {}
    for {set k 0} {$k < 12} {incr k} {
        lappend current [expr {[lindex $weights $k] * 1e-3 / 255.0 * ($k == 8 ? $sign_b3 : 1.0)}]
        lappend delay [expr {$k == 8 ? 1.3e-9 : 1.2e-9}]
    }
    set falls {}
    for {set i 0} {$i < [llength $staircase]} {incr i} {
        lappend falls [expr {(30.0 + 30.0 * $i) * 1e-9}]
    }
    # vd at t: the first code's level plus each segment's moves
    set level0 0.0
    for {set k 0} {$k < 12} {incr k} {
        set level0 [expr {$level0 + $r_load * [lindex $current $k] * ([on [lindex $staircase 0] $k] ? 1 : -1)}]
    }
    set moves {}
    for {set i 1} {$i < [llength $staircase]} {incr i} {
        for {set k 0} {$k < 12} {incr k} {
            set a [on [lindex $staircase [expr {$i - 1}]] $k]
            set b [on [lindex $staircase $i] $k]
            set shape $parts
            if {$away_tail && [lindex $staircase $i] ni {0 255}} {
                set shape $parts_away
            }
            if {$a != $b} {
                lappend moves [expr {[lindex $falls $i] + [lindex $delay $k]}] \
                    [expr {2.0 * $r_load * [lindex $current $k] * ($b - $a)}] $shape
            }
        }
    }
    set vd [list apply {{level0 moves t} {
        set v $level0
        foreach {t0 dv shape} $moves {
            if {$t > $t0} {
                set v [expr {$v + $dv * (1.0 - [residual [expr {$t - $t0}] $shape])}]
            }
        }
        return $v
    }} $level0 $moves]

    # wave: 50 ps for 8 ns after each edge, 500 ps elsewhere, and the clock's corners
    set times {}
    set tend [expr {[lindex $falls end] + 25e-9}]
    for {set t 0.0} {$t <= $tend + 1e-15} {set t [expr {$t + 500e-12}]} {
        lappend times [format %.6e $t]
    }
    foreach f $falls {
        for {set j 1} {$j <= 160} {incr j} {
            lappend times [format %.6e [expr {$f + $j * 50e-12}]]
        }
        foreach c {-5.05e-9 -4.95e-9 -0.05e-9 0.05e-9} {
            lappend times [format %.6e [expr {$f + $c}]]
        }
    }
    set times [lsort -real -unique $times]
    set fd [open [file join $dir model_wave.txt] w]
    puts $fd "# written by tests/cases/make_model_cases.tcl (do not edit by hand); t vd t vclk"
    foreach t $times {
        set clk 0.0
        foreach f $falls {
            set x [expr {$t - $f}]
            if {$x > -5.05e-9 && $x < 0.05e-9} {
                if {$x < -4.95e-9} {
                    set clk [expr {$vdd * ($x + 5.05e-9) / 0.1e-9}]
                } elseif {$x < -0.05e-9} {
                    set clk $vdd
                } else {
                    set clk [expr {$vdd * (0.05e-9 - $x) / 0.1e-9}]
                }
            }
        }
        puts $fd [format "%s %.12e %s %.6e" $t [{*}$vd $t] $t $clk]
    }
    close $fd

    # levels: each staircase code read 24.8 ns after its edge; the resistors share the full-scale current
    set i_fs 0.0
    foreach i $current {
        set i_fs [expr {$i_fs + abs($i)}]
    }
    set fd [open [file join $dir model_levels.txt] w]
    puts $fd "# written by tests/cases/make_model_cases.tcl (do not edit by hand); code vd_v ip_a in_a"
    for {set i 0} {$i < [llength $staircase]} {incr i} {
        set v [{*}$vd [expr {[lindex $falls $i] + 24.8e-9}]]
        puts $fd [format "%d %.12e %.12e %.12e" [lindex $staircase $i] $v [expr {0.5 * ($i_fs - $v / $r_load)}] \
            [expr {0.5 * ($i_fs + $v / $r_load)}]]
    }
    close $fd

    # differential impedance 2 R / (1 + j w R C) at 300 MHz
    set w [expr {2.0 * acos(-1) * 300e6}]
    set x [expr {$w * $tau_out}]
    set fd [open [file join $dir model_ac.txt] w]
    puts $fd "# written by tests/cases/make_model_cases.tcl (do not edit by hand); hz re_ohm im_ohm"
    puts $fd [format "300e6 %.12e %.12e" [expr {2.0 * $r_load / (1.0 + $x * $x)}] [expr {-2.0 * $r_load * $x / (1.0 + $x * $x)}]]
    close $fd
}

write [file join tests cases model_known] 1.0 0
write [file join tests cases model_b3_negative] -1.0 0
write [file join tests cases model_away_tail] 1.0 1
