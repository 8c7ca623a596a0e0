# latchhold: how much of its tracked state each latch still holds at the end of its hold phases
source [file join [file dirname [file normalize [info script]]] table.tcl]

# The deck's file (latch_hold.txt) has one line `group segment close_ns open_ns v_track v_hold` for each latch and
# hold phase: the latch's q - qb just before the rising clk edge at close_ns and just before the falling edge at
# open_ns that ends the hold. The last line, `lines N`, counts the data lines, so a cut file fails.
#
# Rules:
#   held decay     each latch has normal hold phases, all of one length, and one long hold: v_hold at the end of
#                  the long hold over the mean v_hold of its normal hold phases in the same state (the sign of
#                  v_track). 1 keeps the normal hold's level, 0 decayed to balance, negative flipped;
#                  held_decay_min is the least over the latches
#   held fraction  v_hold / v_track: 1 holds fully, 0 at balance, negative flipped; held_fraction_min is the least
#   flipped        the hold phases that end with the sign opposite to v_track; flipped_latches, the latches with any
#   held level     v_hold with the sign of v_track, in volts; held_level_min_v is the least. The track and hold
#                  tails' mismatch sets v_hold apart from v_track with nothing lost, so the level is given beside it
#   latches        the distinct (group, segment) pairs; every one must have the same closing and opening edges
# A track level under TRACK_MIN defines no state, and neither does a normal-hold mean under TRACK_MIN in size. A
# latch whose tracked states do not alternate from one edge to the next missed the bench's alternating code. No long
# hold, two long holds, a third hold length and no normal hold in the long hold's state fail as well. Normal holds
# that flipped, on average, leave a negative decay when the long hold kept its state; either way flipped counts them.
namespace eval ::latchhold {
    variable FILE latch_hold.txt
    variable TRACK_MIN 0.1
    # hold lengths closer than this are one length, in ns
    variable LENGTH_TOL 0.001
}

