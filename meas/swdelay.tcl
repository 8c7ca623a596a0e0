# Switch delay of one switch cell from the swdelay bench's waveform (swdelay_wave.txt).
#
# Input: `wrdata swdelay_wave.txt v(q) v(qb) i(vip) i(vin)`, eight columns t vq t vqb t ip t in, piecewise linear.
# Rules:
#   edges     the crossings of dq = vq - vqb through 0; there must be one rising and one falling crossing
#   levels    di = ip - in; before an edge, its mean over [t_E - 0.5 ns, t_E]; after it, its mean over the last
#             0.5 ns before the next edge (or the end of the file); the two must differ in sign
#   delay     the first crossing of di through the midpoint of the two levels after t_E, less t_E
# delay_ps is the worse of the two edges; delay_rise_ps and delay_fall_ps are dq's rising and falling edges.
#
# Usage: tclsh meas/swdelay.tcl ?swdelay_wave.txt?

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval ::swdelay {
    variable FILE swdelay_wave.txt
    variable WINDOW 0.5e-9
}

# Crossings of v through level: a list of {time direction}, direction 1 rising, -1 falling.
proc ::swdelay::crossings {t v level} {
    set out {}
    for {set i 0} {$i < [llength $v] - 1} {incr i} {
        set a [expr {[lindex $v $i] - $level}]
        set b [expr {[lindex $v [expr {$i + 1}]] - $level}]
        if {($a < 0 && $b >= 0) || ($a > 0 && $b <= 0)} {
            set ta [lindex $t $i]
            set tb [lindex $t [expr {$i + 1}]]
            lappend out [list [expr {$ta + ($tb - $ta) * $a / ($a - $b)}] [expr {$b > $a ? 1 : -1}]]
        }
    }
    return $out
}

# Mean of v over [t1, t2], trapezoidal over the samples inside.
proc ::swdelay::mean {t v t1 t2} {
    set sum 0.0
    set span 0.0
    for {set i 0} {$i < [llength $v] - 1} {incr i} {
        set ta [lindex $t $i]
        set tb [lindex $t [expr {$i + 1}]]
        if {$tb <= $t1 || $ta >= $t2} { continue }
        set sum [expr {$sum + 0.5 * ([lindex $v $i] + [lindex $v [expr {$i + 1}]]) * ($tb - $ta)}]
        set span [expr {$span + $tb - $ta}]
    }
    if {$span <= 0} {
        ::meas::fail [format "no samples between %.4g and %.4g s" $t1 $t2]
    }
    return [expr {$sum / $span}]
}

proc ::swdelay::measure {path} {
    variable WINDOW
    set rows [::meas::read_table $path 8]
    set t [::meas::column $rows 0]
    set dq {}
    set di {}
    foreach r $rows {
        lappend dq [expr {[lindex $r 1] - [lindex $r 3]}]
        lappend di [expr {[lindex $r 5] - [lindex $r 7]}]
    }
    set edges [crossings $t $dq 0.0]
    set dirs [lsort -unique [lmap e $edges {lindex $e 1}]]
    if {[llength $edges] < 2 || [llength $dirs] != 2} {
        ::meas::fail "$path: expected a rising and a falling q/qb crossing, found [llength $edges] crossing(s)"
    }
    set tend [lindex $t end]
    set result {}
    for {set k 0} {$k < [llength $edges]} {incr k} {
        lassign [lindex $edges $k] te dir
        set tnext [expr {$k + 1 < [llength $edges] ? [lindex $edges $k+1 0] : $tend}]
        set before [mean $t $di [expr {$te - $WINDOW}] $te]
        set after [mean $t $di [expr {$tnext - $WINDOW}] $tnext]
        if {$before * $after >= 0} {
            ::meas::fail [format "%s: the output current does not change sign at the edge at %.4g s" $path $te]
        }
        set mid [expr {0.5 * ($before + $after)}]
        set found ""
        foreach c [crossings $t $di $mid] {
            if {[lindex $c 0] > $te && [lindex $c 0] < $tnext} {
                set found [lindex $c 0]
                break
            }
        }
        if {$found eq ""} {
            ::meas::fail [format "%s: no output current crossing after the edge at %.4g s" $path $te]
        }
        set key [expr {$dir > 0 ? "rise" : "fall"}]
        if {![dict exists $result $key]} {
            dict set result $key [expr {($found - $te) * 1e12}]
        }
    }
    return $result
}

::meas::main swdelay.tcl {
    if {[llength $argv] > 1} {
        ::meas::fail "usage: tclsh meas/swdelay.tcl ?swdelay_wave.txt?"
    }
    set path [expr {[llength $argv] ? [lindex $argv 0] : [::meas::run_file $::swdelay::FILE]}]
    set d [::swdelay::measure $path]
    ::meas::figure delay_rise_ps [dict get $d rise]
    ::meas::figure delay_fall_ps [dict get $d fall]
    ::meas::figure delay_ps [expr {max([dict get $d rise], [dict get $d fall])}]
}
