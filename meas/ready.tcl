# ready's time from en in the wake bench, and its margin over the wake of the same run.
#
# Input: wake_ready.txt and wake_late_ready.txt, `wrdata FILE v(ready)`: two columns t v (seconds, volts), one a run,
# with en crossing 50% at --t-en and --t-en-late; and the same runs' wake samples (meas/wake.tcl's inputs).
#
# Rules:
#   level     half of ready's swing, (min + max) / 2 over the file; the swing must exceed half of --vdd.
#   ready     the rising crossing of that level after t_en, interpolated linearly; ready must be low at t_en, cross
#             once, and stay high to the end of the run. ready_early_ns, ready_late_ns from each run's t_en;
#             ready_ns is the later.
#   margin    each run's ready time less its wake time (meas/wake.tcl's rules); ready_margin_ns is the smaller.
#
# Usage: tclsh meas/ready.tcl --t-en S --t-en-late S ?--vdd V? ?--early FILE --late FILE --samples FILE
#        --late-samples FILE?  (without files, each is read from $SIGNOFF_DIR; vdd defaults to $SIGNOFF_VDD)

source [file join [file dirname [file normalize [info script]]] table.tcl]
source [file join [file dirname [file normalize [info script]]] wake.tcl]

namespace eval ::ready {
    variable FILE wake_ready.txt
    variable FILE_LATE wake_late_ready.txt
}

# Time from tEn to ready's single rising crossing of half its swing.
proc ::ready::ready_time {path tEn vdd} {
    set rows [::meas::read_table $path 2]
    set t [::meas::column $rows 0]
    set v [::meas::column $rows 1]
    ::meas::check_rising $t $path
    set lo [tcl::mathfunc::min {*}$v]
    set hi [tcl::mathfunc::max {*}$v]
    if {$hi - $lo < $vdd / 2.0} {
        ::meas::fail [format "%s: ready swings %.3g V, less than half of vdd: it never rises" $path [expr {$hi - $lo}]]
    }
    set level [expr {($lo + $hi) / 2.0}]
    if {!([lindex $t 0] < $tEn) || [lindex $t end] <= $tEn} {
        ::meas::fail [format "%s: the run does not span t_en %.4g ns" $path [expr {$tEn * 1e9}]]
    }
    if {[::meas::at $t $v $tEn] >= $level} {
        ::meas::fail [format "%s: ready is already high at t_en %.4g ns" $path [expr {$tEn * 1e9}]]
    }
    set crossings {}
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set t0 [lindex $t [expr {$i - 1}]]
        set t1 [lindex $t $i]
        if {$t1 <= $tEn} continue
        set v0 [lindex $v [expr {$i - 1}]]
        set v1 [lindex $v $i]
        if {($v0 < $level) != ($v1 < $level)} {
            lappend crossings [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    if {[llength $crossings] != 1} {
        ::meas::fail "$path: ready crosses half its swing [llength $crossings] times after en, not once"
    }
    return [expr {[lindex $crossings 0] - $tEn}]
}

proc ::ready::figures {opts} {
    variable FILE
    variable FILE_LATE
    set vdd [dict get $opts vdd]
    set tEn [dict get $opts t-en]
    set tLate [dict get $opts t-en-late]
    foreach {key name} [list early $FILE late $FILE_LATE samples $::wake::FILE late-samples $::wake::FILE_LATE] {
        set $key [dict get $opts $key]
        if {[set $key] eq ""} {
            set $key [::meas::run_file $name]
        }
    }
    set r1 [ready_time $early $tEn $vdd]
    set r2 [ready_time $late $tLate $vdd]
    set w1 [expr {[dict get [::wake::wake_time $samples $tEn] wake_ns] * 1e-9}]
    set w2 [expr {[dict get [::wake::wake_time ${late-samples} $tLate] wake_ns] * 1e-9}]
    return [dict create \
        ready_ns [expr {max($r1, $r2) * 1e9}] \
        ready_early_ns [expr {$r1 * 1e9}] \
        ready_late_ns [expr {$r2 * 1e9}] \
        ready_margin_ns [expr {min($r1 - $w1, $r2 - $w2) * 1e9}]]
}

proc ::ready::parse {argv} {
    lassign [::meas::options $argv {t-en "" t-en-late "" vdd "" early "" late "" samples "" late-samples ""}] opts words
    if {[llength $words]} {
        ::meas::fail "unexpected argument [lindex $words 0]"
    }
    if {[dict get $opts vdd] eq "" && [info exists ::env(SIGNOFF_VDD)]} {
        dict set opts vdd $::env(SIGNOFF_VDD)
    }
    foreach k {t-en t-en-late vdd} {
        if {[dict get $opts $k] eq ""} {
            ::meas::fail "--$k is required"
        }
        dict set opts $k [::meas::number [dict get $opts $k] "--$k"]
    }
    return $opts
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::meas::main ready.tcl {
        dict for {k v} [::ready::figures [::ready::parse $argv]] {
            ::meas::figure $k $v
        }
    }
}
