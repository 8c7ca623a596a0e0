# Wake-up time from enable: when each output stays within 1.56 mV of its final level.
#
# Input: wake_samples.txt, lines `t vp vn` (seconds, volts), each output sampled once a clock period just before
# the update edge, from before en rises to at least 1 us after it. --t-en is the time en crosses 50%.
#
# Rules:
#   final     the mean of the last 10 samples. It must not have moved more than 0.1 mV against the mean of the
#             10 samples ending 200 ns earlier (the last sample at or before t_last - 200 ns), or the run has not
#             settled and the measurement fails.
#   wake      per output, from t_en to the point after which every later sample stays within 1.56 mV of the final
#             level, interpolated linearly between the last sample outside the band and the next one, where the
#             deviation crosses the band's edge on the side it came from. wake_ns is the later output.
#   late      --late FILE, --t-en-late SECONDS: the same run with en at another phase against clk, by the same
#             rules; wake_ns is then the later of the two runs (wake_early_ns, wake_late_ns beside it).
#   post      wake2_samples.txt (same columns): code 255 reaches the outputs at the update edge --t-step. Each
#             output's error at the first sample after t_step, against its settled code-255 level (final, with the
#             same drift check), in single-ended LSB = |settled level - last sample before t_step| / 127. vp must
#             rise and vn fall, or the outputs are swapped.
# A run shorter than t_en + 1 us, no sample before t_en, or an output that is never outside the band fails.
#
# Prints wake_ns, wake_p_ns, wake_n_ns, final_p_v, final_n_v, (wake_early_ns, wake_late_ns), post_wake_error_lsb
# (the worse output), post_wake_p_lsb, post_wake_n_lsb.
#
# Usage: tclsh meas/wake.tcl ?wake_samples.txt? --t-en SECONDS ?--post wake2_samples.txt? ?--t-step SECONDS?
#        ?--t-en-late SECONDS ?--late wake_late_samples.txt??
# With no samples path the files are read from $SIGNOFF_DIR (wake_late_samples.txt only with --t-en-late) and each
# is required; with a path, the post-wake and second-phase figures are made only when --post and --late are given.

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval ::wake {
    variable FILE wake_samples.txt
    variable FILE_POST wake2_samples.txt
    variable FILE_LATE wake_late_samples.txt
    # the wake row's band, per output (V)
    variable BAND 1.56e-3
    variable N_FINAL 10
    variable DRIFT_SPAN 200e-9
    variable DRIFT_MAX 0.1e-3
    variable MIN_RUN 1e-6
    # update edge at which code 255 reaches the outputs in the wake bench's third run
    variable T_STEP 220e-9
    # each output moves 127 LSB from mid-code 128 to 255
    variable POST_CODES 127
}

proc ::wake::mean {values} {
    set sum 0.0
    foreach x $values {
        set sum [expr {$sum + $x}]
    }
    return [expr {$sum / [llength $values]}]
}

# Rows of `t vp vn` with time rising strictly.
proc ::wake::read_samples {path} {
    variable N_FINAL
    set rows [::meas::read_table $path 3 [expr {2 * $N_FINAL}]]
    set t [::meas::column $rows 0]
    ::meas::check_rising $t $path
    return [list $t [::meas::column $rows 1] [::meas::column $rows 2]]
}

# Mean of the last 10 samples; an error if it moved more than 0.1 mV over the last 200 ns.
proc ::wake::final_level {t v name path} {
    variable N_FINAL
    variable DRIFT_SPAN
    variable DRIFT_MAX
    set final [mean [lrange $v end-[expr {$N_FINAL - 1}] end]]
    # the 10 samples ending at the last one at or before t_last - 200 ns (1% of a sample spacing of slack for
    # rounding of the written times)
    set gaps {}
    for {set i 1} {$i < [llength $t]} {incr i} {
        lappend gaps [expr {[lindex $t $i] - [lindex $t $i-1]}]
    }
    set tRef [expr {[lindex $t end] - $DRIFT_SPAN + 0.01 * [::meas::median $gaps]}]
    set j -1
    foreach ti $t {
        if {$ti > $tRef} {
            break
        }
        incr j
    }
    if {$j + 1 < $N_FINAL} {
        ::meas::fail "$path: fewer than $N_FINAL samples end 200 ns before the last one"
    }
    set earlier [mean [lrange $v [expr {$j + 1 - $N_FINAL}] $j]]
    if {abs($final - $earlier) > $DRIFT_MAX} {
        ::meas::fail [format "%s: %s still drifts: final mean %.6f V moved %.3f mV over the last 200 ns (limit %.1f mV); run longer" \
            $path $name $final [expr {($final - $earlier) * 1e3}] [expr {$DRIFT_MAX * 1e3}]]
    }
    return $final
}

# {time from t_en, final level} of one output's samples.
proc ::wake::settle_time {t v tEn name path} {
    variable BAND
    set final [final_level $t $v $name $path]
    set dev {}
    foreach x $v {
        lappend dev [expr {$x - $final}]
    }
    # the last sample outside the band
    set i -1
    for {set k [expr {[llength $dev] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $dev $k]) > $BAND} {
            set i $k
            break
        }
    }
    if {$i < 0} {
        ::meas::fail [format "%s: %s is never outside the %.2f mV band: the run does not show a wake" \
            $path $name [expr {$BAND * 1e3}]]
    }
    if {$i == [llength $t] - 1} {
        ::meas::fail "$path: ${name}'s last sample is outside the band"
    }
    set d0 [lindex $dev $i]
    set d1 [lindex $dev $i+1]
    set edge [expr {$d0 > 0 ? $BAND : -$BAND}]
    set t0 [lindex $t $i]
    set tx [expr {$t0 + ($edge - $d0) / ($d1 - $d0) * ([lindex $t $i+1] - $t0)}]
    if {$tx < $tEn} {
        ::meas::fail [format "%s: %s is within the band before en rises (%.4g ns < t_en %.4g ns): en time or samples wrong" \
            $path $name [expr {$tx * 1e9}] [expr {$tEn * 1e9}]]
    }
    return [list [expr {$tx - $tEn}] $final]
}

