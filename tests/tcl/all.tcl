# Runs every tests/tcl/*.test file and closes with the plain line "N passed, N failed".
# A file that stops with an error counts as one failure more.
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] finestep-tcltest-[pid]]
file mkdir $tmp
configure -verbose {e} -tmpdir $tmp

set passed 0
set failed 0
# the hook runs at the end of each file, with that file's counts
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}
foreach file [lsort [glob -directory $here *.test]] {
    puts [file tail $file]
    if {[catch {uplevel #0 [list source $file]} msg]} {
        puts "[file tail $file]: stopped with an error: $msg"
        incr failed
    }
}
file delete -force $tmp
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
