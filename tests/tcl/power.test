# Tests of meas/power.tcl: a known mean over the window, a wrong window or sign caught, bad inputs.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas power.tcl]

set WAVE [case power_wave.txt]
set CODES [case power_codes.txt]

test power-1 {known supply currents inside the window (outside it they differ)} -body {
    set f [::power::measure $WAVE $CODES]
    list [within [dict get $f p_vdda_mw] 5.472 1e-6] [within [dict get $f p_vccd_mw] 0.9 1e-6] \
        [within [dict get $f p_ref_mw] 0.09 1e-9] [within [dict get $f power_mw] 6.462 1e-6]
} -result {ok ok ok ok}

test power-2 {one code more moves the window's end a period and the answer with it} -body {
    set lines [data_lines $CODES]
    lappend lines "12 5"
    set w [scratch wave.txt [data_lines $WAVE]]
    expr {abs([dict get [::power::measure $w [scratch codes.txt $lines]] p_vdda_mw] - 5.472) > 0.1}
} -result 1

test power-3 {the script reads SIGNOFF_DIR and prints the figures in order} -body {
    set dir [file join [temporaryDirectory] scratch rundir]
    file mkdir $dir
    file copy -force $WAVE [file join $dir power_wave.txt]
    file copy -force $CODES [file join $dir power_codes.txt]
    lassign [run_split power -dir $dir] code out err
    list $code [dict keys [figures $out]] [within [dict get [figures $out] power_mw] 6.462 1e-5] $err
} -result {0 {p_vdda_mw p_vccd_mw p_ref_mw power_mw} ok {}}

test power-4 {a wave that ends before the last code's edge fails} -body {
    set lines {}
    foreach l [data_lines $WAVE] {
        if {[lindex $l 0] < 115e-9} {
            lappend lines $l
        }
    }
    ::power::measure [scratch wave.txt $lines] $CODES
} -returnCodes error -match glob -result {*edge 11*missing*}

test power-5 {a truncated last line fails} -body {
    set lines [data_lines $WAVE]
    lset lines end [join [lrange [lindex $lines end] 0 2]]
    ::power::measure [scratch wave.txt $lines] $CODES
} -returnCodes error -match glob -result {*3 columns, expected 6*}

test power-6 {a garbled current fails} -body {
    set lines [data_lines $WAVE]
    set l [lindex $lines 30]
    lset l 2 "-3e-3mA"
    lset lines 30 [join $l]
    ::power::measure [scratch wave.txt $lines] $CODES
} -returnCodes error -match glob -result {*not a number*}

test power-7 {a missing wave fails, with no figure printed} -body {
    lassign [run_split power [file join [temporaryDirectory] none.txt] $CODES] code out err
    list $code $out [string match {*missing*} $err]
} -result {1 {} 1}

test power-8 {codes whose indices skip fail} -body {
    set lines [data_lines $CODES]
    ::power::measure $WAVE [scratch codes.txt [lreplace $lines 4 4]]
} -returnCodes error -match glob -result {*index 5 where 4 was expected}

finish
