# Each swing replica's wake from enable: when its vsw comes within 2% of its final level for good.
#
# Input: wake_vsw.txt, `wrdata` with wr_singlescale from the wake bench's first run, thirteen columns t and the
# replicas' vsw in the order u1 .. u7, b4 .. b0. --t-en is the time en crosses 50%.
#
# Rules: the final level is vsw's mean over the run's last 100 ns (trapezoidal). replica_<seg>_ns is the time of the
# last written point after t_en at which |vsw - final| > 2% of |final|, less t_en. A replica that never leaves the
# band after t_en, or a run shorter than t_en + 1 us, fails.
#
# Usage: tclsh meas/replica_wake.tcl ?wake_vsw.txt? --t-en SECONDS

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval ::replica_wake {
    variable SEGMENTS {u1 u2 u3 u4 u5 u6 u7 b4 b3 b2 b1 b0}
    variable BAND 0.02
    variable FINAL_SPAN 100e-9
    variable MIN_RUN 1e-6
}

# Mean of the piecewise-linear v(t) over [a, t_last].
proc ::replica_wake::tail_mean {t v a} {
    set b [lindex $t end]
    set sum 0.0
    set t1 $a
    set v1 [::meas::at $t $v $a]
    foreach ti $t vi $v {
        if {$ti <= $a} {
            continue
        }
        set sum [expr {$sum + 0.5 * ($v1 + $vi) * ($ti - $t1)}]
        set t1 $ti
        set v1 $vi
    }
    return [expr {$sum / ($b - $a)}]
}

# Figures as a dict (in print order); an error when the input can't decide them.
proc ::replica_wake::measure {path tEn} {
    variable SEGMENTS
    variable BAND
    variable FINAL_SPAN
    variable MIN_RUN
    set rows [::meas::read_table $path [expr {[llength $SEGMENTS] + 1}]]
    set t [::meas::column $rows 0]
    ::meas::check_rising $t $path
    if {!([lindex $t 0] < $tEn)} {
        ::meas::fail [format "%s: first point at %.4g ns, not before t_en %.4g ns" $path [expr {[lindex $t 0] * 1e9}] [expr {$tEn * 1e9}]]
    }
    if {[lindex $t end] < $tEn + $MIN_RUN} {
        ::meas::fail [format "%s: the run ends at %.4g ns, shorter than t_en + 1 us" $path [expr {[lindex $t end] * 1e9}]]
    }
    set out [dict create]
    set k 0
    foreach seg $SEGMENTS {
        set v [::meas::column $rows [incr k]]
        set final [tail_mean $t $v [expr {[lindex $t end] - $FINAL_SPAN}]]
        set last ""
        foreach ti $t vi $v {
            if {$ti > $tEn && abs($vi - $final) > $BAND * abs($final)} {
                set last $ti
            }
        }
        if {$last eq ""} {
            ::meas::fail "$path: vsw_$seg is never outside 2% of its final level after en: no wake to time"
        }
        dict set out replica_${seg}_ns [expr {($last - $tEn) * 1e9}]
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::meas::main replica_wake.tcl {
        set path ""
        set tEn ""
        set args $argv
        while {[llength $args]} {
            set args [lassign $args a]
            if {$a eq "--t-en"} {
                if {![llength $args]} {
                    ::meas::fail "--t-en needs a value"
                }
                set args [lassign $args val]
                set tEn [::meas::number $val --t-en]
            } elseif {[string match -* $a] || $path ne ""} {
                ::meas::fail "unknown argument '$a' (usage: replica_wake.tcl ?wake_vsw.txt? --t-en SECONDS)"
            } else {
                set path $a
            }
        }
        if {$tEn eq ""} {
            ::meas::fail "--t-en is required"
        }
        if {$path eq ""} {
            set path [::meas::run_file wake_vsw.txt]
        }
        dict for {k v} [::replica_wake::measure $path $tEn] {
            ::meas::figure $k $v
        }
    }
}
