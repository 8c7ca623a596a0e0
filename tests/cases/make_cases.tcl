# Writes the measurement test inputs; each file's first lines say what it holds and its answer.
# Run from anywhere: tclsh tests/cases/make_cases.tcl. The files are committed; rerunning rewrites them unchanged.
set here [file dirname [file normalize [info script]]]

proc write {name header rows} {
    set f [open [file join $::here $name] w]
    foreach h $header {
        puts $f "# $h"
    }
    foreach r $rows {
        puts $f $r
    }
    close $f
}

# ---------------- rewake: en rises at 15 ns, sleeps of 10, 30 and 100 ns, 400 ns windows ----------------
# en's crossings: rise 15, fall 1015, rise 1025, fall 1425, rise 1455, fall 1855, rise 1955 ns; samples to 2349.8 ns
set rises {15e-9 1025e-9 1455e-9 1955e-9}
set falls {1015e-9 1425e-9 1855e-9}
set enRows {}
foreach r $rises f [concat $falls {{}}] {
    lappend enRows [format "%.9e 1" $r]
    if {$f ne ""} {
        lappend enRows [format "%.9e 0" $f]
    }
}
write rewake_en.txt {"en's 50% crossings for the rewake cases: t dir (1 rise, 0 fall)"} $enRows

# Level of an output at t: 1.8 V while en is low, else fin + (1.8 - fin) exp(-(t - rise)/tau) for the rise before t.
proc level {t fin taus} {
    set v 1.8
    foreach r $::rises f [concat $::falls {{}}] tau $taus {
        if {$t > $r && ($f eq "" || $t < $f)} {
            set v [expr {$fin + (1.8 - $fin) * exp(-($t - $r) / ($tau * 1e-9))}]
        }
    }
    return $v
}

proc samples {name header tausP tausN} {
    set rows {}
    for {set k 1} {$k <= 235} {incr k} {
        set t [expr {$k * 10e-9 - 0.2e-9}]
        lappend rows [format "%.9e %.9e %.9e" $t [level $t 1.60 $tausP] [level $t 1.62 $tausN]]
    }
    write $name $header $rows
}

# exact band crossings: vp tau * ln(0.2 / 1.56e-3) = tau * 4.85360, vn tau * ln(0.18 / 1.56e-3) = tau * 4.74824
samples rewake_a_samples.txt {
    "rewake case a: t vp vn once a period (k * 10 ns - 0.2 ns), en as rewake_en.txt; finals vp 1.60 V, vn 1.62 V"
    "each output 1.8 V while asleep, then an exponential from 1.8 V; taus (ns) of the first wake and re-wakes:"
    "vp 20 20 30 25, vn 20 15 35 10; re-wake crossings (ns): sleep 10: 97.07, sleep 30: 166.19 (vn), sleep 100: 121.34"
    "rewake_ns = 166.19"
} {20 20 30 25} {20 15 35 10}

samples rewake_b_samples.txt {
    "rewake case b: as case a, the worst re-wake first; taus (ns): vp 20 36 20 25, vn 20 15 20 10"
    "re-wake crossings (ns): sleep 10: 174.73 (vp), sleep 30: 97.07, sleep 100: 121.34; rewake_ns = 174.73"
} {20 36 20 25} {20 15 20 10}

# ---------------- powerdown: mean supply current over 100 ns windows after the clock stops ----------------
# i(t) = 0.5 uA + 2 uA exp(-t / 150 ns); windows end at 100, 200, ... 1500 ns
proc pdRows {base amp tau} {
    set rows {}
    for {set k 1} {$k <= 15} {incr k} {
        set a [expr {($k - 1) * 100e-9}]
        set b [expr {$k * 100e-9}]
        # exact mean over [a, b]
        set m [expr {$base + $amp * $tau * (exp(-$a / $tau) - exp(-$b / $tau)) / ($b - $a)}]
        lappend rows [format "%.9e %.9e" $b $m]
    }
    return $rows
}
write powerdown_settled.txt {
    "powerdown case: t_end i (A), mean supply current over 100 ns windows; 0.5 uA + 2 uA exp(-t / 150 ns)"
    "last window 0.500129 uA, the one before 0.500251 uA: settled (change 0.024 %); idd = 0.500129 uA"
} [pdRows 0.5e-6 2e-6 150e-9]
write powerdown_settled_hi.txt {
    "powerdown case: as powerdown_settled.txt, 1.2 uA + 1 uA exp(-t / 100 ns); last window 1.2000005 uA"
} [pdRows 1.2e-6 1e-6 100e-9]
write powerdown_falling.txt {
    "powerdown case: still falling, 0.5 uA + 2 uA exp(-t / 600 ns): the last two windows differ by 4.8 %; must fail"
} [pdRows 0.5e-6 2e-6 600e-9]

