# Tests of meas/headroom.tcl: the least V_ds - V_dsat of the output stack's on devices.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# A table of three time points (0, 10 ns, 20 ns): every on device 0.300 V over a 0.100 V V_dsat (200 mV),
# every off device at 0.050 V over 0.100 V (-50 mV, never read). Each plant is {time segment column vds}:
# column 0..11 as in meas/headroom.tcl (src, cas, swp, swn, swcp, swcn; V_ds then V_dsat).
proc table {name plants} {
    set segments {u1 u2 u3 u4 u5 u6 u7 b4 b3 b2 b1 b0}
    set lines {}
    foreach t {0 10e-9 20e-9} {
        set row [list $t]
        foreach seg $segments {
            foreach col {src cas swp swn swcp swcn} {
                set vds 0.3
                set side [string index $col end]
                if {($col in {swp swcp} && $t > 10e-9) || ($col in {swn swcn} && $t < 10e-9)} {
                    set vds 0.05
                }
                foreach p $plants {
                    lassign $p pt pseg pcol pvds
                    if {$pt == $t && $pseg eq $seg && $pcol eq $col} {
                        set vds $pvds
                    }
                }
                lappend row $vds 0.1
            }
        }
        lappend lines [join $row " "]
    }
    return [scratch $name $lines]
}

proc least {path {t0 0} {t255 20e-9}} {
    lassign [run_meas headroom --t0 $t0 --t255 $t255 $path] code out
    if {$code} {
        error $out
    }
    return [figures $out]
}

test headroom-1 {a flat table: 200 mV for every kind} -body {
    set d [least [table h1.txt {}]]
    list [dict get $d headroom_mv] [dict get $d headroom_src_mv] [dict get $d headroom_swc_mv]
} -result {200 200 200}

test headroom-2 {the least planted in the first segment's unit source at code 0} -body {
    set d [least [table h2.txt {{0 u1 src 0.17} {20e-9 u1 src 0.25}}]]
    list [dict get $d headroom_mv] [dict get $d headroom_src_mv] [dict get $d headroom_cas_mv]
} -result {70 70 200}

test headroom-3 {the least planted in the last segment's n switch cascode at code 255} -body {
    set d [least [table h3.txt {{20e-9 b0 swcn 0.12} {20e-9 u4 swcn 0.16}}]]
    list [dict get $d headroom_mv] [dict get $d headroom_swc_mv] [dict get $d headroom_sw_mv]
} -result {20 20 200}

test headroom-4 {an off device's low V_ds is not read: the p switch at code 255, the n switch at code 0} -body {
    set d [least [table h4.txt {{20e-9 b2 swp 0.0} {0 b2 swn 0.0}}]]
    dict get $d headroom_sw_mv
} -result {200}

test headroom-5 {a negative margin is printed as such, the on switch at code 255} -body {
    set d [least [table h5.txt {{20e-9 u7 swn 0.06}}]]
    list [dict get $d headroom_mv] [dict get $d headroom_sw_mv]
} -result {-40 -40}

test headroom-6 {the sample time is interpolated between rows} -body {
    set d [least [table h6.txt {{0 u2 cas 0.2} {10e-9 u2 cas 0.3}}] 5e-9]
    dict get $d headroom_cas_mv
} -result {150}

test headroom-7 {a missing file fails} -body {
    run_meas headroom --t0 0 --t255 20e-9 [file join [temporaryDirectory] no_such_headroom.txt]
} -match glob -result {1 *missing*}

test headroom-8 {a garbled line fails} -body {
    set lines [list "0 [string repeat {0.3 0.1 } 72]" "1e-8 [string repeat {0.3 0.1 } 71] 0.3 x.1"]
    run_meas headroom --t0 0 --t255 1e-8 [scratch h8.txt $lines]
} -match glob -result {1 *not a number*}

test headroom-9 {a truncated table (short last line) fails} -body {
    set lines [list "0 [string repeat {0.3 0.1 } 72]" "1e-8 [string repeat {0.3 0.1 } 40]"]
    run_meas headroom --t0 0 --t255 1e-8 [scratch h9.txt $lines]
} -match glob -result {1 *columns, expected 145*}

test headroom-10 {a sample time past the run's end fails} -body {
    run_meas headroom --t0 0 --t255 30e-9 [table h10.txt {}]
} -match glob -result {1 *outside the run*}

test headroom-11 {no table and no SIGNOFF_DIR fails} -body {
    run_meas headroom --t0 0 --t255 20e-9
} -match glob -result {1 *SIGNOFF_DIR is not set*}

finish
