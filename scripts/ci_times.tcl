# Core-seconds a bench and corner from a sign-off run's folders, for doc/ci-times.md.
# Usage: tclsh scripts/ci_times.tcl ?build/signoff/finestep?
#
# A run's CPU time is read from the last `cpu_stat:` line of its log (run.log; command.log for a command bench):
# the /proc line that the deck (benches/cpu.inc) or the command bench (benches/cpu.tcl) prints at its end, fields 14
# to 17 (user and system time, its own and its children's, in 1/100 s). A run whose log has no such line gets its
# wall time, from its deck (run.sp; command.log.cmd for a command bench) to the last file written in its folder,
# marked `w`.
# The runs are those of the spec check (spec/BENCH/RUN) and of each planted fault (faults/FAULT/run/spec/BENCH/RUN).
# A run's folder is its corner, or the corner with `_sample_N` (a mismatch sample) or with a supply and temperature
# crossing after an underscore.

namespace eval ::ci_times {
    variable CORNERS {tt slow fast}
    variable TICKS 100.0
}

proc ::ci_times::fail {msg} {
    return -code error "ci_times: $msg"
}

# CPU seconds from a log's last cpu_stat line; "" when it has none.
proc ::ci_times::cpu_seconds {log} {
    variable TICKS
    set f [open $log r]
    set text [read $f]
    close $f
    set line ""
    foreach l [split $text \n] {
        set k [string first cpu_stat: $l]
        if {$k >= 0} {
            set line [string range $l [expr {$k + 9}] end]
        }
    }
    if {$line eq ""} {
        return ""
    }
    # fields after the command's name, which is in brackets and may hold spaces: state is field 3
    set k [string last ) $line]
    set fields [string range $line [expr {$k + 1}] end]
    if {$k < 0 || [catch {llength $fields} n] || $n < 15} {
        fail "$log: cpu_stat line cut short or garbled"
    }
    set sum 0
    foreach v [lrange $fields 11 14] {
        if {![string is digit -strict $v]} {
            fail "$log: cpu_stat line has '$v' where a count of ticks belongs"
        }
        incr sum $v
    }
    return [expr {$sum / $TICKS}]
}

# Modification times with their fractions of a second (Tcl's own are whole seconds).
proc ::ci_times::mtimes {paths} {
    return [lmap line [split [exec stat -c %.9Y {*}$paths] \n] {string trim $line}]
}

proc ::ci_times::wall_seconds {dir} {
    foreach start {run.sp command.log.cmd} {
        if {[file exists [file join $dir $start]]} {
            set t0 [lindex [mtimes [list [file join $dir $start]]] 0]
            set t1 [tcl::mathfunc::max {*}[mtimes [glob -directory $dir *]]]
            return [expr {$t1 - $t0}]
        }
    }
    fail "$dir: no run.sp or command.log.cmd"
}

# {seconds kind} of one run's folder, kind cpu or wall.
proc ::ci_times::run_seconds {dir} {
    set log ""
    foreach name {run.log command.log} {
        if {[file exists [file join $dir $name]]} {
            set log [file join $dir $name]
            break
        }
    }
    if {$log eq ""} {
        fail "$dir: no run.log or command.log"
    }
    set s [cpu_seconds $log]
    if {$s ne ""} {
        return [list $s cpu]
    }
    return [list [wall_seconds $dir] wall]
}

# The corner of a run folder's name.
proc ::ci_times::corner {name} {
    variable CORNERS
    foreach c $CORNERS {
        if {$name eq $c || [string match ${c}_* $name]} {
            return $c
        }
    }
    fail "run folder '$name' names no corner of $CORNERS"
}

# Runs below a spec folder: a dict bench -> corner -> list of {seconds kind}.
proc ::ci_times::collect {spec} {
    set runs [dict create]
    foreach dir [lsort [glob -nocomplain -types d -directory $spec */*]] {
        set bench [file tail [file dirname $dir]]
        dict lappend runs $bench [corner [file tail $dir]] [run_seconds $dir]
    }
    return $runs
}

# {text sum wall} of a table cell for a list of {seconds kind}: "s" for one run, "N x mean = sum" for several, with
# ` w` when any is wall time.
proc ::ci_times::cell {list} {
    set sum 0.0
    set wall 0
    foreach r $list {
        lassign $r s kind
        set sum [expr {$sum + $s}]
        set wall [expr {$wall || $kind eq "wall"}]
    }
    set n [llength $list]
    set text [format %.0f $sum]
    if {$n > 1} {
        set text [format "%d x %.0f = %s" $n [expr {$sum / $n}] $text]
    }
    return [list [expr {$wall ? "$text w" : $text}] $sum $wall]
}

# Table rows for a dict bench -> corner -> runs, each label prefixed; returns {lines sum walls}.
proc ::ci_times::rows {runs prefix} {
    variable CORNERS
    set lines {}
    set total 0.0
    set walls {}
    foreach bench [lsort [dict keys $runs]] {
        set corners [dict create]
        foreach {c r} [dict get $runs $bench] {
            dict lappend corners $c $r
        }
        set cells {}
        set sum 0.0
        foreach c $CORNERS {
            if {![dict exists $corners $c]} {
                lappend cells -
                continue
            }
            lassign [cell [dict get $corners $c]] text s wall
            lappend cells $text
            set sum [expr {$sum + $s}]
            if {$wall} {
                lappend walls $prefix$bench
            }
        }
        lappend lines "| $prefix$bench | [join $cells { | }] | [format %.0f $sum] |"
        set total [expr {$total + $sum}]
    }
    return [list $lines $total [lsort -unique $walls]]
}

proc ::ci_times::table {top} {
    variable CORNERS
    set spec [file join $top spec]
    if {![file isdirectory $spec]} {
        fail "$spec: missing (run signoff run first)"
    }
    set out [list "| bench | [join $CORNERS { | }] | sum |" "|---|[string repeat ---| [llength $CORNERS]]---|"]
    lassign [rows [collect $spec] ""] lines total walls
    lappend out {*}$lines
    foreach fdir [lsort [glob -nocomplain -types d -directory [file join $top faults] *]] {
        set fspec [file join $fdir run spec]
        if {![file isdirectory $fspec]} {
            fail "$fdir: no run/spec folder"
        }
        lassign [rows [collect $fspec] "fault [file tail $fdir]: "] flines fsum fwalls
        lappend out {*}$flines
        set total [expr {$total + $fsum}]
        lappend walls {*}$fwalls
    }
    lappend out "| all runs | [join [lrepeat [llength $CORNERS] {}] { | }] | [format %.0f $total] |"
    if {[llength $walls]} {
        lappend out "" "w: wall seconds, as these runs print no CPU time: [join $walls {, }]."
    }
    return [join $out \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {puts [::ci_times::table [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/finestep"}]]} msg]} {
        puts stderr $msg
        exit 1
    }
}