# ---------------- precharge: vbn once a period and the precharge's end ----------------
# en at 15 ns; vbn 0.85 V + 4 mV exp(-(t - 75 ns) / 30 ns) after the precharge ends at 75 ns; samples to 1.2 us
set rows {}
for {set k 1} {$k <= 120} {incr k} {
    set t [expr {$k * 10e-9 - 0.2e-9}]
    set v [expr {$t < 75e-9 ? 0.0 : 0.85 + 4e-3 * exp(-($t - 75e-9) / 30e-9)}]
    lappend rows [format "%.9e %.9e" $t $v]
}
write precharge_vbn.txt {
    "precharge case: t vbn once a period; en at 15 ns; 0.85 V + 4 mV exp(-(t - 75 ns) / 30 ns) from 75 ns"
    "with precharge_end.txt (the pulse ends at 75 ns, vbn 0.854 V): vbn_precharge_mv = 4.000, precharge_ns = 60"
} $rows
write precharge_end.txt {"precharge case: t_end vbn_end"} [list [format "%.9e %.9e" 75e-9 0.854]]
write precharge_end_low.txt {"precharge case: vbn 3 mV under its final level at the end: vbn_precharge_mv = 3.000"} \
    [list [format "%.9e %.9e" 75e-9 0.847]]

# ---------------- glitch, INL, wake: the product's levels ----------------
# v(outp) - v(outn) = R_L * I_LSB * (2 * units_on - units_total), with R_L * I_LSB = 400 ohm * 3.922 uA = 1.5688 mV.
set U [expr {400 * 3.922e-6}]
set T 10e-9
set VCLK 1.8

# Piecewise-linear value at each x of xs through the points (xp, fp): fp's ends outside, or left and right if given.
proc interp {xs xp fp {left ""} {right ""}} {
    if {$left eq ""} {
        set left [lindex $fp 0]
    }
    if {$right eq ""} {
        set right [lindex $fp end]
    }
    set n [llength $xp]
    set out {}
    foreach x $xs {
        if {$x < [lindex $xp 0]} {
            lappend out $left
            continue
        }
        if {$x > [lindex $xp end]} {
            lappend out $right
            continue
        }
        # j: the last point at or before x
        set j 0
        while {$j + 1 < $n && [lindex $xp $j+1] <= $x} {
            incr j
        }
        if {$j == $n - 1 || [lindex $xp $j] == $x} {
            lappend out [lindex $fp $j]
            continue
        }
        set slope [expr {([lindex $fp $j+1] - [lindex $fp $j]) / ([lindex $xp $j+1] - [lindex $xp $j])}]
        lappend out [expr {$slope * ($x - [lindex $xp $j]) + [lindex $fp $j]}]
    }
    return $out
}

proc sum {values} {
    set s 0
    foreach x $values {
        set s [expr {$s + $x}]
    }
    return $s
}

# ---------------- glitch: piecewise-linear waveforms, written at their breakpoints only ----------------

# Clock high at t = 0, falling edges (the update edges) at 5, 15, 25, 35, 45 ns; 100 ps edges.
proc clock_points {tEnd} {
    set pts [list 0.0 $::VCLK]
    set t 5e-9
    while {$t < $tEnd} {
        lappend pts [expr {$t - 0.05e-9}] $::VCLK [expr {$t + 0.05e-9}] 0.0 \
            [expr {$t + $::T / 2 - 0.05e-9}] 0.0 [expr {$t + $::T / 2 + 0.05e-9}] $::VCLK
        set t [expr {$t + $::T}]
    }
    return $pts
}

# Rows `t vd t vclk` at the breakpoints of the vd points (a flat list t v ...), the clock's up to tEnd, and extra.
proc glitch_rows {vd tEnd {pulse {}}} {
    set clk [clock_points $tEnd]
    set grid {}
    foreach {t v} $vd {
        lappend grid $t
    }
    foreach {t v} $clk {
        if {$t <= $tEnd} {
            lappend grid $t
        }
    }
    set extra {}
    if {[llength $pulse]} {
        lassign $pulse t0 base peak
        set extra [list $t0 [expr {$t0 + $base / 2}] [expr {$t0 + $base}]]
    }
    lappend grid {*}$extra $tEnd
    set grid [lsort -real -unique $grid]
    set tv {}
    set vv {}
    foreach {t v} $vd {
        lappend tv $t
        lappend vv $v
    }
    set v [interp $grid $tv $vv]
    if {[llength $pulse]} {
        set add [interp $grid $extra [list 0.0 $peak 0.0] 0.0 0.0]
        set v [lmap a $v b $add {expr {$a + $b}}]
    }
    set tc {}
    set vc {}
    foreach {t c} $clk {
        lappend tc $t
        lappend vc $c
    }
    set c [interp $grid $tc $vc]
    return [lmap t $grid a $v b $c {format "%.9e %.9e %.9e %.9e" $t $a $t $b}]
}

# Code 0 until update edge 1 (15 ns): full-scale step to 255; edge 2 (25 ns): to 127; edge 3 (35 ns): to 128.
# Each transition is a 1 ns ramp starting 0.5 ns after its edge (the carry's after carryDelay more).
proc glitch_case {name header carryDelay pulse} {
    set U $::U
    set tEnd 50.6e-9
    set vd [list 0.0 [expr {-255 * $U}] 15.5e-9 [expr {-255 * $U}] 16.5e-9 [expr {255 * $U}] \
        25.5e-9 [expr {255 * $U}] 26.5e-9 [expr {-$U}] \
        [expr {35.5e-9 + $carryDelay}] [expr {-$U}] [expr {36.5e-9 + $carryDelay}] $U $tEnd $U]
    write $name $header [glitch_rows $vd $tEnd $pulse]
}

