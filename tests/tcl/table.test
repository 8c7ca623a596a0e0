# Tests of meas/table.tcl: the reader every Tcl measurement uses.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas table.tcl]

test table-1 {a well-formed table reads back its numbers} -body {
    ::meas::read_table [scratch t1.txt {{# comment} {1 2.5} {} {3 -4e-3}}] 2
} -result {{1.0 2.5} {3.0 -0.004}}

test table-2 {a missing file fails} -body {
    ::meas::read_table [file join [temporaryDirectory] no_such_file.txt] 2
} -returnCodes error -match glob -result {*missing}

test table-3 {a short line fails} -body {
    ::meas::read_table [scratch t3.txt {{1 2} {3}}] 2
} -returnCodes error -match glob -result {*:2: 1 columns, expected 2*}

test table-4 {a word fails} -body {
    ::meas::read_table [scratch t4.txt {{1 2} {3 abc}}] 2
} -returnCodes error -match glob -result {*not a number*}

test table-5 {nan fails} -body {
    ::meas::read_table [scratch t5.txt {{1 2} {3 nan}}] 2
} -returnCodes error -match glob -result {*not a finite number*}

test table-6 {too few lines fail} -body {
    ::meas::read_table [scratch t6.txt {{1 2}}] 2 3
} -returnCodes error -match glob -result {*1 data lines, expected at least 3}

test table-7 {options anywhere on the line, defaults kept} -body {
    ::meas::options {a.txt --final 3 b.txt} {final 5 from 0}
} -result {{final 3 from 0} {a.txt b.txt}}

test table-8 {an unknown option or a missing value fails} -body {
    list [catch {::meas::options {--fnal 3} {final 5}}] [catch {::meas::options {--final} {final 5}}]
} -result {1 1}

test table-9 {numbers are read as decimals: a leading zero is not octal, hex and inf are refused} -body {
    list [::meas::read_table [scratch t9.txt {{010 1} {2 0.5e1}}] 2] \
        [catch {::meas::read_table [scratch t9b.txt {{1 2} {0x10 1}}] 2}] \
        [catch {::meas::read_table [scratch t9c.txt {{1 2} {3 -Inf}}] 2} msg] $msg
} -match glob -result {{{10.0 1.0} {2.0 5.0}} 1 1 {*not a finite number*}}

finish
