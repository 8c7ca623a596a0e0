# The real-number model's parameters from the model bench's block runs at one corner.
#
# Inputs, in the run's folder (or --dir):
#   model_levels.txt  `code vd ip in`: the staircase's codes (STAIRCASE below), each read settled; vd = v(outp) -
#                     v(outn), ip and in the load resistors' currents
#   model_ac.txt      `hz re im`: the differential output impedance
#   model_wave.txt    `t vd t vclk`: the whole staircase run; its falling clock crossings are the update edges
#                     (meas/settle.tcl's rule), edge i bringing the staircase's code i
# The step's shape comes only from single-segment steps that end at code 0 or 255, the state a full-scale step ends
# in: every cascode on the output that the segment joins is on, and the output that it leaves carries no current.
# At fast, steps that end elsewhere had another tail than the full-scale step's (doc/failures.md). The staircase
# has such a step for u1, u7 and each binary segment (w -> 0 or 223 -> 255), and one step each for u2..u6, the
# same cell as u1 and u7, away from the ends.
# Rules:
#   r_load            (vd(255) - vd(0)) / ((in - ip)(255) - (in - ip)(0))
#   c_load            Im(Y) / (2 pi f) for each output, Y = 2 / Z_d
#   i_seg_K           half the step of (in - ip) at a step that switches segment K alone, with its sign, negated
#                     for a step that turns it off
#   shape             a segment's step s_K(x) = (vd(t_E + x) - vd(t_E)) / (level after - vd(t_E)) on a 50 ps grid
#                     over 20 ns, at its step that ends at code 0 or 255; u2..u6 take the mean of u1's and u7's.
#                     The sum of the twelve weighted by 2 R_L |i_seg_K| is fitted (least squares of the residual
#                     1 - s, relative to |1 - s| + 0.002) by the model's own step: three first-order current
#                     parts (tau_sw; a_mid, tau_mid; a_tail, tau_tail) from a common delay, through R_L C_L
#   t_delay_K         the fitted delay plus the 50% crossing of the segment's own step (the one ending at 0 or 255
#                     where there is one) less the sum's
# Writes the parameters ("name value", SI units) to --out and prints the main ones as figures.
#
# Usage: tclsh meas/model_params.tcl ?--dir DIR? ?--out FILE?

source [file join [file dirname [file normalize [info script]]] table.tcl]
source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval ::model_params {
    # a flush code first; the steps 0 -> w and 0 -> 159 are there to reach the next step
    variable STAIRCASE {128 96 64 32 0 16 0 8 0 4 0 2 0 1 0 159 191 223 255}
    variable SEGMENTS {u1 u2 u3 u4 u5 u6 u7 b4 b3 b2 b1 b0}
    variable DX 50e-12
    variable NX 400
    variable FLOOR 0.002
    # a step smaller than this cannot be timed
    variable LEAST_STEP 1e-4
}

# The model's normalised residual 1 - s(x) for a unit current step at delay td: each part (share, tau) through the
# output pole tau_out.
proc ::model_params::part {x tau tau_out} {
    if {$x <= 0.0} {
        return 1.0
    }
    if {abs($tau - $tau_out) < 1e-6 * $tau_out} {
        return [expr {(1.0 + $x / $tau_out) * exp(-$x / $tau_out)}]
    }
    return [expr {($tau * exp(-$x / $tau) - $tau_out * exp(-$x / $tau_out)) / ($tau - $tau_out)}]
}

# p: td, ln tau_sw, a_mid, ln tau_mid, a_tail, ln tau_tail
proc ::model_params::residual {p x tau_out} {
    lassign $p td lsw amid lmid atail ltail
    set y [expr {$x - $td}]
    return [expr {(1.0 - $amid - $atail) * [part $y [expr {exp($lsw)}] $tau_out]
                  + $amid * [part $y [expr {exp($lmid)}] $tau_out]
                  + $atail * [part $y [expr {exp($ltail)}] $tau_out]}]
}

proc ::model_params::cost {p r tau_out} {
    variable DX
    variable FLOOR
    set sum 0.0
    set j 0
    foreach rd $r {
        set e [expr {([residual $p [expr {$j * $DX}] $tau_out] - $rd) / (abs($rd) + $FLOOR)}]
        set sum [expr {$sum + $e * $e}]
        incr j
    }
    return [expr {$sum / [llength $r]}]
}

