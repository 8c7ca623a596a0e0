# Logic bench figures from the simulators' logs: failed checks, and outputs unknown after reset.
#
# Inputs: the self-checking bench's log (lines `CHECK name PASS|FAIL detail`, closed by `DONE checks=N failed=M`),
# then one reset log or more (lines `SAMPLE label code=BBBBBBBB ready=B`, closed by `DONE samples=N`). Icarus's own
# `$finish called at` line may follow. Any other line, a missing DONE, or a DONE whose counts differ from the lines
# counted is an error.
# Rule: failures = the FAIL lines; unknown_outputs = the output bits (code[7:0], ready) that read x or z in any
# sample, counted in each reset log and summed.
#
# Usage: tclsh meas/logic.tcl CHECK_LOG RESET_LOG [RESET_LOG ...]

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval ::logic {}

proc ::logic::lines {path} {
    if {![file exists $path]} {
        ::meas::fail "$path: missing"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return [split $text \n]
}

proc ::logic::finish_line {line} {
    return [regexp {^\S+:\d+: \$finish called at \d+ \(\S+\)$} $line]
}

# number of FAIL lines of a checking log
proc ::logic::failures {path} {
    set checks 0
    set failed 0
    set done 0
    set n 0
    foreach line [::logic::lines $path] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [::logic::finish_line $line]} {
            continue
        }
        if {$done} {
            ::meas::fail "$path:$n: a line after DONE: '$line'"
        }
        if {[regexp {^CHECK (\S+) (PASS|FAIL)( .*)?$} $line -> name verdict]} {
            incr checks
            if {$verdict eq "FAIL"} {
                incr failed
            }
        } elseif {[regexp {^DONE checks=(\d+) failed=(\d+)$} $line -> c f]} {
            if {$c != $checks || $f != $failed} {
                ::meas::fail "$path:$n: DONE says $c checks and $f failed, the log has $checks and $failed"
            }
            set done 1
        } else {
            ::meas::fail "$path:$n: not a check line: '[string range $line 0 79]'"
        }
    }
    if {!$done} {
        ::meas::fail "$path: no DONE line (the run stopped early)"
    }
    if {$checks == 0} {
        ::meas::fail "$path: no checks"
    }
    return $failed
}

# number of output bits that read x or z in any sample of a reset log
proc ::logic::unknown_outputs {path} {
    set unknown [dict create]
    set samples 0
    set done 0
    set n 0
    foreach line [::logic::lines $path] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [::logic::finish_line $line]} {
            continue
        }
        if {$done} {
            ::meas::fail "$path:$n: a line after DONE: '$line'"
        }
        if {[regexp {^SAMPLE (\S+) code=([01xzXZ]{8}) ready=([01xzXZ])$} $line -> label code ready]} {
            incr samples
            set bits [split $code ""]
            for {set k 0} {$k < 8} {incr k} {
                if {[string match -nocase {[xz]} [lindex $bits $k]]} {
                    dict set unknown "code[expr {7 - $k}]" 1
                }
            }
            if {[string match -nocase {[xz]} $ready]} {
                dict set unknown ready 1
            }
        } elseif {[regexp {^DONE samples=(\d+)$} $line -> s]} {
            if {$s != $samples} {
                ::meas::fail "$path:$n: DONE says $s samples, the log has $samples"
            }
            set done 1
        } else {
            ::meas::fail "$path:$n: not a sample line: '[string range $line 0 79]'"
        }
    }
    if {!$done} {
        ::meas::fail "$path: no DONE line (the run stopped early)"
    }
    if {$samples == 0} {
        ::meas::fail "$path: no samples"
    }
    return [dict size $unknown]
}

::meas::main logic.tcl {
    if {[llength $::argv] < 2} {
        ::meas::fail "usage: tclsh meas/logic.tcl CHECK_LOG RESET_LOG \[RESET_LOG ...\]"
    }
    set failures [::logic::failures [lindex $::argv 0]]
    set unknown 0
    foreach path [lrange $::argv 1 end] {
        incr unknown [::logic::unknown_outputs $path]
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}