glitch_case glitch_pulse.txt {
    "written by tests/cases/make_cases.tcl: wrdata-style columns t vd t vclk"
    "update (falling) edges at 5, 15, 25, 35, 45 ns; step 0->255 at edge 1, carry 127->128 at edge 3"
    "the carry is the full-scale step scaled by 1/255 plus a triangle of 20 mV x 0.4 ns at 35.3 ns:"
    "glitch_net_pvs = +4.000, glitch_pvs = 4.000, period_ns = 10"
} 0.0 {35.3e-9 0.4e-9 20e-3}
glitch_case glitch_late_carry.txt {
    "written by tests/cases/make_cases.tcl: wrdata-style columns t vd t vclk"
    "as glitch_pulse.txt without the triangle, the carry's ramp 0.2 ns later than the step's:"
    "glitch_net_pvs = -2 * 1.5688 mV * 0.2 ns = -0.62752"
} 0.2e-9 {}

# ---------------- INL / DNL: levels from segment weights (in units of I_LSB) ----------------

# Dict code -> volts for segment weights unary u1..u7 and binary b0..b4, in the order of codes.
proc levels_from_weights {unary binary codes} {
    set total [expr {[sum $unary] + [sum $binary]}]
    set out [dict create]
    foreach c $codes {
        set bits {}
        for {set j 0} {$j < 5} {incr j} {
            if {($c >> $j) & 1} {
                lappend bits [lindex $binary $j]
            }
        }
        set on [expr {[sum [lrange $unary 0 [expr {($c >> 5) - 1}]]] + [sum $bits]}]
        dict set out $c [expr {$::U * (2 * $on - $total)}]
    }
    return $out
}

set SEG {0 255 32 64 96 128 160 192 224 16 8 4 2 1}

proc write_levels {name header levels {order {}}} {
    if {![llength $order]} {
        set order [dict keys $levels]
    }
    set rows [lmap c $order {format "%d %.9e" $c [dict get $levels $c]}]
    write $name [concat [list "written by tests/cases/make_cases.tcl: `code volts`"] $header] $rows
}

write_levels levels_carry_step.txt {
    "14 segment codes; u4 carries 33 units, all others nominal: a 2 LSB step at 127->128"
    "full scale 256 units, LSB 256/255 units: dnl_max_lsb = 2*255/256 - 1 = 0.9921875 at code 128,"
    "inl_max_lsb = 127/256 = 0.49609 (code 128), inl_min_lsb = -127/256 (code 127)"
} [levels_from_weights {32 32 32 33 32 32 32} {1 2 4 8 16} $SEG]

set ramp [dict create]
for {set c 0} {$c < 256} {incr c} {
    dict set ramp $c [expr {$U * (2 * ($c + ($c >= 100 ? 1 : 0)) - 256)}]
}
write_levels levels_ramp_step_full.txt {
    "all 256 codes: an ideal ramp with one planted 2 LSB step at 99->100 (full scale 256 units)"
    "dnl_max_lsb = 2*255/256 - 1 = 0.9921875, dnl_min_lsb = 255/256 - 1 = -0.00390625"
    "inl_max_lsb = 155/256 = 0.60546875 (code 100), inl_min_lsb = -99/256 = -0.38671875 (code 99)"
} $ramp

write_levels levels_inl_pos.txt {
    "14 segment codes; unary errors +0.8, 0, -1.1, 0, 0, 0, +0.3 units (total 255):"
    "inl_max_lsb = +0.8, inl_min_lsb = -0.3, inl_lsb = 0.8; dnl_max_lsb = +0.8, dnl_min_lsb = -1.1"
} [levels_from_weights {32.8 32 30.9 32 32 32 32.3} {1 2 4 8 16} $SEG]
set neg [levels_from_weights {31.2 32 33.1 32 32 32 31.7} {1 2 4 8 16} $SEG]
write_levels levels_inl_neg.txt {
    "14 segment codes, lines in reverse code order; the mirror of levels_inl_pos.txt:"
    "inl_max_lsb = +0.3, inl_min_lsb = -0.8, inl_lsb = 0.8; dnl_max_lsb = +1.1, dnl_min_lsb = -0.8"
} $neg [lsort -integer -decreasing [dict keys $neg]]

write_levels levels_hold_u1_off.txt {
    "14 segment codes read while the latches hold; u1's latch holds it on the off side in every code, so it adds"
    "no current (weight 0), all others nominal: full scale 223 units, LSB 223/255 units;"
    "dnl_min_lsb = -31*255/223 - 1 = -36.44843 at code 32, dnl_max_lsb = 255/223 - 1 = 0.14350;"
    "inl_min_lsb = -32 (code 32), inl_max_lsb = 31*32/223 = 4.44843 (code 31)"
} [levels_from_weights {0 32 32 32 32 32 32} {1 2 4 8 16} $SEG]

set W_U {32.3 31.6 32.1 31.8 32.4 31.9 32.2}
set W_B {1.02 1.98 4.05 7.9 16.2}
set lw [levels_from_weights $W_U $W_B $SEG]
# +0.1 LSB on the measured full scale only
dict set lw 255 [expr {[dict get $lw 255] + 0.1 * $U * 2 * ([sum $W_U] + [sum $W_B]) / 255}]
write_levels levels_weights.txt [list \
    "14 segment codes from weights u1..u7 = [join $W_U {, }] units," \
    "b0..b4 = [join $W_B {, }] units; code 255 written 0.1 LSB above its superposed level" \
    "(sup_residual_lsb = +0.1); the test recomputes INL/DNL from the weights code by code"] $lw

# ---------------- wake: samples once a period just before the update edge ----------------

set T_EN 100e-9
set V_OFF 1.8
set DROP 0.2

