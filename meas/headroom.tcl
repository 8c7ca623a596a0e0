# headroom: least V_ds - V_dsat of the output stack's on devices at codes 0 and 255
source [file join [file dirname [file normalize [info script]]] table.tcl]

# The deck's table (headroom.txt in $SIGNOFF_DIR, or the path given) has a line a time point: the time,
# then twelve columns for each segment, V_ds and V_dsat of the unit source, unit cascode, p switch,
# n switch, p switch cascode and n switch cascode. Code 0 steers every segment to outp (p side on) and
# code 255 to outn (n side on); each code is read at its own time, interpolated between lines.
namespace eval ::headroom {
    variable segments {u1 u2 u3 u4 u5 u6 u7 b4 b3 b2 b1 b0}
    # column offsets within a segment's twelve (V_ds; V_dsat follows)
    variable offset {src 0 cas 2 swp 4 swn 6 swcp 8 swcn 10}
}

# Every column at time t, linear between the two rows around it.
proc ::headroom::at {rows t} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$t < $first || $t > $last} {
        ::meas::fail "sample time $t outside the run ($first to $last)"
    }
    set prev [lindex $rows 0]
    foreach r $rows {
        if {[lindex $r 0] >= $t} {
            set t0 [lindex $prev 0]
            set t1 [lindex $r 0]
            if {$t1 == $t0} {
                return $r
            }
            set w [expr {($t - $t0) / ($t1 - $t0)}]
            set out {}
            foreach a $prev b $r {
                lappend out [expr {$a + $w * ($b - $a)}]
            }
            return $out
        }
        set prev $r
    }
}

# Least V_ds - V_dsat (mV) of each device kind over the segments at one code: dict kind -> value.
proc ::headroom::least {row side} {
    variable segments
    variable offset
    set kinds [list src src cas cas sw sw$side swc swc$side]
    set least [dict create]
    set s 0
    foreach seg $segments {
        foreach {kind col} $kinds {
            set k [expr {1 + 12 * $s + [dict get $offset $col]}]
            set margin [expr {1000.0 * ([lindex $row $k] - [lindex $row [expr {$k + 1}]])}]
            if {![dict exists $least $kind] || $margin < [dict get $least $kind]} {
                dict set least $kind $margin
            }
        }
        incr s
    }
    return $least
}

proc ::headroom::run {argv} {
    set t0 ""
    set t255 ""
    set path ""
    while {[llength $argv]} {
        set argv [lassign $argv a]
        switch -- $a {
            --t0 { set argv [lassign $argv t0] }
            --t255 { set argv [lassign $argv t255] }
            default { set path $a }
        }
    }
    if {![string is double -strict $t0] || ![string is double -strict $t255]} {
        ::meas::fail "usage: headroom.tcl --t0 TIME --t255 TIME \[table\]"
    }
    if {$path eq ""} {
        set path [::meas::run_file headroom.txt]
    }
    set rows [::meas::read_table $path 145 2]
    set a [::headroom::least [::headroom::at $rows $t0] p]
    set b [::headroom::least [::headroom::at $rows $t255] n]
    set all {}
    foreach kind {src cas sw swc} {
        set m [expr {min([dict get $a $kind], [dict get $b $kind])}]
        dict set per $kind $m
        lappend all $m
    }
    ::meas::figure headroom_mv [tcl::mathfunc::min {*}$all]
    foreach kind {src cas sw swc} {
        ::meas::figure headroom_${kind}_mv [dict get $per $kind]
    }
}

::meas::main headroom {::headroom::run $::argv}
