# The bias lines' memory of past codes: each line's largest departure, at the sample before an update edge, from
# its level at the end of the run.
#
# Input: lines.txt, one line a sample `t v1 v2 ...` (seconds, volts), the bias lines in the order --names gives,
# sampled once a period just before the update edge. The run ends with a code held long enough that the last
# --final samples give each line's settled level (their mean); every earlier sample from --from seconds on is
# compared with it. Prints kick_<name>_mv for each line and kick_mv, the largest.
# Usage: tclsh meas/biaskick.tcl [lines.txt] --names "vcs vcn ..." [--final 5] [--from 0]
source [file join [file dirname [file normalize [info script]]] table.tcl]

proc ::meas::bias_kick {path names {final 5} {from 0.0}} {
    set n [llength $names]
    if {$n < 1} {
        ::meas::fail "no line names given"
    }
    set rows [::meas::read_table $path [expr {$n + 1}] [expr {$final + 1}]]
    set last [lrange $rows end-[expr {$final - 1}] end]
    set early [lrange $rows 0 end-$final]
    set out [dict create]
    set worst 0.0
    for {set k 0} {$k < $n} {incr k} {
        set sum 0.0
        foreach r $last {
            set sum [expr {$sum + [lindex $r [expr {$k + 1}]]}]
        }
        set ref [expr {$sum / $final}]
        set kick 0.0
        set seen 0
        foreach r $early {
            if {[lindex $r 0] < $from} {
                continue
            }
            incr seen
            set d [expr {abs([lindex $r [expr {$k + 1}]] - $ref)}]
            if {$d > $kick} {
                set kick $d
            }
        }
        if {$seen == 0} {
            ::meas::fail "$path: no sample from [format %.4g $from] s on before the final $final"
        }
        dict set out kick_[lindex $names $k]_mv [expr {$kick * 1e3}]
        if {$kick > $worst} {
            set worst $kick
        }
    }
    dict set out kick_mv [expr {$worst * 1e3}]
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::meas::main biaskick.tcl {
        lassign [::meas::options $argv {names "" final 5 from 0}] opts words
        set path [expr {[llength $words] ? [lindex $words 0] : [::meas::run_file lines.txt]}]
        dict for {k v} [::meas::bias_kick $path [dict get $opts names] [dict get $opts final] [dict get $opts from]] {
            ::meas::figure $k $v
        }
    }
}
