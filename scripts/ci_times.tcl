# Seconds a bench and corner from a sign-off run's folders, for doc/ci-times.md.
# Usage: tclsh scripts/ci_times.tcl ?build/signoff/finestep?
#
# Each run folder's time is from its deck (run.sp, written when the run starts; command.log.cmd for a command bench)
# to the last file written in it. For
# benches with mismatch samples the table gives the number of samples, their mean and the sum. The times are wall
# seconds of one ngspice run on one core while the other runs share the machine, so they read longer than a run alone.

proc fail {msg} {
    puts stderr "ci_times: $msg"
    exit 1
}

# Modification times with their fractions of a second (Tcl's own are whole seconds).
proc mtimes {paths} {
    return [lmap line [split [exec stat -c %.9Y {*}$paths] \n] {string trim $line}]
}

proc run_seconds {dir start} {
    set t0 [lindex [mtimes [list [file join $dir $start]]] 0]
    set t1 [tcl::mathfunc::max {*}[mtimes [glob -directory $dir *]]]
    return [expr {$t1 - $t0}]
}

set top [file join [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/finestep"}] spec]
if {![file isdirectory $top]} {
    fail "$top: missing (run signoff run first)"
}
set single [dict create]
set sampled [dict create]
foreach dir [lsort [glob -nocomplain -types d -directory $top */*]] {
    set start ""
    foreach f {run.sp command.log.cmd} {
        if {[file exists [file join $dir $f]]} {
            set start $f
            break
        }
    }
    if {$start eq ""} {
        fail "$dir: no run.sp or command.log.cmd"
    }
    set bench [file tail [file dirname $dir]]
    set where [file tail $dir]
    set secs [run_seconds $dir $start]
    set k [string first _sample_ $where]
    if {$k >= 0} {
        dict lappend sampled $bench [string range $where 0 $k-1] $secs
    } else {
        dict set single $bench $where $secs
    }
}
puts "| bench | tt | slow | fast |"
puts "|---|---|---|---|"
foreach bench [lsort [dict keys $single]] {
    set corners [dict get $single $bench]
    set cells [lmap c {tt slow fast} {
        expr {[dict exists $corners $c] ? [format %.0f [dict get $corners $c]] : "-"}
    }]
    puts "| $bench | [join $cells { | }] |"
}
foreach bench [lsort [dict keys $sampled]] {
    # corner -> list of seconds
    set corners [dict create]
    foreach {c s} [dict get $sampled $bench] {
        dict lappend corners $c $s
    }
    set cells {}
    foreach c {tt slow fast} {
        if {![dict exists $corners $c]} {
            lappend cells -
            continue
        }
        set v [dict get $corners $c]
        set sum [tcl::mathop::+ {*}$v]
        lappend cells [format "%d x %.0f = %.0f" [llength $v] [expr {$sum / [llength $v]}] $sum]
    }
    puts "| $bench (samples) | [join $cells { | }] |"
}
