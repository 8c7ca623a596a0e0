# Tests of meas/wake.tcl: exponential settling with a known crossing, the worse output or run, bad inputs.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas wake.tcl]

set EXP [case wake_exp.txt]
set T_EN 100e-9
# exact crossings of 0.2 V exp(-x/tau) through 1.56 mV; the samples are 10 ns apart, so linear interpolation between
# them lands within 1 ns of these (a factor of 2 in tau or a period's slip is far outside)
set CROSS_P [expr {20 * log(0.2 / 1.56e-3)}]
set CROSS_N [expr {30 * log(0.2 / 1.56e-3)}]

# the case's data lines with vp and vn exchanged
proc swapped_columns {path name} {
    return [scratch $name [lmap l [data_lines $path] {
        lassign $l t vp vn
        list $t $vn $vp
    }]]
}

# the case's data lines whose time passes a test
proc lines_where {path name test} {
    set out {}
    foreach l [data_lines $path] {
        set t [lindex $l 0]
        if $test {
            lappend out $l
        }
    }
    return [scratch $name $out]
}

test wake-1 {exponential settling with known crossings} -body {
    set f [::wake::wake_time $EXP $T_EN]
    list [within [dict get $f wake_p_ns] $CROSS_P 1.0] [within [dict get $f wake_n_ns] $CROSS_N 1.0] \
        [within [dict get $f wake_ns] $CROSS_N 1.0] [within [dict get $f final_p_v] 1.6 1e-6]
} -result {ok ok ok ok}

test wake-2 {the worse output picked either way} -body {
    set f [::wake::wake_time [swapped_columns $EXP swapped.txt] $T_EN]
    list [within [dict get $f wake_p_ns] $CROSS_N 1.0] [within [dict get $f wake_n_ns] $CROSS_P 1.0] \
        [within [dict get $f wake_ns] $CROSS_N 1.0]
} -result {ok ok ok}

test wake-3 {t_en moves the answer} -body {
    within [dict get [::wake::wake_time $EXP [expr {$T_EN - 20e-9}]] wake_ns] [expr {$CROSS_N + 20}] 1.0
} -result ok

test wake-4 {a drifting output fails} -body {
    ::wake::wake_time [case wake_drift.txt] $T_EN
} -returnCodes error -match glob -result {*drifts*}

test wake-5 {a run shorter than 1 us after en fails} -body {
    ::wake::wake_time [lines_where $EXP short.txt {$t < $::T_EN + 0.99e-6}] $T_EN
} -returnCodes error -match glob -result {*shorter*}

test wake-6 {no sample before en fails} -body {
    ::wake::wake_time [lines_where $EXP late.txt {$t > $::T_EN}] $T_EN
} -returnCodes error -match glob -result {*not before*}

test wake-7 {a truncated last line fails} -body {
    set lines [data_lines $EXP]
    set last [lindex $lines end]
    lset lines end [string range $last 0 [expr {[string length $last] / 2 - 1}]]
    ::wake::wake_time [scratch cut.txt $lines] $T_EN
} -returnCodes error -match glob -result {*columns*}

test wake-8 {a garbled line (a word inserted) fails} -body {
    set lines [data_lines $EXP]
    set l [lindex $lines 40]
    set i [string first " " $l]
    lset lines 40 "[string range $l 0 $i-1] nan [string range $l $i+1 end]"
    ::wake::wake_time [scratch garbled.txt $lines] $T_EN
} -returnCodes error -match glob -result {*columns*}

test wake-9 {a nan level fails} -body {
    set lines [data_lines $EXP]
    lassign [lindex $lines 40] t vp vn
    lset lines 40 "$t nan $vn"
    ::wake::wake_time [scratch nan.txt $lines] $T_EN
} -returnCodes error -match glob -result {*finite*}

test wake-10 {a missing file fails} -body {
    ::wake::wake_time [file join [temporaryDirectory] wake_samples.txt] $T_EN
} -returnCodes error -match glob -result {*missing}

test wake-11 {the script reads a given path} -body {
    lassign [run_split wake $EXP --t-en 100e-9] code out err
    list $code [within [dict get [figures $out] wake_ns] $CROSS_N 1.0]
} -result {0 ok}

test wake-12 {the script fails on drift and prints no figure} -body {
    lassign [run_split wake [case wake_drift.txt] --t-en 100e-9] code out err
    list $code $out [string match {*drifts*} $err]
} -result {1 {} 1}

