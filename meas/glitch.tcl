# Mid-scale carry glitch: net area of the 127 -> 128 transition less the full-scale step scaled to one LSB.
#
# Input: `wrdata glitch_wave.txt vd v(clk)`, four columns t vd t vclk, vd = v(outp) - v(outn) in volts, taken as
# piecewise linear between the written points, so the integrals are exact for it. Update edges are the falling
# crossings of vclk at half its swing; a crossing counts once the clock has been above 70% of its swing since the
# last one. T is the median spacing of the update edges, and every spacing must lie within 1% of it. Edge indices
# are 0-based.
#
# Rule:
#   glitch = integral over tau in [0, T] of
#            [vd(t_c + tau) - vd_pre(t_c)] - (1/255) [vd(t_s + tau) - vd_pre(t_s)]
#   t_s is the update edge of the full-scale step 0 -> 255 (--step-edge), t_c that of a carry 127 -> 128
#   (--carry-edge, once a carry). vd_pre(t_e) is the mean of vd over [t_e - T/10, t_e]. The step must rise, or the
#   outputs are swapped. With several carries the worst |glitch| decides.
#
# Prints glitch_pvs (the worst |glitch|), glitch_net_pvs (that carry's signed glitch), period_ns, and with more than
# one carry glitch_carryK_pvs (signed, K from 1 in the order given).
#
# Usage: tclsh meas/glitch.tcl ?glitch_wave.txt? --step-edge N --carry-edge M ?--carry-edge M2 ...?

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval ::glitch {
    variable FILE glitch_wave.txt
    variable PRE_FRACTION 0.1
    variable PERIOD_TOL 0.01
}

# Running integral of the piecewise-linear v(t) at each sample.
proc ::glitch::cumulative {t v} {
    set cum [list 0.0]
    set sum 0.0
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set sum [expr {$sum + 0.5 * ([lindex $v $i] + [lindex $v $i-1]) * ([lindex $t $i] - [lindex $t $i-1])}]
        lappend cum $sum
    }
    return $cum
}

# Integral of v from t[0] to x, with cum from cumulative.
proc ::glitch::primitive {t v cum x} {
    # i: the last sample at or before x, kept within the segments
    set i [expr {min(max([::meas::after $t $x] - 1, 0), [llength $t] - 2)}]
    set ta [lindex $t $i]
    set tb [lindex $t $i+1]
    set va [lindex $v $i]
    set vb [lindex $v $i+1]
    set vx [expr {$va + ($vb - $va) * ($x - $ta) / ($tb - $ta)}]
    return [expr {[lindex $cum $i] + 0.5 * ($va + $vx) * ($x - $ta)}]
}

proc ::glitch::integral {t v cum a b} {
    return [expr {[primitive $t $v $cum $b] - [primitive $t $v $cum $a]}]
}

