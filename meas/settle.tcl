# Full-scale settling and hold feedthrough from the settle bench's waveform (settle_wave.txt).
#
# Input: `wrdata settle_wave.txt vd v(clk)`, four columns t vd t vclk, vd = v(outp) - v(outn) in volts, taken as
# piecewise linear between the written points. Update edges are the falling crossings of vclk at half its swing;
# a crossing counts once the clock has been above 70% of its swing since the last one. T is the median spacing
# of the update edges, and every spacing must lie within 1% of it. Edge indices are 0-based.
#
# Rules:
#   level(E)  mean of vd over [t_E - T/10, t_E], the held level just before update edge E
#   V0, V255  level(--lo), level(--hi): codes 0 and 255 held for several periods; LSB = (V255 - V0)/255 > 0
#   settle    for the step 0 -> 255 at --up (target V255) and 255 -> 0 at --down (target V0): the last time in
#             [t_E, t_E + T] at which |vd - target| > LSB/2, less t_E; T when vd is still outside at t_E + T.
#             The next code is launched inside that period, so a late move counts. settle_ns is the worse.
#   hold      for the held codes' periods at --lo and --hi, in which the register launches a code that toggles
#             every bit: the largest |vd - level(E)| over [t_E, t_E + T], in LSB: how far the held output moves in
#             that period, whatever moves it. hold_feedthrough_lsb is the worse of the two (hold_lo_lsb, hold_hi_lsb).
#   next      the part the next code causes: the largest |vd(t_E + x) - vd(t_E' + x)| over x in [0, T], E' = E - 1
#             being the period before (the same code held, the same code launched), so the clock-edge move of a held
#             code cancels; hold_next_lsb is the worse of the two, printed beside the row.
#   quiet     the largest |vd - level(E')| over the period before (no launch): the held code's clock-edge move,
#             printed beside the row.
#
# Usage: tclsh meas/settle.tcl ?settle_wave.txt? --up E --down E --lo E --hi E

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval ::settle {
    variable FILE settle_wave.txt
    variable PRE_FRACTION 0.1
    variable PERIOD_TOL 0.01
    variable ARM_FRACTION 0.7
}

# Update edges: falling crossings at half the swing, re-armed above 70% of it.
proc ::settle::falling_edges {t v} {
    variable ARM_FRACTION
    set vmin [tcl::mathfunc::min {*}$v]
    set vmax [tcl::mathfunc::max {*}$v]
    set swing [expr {$vmax - $vmin}]
    if {$swing <= 0.1} {
        ::meas::fail [format "the clock column does not switch (swing %.3g V)" $swing]
    }
    set mid [expr {$vmin + 0.5 * $swing}]
    set arm [expr {$vmin + $ARM_FRACTION * $swing}]
    set edges {}
    set armed 0
    set n [llength $v]
    for {set i 0} {$i < $n - 1} {incr i} {
        set a [lindex $v $i]
        set b [lindex $v [expr {$i + 1}]]
        if {$a >= $arm} {
            set armed 1
        }
        if {$armed && $a >= $mid && $b < $mid} {
            set ta [lindex $t $i]
            set tb [lindex $t [expr {$i + 1}]]
            lappend edges [expr {$ta + ($mid - $a) * ($tb - $ta) / ($b - $a)}]
            set armed 0
        }
    }
    return $edges
}

# vd at time x, linear between samples (x within the file).
proc ::settle::at {t v x} {
    set n [llength $t]
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]
        if {[lindex $t $m] <= $x} {
            set lo $m
        } else {
            set hi $m
        }
    }
    set ta [lindex $t $lo]
    set tb [lindex $t $hi]
    set a [lindex $v $lo]
    set b [lindex $v $hi]
    if {$tb == $ta} {
        return $b
    }
    return [expr {$a + ($b - $a) * ($x - $ta) / ($tb - $ta)}]
}

# Points {t v} of the window [a, b]: the end values interpolated, the samples between them.
proc ::settle::window {t v a b} {
    set pts [list [list $a [at $t $v $a]]]
    foreach ti $t vi $v {
        if {$ti > $a && $ti < $b} {
            lappend pts [list $ti $vi]
        }
    }
    lappend pts [list $b [at $t $v $b]]
    return $pts
}