proc wake_rows {tauP tauN {drift 0.0}} {
    set rows {}
    for {set k 0} {$k < 126} {incr k} {
        set t [expr {3e-9 + $k * $::T}]
        set x [expr {$t - $::T_EN}]
        if {$x < 0} {
            set vp $::V_OFF
            set vn $::V_OFF
        } else {
            set vp [expr {$::V_OFF - $::DROP + $::DROP * exp(-$x / $tauP) + $drift * $x}]
            set vn [expr {$::V_OFF - $::DROP + $::DROP * exp(-$x / $tauN)}]
        }
        lappend rows [format "%.9e %.9e %.9e" $t $vp $vn]
    }
    return $rows
}

proc crossing_ns {tau} {
    return [expr {$tau * log($::DROP / 1.56e-3) * 1e9}]
}

write wake_exp.txt [list \
    "written by tests/cases/make_cases.tcl: `t vp vn`, sampled at 3 ns + k * 10 ns; en at t_en = 100 ns" \
    "each output 1.8 V until t_en, then 1.6 V + 0.2 V exp(-(t - t_en)/tau); tau = 20 ns (vp), 30 ns (vn)" \
    [format "exact band crossings: vp %.3f ns, vn %.3f ns (wake_ns)" [crossing_ns 20e-9] [crossing_ns 30e-9]]] \
    [wake_rows 20e-9 30e-9]
write wake_drift.txt {
    "written by tests/cases/make_cases.tcl: as wake_exp.txt with vp drifting +1 mV/us after t_en"
    "(0.2 mV over the last 200 ns): the measurement must fail"
} [wake_rows 20e-9 30e-9 [expr {1e-3 / 1e-6}]]

# ---------------- post-wake: mid-code 128 settled, code 255 from the update edge at 220 ns ----------------

proc post_rows {tauP tauN} {
    set U $::U
    set rows {}
    for {set k 1} {$k < 71} {incr k} {
        set t [expr {$k * $::T - 0.2e-9}]
        # the outputs start moving 0.5 ns after the edge
        set x [expr {$t - 220.5e-9}]
        set vp0 [expr {$::V_OFF - 127 * $U}]
        set vp1 $::V_OFF
        set vn0 [expr {$::V_OFF - 128 * $U}]
        set vn1 [expr {$::V_OFF - 255 * $U}]
        if {$x < 0} {
            set vp $vp0
            set vn $vn0
        } else {
            set vp [expr {$vp1 + ($vp0 - $vp1) * exp(-$x / $tauP)}]
            set vn [expr {$vn1 + ($vn0 - $vn1) * exp(-$x / $tauN)}]
        }
        lappend rows [format "%.9e %.9e %.9e" $t $vp $vn]
    }
    return $rows
}

foreach {name tp tn} {wake_post255.txt 1.5e-9 2e-9 wake_post255_pslow.txt 2e-9 1.5e-9} {
    set ep [expr {127 * exp(-9.3e-9 / $tp)}]
    set en [expr {127 * exp(-9.3e-9 / $tn)}]
    set tpNs [format %g [expr {$tp * 1e9}]]
    set tnNs [format %g [expr {$tn * 1e9}]]
    write $name [list \
        "written by tests/cases/make_cases.tcl: `t vp vn`, sampled at k * 10 ns - 0.2 ns; code 255 from the" \
        "update edge at 220 ns, each output settling exponentially from 0.5 ns after it (tau $tpNs ns vp," \
        [format "%s ns vn); at the 229.8 ns sample: post_wake_p_lsb = 127 exp(-9.3/%s) = %.4f," $tnNs $tpNs $ep] \
        [format "post_wake_n_lsb = 127 exp(-9.3/%s) = %.4f" $tnNs $en]] \
        [post_rows $tp $tn]
}

# ---------------- glitch: a carry with a slow tail and a static error ----------------

# As glitch_pulse.txt's timing, the carry 127 -> 128 being the scaled step plus a static error (V, reached along the
# carry's ramp) and a tail that starts at tail V at the ramp's end (36.5 ns) and falls linearly to 0 over tailNs.
proc glitch_tail_case {name header static tail tailNs} {
    set U $::U
    set tEnd 50.6e-9
    set tTailEnd [expr {36.5e-9 + $tailNs * 1e-9}]
    set vd [list 0.0 [expr {-255 * $U}] 15.5e-9 [expr {-255 * $U}] 16.5e-9 [expr {255 * $U}] \
        25.5e-9 [expr {255 * $U}] 26.5e-9 [expr {-$U}] 35.5e-9 [expr {-$U}] \
        36.5e-9 [expr {$U + $static + $tail}] $tTailEnd [expr {$U + $static}] $tEnd [expr {$U + $static}]]
    write $name $header [glitch_rows $vd $tEnd]
}

glitch_tail_case glitch_tail_static.txt {
    "written by tests/cases/make_cases.tcl: wrdata-style columns t vd t vclk"
    "update (falling) edges at 5, 15, 25, 35, 45 ns; step 0->255 at edge 1, carry 127->128 at edge 3"
    "the carry is the scaled step plus a static error of +0.5 mV (reached along its 1 ns ramp) and"
    "a tail of +2 mV at the ramp's end (36.5 ns) falling linearly to 0 at 43.5 ns:"
    "glitch_net_pvs = 0.5 mV x (0.5 + 8.5) ns + 2 mV x (1 + 7) ns / 2 = 4.5 + 8.0 = 12.500"
} 0.5e-3 2e-3 7.0