# Figures as a dict (in print order); an error when the input can't decide them.
proc ::glitch::measure {path stepEdge carries} {
    variable PRE_FRACTION
    variable PERIOD_TOL
    if {![llength $carries]} {
        ::meas::fail "no carry edge given"
    }
    foreach e [concat [list $stepEdge] $carries] {
        if {![string is integer -strict $e]} {
            ::meas::fail "edge index '$e' is not an integer"
        }
    }
    if {[llength [lsort -unique -integer $carries]] != [llength $carries]} {
        ::meas::fail "a carry edge is given twice"
    }
    set rows [::meas::read_table $path 4]
    set t [::meas::column $rows 0]
    set vd [::meas::column $rows 1]
    set vclk [::meas::column $rows 3]
    set n 0
    foreach ti $t t2 [::meas::column $rows 2] {
        incr n
        if {abs($ti - $t2) > 1e-9 * abs($t2)} {
            ::meas::fail "$path: the two time columns differ at data line $n (not `wrdata vd v(clk)` output)"
        }
    }
    ::meas::check_rising $t $path
    if {$stepEdge < 0 || [tcl::mathfunc::min {*}$carries] < 0} {
        ::meas::fail "edge indices are 0-based and must not be negative"
    }
    if {$stepEdge in $carries} {
        ::meas::fail "the step edge and a carry edge are the same edge"
    }
    set edges [::meas::falling_edges $t $vclk]
    set need [expr {max($stepEdge, [tcl::mathfunc::max {*}$carries]) + 1}]
    if {[llength $edges] < $need} {
        ::meas::fail "$path: [llength $edges] update (falling) clock edges, edge [expr {$need - 1}] is missing"
    }
    if {[llength $edges] < 2} {
        ::meas::fail "$path: one update edge only, no clock period"
    }
    set gaps {}
    for {set i 1} {$i < [llength $edges]} {incr i} {
        lappend gaps [expr {[lindex $edges $i] - [lindex $edges $i-1]}]
    }
    set period [::meas::median $gaps]
    set k 0
    foreach g $gaps {
        if {abs($g - $period) > $PERIOD_TOL * $period} {
            ::meas::fail [format "%s: irregular clock: update edges %d and %d are %.4g ns apart, median period %.4g ns (an edge missing or extra)" \
                $path $k [expr {$k + 1}] [expr {$g * 1e9}] [expr {$period * 1e9}]]
        }
        incr k
    }
    set ts [lindex $edges $stepEdge]
    set tcs {}
    foreach c $carries {
        lappend tcs [lindex $edges $c]
    }
    set w [expr {$PRE_FRACTION * $period}]
    set checks [list step $ts]
    set k 0
    foreach tc $tcs {
        lappend checks "carry [incr k]" $tc
    }
    foreach {name te} $checks {
        if {$te - $w < [lindex $t 0]} {
            ::meas::fail [format "%s: the file starts after %s edge - T/10 (%.4g ns)" $path $name [expr {($te - $w) * 1e9}]]
        }
        if {$te + $period > [lindex $t end]} {
            ::meas::fail [format "%s: the file ends at %.4g ns, before the %s edge + T (%.4g ns)" \
                $path [expr {[lindex $t end] * 1e9}] $name [expr {($te + $period) * 1e9}]]
        }
    }

    set cum [cumulative $t $vd]
    set preS [expr {[integral $t $vd $cum [expr {$ts - $w}] $ts] / $w}]
    set stepEnd [expr {[integral $t $vd $cum [expr {$ts + $period - $w}] [expr {$ts + $period}]] / $w}]
    if {$stepEnd - $preS <= 0} {
        ::meas::fail [format "%s: the full-scale step at edge %d falls (%.4g V to %.4g V): outputs swapped or wrong edge" \
            $path $stepEdge $preS $stepEnd]
    }
    set stepArea [expr {[integral $t $vd $cum $ts [expr {$ts + $period}]] - $preS * $period}]
    set nets {}
    foreach tc $tcs {
        set pre [expr {[integral $t $vd $cum [expr {$tc - $w}] $tc] / $w}]
        set carryArea [expr {[integral $t $vd $cum $tc [expr {$tc + $period}]] - $pre * $period}]
        lappend nets [expr {$carryArea - $stepArea / 255.0}]
    }

    # worst magnitude, the first of equals
    set net [lindex $nets 0]
    foreach x $nets {
        if {abs($x) > abs($net)} {
            set net $x
        }
    }
    set out [dict create glitch_pvs [expr {abs($net) * 1e12}] glitch_net_pvs [expr {$net * 1e12}] \
        period_ns [expr {$period * 1e9}]]
    if {[llength $nets] > 1} {
        set k 0
        foreach x $nets {
            dict set out glitch_carry[incr k]_pvs [expr {$x * 1e12}]
        }
    }
    return $out
}

proc ::glitch::parse {argv} {
    variable FILE
    set path ""
    set step ""
    set carries {}
    while {[llength $argv]} {
        set argv [lassign $argv a]
        switch -- $a {
            --step-edge - --carry-edge {
                if {![llength $argv]} {
                    ::meas::fail "$a needs an edge index"
                }
                set argv [lassign $argv val]
                if {![string is integer -strict $val]} {
                    ::meas::fail "$a: '$val' is not an integer"
                }
                if {$a eq "--step-edge"} {
                    set step $val
                } else {
                    lappend carries $val
                }
            }
            default {
                if {[string match -* $a] || $path ne ""} {
                    ::meas::fail "unknown argument '$a' (usage: glitch.tcl ?file? --step-edge N --carry-edge M ?--carry-edge M2 ...?)"
                }
                set path $a
            }
        }
    }
    if {$step eq ""} {
        ::meas::fail "--step-edge is required"
    }
    if {![llength $carries]} {
        ::meas::fail "--carry-edge is required"
    }
    if {$path eq ""} {
        set path [::meas::run_file $FILE]
    }
    return [list $path $step $carries]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::meas::main glitch.tcl {
        lassign [::glitch::parse $argv] path step carries
        dict for {k v} [::glitch::measure $path $step $carries] {
            ::meas::figure $k $v
        }
    }
}
