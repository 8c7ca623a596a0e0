# Re-wake after sleeps of several lengths: the worst time until each output stays within 1.56 mV of its final level.
#
# Inputs (the rewake bench writes both in $SIGNOFF_DIR, or give the two paths):
#   rewake_samples.txt  t vp vn: each output once a clock period, just before the update edge
#   rewake_en.txt       t dir: en's 50% crossings in time order, dir 1 for a rise and 0 for a fall
# en must rise first and then alternate, with at least one sleep (rise, fall, rise).
#
# Rules:
# - Final level of each output: the mean of the last 10 samples before en first falls. The first awake window
#   lasts at least 1 us, and that mean must not have moved more than 0.1 mV against the 10 samples ending 200 ns
#   earlier, or the measurement fails.
# - Re-wake k runs from en's rise k to en's next fall (the last one to the last sample) and lasts at least 300 ns.
# - Its time per output: from en's rise to where the deviation from the final level crosses back into the band
#   after the last sample outside it, taken from the start of the sleep on; the crossing is interpolated linearly
#   between that sample and the next. A re-wake ends no sooner than the first sample after en rises. An output
#   never outside the band over the sleep and its window (the sleep does not show), or still outside it at the
#   window's last sample, fails the measurement.
# Prints rewake_ns (the worst over the re-wakes and both outputs) and rewake_sleep<N>_ns for each sleep of N ns.
#
# Usage: tclsh meas/rewake.tcl [rewake_samples.txt rewake_en.txt]

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval ::rewake {
    variable band 1.56e-3
    variable nFinal 10
    variable driftSpan 200e-9
    variable driftMax 0.1e-3
    variable firstMin 1e-6
    variable windowMin 300e-9
}

# en's crossings as a list of {rise fall} pairs; the last pair's fall is empty.
proc ::rewake::edges {path} {
    set rows [::meas::read_table $path 2 3]
    set want 1
    set last -1e300
    set pairs {}
    foreach r $rows {
        lassign $r t dir
        if {$dir != 0 && $dir != 1} {
            ::meas::fail "$path: direction $dir, expected 1 (rise) or 0 (fall)"
        }
        if {$dir != $want} {
            ::meas::fail "$path: en [expr {$dir ? "rises" : "falls"}] at [format %.4g [expr {$t * 1e9}]] ns\
                where it should [expr {$want ? "rise" : "fall"}] (en must rise first, then alternate)"
        }
        if {$t <= $last} {
            ::meas::fail "$path: en's crossings are not in time order"
        }
        if {$dir == 1} {
            lappend pairs [list $t {}]
        } else {
            lset pairs end 1 $t
        }
        set last $t
        set want [expr {1 - $dir}]
    }
    if {[llength $pairs] < 2} {
        ::meas::fail "$path: no sleep (en must rise, fall and rise again)"
    }
    return $pairs
}

# Mean of the 10 samples ending at index j (inclusive).
proc ::rewake::mean10 {v j} {
    variable nFinal
    set s 0.0
    for {set i [expr {$j - $nFinal + 1}]} {$i <= $j} {incr i} {
        set s [expr {$s + [lindex $v $i]}]
    }
    return [expr {$s / $nFinal}]
}

# Final level of one output from the first awake window: samples with index <= jEnd.
proc ::rewake::final {t v jEnd name path} {
    variable nFinal
    variable driftSpan
    variable driftMax
    set tRef [expr {[lindex $t $jEnd] - $driftSpan + 1e-11}]
    set j -1
    for {set i 0} {$i <= $jEnd} {incr i} {
        if {[lindex $t $i] <= $tRef} {
            set j $i
        }
    }
    if {$j + 1 < $nFinal} {
        ::meas::fail "$path: fewer than $nFinal samples end 200 ns before en first falls"
    }
    set fin [mean10 $v $jEnd]
    set early [mean10 $v $j]
    if {abs($fin - $early) > $driftMax} {
        ::meas::fail [format "%s: %s still drifts before the first sleep: %.3f mV over 200 ns (limit %.1f mV)" \
            $path $name [expr {($fin - $early) * 1e3}] [expr {$driftMax * 1e3}]]
    }
    return $fin
}