proc ::settle::mean {t v a b} {
    set pts [window $t $v $a $b]
    set sum 0.0
    for {set i 0} {$i < [llength $pts] - 1} {incr i} {
        lassign [lindex $pts $i] t1 v1
        lassign [lindex $pts [expr {$i + 1}]] t2 v2
        set sum [expr {$sum + 0.5 * ($v1 + $v2) * ($t2 - $t1)}]
    }
    return [expr {$sum / ($b - $a)}]
}

# Time after te at which vd last leaves the band target +- band, within [te, te + period].
proc ::settle::settle_time {t v te period target band} {
    set pts [window $t $v $te [expr {$te + $period}]]
    set last -1
    for {set i 0} {$i < [llength $pts]} {incr i} {
        if {abs([lindex $pts $i 1] - $target) > $band} {
            set last $i
        }
    }
    if {$last < 0} {
        return 0.0
    }
    if {$last == [llength $pts] - 1} {
        return $period
    }
    lassign [lindex $pts $last] t1 v1
    lassign [lindex $pts [expr {$last + 1}]] t2 v2
    set s [expr {$v1 > $target ? 1.0 : -1.0}]
    set f [expr {($target + $s * $band - $v1) / ($v2 - $v1)}]
    return [expr {$t1 + $f * ($t2 - $t1) - $te}]
}

# Largest |vd - level| over [te, te + period].
proc ::settle::largest_move {t v te period level} {
    set worst 0.0
    foreach p [window $t $v $te [expr {$te + $period}]] {
        set d [expr {abs([lindex $p 1] - $level)}]
        if {$d > $worst} {
            set worst $d
        }
    }
    return $worst
}

# Largest |vd(te + x) - vd(tr + x)| over x in [0, period], at the samples of both windows.
proc ::settle::largest_difference {t v te tr period} {
    set worst 0.0
    foreach p [window $t $v $te [expr {$te + $period}]] {
        set x [expr {[lindex $p 0] - $te}]
        set d [expr {abs([lindex $p 1] - [at $t $v [expr {$tr + $x}]])}]
        if {$d > $worst} {
            set worst $d
        }
    }
    foreach p [window $t $v $tr [expr {$tr + $period}]] {
        set x [expr {[lindex $p 0] - $tr}]
        set d [expr {abs([at $t $v [expr {$te + $x}]] - [lindex $p 1])}]
        if {$d > $worst} {
            set worst $d
        }
    }
    return $worst
}

