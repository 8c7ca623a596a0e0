# vbn's error at the end of the fast-wake precharge, against its final level.
#
# Inputs (the wake bench writes both in $SIGNOFF_DIR, or give the two paths): wake_vbn.txt, rows `t vbn`, vbn
# once a clock period up to at least 1 us after en; wake_precharge.txt, one row `t_end vbn_end`: the time the
# precharge pulse ends (its 50% crossing) and vbn there.
# Rule: vbn's final level is the mean of its last 10 samples, which must not have moved more than 0.1 mV against
# the 10 samples ending 200 ns earlier; the precharge must end before the first of those samples.
# Prints vbn_precharge_mv (|vbn_end - final|) and precharge_ns (t_end - t_en).
#
# Usage: tclsh meas/precharge.tcl T_EN [wake_vbn.txt wake_precharge.txt]   (T_EN: en's 50% crossing, seconds)

source [file join [file dirname [file normalize [info script]]] table.tcl]

proc ::meas::mean {v a b} {
    set s 0.0
    for {set i $a} {$i <= $b} {incr i} {
        set s [expr {$s + [lindex $v $i]}]
    }
    return [expr {$s / ($b - $a + 1)}]
}

proc precharge {tEn vbnPath endPath} {
    set rows [::meas::read_table $vbnPath 2 20]
    set t [::meas::column $rows 0]
    set v [::meas::column $rows 1]
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $t $i] <= [lindex $t [expr {$i - 1}]]} {
            ::meas::fail "$vbnPath: times not increasing at data line [expr {$i + 1}]"
        }
    }
    if {[lindex $t end] < $tEn + 1e-6} {
        ::meas::fail "$vbnPath: the run ends less than 1 us after en"
    }
    set fin [::meas::mean $v [expr {$n - 10}] [expr {$n - 1}]]
    set tRef [expr {[lindex $t end] - 200e-9 + 1e-11}]
    set j -1
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $t $i] <= $tRef} {
            set j $i
        }
    }
    if {$j < 9} {
        ::meas::fail "$vbnPath: fewer than 10 samples end 200 ns before the last one"
    }
    set early [::meas::mean $v [expr {$j - 9}] $j]
    if {abs($fin - $early) > 0.1e-3} {
        ::meas::fail [format "%s: vbn still drifts: %.3f mV over the last 200 ns (limit 0.1 mV)" $vbnPath \
            [expr {($fin - $early) * 1e3}]]
    }

    set end [::meas::read_table $endPath 2 1]
    if {[llength $end] != 1} {
        ::meas::fail "$endPath: [llength $end] rows, expected one"
    }
    lassign [lindex $end 0] tEnd vEnd
    if {$tEnd <= $tEn || $tEnd >= [lindex $t [expr {$n - 10}]]} {
        ::meas::fail [format "%s: the precharge ends at %.4g ns, not between en and the final samples" $endPath \
            [expr {$tEnd * 1e9}]]
    }
    return [list [expr {abs($vEnd - $fin) * 1e3}] [expr {($tEnd - $tEn) * 1e9}]]
}

::meas::main precharge.tcl {
    if {[llength $::argv] == 3} {
        lassign $::argv tEn vbn end
    } elseif {[llength $::argv] == 1} {
        set tEn [lindex $::argv 0]
        set vbn [::meas::run_file wake_vbn.txt]
        set end [::meas::run_file wake_precharge.txt]
    } else {
        ::meas::fail "usage: tclsh meas/precharge.tcl T_EN \[wake_vbn.txt wake_precharge.txt\]"
    }
    set tEn [::meas::number $tEn "T_EN"]
    lassign [precharge $tEn $vbn $end] err width
    ::meas::figure vbn_precharge_mv $err
    ::meas::figure precharge_ns $width
}