# Re-wake time of one output: samples i0..i1 span the sleep and its window; en rose at tRise.
proc ::rewake::one {t v fin i0 i1 tRise name path} {
    variable band
    set iOut -1
    for {set i $i0} {$i <= $i1} {incr i} {
        if {abs([lindex $v $i] - $fin) > $band} {
            set iOut $i
        }
    }
    set at [format %.4g [expr {$tRise * 1e9}]]
    if {$iOut < 0} {
        ::meas::fail "$path: $name never leaves the band over the sleep before the rise at $at ns: the sleep does not show"
    }
    if {$iOut == $i1} {
        ::meas::fail "$path: $name is still outside the band at the end of the window after the rise at $at ns"
    }
    set d0 [expr {[lindex $v $iOut] - $fin}]
    set d1 [expr {[lindex $v [expr {$iOut + 1}]] - $fin}]
    set edge [expr {$d0 > 0 ? $band : -$band}]
    set ta [lindex $t $iOut]
    set tb [lindex $t [expr {$iOut + 1}]]
    set tx [expr {$ta + ($edge - $d0) / ($d1 - $d0) * ($tb - $ta)}]
    # no sooner than the first sample after en rises
    for {set i $i0} {$i <= $i1} {incr i} {
        if {[lindex $t $i] > $tRise} {
            if {$tx < [lindex $t $i]} {
                set tx [lindex $t $i]
            }
            break
        }
    }
    return [expr {$tx - $tRise}]
}

# Figures as a dict: rewake_ns and rewake_sleep<N>_ns.
proc ::rewake::measure {samplesPath enPath} {
    variable nFinal
    variable firstMin
    variable windowMin
    set pairs [edges $enPath]
    set rows [::meas::read_table $samplesPath 3 [expr {2 * $nFinal}]]
    set t [::meas::column $rows 0]
    set vp [::meas::column $rows 1]
    set vn [::meas::column $rows 2]
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $t $i] <= [lindex $t [expr {$i - 1}]]} {
            ::meas::fail "$samplesPath: times not increasing at line [expr {$i + 1}]"
        }
    }
    set tLast [lindex $t end]

    # first awake window and the final levels
    lassign [lindex $pairs 0] r0 f0
    # 0.1 ns of slack for the crossings' interpolation
    if {$f0 - $r0 < $firstMin - 1e-10} {
        ::meas::fail [format "%s: the first awake window lasts %.4g ns, less than 1 us" $enPath [expr {($f0 - $r0) * 1e9}]]
    }
    set jEnd -1
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $t $i] < $f0} {
            set jEnd $i
        }
    }
    if {$jEnd < 0 || [lindex $t 0] > $r0} {
        ::meas::fail "$samplesPath: the samples do not cover the first awake window"
    }
    set finP [final $t $vp $jEnd vp $samplesPath]
    set finN [final $t $vn $jEnd vn $samplesPath]

    set worst -1
    set out [dict create]
    for {set k 1} {$k < [llength $pairs]} {incr k} {
        set sleepStart [lindex $pairs [expr {$k - 1}] 1]
        lassign [lindex $pairs $k] rise fall
        set end [expr {$fall eq "" ? $tLast : $fall}]
        if {$end - $rise < $windowMin - 1e-10} {
            ::meas::fail [format "%s: the window after the rise at %.4g ns lasts %.4g ns, less than 300 ns" \
                $samplesPath [expr {$rise * 1e9}] [expr {($end - $rise) * 1e9}]]
        }
        set i0 -1
        set i1 -1
        for {set i 0} {$i < $n} {incr i} {
            set ti [lindex $t $i]
            if {$ti > $sleepStart && $ti <= $end} {
                if {$i0 < 0} {
                    set i0 $i
                }
                set i1 $i
            }
        }
        set tp [one $t $vp $finP $i0 $i1 $rise vp $samplesPath]
        set tn [one $t $vn $finN $i0 $i1 $rise vn $samplesPath]
        set w [expr {max($tp, $tn)}]
        set sleepNs [expr {round(($rise - $sleepStart) * 1e9)}]
        set key rewake_sleep${sleepNs}_ns
        if {[dict exists $out $key]} {
            set w [expr {max($w, [dict get $out $key] * 1e-9)}]
        }
        dict set out $key [expr {$w * 1e9}]
        set worst [expr {max($worst, $w)}]
    }
    return [dict merge [dict create rewake_ns [expr {$worst * 1e9}]] $out]
}

::meas::main rewake.tcl {
    if {[llength $::argv] == 2} {
        lassign $::argv samples en
    } elseif {[llength $::argv] == 0} {
        set samples [::meas::run_file rewake_samples.txt]
        set en [::meas::run_file rewake_en.txt]
    } else {
        ::meas::fail "usage: tclsh meas/rewake.tcl \[rewake_samples.txt rewake_en.txt\]"
    }
    dict for {name value} [::rewake::measure $samples $en] {
        ::meas::figure $name $value
    }
}