# ---- post-wake error at code 255 (the wake bench's third run) ----
set E_FAST [expr {127 * exp(-9.3 / 1.5)}]
set E_SLOW [expr {127 * exp(-9.3 / 2.0)}]

foreach {name ep en} [list wake_post255.txt $E_FAST $E_SLOW wake_post255_pslow.txt $E_SLOW $E_FAST] {
    test wake-13-$name {known post-wake errors, the worse output in both orders} -body {
        set f [::wake::post_wake_error [case $name] 220e-9]
        list [within [dict get $f post_wake_p_lsb] $ep [expr {1e-3 * $ep}]] \
            [within [dict get $f post_wake_n_lsb] $en [expr {1e-3 * $en}]] \
            [within [dict get $f post_wake_error_lsb] $E_SLOW [expr {1e-3 * $E_SLOW}]]
    } -result {ok ok ok}
}

test wake-14 {post-wake with the outputs swapped fails} -body {
    ::wake::post_wake_error [swapped_columns [case wake_post255.txt] swap.txt] 220e-9
} -returnCodes error -match glob -result {*swapped*}

test wake-15 {one period early, the sample read is the last at mid-code: the whole 127 LSB step is the error} -body {
    within [dict get [::wake::post_wake_error [case wake_post255.txt] 210e-9] post_wake_error_lsb] 127 0.127
} -result ok

test wake-16 {from SIGNOFF_DIR both files are needed} -body {
    set dir [file join [temporaryDirectory] scratch rundir]
    file mkdir $dir
    file copy -force $EXP [file join $dir wake_samples.txt]
    lassign [run_split wake -dir $dir --t-en 100e-9] code1 out1 err1
    file copy -force [case wake_post255.txt] [file join $dir wake2_samples.txt]
    lassign [run_split wake -dir $dir --t-en 100e-9 --t-step 220e-9] code2 out2 err2
    set f [figures $out2]
    list $code1 $out1 [string match {*wake2_samples.txt: missing*} $err1] $code2 \
        [within [dict get $f wake_ns] $CROSS_N 1.0] \
        [within [dict get $f post_wake_error_lsb] $E_SLOW [expr {1e-3 * $E_SLOW}]]
} -result {1 {} 1 0 ok ok}

# ---- second phase of en against clk (the wake bench's second run) ----
test wake-17 {the same samples read with en 20 ns earlier take 20 ns longer: the later run is picked in either order} -body {
    set out {}
    foreach {tEn tLate early late} [list 100e-9 80e-9 $CROSS_N [expr {$CROSS_N + 20}] \
                                        80e-9 100e-9 [expr {$CROSS_N + 20}] $CROSS_N] {
        lassign [run_split wake $EXP --t-en $tEn --late $EXP --t-en-late $tLate] code o err
        set f [figures $o]
        lappend out $code [within [dict get $f wake_early_ns] $early 1.0] \
            [within [dict get $f wake_late_ns] $late 1.0] [within [dict get $f wake_ns] [expr {$CROSS_N + 20}] 1.0]
    }
    set out
} -result {0 ok ok ok 0 ok ok ok}

test wake-18 {from SIGNOFF_DIR with --t-en-late the late file is needed, and a drifting one fails} -body {
    set dir [file join [temporaryDirectory] scratch rundir2]
    file mkdir $dir
    file copy -force $EXP [file join $dir wake_samples.txt]
    file copy -force [case wake_post255.txt] [file join $dir wake2_samples.txt]
    lassign [run_split wake -dir $dir --t-en 100e-9 --t-en-late 100e-9] code1 out1 err1
    file copy -force [case wake_drift.txt] [file join $dir wake_late_samples.txt]
    lassign [run_split wake -dir $dir --t-en 100e-9 --t-en-late 100e-9] code2 out2 err2
    list $code1 [string match {*wake_late_samples.txt: missing*} $err1] $code2 [string match {*drifts*} $err2] $out2
} -result {1 1 1 1 {}}

test wake-19 {--late without --t-en-late fails} -body {
    lassign [run_split wake $EXP --t-en 100e-9 --late $EXP] code out err
    list $code $out [string match {*--late needs --t-en-late*} $err]
} -result {1 {} 1}

finish