# Figures as a dict; an error when the input can't decide them.
proc ::settle::measure {path up down lo hi} {
    variable PRE_FRACTION
    variable PERIOD_TOL
    set rows [::meas::read_table $path 4]
    set t [::meas::column $rows 0]
    set v [::meas::column $rows 1]
    set vclk [::meas::column $rows 3]
    set prev ""
    set n 0
    foreach ti $t t2 [::meas::column $rows 2] {
        incr n
        if {abs($ti - $t2) > 1e-9 * abs($ti)} {
            ::meas::fail "$path: the two time columns differ at data line $n (not `wrdata vd v(clk)` output)"
        }
        if {$prev ne "" && $ti < $prev} {
            ::meas::fail "$path: time runs backwards at data line $n"
        }
        set prev $ti
    }
    set edges [falling_edges $t $vclk]
    foreach {name e} [list up $up down $down lo $lo hi $hi] {
        if {![string is integer -strict $e] || $e < 1} {
            ::meas::fail "--$name: '$e' is not an update edge index of 1 or more"
        }
        if {$e >= [llength $edges]} {
            ::meas::fail "$path: [llength $edges] update edges; edge $e (--$name) is missing"
        }
    }
    if {[llength [lsort -unique [list $up $down $lo $hi]]] != 4} {
        ::meas::fail "the four edges must differ (up $up, down $down, lo $lo, hi $hi)"
    }
    set gaps {}
    for {set i 1} {$i < [llength $edges]} {incr i} {
        lappend gaps [expr {[lindex $edges $i] - [lindex $edges [expr {$i - 1}]]}]
    }
    set sorted [lsort -real $gaps]
    set period [lindex $sorted [expr {[llength $sorted] / 2}]]
    foreach g $gaps {
        if {abs($g - $period) > $PERIOD_TOL * $period} {
            ::meas::fail [format "%s: irregular clock: an update-edge spacing of %.4g ns against a median %.4g ns" \
                $path [expr {$g * 1e9}] [expr {$period * 1e9}]]
        }
    }
    set w [expr {$PRE_FRACTION * $period}]
    set tfirst [lindex $t 0]
    set tlast [lindex $t end]
    foreach {name e} [list up $up down $down lo $lo hi $hi lo-1 [expr {$lo - 1}] hi-1 [expr {$hi - 1}]] {
        set te [lindex $edges $e]
        if {$te - $w < $tfirst} {
            ::meas::fail "$path: the file starts after edge $e ($name) less T/10"
        }
        if {$te + $period > $tlast} {
            ::meas::fail [format "%s: the file ends at %.4g ns, before edge %d (%s) + T" $path [expr {$tlast * 1e9}] $e $name]
        }
    }
    set level {}
    foreach e [list $up $down $lo $hi [expr {$lo - 1}] [expr {$hi - 1}]] {
        set te [lindex $edges $e]
        dict set level $e [mean $t $v [expr {$te - $w}] $te]
    }
    set v0 [dict get $level $lo]
    set v255 [dict get $level $hi]
    set lsb [expr {($v255 - $v0) / 255.0}]
    if {$lsb <= 0} {
        ::meas::fail [format "%s: the level held at code 255 (%.4g V) is not above code 0's (%.4g V): outputs swapped or edges wrong" \
            $path $v255 $v0]
    }
    set band [expr {0.5 * $lsb}]
    set fs [expr {$v255 - $v0}]
    set out [dict create]
    foreach {name e target from} [list up $up $v255 $v0 down $down $v0 $v255] {
        set te [lindex $edges $e]
        set before [dict get $level $e]
        if {abs($before - $from) > 0.25 * $fs || abs($before - $target) < 0.75 * $fs} {
            ::meas::fail [format "%s: no full-scale %s step at edge %d (level before it %.4g V; code 0 %.4g V, 255 %.4g V)" \
                $path $name $e $before $v0 $v255]
        }
        dict set out settle_${name}_ns [expr {[settle_time $t $v $te $period $target $band] * 1e9}]
    }
    dict set out settle_ns [expr {max([dict get $out settle_up_ns], [dict get $out settle_down_ns])}]
    foreach {name e} [list lo $lo hi $hi] {
        set te [lindex $edges $e]
        set tq [lindex $edges [expr {$e - 1}]]
        dict set out hold_${name}_lsb [expr {[largest_move $t $v $te $period [dict get $level $e]] / $lsb}]
        set next($name) [expr {[largest_difference $t $v $te $tq $period] / $lsb}]
        set quiet($name) [expr {[largest_move $t $v $tq $period [dict get $level [expr {$e - 1}]]] / $lsb}]
    }
    dict set out hold_feedthrough_lsb [expr {max([dict get $out hold_lo_lsb], [dict get $out hold_hi_lsb])}]
    dict set out hold_next_lsb [expr {max($next(lo), $next(hi))}]
    dict set out hold_quiet_lsb [expr {max($quiet(lo), $quiet(hi))}]
    dict set out lsb_mv [expr {$lsb * 1e3}]
    dict set out period_ns [expr {$period * 1e9}]
    return $out
}

proc ::settle::parse {argv} {
    variable FILE
    set path ""
    set opts [dict create]
    while {[llength $argv]} {
        set argv [lassign $argv a]
        switch -- $a {
            --up - --down - --lo - --hi {
                if {![llength $argv]} {
                    ::meas::fail "$a needs an edge index"
                }
                set argv [lassign $argv val]
                dict set opts [string range $a 2 end] $val
            }
            default {
                if {[string match -* $a] || $path ne ""} {
                    ::meas::fail "unknown argument '$a' (usage: settle.tcl ?file? --up E --down E --lo E --hi E)"
                }
                set path $a
            }
        }
    }
    foreach k {up down lo hi} {
        if {![dict exists $opts $k]} {
            ::meas::fail "--$k is required"
        }
    }
    if {$path eq ""} {
        set path [::meas::run_file $FILE]
    }
    return [list $path $opts]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::meas::main settle.tcl {
        set parsed [::settle::parse $argv]
        set opts [lindex $parsed 1]
        set figs [::settle::measure [lindex $parsed 0] [dict get $opts up] [dict get $opts down] \
            [dict get $opts lo] [dict get $opts hi]]
        foreach k {settle_ns settle_up_ns settle_down_ns hold_feedthrough_lsb hold_lo_lsb hold_hi_lsb \
                   hold_next_lsb hold_quiet_lsb lsb_mv period_ns} {
            ::meas::figure $k [dict get $figs $k]
        }
    }
}