# The data lines as a list of {latch close_ns open_ns v_track v_hold}, latch being "group.segment".
proc ::latchhold::read_lines {path} {
    if {![file exists $path]} {
        ::meas::fail "$path: missing"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set out {}
    set seen [dict create]
    set count ""
    set n 0
    foreach line [split $text \n] {
        incr n
        set toks [regexp -all -inline {\S+} $line]
        if {![llength $toks] || [string index [lindex $toks 0] 0] eq "#"} {
            continue
        }
        set shown [string range [string trim $line] 0 79]
        if {$count ne ""} {
            ::meas::fail "$path:$n: a line after the closing count: '$shown'"
        }
        if {[lindex $toks 0] eq "lines"} {
            if {[llength $toks] != 2 || ![regexp {^[0-9]+$} [lindex $toks 1]]} {
                ::meas::fail "$path:$n: expected `lines N`: '$shown'"
            }
            set count [scan [lindex $toks 1] %d]
            continue
        }
        if {[llength $toks] != 6 || ![regexp {^[0-9]+$} [lindex $toks 0]]
                || ![regexp {^[a-z][a-z0-9]*$} [lindex $toks 1]]} {
            ::meas::fail "$path:$n: expected `group segment close_ns open_ns v_track v_hold`: '$shown'"
        }
        lassign $toks group segment
        set values [lmap t [lrange $toks 2 end] {::meas::number $t "$path:$n"}]
        lassign $values close open track hold
        if {$open <= $close} {
            ::meas::fail [format "%s:%d: the hold ends at %g ns, not after its closing edge at %g ns" \
                $path $n $open $close]
        }
        set latch $group.$segment
        if {[dict exists $seen $latch $close]} {
            ::meas::fail [format "%s:%d: latch %s at %g ns appears twice" $path $n $latch $close]
        }
        dict set seen $latch $close 1
        lappend out [list $latch $close $open $track $hold]
    }
    if {$count eq ""} {
        ::meas::fail "$path: no closing `lines N` line (a cut file)"
    }
    if {$count != [llength $out]} {
        ::meas::fail "$path: [llength $out] data lines, the closing line counts $count"
    }
    if {![llength $out]} {
        ::meas::fail "$path: no data lines"
    }
    return $out
}

# The long hold's closing edge among a latch's edges (a dict close -> open): the one hold longer than the shortest,
# so that all the others are of one length.
proc ::latchhold::long_close {path latch edges} {
    variable LENGTH_TOL
    set lengths [dict map {close open} $edges {expr {$open - $close}}]
    set shortest [tcl::mathfunc::min {*}[dict values $lengths]]
    set long {}
    dict for {close length} $lengths {
        if {$length > $shortest + $LENGTH_TOL} {
            lappend long $close
        }
    }
    if {[llength $long] != 1} {
        ::meas::fail [format "%s: latch %s has %d hold phases longer than its shortest (%g ns), expected one" \
            $path $latch [llength $long] $shortest]
    }
    return $long
}

# Figures as a dict; an error when the input can't decide them.
proc ::latchhold::measure {path} {
    variable TRACK_MIN
    set rows [read_lines $path]

    # per-phase figures
    set tracks [dict create]
    set holds [dict create]
    set edges [dict create]
    set worst ""
    set level ""
    set flipped 0
    set flippedLatches [dict create]
    foreach r $rows {
        lassign $r latch close open track hold
        if {abs($track) < $TRACK_MIN} {
            ::meas::fail [format "%s: latch %s tracked %.4g V before %g ns, under the %.4g V that defines a state" \
                $path $latch $track $close $TRACK_MIN]
        }
        dict set tracks $latch $close $track
        dict set holds $latch $close $hold
        dict set edges $latch $close $open
        set fraction [expr {$hold / $track}]
        if {$fraction < 0} {
            incr flipped
            dict set flippedLatches $latch 1
        }
        if {$worst eq "" || $fraction < $worst} {
            set worst $fraction
        }
        set held [expr {$track > 0 ? $hold : -$hold}]
        if {$level eq "" || $held < $level} {
            set level $held
        }
    }

    # same edges everywhere, alternating states
    set first ""
    dict for {latch phases} $edges {
        set closes [lsort -real [dict keys $phases]]
        set pairs [lmap c $closes {list $c [dict get $phases $c]}]
        if {$first eq ""} {
            set first $pairs
            set firstLatch $latch
        } elseif {$pairs ne $first} {
            ::meas::fail "$path: latch $latch was read at other clock edges than latch $firstLatch"
        }
        set prev ""
        foreach c $closes {
            set s [expr {[dict get $tracks $latch $c] > 0}]
            if {$prev ne "" && $s == $prev} {
                ::meas::fail [format "%s: latch %s tracked the same state before %g and %g ns %s" \
                    $path $latch $previous $c "(the alternating code did not reach it)"]
            }
            set prev $s
            set previous $c
        }
    }

    # long hold against the normal holds of its state
    set decay ""
    dict for {latch phases} $edges {
        set long [long_close $path $latch $phases]
        set state [expr {[dict get $tracks $latch $long] > 0 ? 1 : -1}]
        set sum 0.0
        set count 0
        dict for {close track} [dict get $tracks $latch] {
            if {$close != $long && ($track > 0 ? 1 : -1) == $state} {
                set sum [expr {$sum + [dict get $holds $latch $close]}]
                incr count
            }
        }
        if {!$count} {
            ::meas::fail [format "%s: latch %s has no normal hold phase in the state of its long hold at %g ns" \
                $path $latch $long]
        }
        set mean [expr {$sum / $count}]
        if {abs($mean) < $TRACK_MIN} {
            set where [format "%s: latch %s's normal holds in the state of its long hold at %g ns" $path $latch $long]
            ::meas::fail [format "%s average %.4g V, under the %.4g V that defines a state" $where $mean $TRACK_MIN]
        }
        set ratio [expr {[dict get $holds $latch $long] / $mean}]
        if {$decay eq "" || $ratio < $decay} {
            set decay $ratio
        }
    }
    return [dict create held_decay_min $decay held_fraction_min $worst held_level_min_v $level \
        latches [dict size $edges] flipped $flipped flipped_latches [dict size $flippedLatches] \
        hold_phases [llength $rows]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::meas::main latchhold.tcl {
        if {[llength $argv] == 1} {
            set path [lindex $argv 0]
        } elseif {[llength $argv] == 0} {
            set path [::meas::run_file $::latchhold::FILE]
        } else {
            ::meas::fail "usage: tclsh meas/latchhold.tcl \[latch_hold.txt\]"
        }
        dict for {k v} [::latchhold::measure $path] {
            ::meas::figure $k $v
        }
    }
}