# ---------------- wake: an output that rings out of the band after first entering it ----------------

# wake_exp.txt's vn, and vp = 1.6 V + 0.2 V exp(-x/20 ns) plus a triangle of +4 mV peaking at x = 150 ns (zero at
# 130 and 170 ns); as {t vp vn} triples.
proc ring_points {} {
    set pts {}
    for {set k 0} {$k < 126} {incr k} {
        set t [expr {3e-9 + $k * $::T}]
        set x [expr {$t - $::T_EN}]
        set ring [expr {4e-3 * max(0.0, 1.0 - abs($x - 150e-9) / 20e-9)}]
        if {$x < 0} {
            set vp $::V_OFF
            set vn $::V_OFF
        } else {
            set vp [expr {$::V_OFF - $::DROP + $::DROP * exp(-$x / 20e-9) + $ring}]
            set vn [expr {$::V_OFF - $::DROP + $::DROP * exp(-$x / 30e-9)}]
        }
        lappend pts [list $t $vp $vn]
    }
    return $pts
}

# The band's last exit by the wake rule (linear between the last sample outside and the next).
proc last_exit_ns {pts col} {
    set final [expr {[sum [lmap p [lrange $pts end-9 end] {lindex $p $col}]] / 10.0}]
    set dev [lmap p $pts {expr {[lindex $p $col] - $final}}]
    set k -1
    for {set i 0} {$i < [llength $dev]} {incr i} {
        if {abs([lindex $dev $i]) > 1.56e-3} {
            set k $i
        }
    }
    set dk [lindex $dev $k]
    set edge [expr {$dk < 0 ? -1.56e-3 : 1.56e-3}]
    set f [expr {($dk - $edge) / ($dk - [lindex $dev $k+1])}]
    set t0 [lindex $pts $k 0]
    return [expr {($t0 + $f * ([lindex $pts $k+1 0] - $t0) - $::T_EN) * 1e9}]
}

set ring [ring_points]
set exit [format %.3f [last_exit_ns $ring 1]]
write wake_ring.txt [list \
    "written by tests/cases/make_cases.tcl: `t vp vn`, sampled at 3 ns + k * 10 ns; en at t_en = 100 ns" \
    "vn as wake_exp.txt; vp as wake_exp.txt's plus a +4 mV triangle peaking 150 ns after en (zero at 130, 170):" \
    [format "vp first enters the band at %.3f ns, rings out of it, and leaves it for the last time" [crossing_ns 20e-9]] \
    "at $exit ns: wake_p_ns = $exit, wake_ns = wake_p_ns"] \
    [lmap p $ring {format "%.9e %.9e %.9e" {*}$p}]

# ---------------- function: codes with planted errors, off-side shares at the holds ----------------
# The clock starts low, rises at 5 ns and falls (update edge i) at (i + 1) * 10 ns. Code i reaches the outputs along
# a 1 ns ramp that starts 0.1 ns after update edge i, so a sample taken after the edge instead of 0.2 ns before it
# reads part of the next step.
set FUNCTION_CODES [concat {128 128 128} [lrepeat 21 0] [lrepeat 21 255] \
    {0 127 128 127 63 64 63 191 192 191 31 32 223 224 15 16 255 128 127 0 1 254 85 170 0}]
set fIndex -1
write function_codes.txt {"function case: the function bench's codes: index code"} \
    [lmap c $FUNCTION_CODES {format "%d %d" [incr fIndex] $c}]

proc update_clock {tEnd} {
    set pts [list 0.0 0.0]
    for {set k 0} {5e-9 + $k * $::T < $tEnd} {incr k} {
        set rise [expr {5e-9 + $k * $::T}]
        set fall [expr {$rise + $::T / 2}]
        lappend pts [expr {$rise - 0.05e-9}] 0.0 [expr {$rise + 0.05e-9}] $::VCLK
        if {$fall < $tEnd} {
            lappend pts [expr {$fall - 0.05e-9}] $::VCLK [expr {$fall + 0.05e-9}] 0.0
        }
    }
    return $pts
}

# Segment currents u1..u7, b4..b0 that sum to isrc, in the segments' weights.
proc segment_currents {isrc} {
    return [lmap w {32 32 32 32 32 32 32 16 8 4 2 1} {expr {$isrc * $w / 255.0}}]
}

