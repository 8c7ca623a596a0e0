# SFDR of a coherent record: the tone's bin against the largest other bin from DC (excluded) to fs/2.
#
# Input: lines `t v`, the output on a uniform grid. Sample k of the record is the mean of v over
# [t0 + k*T, t0 + (k+1)*T); every one of the N periods must hold the same number of samples. N is a power of two
# and the tone has M cycles in the record (M prime to N, below N/2), so no window is needed and the tone must be the
# largest bin, at bin M.
#
# Usage: tclsh meas/sfdr.tcl ?record.txt? --period T --start t0 --n N --cycles M

source [file join [file dirname [file normalize [info script]]] table.tcl]
package require math::fourier

namespace eval ::sfdr {
    variable FILE model_tone.txt
}

proc ::sfdr::gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# Period means: a list of n values, an error unless every period holds the same number of samples.
proc ::sfdr::period_means {path rows period start n} {
    set sum [lrepeat $n 0.0]
    set count [lrepeat $n 0]
    set prev ""
    set line 0
    foreach r $rows {
        incr line
        lassign $r t v
        if {$prev ne "" && $t <= $prev} {
            ::meas::fail "$path: time does not increase at data line $line"
        }
        set prev $t
        # a sample on a period's first instant belongs to that period
        set k [expr {int(floor(($t - $start) / $period + 1e-6))}]
        if {$k < 0 || $k >= $n} {
            continue
        }
        lset sum $k [expr {[lindex $sum $k] + $v}]
        lset count $k [expr {[lindex $count $k] + 1}]
    }
    set per [lindex $count 0]
    for {set k 0} {$k < $n} {incr k} {
        if {[lindex $count $k] != $per || $per == 0} {
            ::meas::fail "$path: period $k holds [lindex $count $k] samples, period 0 holds $per (truncated or not a record of $n periods)"
        }
    }
    set out {}
    foreach s $sum {
        lappend out [expr {$s / $per}]
    }
    return $out
}

# Figures as a dict from a record (a list of n numbers).
proc ::sfdr::spectrum {x cycles} {
    set n [llength $x]
    set bins [::math::fourier::dft $x]
    set mags {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        lassign [lindex $bins $k] re im
        lappend mags [expr {hypot($re, $im)}]
    }
    set peak 1
    for {set k 2} {$k <= $n / 2} {incr k} {
        if {[lindex $mags $k] > [lindex $mags $peak]} {
            set peak $k
        }
    }
    if {$peak != $cycles} {
        ::meas::fail "the largest bin is $peak, not the tone's bin $cycles: not a coherent record of $cycles cycles"
    }
    set spur 0
    for {set k 1} {$k <= $n / 2} {incr k} {
        if {$k != $cycles && ($spur == 0 || [lindex $mags $k] > [lindex $mags $spur])} {
            set spur $k
        }
    }
    set tone [lindex $mags $cycles]
    set worst [lindex $mags $spur]
    if {$worst <= 0.0} {
        ::meas::fail "no bin but the tone's holds any power: the spur level is undecided"
    }
    # a bin's amplitude is |X| * 2/N below fs/2
    return [dict create sfdr_dbc [expr {20.0 * log10($tone / $worst)}] spur_bin $spur \
        tone_amplitude_v [expr {2.0 * $tone / $n}]]
}

proc ::sfdr::measure {path period start n cycles} {
    foreach {name value} [list period $period start $start] {
        if {![string is double -strict $value]} {
            ::meas::fail "--$name: '$value' is not a number"
        }
    }
    if {$period <= 0} {
        ::meas::fail "--period: $period is not positive"
    }
    foreach {name value} [list n $n cycles $cycles] {
        if {![string is integer -strict $value] || $value < 1} {
            ::meas::fail "--$name: '$value' is not a positive whole number"
        }
    }
    if {$n < 8 || ($n & ($n - 1)) != 0} {
        ::meas::fail "--n: $n is not a power of two of at least 8"
    }
    if {$cycles >= $n / 2 || [gcd $cycles $n] != 1} {
        ::meas::fail "--cycles: $cycles is not below N/2 and prime to N = $n (not coherent)"
    }
    set rows [::meas::read_table $path 2 $n]
    set x [period_means $path $rows $period $start $n]
    return [spectrum $x $cycles]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::meas::main sfdr.tcl {
        lassign [::meas::options $argv {period "" start "" n "" cycles ""}] opts words
        foreach k {period start n cycles} {
            if {[dict get $opts $k] eq ""} {
                ::meas::fail "--$k is required (usage: sfdr.tcl ?record.txt? --period T --start t0 --n N --cycles M)"
            }
        }
        if {[llength $words] > 1} {
            ::meas::fail "more than one record given: $words"
        }
        set path [expr {[llength $words] ? [lindex $words 0] : [::meas::run_file $::sfdr::FILE]}]
        set figs [::sfdr::measure $path [dict get $opts period] [dict get $opts start] [dict get $opts n] \
            [dict get $opts cycles]]
        foreach k {sfdr_dbc spur_bin tone_amplitude_v} {
            ::meas::figure $k [dict get $figs $k]
        }
    }
}