# Nelder-Mead from p0 with initial steps; returns {p cost}.
proc ::model_params::minimise {p0 steps r tau_out iterations} {
    set n [llength $p0]
    set simplex [list $p0]
    for {set i 0} {$i < $n} {incr i} {
        set q $p0
        lset q $i [expr {[lindex $q $i] + [lindex $steps $i]}]
        lappend simplex $q
    }
    set f {}
    foreach q $simplex {
        lappend f [cost $q $r $tau_out]
    }
    for {set it 0} {$it < $iterations} {incr it} {
        set order [lsort -real -indices $f]
        set s2 {}
        set f2 {}
        foreach i $order {
            lappend s2 [lindex $simplex $i]
            lappend f2 [lindex $f $i]
        }
        set simplex $s2
        set f $f2
        set centre [lrepeat $n 0.0]
        for {set i 0} {$i < $n} {incr i} {
            for {set k 0} {$k < $n} {incr k} {
                lset centre $k [expr {[lindex $centre $k] + [lindex $simplex $i $k] / $n}]
            }
        }
        set worst [lindex $simplex end]
        set reflected [lmap c $centre w $worst {expr {2.0 * $c - $w}}]
        set fr [cost $reflected $r $tau_out]
        if {$fr < [lindex $f 0]} {
            set expanded [lmap c $centre w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set fe [cost $expanded $r $tau_out]
            if {$fe < $fr} {
                lset simplex end $expanded
                lset f end $fe
            } else {
                lset simplex end $reflected
                lset f end $fr
            }
        } elseif {$fr < [lindex $f end-1]} {
            lset simplex end $reflected
            lset f end $fr
        } else {
            set contracted [lmap c $centre w $worst {expr {0.5 * ($c + $w)}}]
            set fc [cost $contracted $r $tau_out]
            if {$fc < [lindex $f end]} {
                lset simplex end $contracted
                lset f end $fc
            } else {
                set best [lindex $simplex 0]
                for {set i 1} {$i <= $n} {incr i} {
                    set q [lmap b $best s [lindex $simplex $i] {expr {0.5 * ($b + $s)}}]
                    lset simplex $i $q
                    lset f $i [cost $q $r $tau_out]
                }
            }
        }
    }
    set i [lindex [lsort -real -indices $f] 0]
    return [list [lindex $simplex $i] [lindex $f $i]]
}

# 1 when segment k (0..11: u1..u7, b4..b0) steers its current to the side that raises vd at this code
proc ::model_params::on {code k} {
    if {$k < 7} {
        return [expr {($code >> 5) >= $k + 1}]
    }
    return [expr {($code >> (11 - $k)) & 1}]
}

# The staircase's steps {i direction} that switch segment k alone: edge i, direction 1 on, -1 off.
proc ::model_params::steps_of {k} {
    variable STAIRCASE
    set found {}
    for {set i 1} {$i < [llength $STAIRCASE]} {incr i} {
        set moved {}
        for {set m 0} {$m < 12} {incr m} {
            if {[on [lindex $STAIRCASE $i] $m] != [on [lindex $STAIRCASE [expr {$i - 1}]] $m]} {
                lappend moved $m
            }
        }
        if {$moved eq [list $k]} {
            lappend found [list $i [expr {[on [lindex $STAIRCASE $i] $k] ? 1 : -1}]]
        }
    }
    if {![llength $found]} {
        ::meas::fail "the staircase never switches segment $k alone"
    }
    return $found
}

# Segment k's timed step {i direction shaped}: its step that ends at code 0 or 255 (shaped 1), else its first one.
proc ::model_params::timed_step {k} {
    variable STAIRCASE
    set steps [steps_of $k]
    foreach step $steps {
        if {[lindex $STAIRCASE [lindex $step 0]] in {0 255}} {
            return [list {*}$step 1]
        }
    }
    return [list {*}[lindex $steps 0] 0]
}

# First x on the grid (interpolated) at which the list s reaches level; an error if it never does.
proc ::model_params::crossing {s level what} {
    variable DX
    set prev [lindex $s 0]
    for {set j 1} {$j < [llength $s]} {incr j} {
        set v [lindex $s $j]
        if {$prev < $level && $v >= $level} {
            return [expr {($j - 1 + ($level - $prev) / ($v - $prev)) * $DX}]
        }
        set prev $v
    }
    ::meas::fail "$what never reaches [expr {$level * 100}]% of its step"
}

proc ::model_params::read_ac {path} {
    set rows [::meas::read_table $path 3 1]
    if {[llength $rows] != 1} {
        ::meas::fail "$path: [llength $rows] data lines, expected 1"
    }
    lassign [lindex $rows 0] hz re im
    if {$hz <= 0} {
        ::meas::fail "$path: frequency $hz is not positive"
    }
    set m2 [expr {$re * $re + $im * $im}]
    if {$m2 <= 0} {
        ::meas::fail "$path: zero impedance"
    }
    # Y = 2 / Z_d = 2 (re - j im) / |Z_d|^2 for each output
    set c [expr {-2.0 * $im / $m2 / (2.0 * acos(-1) * $hz)}]
    if {$c <= 0} {
        ::meas::fail "$path: the output admittance is not capacitive (C = $c F)"
    }
    return $c
}

proc ::model_params::measure {dir} {
    variable STAIRCASE
    variable SEGMENTS
    variable DX
    variable NX
    variable LEAST_STEP

    # static: levels and currents
    set levels [::meas::read_table [file join $dir model_levels.txt] 4 [llength $STAIRCASE]]
    if {[lmap c [::meas::column $levels 0] {expr {round($c) == $c ? int($c) : $c}}] ne $STAIRCASE} {
        ::meas::fail "[file join $dir model_levels.txt]: codes [::meas::column $levels 0], expected $STAIRCASE"
    }
    set diff {}
    foreach row $levels {
        lassign $row code vd ip in
        lappend diff [expr {$in - $ip}]
        set at_code([expr {int($code)}]) [list $vd [expr {$in - $ip}]]
    }
    lassign $at_code(0) v_zero d_zero
    lassign $at_code(255) v_full d_full
    set span [expr {$d_full - $d_zero}]
    set vspan [expr {$v_full - $v_zero}]
    if {$span <= 0 || $vspan <= 0} {
        ::meas::fail "[file join $dir model_levels.txt]: code 255 is not above code 0 (outputs swapped)"
    }
    set r_load [expr {$vspan / $span}]
    set c_load [read_ac [file join $dir model_ac.txt]]
    set tau_out [expr {$r_load * $c_load}]
    set params [dict create r_load $r_load c_load $c_load]

    # dynamic: each segment's step on the grid
    set path [file join $dir model_wave.txt]
    set rows [::meas::read_table $path 4]
    set t [::meas::column $rows 0]
    set v [::meas::column $rows 1]
    set edges [::settle::falling_edges $t [::meas::column $rows 3]]
    if {[llength $edges] != [llength $STAIRCASE]} {
        ::meas::fail "$path: [llength $edges] update edges, expected [llength $STAIRCASE] (a flush code and the staircase)"
    }
    if {[lindex $edges end] + $NX * $DX > [lindex $t end]} {
        ::meas::fail "$path: the file ends before the last step's 20 ns"
    }
    set shapes [dict create]
    set k 0
    foreach name $SEGMENTS {
        lassign [timed_step $k] i direction shaped
        set te [lindex $edges $i]
        set v0 [::settle::at $t $v $te]
        set dv [expr {[lindex $levels $i 1] - $v0}]
        if {abs($dv) < $LEAST_STEP} {
            ::meas::fail [format "%s: segment %s's step is %.3g V: too small to time" $path $name $dv]
        }
        set s {}
        for {set j 0} {$j <= $NX} {incr j} {
            lappend s [expr {([::settle::at $t $v [expr {$te + $j * $DX}]] - $v0) / $dv}]
        }
        set t50($k) [crossing $s 0.5 "segment $name"]
        if {$shaped} {
            dict set shapes $k $s
        }
        dict set params i_seg_$k [expr {0.5 * $direction * ([lindex $diff $i] - [lindex $diff [expr {$i - 1}]])}]
        incr k
    }

    # the unary cell's shape: the mean of u1's and u7's
    foreach k {0 6} {
        if {![dict exists $shapes $k]} {
            ::meas::fail "segment [lindex $SEGMENTS $k] has no step that ends at code 0 or 255"
        }
    }
    set unary [lmap a [dict get $shapes 0] b [dict get $shapes 6] {expr {0.5 * ($a + $b)}}]
    set sum [lrepeat [expr {$NX + 1}] 0.0]
    set total 0.0
    for {set k 0} {$k < [llength $SEGMENTS]} {incr k} {
        if {[dict exists $shapes $k]} {
            set s [dict get $shapes $k]
        } elseif {$k < 7} {
            set s $unary
        } else {
            ::meas::fail "segment [lindex $SEGMENTS $k] has no step that ends at code 0 or 255"
        }
        set w [expr {2.0 * $r_load * abs([dict get $params i_seg_$k])}]
        set sum [lmap y $sum y_k $s {expr {$y + $w * $y_k}}]
        set total [expr {$total + $w}]
    }
    set r {}
    set s {}
    foreach y $sum {
        lappend s [expr {$y / $total}]
        lappend r [expr {1.0 - $y / $total}]
    }
    set t50_sum [crossing $s 0.5 "the segments' summed step"]
    set t10 [crossing $s 0.1 "the segments' summed step"]
    set t90 [crossing $s 0.9 "the segments' summed step"]

    # fit from the sum's own crossings: delay at its 10% point, the fast part from its 10-90% time
    set tau0 [expr {max(($t90 - $t10) / log(9.0), 10e-12)}]
    set p [list $t10 [expr {log($tau0)}] -0.5 [expr {log($tau_out)}] 0.002 [expr {log(5e-9)}]]
    set steps [list 2e-10 0.5 0.3 0.5 0.002 0.5]
    foreach iterations {600 600 600} {
        lassign [minimise $p $steps $r $tau_out $iterations] p fit
    }
    lassign $p td lsw amid lmid atail ltail
    dict set params tau_sw [expr {exp($lsw)}]
    dict set params a_mid $amid
    dict set params tau_mid [expr {exp($lmid)}]
    dict set params a_tail $atail
    dict set params tau_tail [expr {exp($ltail)}]
    set lo ""
    set hi ""
    for {set k 0} {$k < [llength $SEGMENTS]} {incr k} {
        set d [expr {$td + $t50($k) - $t50_sum}]
        if {$d < 0} {
            ::meas::fail [format "segment %s's delay comes out negative (%.3g s)" [lindex $SEGMENTS $k] $d]
        }
        dict set params t_delay_$k $d
        if {$lo eq "" || $d < $lo} { set lo $d }
        if {$hi eq "" || $d > $hi} { set hi $d }
    }
    set i_fs 0.0
    for {set k 0} {$k < [llength $SEGMENTS]} {incr k} {
        set i_fs [expr {$i_fs + abs([dict get $params i_seg_$k])}]
    }
    set figures [dict create r_load_ohm $r_load c_load_pf [expr {$c_load * 1e12}] \
        tau_out_ps [expr {$tau_out * 1e12}] tau_sw_ps [expr {exp($lsw) * 1e12}] a_mid $amid \
        tau_mid_ps [expr {exp($lmid) * 1e12}] a_tail_pct [expr {$atail * 100}] \
        tau_tail_ns [expr {exp($ltail) * 1e9}] t_delay_ps [expr {$td * 1e12}] \
        t_delay_spread_ps [expr {($hi - $lo) * 1e12}] i_fs_ma [expr {$i_fs * 1e3}] \
        fit_rms [expr {sqrt($fit)}]]
    return [list $params $figures]
}

proc ::model_params::write {path params} {
    set f [open $path w]
    puts $f "# model parameters from this corner's block runs, written by meas/model_params.tcl"
    dict for {k v} $params {
        puts $f [format "%s %.9e" $k $v]
    }
    close $f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::meas::main model_params.tcl {
        lassign [::meas::options $argv {dir "" out ""}] opts words
        if {[llength $words]} {
            ::meas::fail "unexpected argument '[lindex $words 0]' (usage: model_params.tcl ?--dir DIR? ?--out FILE?)"
        }
        set dir [dict get $opts dir]
        if {$dir eq ""} {
            set dir [file dirname [::meas::run_file model_levels.txt]]
        }
        set out [dict get $opts out]
        if {$out eq ""} {
            set out [file join $dir model.params]
        }
        lassign [::model_params::measure $dir] params figures
        ::model_params::write $out $params
        dict for {k v} $figures {
            ::meas::figure $k $v
        }
    }
}
