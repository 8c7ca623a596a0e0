# Writes tests/cases/ci_times/, a sign-off run's folders cut down to the logs that scripts/ci_times.tcl reads.
# Run from anywhere: tclsh tests/cases/make_ci_times_cases.tcl. The files are committed; rerunning rewrites them.
# Each log's cpu_stat line carries utime stime cutime cstime (1/100 s) in fields 14 to 17; the answers:
#   wake tt 121.75 s, slow 131 s; linearity tt samples 90.6 and 110 s (the second log's last line counts);
#   headroom fast 30 s and its crossing 20 s; model fast 260 s (a command name with a space); the fault
#   b1_three_units' function run at slow 400 s; all runs 1163.35 s.
set top [file join [file dirname [file normalize [info script]]] ci_times]
file delete -force $top

# A /proc line of process pid with these four tick counts, other fields unequal to them.
proc stat {pid ticks {name ngspice}} {
    return "cpu_stat:$pid ($name) S 100 100 100 0 -1 4194304 48633 7 2 3 [join $ticks { }] 20 0 1 0 61313 24109056"
}

proc write {path lines} {
    set path [file join $::top $path]
    file mkdir [file dirname $path]
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
}

write spec/wake/tt/run.log [list "No. of Data Rows : 10" [stat 11 {12000 150 20 5}]]
# ngspice's progress line has no newline before the shell's output
write spec/wake/slow/run.log [list " Reference value :  1.3e-06[stat 12 {13000 100 0 0}]"]
write spec/linearity/tt_sample_1/run.log [list [stat 13 {9060 0 0 0}]]
write spec/linearity/tt_sample_2/run.log [list [stat 14 {100 0 0 0}] [stat 14 {11000 0 0 0}]]
write spec/headroom/fast/run.log [list [stat 15 {3000 0 0 0}]]
write spec/headroom/fast_temp_-40_vdd_1.98_vdda_1.98/run.log [list [stat 16 {2000 0 0 0}]]
write spec/model/fast/command.log [list "sfdr_dbc = 69.5" [stat 17 {400 100 25000 500} "tcl sh"]]
write faults/b1_three_units/run/spec/function/slow/run.log [list [stat 18 {40000 0 0 0}]]
