# Tests of meas/function.tcl
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas function.tcl]

set CODES [case function_codes.txt]
set A [case function_a_wave.txt]
set B [case function_b_wave.txt]
set SINKS [case function_sinks_wave.txt]

proc figures_within {f want tol} {
    set out {}
    foreach {k v} $want {
        lappend out "$k [within [dict get $f $k] $v $tol]"
    }
    return $out
}

proc oks {names} {
    return [lmap k $names {list $k ok}]
}

set NAMES {code_error_lsb off_side_pct off_side_pct_code0 off_side_pct_code255 fs_swing_v i_fs_ma load_excess_ua}

test function-1 {case a: the worst error is the first planted one, the off side worse at code 255} -body {
    figures_within [::function::measure $A $CODES] {code_error_lsb 0.30 off_side_pct 0.08
        off_side_pct_code0 0.05 off_side_pct_code255 0.08 fs_swing_v 0.800078688 i_fs_ma 1.0008
        load_excess_ua 0} 1e-6
} -result [oks $NAMES]

test function-2 {case b: the worst error is the second planted one, the off side worse at code 0} -body {
    figures_within [::function::measure $B $CODES] {code_error_lsb 0.30 off_side_pct 0.08
        off_side_pct_code0 0.08 off_side_pct_code255 0.05 fs_swing_v 0.8000784 i_fs_ma 1.0008
        load_excess_ua 0} 1e-6
} -result [oks $NAMES]

test function-2a {keep-alive sinks of 2 % of I_src on each output leave the shares and I_src unchanged} -body {
    figures_within [::function::measure $SINKS $CODES] {code_error_lsb 0.30 off_side_pct 0.08
        off_side_pct_code0 0.05 off_side_pct_code255 0.08 fs_swing_v 0.800078688 i_fs_ma 1.0008
        load_excess_ua 40} 1e-6
} -result [oks $NAMES]

test function-2b {I_src read where the holds' currents differ: i_fs_ma is code 255's, not code 0's} -body {
    set f [::function::measure $A $CODES]
    list [within [dict get $f i_fs_ma] 1.0008 1e-6] [expr {abs([dict get $f i_fs_ma] - 1.0020) > 1e-4}]
} -result {ok 1}

test function-2c {a probe that reads one device of each m=32 instance fails} -body {
    set lines [map_rows $A {
        for {set k 8} {$k < 15} {incr k} {
            lset row $k [expr {[lindex $row $k] / 32.0}]
        }
        return $row
    }]
    ::function::measure [scratch wave.txt $lines] $CODES
} -returnCodes error -match glob -result {*at code 0: the loads carry*a probe misses part of a segment}

test function-2d {segment currents of the wrong sign fail} -body {
    set lines [map_rows $A {
        for {set k 8} {$k < 20} {incr k} {
            lset row $k [expr {-[lindex $row $k]}]
        }
        return $row
    }]
    ::function::measure [scratch wave.txt $lines] $CODES
} -returnCodes error -match glob -result {*at code 0: the segments carry no current*}

test function-2e {a missing segment column fails} -body {
    ::function::measure [scratch wave.txt [map_rows $A {lrange $row 0 end-1}]] $CODES
} -returnCodes error -match glob -result {*19 columns, expected 20*}

test function-2f {the earlier eight-column file fails} -body {
    ::function::measure [scratch wave.txt [map_rows $A {lrange $row 0 7}]] $CODES
} -returnCodes error -match glob -result {*8 columns, expected 20*}

test function-3 {the script reads both files from SIGNOFF_DIR and prints the figures in order} -body {
    set dir [file join [temporaryDirectory] scratch rundir]
    file mkdir $dir
    file copy -force $A [file join $dir function_wave.txt]
    file copy -force $CODES [file join $dir function_codes.txt]
    lassign [run_split function -dir $dir] code out err
    list $code [dict keys [figures $out]] $err
} -result [list 0 $NAMES {}]

# each code one period late: the codes file shifted by one index
test function-4 {codes read against the wrong update edge give a far larger error} -body {
    set lines [data_lines $CODES]
    set shifted [list "0 128"]
    foreach l [lrange $lines 0 end-1] {
        lappend shifted "[expr {[lindex $l 0] + 1}] [lindex $l 1]"
    }
    expr {[dict get [::function::measure $A [scratch codes.txt $shifted]] code_error_lsb] > 10}
} -result 1

test function-5 {a hold of 19 periods fails} -body {
    set lines [data_lines $CODES]
    lset lines 3 "3 128"
    lset lines 4 "4 128"
    ::function::measure $A [scratch codes.txt $lines]
} -returnCodes error -match glob -result {*code 0 is not held 20 periods}

test function-6 {a wave that ends before the last code's sample fails} -body {
    ::function::measure [scratch wave.txt [lrange [data_lines $A] 0 end-20]] $CODES
} -returnCodes error -match glob -result {*update edges for 70 codes*}

test function-7 {a truncated last line fails} -body {
    set lines [data_lines $A]
    lset lines end [join [lrange [lindex $lines end] 0 4]]
    ::function::measure [scratch wave.txt $lines] $CODES
} -returnCodes error -match glob -result {*5 columns, expected 20*}

test function-8 {a garbled value fails} -body {
    set lines [data_lines $A]
    set l [lindex $lines 100]
    lset l 1 [string map {0 O} [lindex $l 1]]
    lset lines 100 [join $l]
    ::function::measure [scratch wave.txt $lines] $CODES
} -returnCodes error -match glob -result {*not a number*}

test function-9 {a code that is not 0 to 255 fails} -body {
    set lines [data_lines $CODES]
    lset lines 50 "50 64.5"
    ::function::measure $A [scratch codes.txt $lines]
} -returnCodes error -match glob -result {*not a code of 0 to 255}

test function-10 {a missing codes file fails, with no figure printed} -body {
    lassign [run_split function $A [file join [temporaryDirectory] none.txt]] code out err
    list $code $out [string match {*missing*} $err]
} -result {1 {} 1}

test function-11 {no arguments and no SIGNOFF_DIR fails} -body {
    lassign [run_split function] code out err
    list $code $out [string match {*SIGNOFF_DIR*} $err]
} -result {1 {} 1}

finish
