# Tests of meas/inl.tcl: superposition from known weights, a planted 2 LSB step, unequal extremes, bad inputs.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas inl.tcl]

# typed in from levels_weights.txt's header
set W_U {32.3 31.6 32.1 31.8 32.4 31.9 32.2}
set W_B {1.02 1.98 4.05 7.9 16.2}

# each figure of a dict against a list of {name value}, to 1e-6
proc all_within {f want} {
    set out {}
    foreach {k v} $want {
        lappend out "$k [within [dict get $f $k] $v 1e-6]"
    }
    return $out
}

proc ok_list {names} {
    return [lmap k $names {list $k ok}]
}

test inl-1 {superposition from known weights, checked code by code} -body {
    # reference: each code's units summed bit by bit, endpoint line through codes 0 and 255
    set total 0.0
    foreach w [concat $W_U $W_B] {
        set total [expr {$total + $w}]
    }
    set lsb [expr {$total / 255}]
    set on {}
    for {set c 0} {$c < 256} {incr c} {
        set s 0.0
        for {set k 0} {$k < ($c >> 5)} {incr k} {
            set s [expr {$s + [lindex $W_U $k]}]
        }
        for {set j 0} {$j < 5} {incr j} {
            if {$c & (1 << $j)} {
                set s [expr {$s + [lindex $W_B $j]}]
            }
        }
        lappend on $s
    }
    set inl {}
    set dnl {}
    for {set c 0} {$c < 256} {incr c} {
        lappend inl [expr {[lindex $on $c] / $lsb - $c}]
        if {$c} {
            lappend dnl [expr {([lindex $on $c] - [lindex $on $c-1]) / $lsb - 1}]
        }
    }
    set absInl [lmap x $inl {expr {abs($x)}}]
    set absDnl [lmap x $dnl {expr {abs($x)}}]
    set f [::inl::measure [case levels_weights.txt]]
    all_within $f [list inl_lsb [tcl::mathfunc::max {*}$absInl] dnl_lsb [tcl::mathfunc::max {*}$absDnl] \
        inl_max_lsb [tcl::mathfunc::max {*}$inl] inl_min_lsb [tcl::mathfunc::min {*}$inl] \
        dnl_max_lsb [tcl::mathfunc::max {*}$dnl] dnl_min_lsb [tcl::mathfunc::min {*}$dnl] sup_residual_lsb 0.1]
} -result [ok_list {inl_lsb dnl_lsb inl_max_lsb inl_min_lsb dnl_max_lsb dnl_min_lsb sup_residual_lsb}]

test inl-2 {a planted 2 LSB step at the carry} -body {
    all_within [::inl::measure [case levels_carry_step.txt]] [list dnl_max_lsb 0.9921875 dnl_lsb 0.9921875 \
        inl_max_lsb [expr {127 / 256.0}] inl_min_lsb [expr {-127 / 256.0}]]
} -result [ok_list {dnl_max_lsb dnl_lsb inl_max_lsb inl_min_lsb}]

# The 14 codes see the extra unit between codes 96 and 128, so superposition puts it on u4: it differs from the
# full transfer by one unit (255/256 LSB) on codes 100..127.
test inl-3 {a ramp with a planted step, the full transfer} -body {
    all_within [::inl::measure [case levels_ramp_step_full.txt] 1] [list dnl_lsb 0.9921875 \
        dnl_min_lsb [expr {-1 / 256.0}] inl_max_lsb [expr {155 / 256.0}] inl_min_lsb [expr {-99 / 256.0}] \
        inl_lsb [expr {155 / 256.0}] sup_error_lsb [expr {255 / 256.0}] dnl_sup_max_lsb 0.9921875]
} -result [ok_list {dnl_lsb dnl_min_lsb inl_max_lsb inl_min_lsb inl_lsb sup_error_lsb dnl_sup_max_lsb}]

foreach {name inlMax inlMin dnlMax dnlMin} {
    levels_inl_pos.txt 0.8 -0.3 0.8 -1.1
    levels_inl_neg.txt 0.3 -0.8 1.1 -0.8
} {
    test inl-4-$name {unequal extremes, in both orders} -body {
        all_within [::inl::measure [case $name]] [list inl_max_lsb $inlMax inl_min_lsb $inlMin \
            dnl_max_lsb $dnlMax dnl_min_lsb $dnlMin inl_lsb 0.8 dnl_lsb 1.1]
    } -result [ok_list {inl_max_lsb inl_min_lsb dnl_max_lsb dnl_min_lsb inl_lsb dnl_lsb}]
}

test inl-5 {a missing code fails} -body {
    set lines {}
    foreach l [data_lines [case levels_weights.txt]] {
        if {[lindex $l 0] ne "64"} {
            lappend lines $l
        }
    }
    ::inl::measure [scratch levels.txt $lines]
} -returnCodes error -match glob -result {*missing code(s) \[64\]}