# off0, off255: the off side's share (%) at codes 0 and 255; i0, i255: the segments' current (A) in the holds of 0
# and 255 (i0 up to index 23, i255 after); sink: the keep-alive current (A) on each output; errors: index -> planted
# error (LSB). The outputs follow the load currents through 400 ohm from 1.8 V; the planted codes sit around 1.6 V.
proc function_case {name header off0 off255 i0 i255 sink errors} {
    set codes $::FUNCTION_CODES
    set n [llength $codes]
    set vt 1.8
    set r 400.0
    set s0 [expr {$off0 / 100.0}]
    set s255 [expr {$off255 / 100.0}]
    set p0 [expr {$vt - $r * ((1 - $s0) * $i0 + $sink)}]
    set n0 [expr {$vt - $r * ($s0 * $i0 + $sink)}]
    set p255 [expr {$vt - $r * ($s255 * $i255 + $sink)}]
    set n255 [expr {$vt - $r * ((1 - $s255) * $i255 + $sink)}]
    set v0 [expr {$p0 - $n0}]
    set lsb [expr {(($p255 - $n255) - $v0) / 255.0}]
    set levels {}
    for {set i 0} {$i < $n} {incr i} {
        set c [lindex $codes $i]
        set isrc [expr {$i <= 23 ? $i0 : $i255}]
        # the holds at indices 3..23 and 24..44 creep to their last level: 0.01 LSB a period before it
        if {$c == 0} {
            set creep [expr {$i <= 23 ? (23 - $i) * 0.01 * $lsb : 0.0}]
            lappend levels [list [expr {$p0 - $creep}] $n0 $isrc]
        } elseif {$c == 255} {
            set creep [expr {$i <= 44 ? (44 - $i) * 0.01 * $lsb : 0.0}]
            lappend levels [list [expr {$p255 + $creep}] $n255 $isrc]
        } else {
            set e [expr {[dict exists $errors $i] ? [dict get $errors $i] : 0.0}]
            set vd [expr {$v0 + $c * $lsb + $e * $lsb}]
            lappend levels [list [expr {1.6 + $vd / 2}] [expr {1.6 - $vd / 2}] $isrc]
        }
    }
    set tEnd [expr {($n + 1) * $::T + 0.5e-9}]
    # vp, vn and I_src breakpoints
    set tv [list 0.0]
    foreach k {0 1 2} trace {pv nv sv} {
        set $trace [list [lindex $levels 0 $k]]
    }
    for {set i 1} {$i < $n} {incr i} {
        set te [expr {($i + 1) * $::T}]
        lappend tv [expr {$te + 0.1e-9}] [expr {$te + 1.1e-9}]
        foreach k {0 1 2} trace {pv nv sv} {
            lappend $trace [lindex $levels $i-1 $k] [lindex $levels $i $k]
        }
    }
    lappend tv $tEnd
    foreach k {0 1 2} trace {pv nv sv} {
        lappend $trace [lindex $levels end $k]
    }
    set clk [update_clock $tEnd]
    set tc {}
    set vc {}
    foreach {t c} $clk {
        lappend tc $t
        lappend vc $c
    }
    set grid [lsort -real -unique [concat $tv $tc]]
    set vp [interp $grid $tv $pv]
    set vn [interp $grid $tv $nv]
    set is [interp $grid $tv $sv]
    set c [interp $grid $tc $vc]
    set rows {}
    foreach t $grid a $vp b $vn k $c isrc $is {
        # load currents: into outp's load negative, outn's positive
        set row [format "%.12e %.12e %.12e %.12e %.12e %.12e %.12e %.9e" $t [expr {$a - $b}] $a $b \
            [expr {-($vt - $a) / $r}] [expr {($vt - $b) / $r}] $vt $k]
        foreach iseg [segment_currents $isrc] {
            append row [format " %.12e" $iseg]
        }
        lappend rows $row
    }
    write $name $header $rows
}

function_case function_a_wave.txt {
    "function case a: wrdata columns t vd vp vn ip in vdda vclk and the twelve segment currents, codes as"
    "function_codes.txt; codes 0 and 255 held from index 3 (21 periods each), each creeping 0.01 LSB a period to"
    "its last level; I_src 1.0020 mA in the hold of 0, 1.0008 mA in that of 255, no sink current"
    "off sides 0.05 % at 0 and 0.08 % at 255; planted errors +0.30 LSB at index 47 (code 128), -0.25 LSB at index 60"
    "code_error_lsb = 0.30, off_side_pct = 0.08, off_side_pct_code0 = 0.05, off_side_pct_code255 = 0.08"
    "fs_swing_v = 400 (0.9984 1.0008 + 0.999 1.0020) mV = 0.80007869, i_fs_ma = 1.0008, load_excess_ua = 0"
} 0.05 0.08 1.0020e-3 1.0008e-3 0.0 {47 0.30 60 -0.25}
function_case function_b_wave.txt {
    "function case b: as case a with the extremes the other way round; off sides 0.08 % at 0, 0.05 % at 255"
    "planted errors +0.25 LSB at index 47 (code 128), -0.30 LSB at index 60 (code 16)"
    "code_error_lsb = 0.30, off_side_pct = 0.08, off_side_pct_code0 = 0.08, off_side_pct_code255 = 0.05"
    "fs_swing_v = 400 (0.999 1.0008 + 0.9984 1.0020) mV = 0.8000784, i_fs_ma = 1.0008, load_excess_ua = 0"
} 0.08 0.05 1.0020e-3 1.0008e-3 0.0 {47 0.25 60 -0.30}
function_case function_sinks_wave.txt {
    "function case with keep-alive sinks: as case a with 20 uA more on each output (2 % of I_src)"
    "the output drops give 2.05 % and 2.08 % as off sides; the currents give the true shares"
    "code_error_lsb = 0.30, off_side_pct = 0.08, off_side_pct_code0 = 0.05, off_side_pct_code255 = 0.08"
    "fs_swing_v = 0.80007869, i_fs_ma = 1.0008, load_excess_ua = 40"
} 0.05 0.08 1.0020e-3 1.0008e-3 20e-6 {47 0.30 60 -0.25}

