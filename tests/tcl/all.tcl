# Runs every tests/tcl/*.test file and closes with the plain line "N passed, N failed".
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] finestep-tcltest-[pid]]
file mkdir $tmp
configure -testdir $here -file *.test -singleproc 1 -verbose {e} -tmpdir $tmp

set passed 0
set failed 0
set skipped 0
# the hook runs after each file and once at the end, each time with the running totals
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
    set ::skipped $numTests(Skipped)
}
runAllTests
puts "$passed passed, $failed failed"
file delete -force $tmp
exit [expr {$failed > 0 ? 1 : 0}]