test inl-6 {a duplicate code fails} -body {
    set lines [data_lines [case levels_weights.txt]]
    ::inl::measure [scratch levels.txt [concat $lines [list [lindex $lines 3]]]]
} -returnCodes error -match glob -result {*twice*}

test inl-7 {an unexpected code fails} -body {
    ::inl::measure [scratch levels.txt [concat [data_lines [case levels_weights.txt]] [list "100 0.0"]]]
} -returnCodes error -match glob -result {*unexpected*}

test inl-8 {a garbled line fails} -body {
    set lines [data_lines [case levels_weights.txt]]
    lset lines 5 "[lindex $lines 5] V"
    ::inl::measure [scratch levels.txt $lines]
} -returnCodes error -match glob -result {*code volts*}

test inl-9 {a file cut after the last line's code fails} -body {
    set lines [data_lines [case levels_weights.txt]]
    lset lines end [lindex $lines end 0]
    ::inl::measure [scratch levels.txt $lines]
} -returnCodes error -match glob -result {*code volts*}

test inl-10 {swapped outputs fail} -body {
    set lines [lmap l [data_lines [case levels_weights.txt]] {
        format "%s %.9e" [lindex $l 0] [expr {-[lindex $l 1]}]
    }]
    ::inl::measure [scratch levels.txt $lines]
} -returnCodes error -match glob -result {*swapped*}

test inl-11 {a missing file fails} -body {
    ::inl::measure [file join [temporaryDirectory] levels.txt]
} -returnCodes error -match glob -result {*missing}

test inl-12 {--full needs all 256 codes} -body {
    ::inl::measure [case levels_weights.txt] 1
} -returnCodes error -match glob -result {*missing*}

test inl-13 {the script reads SIGNOFF_DIR} -body {
    set dir [file join [temporaryDirectory] scratch rundir]
    file mkdir $dir
    file copy -force [case levels_inl_neg.txt] [file join $dir levels.txt]
    lassign [run_split inl -dir $dir] code out err
    set f [figures $out]
    list $code [within [dict get $f inl_lsb] 0.8 1e-6] [within [dict get $f dnl_lsb] 1.1 1e-6] $err
} -result {0 ok ok {}}

test inl-14 {the script fails without SIGNOFF_DIR or a path, and prints no figure} -body {
    lassign [run_split inl] code out err
    list $code $out [string match {*SIGNOFF_DIR*} $err]
} -result {1 {} 1}

test inl-15 {a level of nan fails} -body {
    set lines [data_lines [case levels_weights.txt]]
    lset lines 2 "[lindex $lines 2 0] nan"
    ::inl::measure [scratch levels.txt $lines]
} -returnCodes error -match glob -result {*not a finite number*}

test inl-16 {--hold reads levels_hold.txt and names its figures _hold} -body {
    set dir [file join [temporaryDirectory] scratch holddir]
    file mkdir $dir
    file copy -force [case levels_inl_neg.txt] [file join $dir levels.txt]
    file copy -force [case levels_hold_u1_off.txt] [file join $dir levels_hold.txt]
    # figures are printed to six digits
    lassign [run_split inl -dir $dir] code out err
    set track [figures $out]
    lassign [run_split inl -dir $dir --hold] code2 out2 err2
    set hold [figures $out2]
    list $code [within [dict get $track dnl_lsb] 1.1 1e-6] $code2 [dict exists $hold dnl_lsb] \
        [within [dict get $hold dnl_hold_lsb] [expr {31 * 255 / 223.0 + 1}] 1e-4] \
        [within [dict get $hold dnl_hold_min_lsb] [expr {-31 * 255 / 223.0 - 1}] 1e-4] \
        [within [dict get $hold dnl_hold_max_lsb] [expr {255 / 223.0 - 1}] 1e-6] \
        [within [dict get $hold inl_hold_min_lsb] -32 1e-6] \
        [within [dict get $hold inl_hold_max_lsb] [expr {31 * 32 / 223.0}] 1e-5] \
        [within [dict get $hold inl_hold_lsb] 32 1e-6] [dict exists $hold sup_hold_residual_lsb] $err2
} -result {0 ok 0 0 ok ok ok ok ok ok 1 {}}

test inl-17 {--hold without levels_hold.txt fails and prints no figure} -body {
    set dir [file join [temporaryDirectory] scratch trackonly]
    file mkdir $dir
    file copy -force [case levels_inl_neg.txt] [file join $dir levels.txt]
    lassign [run_split inl -dir $dir --hold] code out err
    list $code $out [string match {*levels_hold.txt: missing*} $err]
} -result {1 {} 1}

finish