# ---------------- power: supply currents with a known mean over the window ----------------
# 12 codes; the window runs from update edge 2 (30 ns) to update edge 11 (120 ns). Inside it vdda's source carries
# -3 mA plus a triangle of -2 mA x 0.4 ns 0.1 ns after each update edge (+40 uA on average), vccd's -0.5 mA; outside
# it -1 mA and -0.1 mA before, -5 mA and -2 mA after, so a window off by a period moves the answer.
set fIndex -1
write power_codes.txt {"power case: 12 codes: index code"} \
    [lmap c {128 128 3 200 17 90 255 0 64 128 7 99} {format "%d %d" [incr fIndex] $c}]
proc power_rows {} {
    set tEnd [expr {13 * $::T + 0.5e-9}]
    set ta {0.0 29.5e-9 29.6e-9}
    set ia {-1e-3 -1e-3 -3e-3}
    for {set k 2} {$k <= 10} {incr k} {
        set te [expr {($k + 1) * $::T}]
        lappend ta [expr {$te + 0.1e-9}] [expr {$te + 0.3e-9}] [expr {$te + 0.5e-9}]
        lappend ia -3e-3 -5e-3 -3e-3
    }
    lappend ta 120.6e-9 120.7e-9 $tEnd
    lappend ia -3e-3 -5e-3 -5e-3
    set tl {0.0 29.5e-9 29.6e-9 120.6e-9 120.7e-9}
    lappend tl $tEnd
    set il {-0.1e-3 -0.1e-3 -0.5e-3 -0.5e-3 -2e-3 -2e-3}
    set clk [update_clock $tEnd]
    set tc {}
    set vc {}
    foreach {t c} $clk {
        lappend tc $t
        lappend vc $c
    }
    set grid [lsort -real -unique [concat $ta $tl $tc]]
    set rows {}
    foreach t $grid a [interp $grid $ta $ia] l [interp $grid $tl $il] c [interp $grid $tc $vc] {
        lappend rows [format "%.12e 1.8 %.12e 1.8 %.12e %.9e" $t $a $l $c]
    }
    return $rows
}
write power_wave.txt {
    "power case: wrdata columns t vdda i_vdda vccd i_vccd vclk, codes as power_codes.txt; supplies at 1.8 V"
    "p_vdda_mw = 1.8 x 3.04 = 5.472, p_vccd_mw = 1.8 x 0.5 = 0.9, p_ref_mw = 1.8 x 0.05 = 0.09, power_mw = 6.462"
} [power_rows]

# ---------------- replica_loop: the bench's picks ----------------
proc picks {ph1 ph2 g180u g180b} {
    return [list "dc1 = 3.24105" "dc2 = 3.24105" "ugf1 = 4.82031e+06" "ugf2 = 4.83682e+06" "ph1 = $ph1" \
        "ph2 = $ph2" "f180u = 2.44552e+07" "f180b = 3.11723e+07" "g180u = $g180u" "g180b = $g180b"]
}
write replica_loop_a.txt {
    "replica_loop case a: the unary load has the worse phase, b0 the worse gain margin"
    "pm_unary_deg = 85.74, pm_b0_deg = 88.785, pm_deg = 85.74; gm_unary_db = 20 log10 4 = 12.0412,"
    "gm_b0_db = 20 log10 2 = 6.0206, gm_db = 6.0206"
} [picks -94.26 -91.215 0.25 0.5]
write replica_loop_b.txt {
    "replica_loop case b: as case a with the loads the other way round: pm_deg = 85.74, gm_db = 6.0206"
} [picks -91.215 -94.26 0.5 0.25]

# ---------------- replica wake: each vsw rising exponentially from en ----------------
# en at 100 ns; points at 3 ns + k * 10 ns to 1.303 us; vsw_k = 0.6 V (1 - exp(-(t - t_en)/tau_k)), tau_k = 8 + 3k ns
# for u1 .. u7, b4 .. b0 (k = 0 .. 11)
set rows {}
for {set j 0} {$j < 131} {incr j} {
    set t [expr {3e-9 + $j * $T}]
    set x [expr {$t - $T_EN}]
    set row [format %.12e $t]
    for {set k 0} {$k < 12} {incr k} {
        set tau [expr {(8 + 3 * $k) * 1e-9}]
        append row [format " %.12e" [expr {$x < 0 ? 0.0 : 0.6 * (1 - exp(-$x / $tau))}]]
    }
    lappend rows $row
}
write replica_wake.txt {
    "replica wake case: wrdata columns t vsw_u1 .. vsw_u7 vsw_b4 .. vsw_b0; en at t_en = 100 ns"
    "vsw_k = 0.6 V (1 - exp(-(t - t_en)/tau_k)), tau_k = 8 + 3k ns: the last point outside 2% lies before"
    "tau_k ln 50 = 3.912 tau_k after en, on the 10 ns grid at 3 ns + 10 ns j: replica_u1_ns = 23, replica_b0_ns = 153"
} $rows

