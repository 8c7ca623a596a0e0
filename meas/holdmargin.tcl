# holdmargin: the register's hold margin to the latches' closing
source [file join [file dirname [file normalize [info script]]] table.tcl]

# The deck's table (holdmargin.txt) has t, vdda, vccd, then for each segment (u1 to u7, b4 to b0) its latch's
# track clock cke and its s and sb lines.
namespace eval ::holdmargin {
    variable FILE holdmargin.txt
    variable SEGMENTS {u1 u2 u3 u4 u5 u6 u7 b4 b3 b2 b1 b0}
    # cke through half of vdda: by then the track pair's current has left q/qb
    variable CLOSE_LEVEL 0.5
    # re-armed beyond 70 % and 30 % of vdda, so noise at the level counts once
    variable ARM_HIGH 0.7
    variable ARM_LOW 0.3
    variable MOVE 0.1
}

# Falling (the latch closes) and rising (it opens) crossings of a clock through CLOSE_LEVEL times vdda at each
# sample, linear between samples; a crossing counts once the clock has been beyond the other arming level.
proc ::holdmargin::clock_edges {t v vdda} {
    variable CLOSE_LEVEL
    variable ARM_HIGH
    variable ARM_LOW
    set falls {}
    set rises {}
    set high 0
    set low 0
    for {set i 0} {$i < [llength $t] - 1} {incr i} {
        set s [lindex $vdda $i]
        set vi [lindex $v $i]
        set a [expr {$vi - $CLOSE_LEVEL * $s}]
        set b [expr {[lindex $v $i+1] - $CLOSE_LEVEL * [lindex $vdda $i+1]}]
        set high [expr {$high || $vi >= $ARM_HIGH * $s}]
        set low [expr {$low || $vi <= $ARM_LOW * $s}]
        if {($high && $a >= 0 && $b < 0) || ($low && $a <= 0 && $b > 0)} {
            set ta [lindex $t $i]
            set x [expr {$ta - $a * ([lindex $t $i+1] - $ta) / ($b - $a)}]
            if {$b < 0} {
                lappend falls $x
                set high 0
            } else {
                lappend rises $x
                set low 0
            }
        }
    }
    return [list $falls $rises]
}

# First time in (t0, t1] at which a line has left its level at t0 by MOVE times vccd, linear between samples;
# an empty string when it stays.
proc ::holdmargin::first_move {t v vccd t0 t1} {
    variable MOVE
    set old [::meas::at $t $v $t0]
    set tp $t0
    set dp [expr {-$MOVE * [::meas::at $t $vccd $t0]}]
    for {set i [::meas::after $t $t0]} {$i < [llength $t] && [lindex $t $i] <= $t1} {incr i} {
        set ti [lindex $t $i]
        set d [expr {abs([lindex $v $i] - $old) - $MOVE * [lindex $vccd $i]}]
        if {$d >= 0} {
            return [expr {$tp - $dp * ($ti - $tp) / ($d - $dp)}]
        }
        set tp $ti
        set dp $d
    }
    return ""
}

# Least margin over every close of every latch whose s or sb moves: the line's first move less the close, seen from
# the latch's opening before it (or the file's start) to its next opening (or the file's end), so that a move before
# the close comes out negative. Returns {margin segment close}.
proc ::holdmargin::measure {path} {
    variable SEGMENTS
    set rows [::meas::read_table $path [expr {3 + 3 * [llength $SEGMENTS]}]]
    set t [::meas::column $rows 0]
    set vdda [::meas::column $rows 1]
    set vccd [::meas::column $rows 2]
    ::meas::check_rising $t $path
    foreach v [list {*}$vdda {*}$vccd] {
        if {$v <= 0} {
            ::meas::fail "$path: a supply column at [format %g $v] V"
        }
    }
    set worst ""
    set k 3
    foreach seg $SEGMENTS {
        set cke [::meas::column $rows $k]
        set lines [list [::meas::column $rows [expr {$k + 1}]] [::meas::column $rows [expr {$k + 2}]]]
        incr k 3
        lassign [clock_edges $t $cke $vdda] closes opens
        if {[llength $closes] == 0} {
            ::meas::fail "$path: latch $seg never closes (its cke does not fall through half of vdda)"
        }
        foreach c $closes {
            set t0 [lindex $t 0]
            set t1 [lindex $t end]
            foreach o $opens {
                if {$o < $c} {
                    set t0 $o
                } elseif {$o < $t1} {
                    set t1 $o
                    break
                }
            }
            foreach v $lines {
                set m [first_move $t $v $vccd $t0 $t1]
                if {$m ne "" && ($worst eq "" || $m - $c < [lindex $worst 0])} {
                    set worst [list [expr {$m - $c}] $seg $c]
                }
            }
        }
    }
    if {$worst eq ""} {
        ::meas::fail "$path: no s or sb line moves by [expr {100 * $::holdmargin::MOVE}] % of vccd after any latch closes"
    }
    return $worst
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::meas::main holdmargin.tcl {
        if {[llength $argv] == 1} {
            set path [lindex $argv 0]
        } elseif {[llength $argv] == 0} {
            set path [::meas::run_file $::holdmargin::FILE]
        } else {
            ::meas::fail "usage: tclsh meas/holdmargin.tcl \[holdmargin.txt\]"
        }
        ::meas::figure hold_margin_ns [expr {[lindex [::holdmargin::measure $path] 0] * 1e9}]
    }
}