# Figures of the wake measurement as a dict (in print order).
proc ::wake::wake_time {path tEn} {
    variable MIN_RUN
    lassign [read_samples $path] t vp vn
    if {!([lindex $t 0] < $tEn)} {
        ::meas::fail [format "%s: first sample at %.4g ns, not before t_en %.4g ns" \
            $path [expr {[lindex $t 0] * 1e9}] [expr {$tEn * 1e9}]]
    }
    if {[lindex $t end] < $tEn + $MIN_RUN} {
        ::meas::fail [format "%s: the run ends at %.4g ns, shorter than t_en + 1 us (%.4g ns)" \
            $path [expr {[lindex $t end] * 1e9}] [expr {($tEn + $MIN_RUN) * 1e9}]]
    }
    lassign [settle_time $t $vp $tEn vp $path] wp fp
    lassign [settle_time $t $vn $tEn vn $path] wn fn
    return [dict create wake_ns [expr {max($wp, $wn) * 1e9}] wake_p_ns [expr {$wp * 1e9}] \
        wake_n_ns [expr {$wn * 1e9}] final_p_v $fp final_n_v $fn]
}

# Error after the first period at code 255, in single-ended LSB, as a dict (in print order).
proc ::wake::post_wake_error {path tStep} {
    variable DRIFT_SPAN
    variable POST_CODES
    lassign [read_samples $path] t vp vn
    set i0 -1
    set i1 -1
    set k 0
    foreach ti $t {
        if {$ti < $tStep} {
            set i0 $k
        }
        if {$ti > $tStep && $i1 < 0} {
            set i1 $k
        }
        incr k
    }
    if {$i0 < 0 || $i1 < 0} {
        ::meas::fail [format "%s: no sample before and after the code-255 edge at %.4g ns" $path [expr {$tStep * 1e9}]]
    }
    if {[lindex $t end] < $tStep + $DRIFT_SPAN + 100e-9} {
        ::meas::fail [format "%s: the run ends at %.4g ns, too soon after the code-255 edge" \
            $path [expr {[lindex $t end] * 1e9}]]
    }
    set errors [dict create]
    foreach {name v sign way} [list p $vp 1 rise n $vn -1 fall] {
        set final [final_level $t $v v$name $path]
        set move [expr {$final - [lindex $v $i0]}]
        if {!($sign * $move > 0)} {
            ::meas::fail [format "%s: v%s moves %.4g mV at code 255, expected a %s (outputs swapped or no step)" \
                $path $name [expr {$move * 1e3}] $way]
        }
        set lsb [expr {abs($move) / $POST_CODES}]
        dict set errors post_wake_${name}_lsb [expr {abs([lindex $v $i1] - $final) / $lsb}]
    }
    return [dict merge [dict create post_wake_error_lsb \
        [expr {max([dict get $errors post_wake_p_lsb], [dict get $errors post_wake_n_lsb])}]] $errors]
}

proc ::wake::parse {argv} {
    variable T_STEP
    set opts [dict create path "" t-en "" post "" t-step $T_STEP late "" t-en-late ""]
    while {[llength $argv]} {
        set argv [lassign $argv a]
        switch -- $a {
            --t-en - --t-step - --t-en-late - --post - --late {
                if {![llength $argv]} {
                    ::meas::fail "$a needs a value"
                }
                set argv [lassign $argv val]
                set key [string range $a 2 end]
                if {$key in {t-en t-step t-en-late}} {
                    set val [::meas::number $val $a]
                }
                dict set opts $key $val
            }
            default {
                if {[string match -* $a] || [dict get $opts path] ne ""} {
                    ::meas::fail "unknown argument '$a' (usage: wake.tcl ?samples? --t-en S ?--post FILE? ?--t-step S? ?--t-en-late S ?--late FILE??)"
                }
                dict set opts path $a
            }
        }
    }
    if {[dict get $opts t-en] eq ""} {
        ::meas::fail "--t-en is required"
    }
    if {[dict get $opts late] ne "" && [dict get $opts t-en-late] eq ""} {
        ::meas::fail "--late needs --t-en-late"
    }
    return $opts
}

# All figures for the parsed options, as a dict (in print order).
proc ::wake::figures {opts} {
    variable FILE
    variable FILE_POST
    variable FILE_LATE
    set path [dict get $opts path]
    set given [expr {$path ne ""}]
    if {!$given} {
        set path [::meas::run_file $FILE]
    }
    set out [wake_time $path [dict get $opts t-en]]
    set late [dict get $opts late]
    if {$late eq "" && !$given && [dict get $opts t-en-late] ne ""} {
        set late [::meas::run_file $FILE_LATE]
    }
    if {$late ne ""} {
        set second [wake_time $late [dict get $opts t-en-late]]
        set early [dict get $out wake_ns]
        set later [dict get $second wake_ns]
        dict set out wake_ns [expr {max($early, $later)}]
        dict set out wake_early_ns $early
        dict set out wake_late_ns $later
    }
    set post [dict get $opts post]
    if {$post eq "" && !$given} {
        set post [::meas::run_file $FILE_POST]
    }
    if {$post ne ""} {
        set out [dict merge $out [post_wake_error $post [dict get $opts t-step]]]
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::meas::main wake.tcl {
        dict for {k v} [::wake::figures [::wake::parse $argv]] {
            ::meas::figure $k $v
        }
    }
}
