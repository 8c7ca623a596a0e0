# Tests of scripts/ci_times.tcl: known CPU lines summed by bench and corner, faults counted, bad inputs.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root scripts ci_times.tcl]

set TREE [case ci_times]

# A run folder below a scratch tree, with its log's lines; returns the tree.
proc run_tree {name bench run log lines} {
    set top [file join [temporaryDirectory] scratch $name]
    file delete -force $top
    set dir [file join $top spec $bench $run]
    file mkdir $dir
    set f [open [file join $dir $log] w]
    puts $f [join $lines \n]
    close $f
    return $top
}

test ci_times-1 {each run's four tick fields summed, samples and crossings by corner, the fault's runs in the sum} -body {
    ::ci_times::table $TREE
} -result [join {
    {| bench | tt | slow | fast | sum |}
    {|---|---|---|---|---|}
    {| headroom | - | - | 2 x 25 = 50 | 50 |}
    {| linearity | 2 x 100 = 201 | - | - | 201 |}
    {| model | - | - | 260 | 260 |}
    {| wake | 122 | 131 | - | 253 |}
    {| fault b1_three_units: function | - | 400 | - | 400 |}
    {| all runs |  |  |  | 1163 |}
} \n]

test ci_times-2 {a command name with a space, and the last of two lines} -body {
    list [::ci_times::cpu_seconds [file join $TREE spec model fast command.log]] \
        [::ci_times::cpu_seconds [file join $TREE spec linearity tt_sample_2 run.log]]
} -result {260.0 110.0}

test ci_times-3 {a log without the line gives its wall time, marked} -body {
    set top [run_tree wall settle tt run.log {{No. of Data Rows : 10}}]
    close [open [file join $top spec settle tt run.sp] w]
    set text [::ci_times::table $top]
    list [regexp {\| settle \| [0-9]+ w \|} $text] [string match "*w: wall seconds*settle.*" $text]
} -result {1 1}

test ci_times-4 {a line cut inside its tick fields fails} -body {
    ::ci_times::cpu_seconds [file join [run_tree cut wake tt run.log \
        {{cpu_stat:11 (ngspice) S 1 1 1 0 -1 4194304 48633 7 2 3 12000 150}}] spec wake tt run.log]
} -returnCodes error -match glob -result {*cut short or garbled*}

test ci_times-5 {a garbled tick field fails} -body {
    ::ci_times::cpu_seconds [file join [run_tree garbled wake tt run.log \
        {{cpu_stat:11 (ngspice) S 1 1 1 0 -1 4194304 48633 7 2 3 12000 1.5e2 20 5 20 0}}] spec wake tt run.log]
} -returnCodes error -match glob -result {*'1.5e2'*}

test ci_times-6 {a run folder of no known corner fails} -body {
    ::ci_times::table [run_tree nokit wake typical run.log {{cpu_stat:11 (ngspice) S 1 1 1 0 -1 4 4 7 2 3 1 1 0 0 0}}]
} -returnCodes error -match glob -result {*'typical' names no corner*}

test ci_times-7 {a run folder without a log, and a tree without runs, fail} -body {
    set top [run_tree nolog wake tt other.txt {x}]
    list [catch {::ci_times::table $top} a] [string match *no\ run.log* $a] \
        [catch {::ci_times::table [file join $top none]} b] [string match *missing* $b]
} -result {1 1 1 1}

cleanupTests
