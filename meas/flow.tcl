# Flow figures from the routed sequencer's reports: worst setup and hold slack over the corners, and violations.
#
# Inputs: the slack report that flow/slack.tcl writes (lines `CORNER setup_ns|hold_ns SLACK`, # comments), the
# detailed router's DRC report (records of three lines: `violation type:`, `srcs:`, `bbox = ... on Layer`; empty when
# clean) and the KLayout DRC count (one whole number).
# Rule: each slack is the least over the corners, every corner having one setup and one hold line; violations are
# the router's records plus KLayout's count. A corner missing or repeated, an unconstrained slack (1e30), a line of
# another form or a count that is not a whole number is an error.
#
# Usage: tclsh meas/flow.tcl SLACK_RPT ROUTE_DRC_RPT KLAYOUT_DRC_COUNT [--corners "slow fast"]

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval ::flow {}

proc ::flow::text {path} {
    if {![file exists $path]} {
        ::meas::fail "$path: missing"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# {setup hold}: the least of each over the corners
proc ::flow::slacks {path corners} {
    set seen [dict create]
    set n 0
    foreach line [split [::flow::text $path] \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+) (setup_ns|hold_ns) (\S+)$} $line -> corner kind value]} {
            ::meas::fail "$path:$n: not a slack line: '[string range $line 0 79]'"
        }
        if {$corner ni $corners} {
            ::meas::fail "$path:$n: corner '$corner' is not one of: $corners"
        }
        if {[dict exists $seen $corner $kind]} {
            ::meas::fail "$path:$n: $corner $kind given twice"
        }
        set x [::meas::number $value "$path:$n"]
        if {abs($x) >= 1e6} {
            ::meas::fail "$path:$n: $corner $kind is $value: no constrained path"
        }
        dict set seen $corner $kind $x
    }
    set worst [dict create]
    foreach kind {setup_ns hold_ns} {
        foreach corner $corners {
            if {![dict exists $seen $corner $kind]} {
                ::meas::fail "$path: no $kind line for corner $corner"
            }
            set x [dict get $seen $corner $kind]
            if {![dict exists $worst $kind] || $x < [dict get $worst $kind]} {
                dict set worst $kind $x
            }
        }
    }
    return [list [dict get $worst setup_ns] [dict get $worst hold_ns]]
}

# number of the detailed router's violation records
proc ::flow::route_drc {path} {
    set lines {}
    foreach line [split [::flow::text $path] \n] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    if {[llength $lines] % 3 != 0} {
        ::meas::fail "$path: [llength $lines] lines, not whole records of three"
    }
    set count 0
    foreach {type srcs bbox} $lines {
        incr count
        if {![string match "violation type: *" $type] || ![string match "srcs:*" $srcs]
                || ![regexp {^bbox = \(.*\) - \(.*\) on Layer \S+$} $bbox]} {
            ::meas::fail "$path: record $count is not 'violation type', 'srcs', 'bbox': '[string range $type 0 79]'"
        }
    }
    return $count
}

proc ::flow::count {path} {
    set t [string trim [::flow::text $path]]
    if {![regexp {^\d+$} $t]} {
        ::meas::fail "$path: not a count: '[string range $t 0 79]'"
    }
    return $t
}

::meas::main flow.tcl {
    lassign [::meas::options $::argv {corners {slow fast}}] opts words
    if {[llength $words] != 3} {
        ::meas::fail "usage: tclsh meas/flow.tcl SLACK_RPT ROUTE_DRC_RPT KLAYOUT_DRC_COUNT \[--corners \"slow fast\"\]"
    }
    lassign $words slackPath routePath klayoutPath
    set corners [dict get $opts corners]
    if {[llength $corners] < 2} {
        ::meas::fail "two corners at least, a slow and a fast: '$corners'"
    }
    lassign [::flow::slacks $slackPath $corners] setup hold
    set route [::flow::route_drc $routePath]
    set klayout [::flow::count $klayoutPath]
    puts [format "setup_slack_ns = %.4f" $setup]
    puts [format "hold_slack_ns = %.4f" $hold]
    puts "route_drc = $route"
    puts "klayout_drc = $klayout"
    puts "violations = [expr {$route + $klayout}]"
}