# ---------------- ready: the sequencer's ready after en ----------------
# en at t_en = 100 ns; points every 1 ns to 400 ns; ready 0 V, then a 2 ns ramp to 1.8 V from t_en + x0
proc ready_rows {x0 {fallAt ""}} {
    set rows {}
    for {set j 0} {$j <= 400} {incr j} {
        set t [expr {$j * 1e-9}]
        set x [expr {$t - $::T_EN - $x0}]
        set v [expr {$x <= 0 ? 0.0 : ($x >= 2e-9 ? 1.8 : 1.8 * $x / 2e-9)}]
        if {$fallAt ne "" && $t >= $fallAt} {
            set v 0.0
        }
        lappend rows [format "%.12e %.12e" $t $v]
    }
    return $rows
}
write ready_early.txt {
    "ready case: wrdata `t v(ready)`; en at t_en = 100 ns; ready ramps 0 to 1.8 V over 2 ns from 180 ns after t_en:"
    "its half-swing crossing is 181 ns after en"
} [ready_rows 180e-9]
write ready_late.txt {
    "ready case: as ready_early.txt, the ramp from 189 ns after t_en: crossing 190 ns after en"
} [ready_rows 189e-9]
write ready_pulse.txt {
    "ready case: as ready_early.txt, falling again at 350 ns: ready must stay high, so the measurement fails"
} [ready_rows 180e-9 350e-9]

# ---------------- holdmargin: latch clocks and s/sb lines, piecewise linear ----------------
# vdda 1.8 V, vccd 1.62 V. Each latch's cke falls over 0.2 ns centred on its close (5.6, 15.6, 25.6 ns; b4's latch
# 0.08 ns later) and rises over 0.2 ns centred on 10.6 and 20.6 ns. s starts low and sb high; a move is a 0.2 ns
# ramp to the other rail, 10 % of vccd 0.02 ns after its start. moves: segment -> line -> ramp starts (ns).
set HM_SEGMENTS {u1 u2 u3 u4 u5 u6 u7 b4 b3 b2 b1 b0}

proc holdmargin_case {name header moves} {
    set vdda 1.8
    set vccd 1.62
    set tEnd 30e-9
    set grid {}
    for {set k 0} {$k <= 60} {incr k} {
        lappend grid [expr {$k * 0.5e-9}]
    }
    set columns {}
    foreach seg $::HM_SEGMENTS {
        set late [expr {$seg eq "b4" ? 0.08 : 0.0}]
        set tc {0.0}
        set vc [list $vdda]
        foreach close {5.6 15.6 25.6} open {10.6 20.6 {}} {
            set c [expr {$close + $late}]
            lappend tc [expr {($c - 0.1) * 1e-9}] [expr {($c + 0.1) * 1e-9}]
            lappend vc $vdda 0.0
            if {$open ne ""} {
                lappend tc [expr {($open - 0.1) * 1e-9}] [expr {($open + 0.1) * 1e-9}]
                lappend vc 0.0 $vdda
            }
        }
        set lines {}
        foreach line {s sb} level [list 0.0 $vccd] {
            set tl {0.0}
            set vl [list $level]
            set starts [expr {[dict exists $moves $seg $line] ? [dict get $moves $seg $line] : {}}]
            foreach m $starts {
                set other [expr {$level == 0.0 ? $vccd : 0.0}]
                lappend tl [expr {$m * 1e-9}] [expr {($m + 0.2) * 1e-9}]
                lappend vl $level $other
                set level $other
            }
            lappend lines $tl $vl
        }
        lappend columns $tc $vc {*}$lines
        lappend grid {*}$tc {*}[lindex $lines 0] {*}[lindex $lines 2]
    }
    set grid [lsort -real -unique $grid]
    set values {}
    foreach {tp vp} $columns {
        lappend values [interp $grid $tp $vp]
    }
    set rows {}
    for {set i 0} {$i < [llength $grid]} {incr i} {
        set row [format "%.12e %.4f %.4f" [lindex $grid $i] $vdda $vccd]
        foreach col $values {
            append row [format " %.12e" [lindex $col $i]]
        }
        lappend rows $row
    }
    write $name $header $rows
}

# every line launched at 6.0 ns and back at 16.0 ns unless a case says otherwise; nothing moves after 25.6 ns
proc holdmargin_moves {changes} {
    set moves {}
    foreach seg $::HM_SEGMENTS {
        foreach line {s sb} {
            dict set moves $seg $line {6.0 16.0}
        }
    }
    foreach {seg line starts} $changes {
        dict set moves $seg $line $starts
    }
    return $moves
}

holdmargin_case holdmargin_late_second.txt {
    "holdmargin case: wrdata columns t vdda vccd, then cke s sb for u1 .. u7, b4 .. b0; vdda 1.8 V, vccd 1.62 V"
    "latches close at 5.6, 15.6, 25.6 ns (b4's 0.08 ns later) and open at 10.6, 20.6 ns; lines launched at 6.0 and"
    "16.0 ns, their 10 % points 0.02 ns later; u3's s launched at 5.90 ns (margin 0.32), b1's sb at 15.83 ns"
    "hold_margin_ns = 0.25 (b1 at 15.6 ns); the latest close against the first move anywhere would give 0.17"
} [holdmargin_moves {u3 s {5.90 16.0} b1 sb {6.0 15.83}}]

holdmargin_case holdmargin_late_first.txt {
    "holdmargin case: as holdmargin_late_second.txt with the edges the other way round: b1's sb launched at"
    "5.83 ns, u3's s at 15.90 ns; hold_margin_ns = 0.25 (b1 at 5.6 ns)"
} [holdmargin_moves {b1 sb {5.83 16.0} u3 s {6.0 15.90}}]

holdmargin_case holdmargin_early.txt {
    "holdmargin case: as holdmargin_late_second.txt with u6's s launched at 15.45 ns, before its latch closes at"
    "15.6 ns: hold_margin_ns = -0.13"
} [holdmargin_moves {u3 s {5.90 16.0} b1 sb {6.0 15.83} u6 s {6.0 15.45}}]
