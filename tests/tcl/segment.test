# Tests of meas/segment.tcl: segment currents over their share of the total.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas segment.tcl]

# 255 units of 4 uA, with u1 2% high and b0 10% low; the total moves with them
proc segment_lines {u1 b0} {
    set lines [list "# units amperes" "32 [expr {32 * 4e-6 * $u1}]"]
    foreach n {32 32 32 32 32 32 16 8 4 2} {
        lappend lines "$n [expr {$n * 4e-6}]"
    }
    lappend lines "1 [expr {4e-6 * $b0}]"
    return $lines
}

test segment-1 {known shares: u1 2% high, b0 10% low} -body {
    set d [::meas::segment_shares [scratch s1.txt [segment_lines 1.02 0.9]]]
    # total 255.54 units of 4 uA: u1 = 32.64 / (255.54 * 32 / 255), b0 = 0.9 / (255.54 / 255)
    list [format %.6f [dict get $d rel_u1]] [format %.6f [dict get $d rel_b0]] [format %.5f [dict get $d i_total_ma]]
} -result {1.017845 0.898098 1.02216}

test segment-2 {a reference error common to all cancels} -body {
    set lines {"# units amperes"}
    foreach n {32 32 32 32 32 32 32 16 8 4 2 1} {
        lappend lines "$n [expr {$n * 4e-6 * 1.07}]"
    }
    set d [::meas::segment_shares [scratch s2.txt $lines]]
    list [format %.9f [dict get $d rel_u1]] [format %.9f [dict get $d rel_b0]]
} -result {1.000000000 1.000000000}

test segment-3 {the script prints the figures} -body {
    lassign [run_meas segment [scratch s3.txt [segment_lines 1.0 1.0]]] code out
    list $code [format %.4f [dict get [figures $out] rel_b0]]
} -result {0 1.0000}

test segment-4 {a truncated file fails} -body {
    ::meas::segment_shares [scratch s4.txt [lrange [segment_lines 1.0 1.0] 0 8]]
} -returnCodes error -match glob -result {*expected at least 12}

test segment-5 {units that do not sum to 255 fail} -body {
    ::meas::segment_shares [scratch s5.txt [lreplace [segment_lines 1.0 1.0] 1 1 "31 1.24e-4"]]
} -returnCodes error -match glob -result {*254 units in all*}

test segment-6 {a garbled current fails, and so does no input} -body {
    list [catch {::meas::segment_shares [scratch s6.txt [lreplace [segment_lines 1.0 1.0] 3 3 "32 x"]]}] \
        [lindex [run_meas segment] 0]
} -result {1 1}

finish
