# Tests of meas/latchhold.tcl: known answers with a flip and with a long hold's decay, the worst in either order, and
# inputs that must fail.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas latchhold.tcl]

set KNOWN [case latchhold_known.txt]
set DECAY [case latchhold_decay_first.txt]

# each figure of a dict against a list of {name value}, to 1e-9
proc all_within {f want} {
    set out {}
    foreach {k v} $want {
        lappend out "$k [within [dict get $f $k] $v 1e-9]"
    }
    return $out
}

proc ok_list {names} {
    return [lmap k $names {list $k ok}]
}

# a case's data lines with line i replaced (an empty string drops it), and its count line rewritten
proc case_with {path i line} {
    set lines [lrange [data_lines $path] 0 end-1]
    if {$line eq ""} {
        set lines [lreplace $lines $i $i]
    } else {
        lset lines $i $line
    }
    return [concat $lines [list "lines [llength $lines]"]]
}

proc known_with {i line} {
    return [case_with $::KNOWN $i $line]
}

# the decay case with the lines at the given indices replaced, in pairs of index and line
proc decay_with {args} {
    set lines [lrange [data_lines $::DECAY] 0 end-1]
    foreach {i line} $args {
        lset lines $i $line
    }
    return [concat $lines [list "lines [llength $lines]"]]
}

set ALL {held_decay_min held_fraction_min held_level_min_v flipped flipped_latches latches hold_phases}

test latchhold-1 {one latch keeps 0.8, one flips in its long hold: the flipped ratio is the least} -body {
    all_within [::latchhold::measure $KNOWN] \
        {held_decay_min -0.3 held_fraction_min -0.3 held_level_min_v -0.12 flipped 1 flipped_latches 1 latches 3
         hold_phases 9}
} -result [ok_list $ALL]

foreach name {worst_first worst_last} {
    test latchhold-2-$name {unequal held fractions, the worst on a negative level, found in either order} -body {
        all_within [::latchhold::measure [case latchhold_$name.txt]] \
            [list held_decay_min [expr {0.4092 / 0.44088}] held_fraction_min 0.85 held_level_min_v 0.4092 flipped 0 \
             flipped_latches 0 latches 2 hold_phases 6]
    } -result [ok_list $ALL]
}

test latchhold-3 {the script reads latch_hold.txt from SIGNOFF_DIR and prints its figures} -body {
    set dir [file join [temporaryDirectory] scratch rundir]
    file mkdir $dir
    file copy -force $KNOWN [file join $dir latch_hold.txt]
    run_split latchhold -dir $dir
} -result [list 0 [join {{held_decay_min = -0.3} {held_fraction_min = -0.3} {held_level_min_v = -0.12}
    {latches = 3} {flipped = 1} {flipped_latches = 1} {hold_phases = 9}} \n] {}]

test latchhold-4 {two flips in two latches, and two in one latch} -body {
    set two [::latchhold::measure [scratch lh.txt [known_with 7 "2 b0 35 40 -0.48 0.01"]]]
    set one [::latchhold::measure [scratch lh.txt [known_with 4 "1 u2 35 40 0.4 -0.2"]]]
    list [dict get $two flipped] [dict get $two flipped_latches] [dict get $one flipped] [dict get $one flipped_latches]
} -result {2 2 2 1}

test latchhold-5 {a missing file fails, with no figure printed} -body {
    lassign [run_split latchhold [file join [temporaryDirectory] none.txt]] code out err
    list $code $out [string match {*none.txt: missing*} $err]
} -result {1 {} 1}

test latchhold-6 {a file cut before its closing count fails, with no figure printed} -body {
    lassign [run_split latchhold [case latchhold_truncated.txt]] code out err
    list $code $out [string match {*no closing `lines N` line*} $err]
} -result {1 {} 1}

test latchhold-7 {a count that differs from the data lines fails} -body {
    set lines [data_lines $KNOWN]
    lset lines end "lines 10"
    ::latchhold::measure [scratch lh.txt $lines]
} -returnCodes error -match glob -result {*9 data lines, the closing line counts 10}

test latchhold-8 {a garbled level fails, with no figure printed} -body {
    lassign [run_split latchhold [case latchhold_garbled.txt]] code out err
    list $code $out [string match {*latchhold_garbled.txt:6: not a number: '0.4V'*} $err]
} -result {1 {} 1}

test latchhold-9 {a line cut short fails} -body {
    ::latchhold::measure [scratch lh.txt [known_with 2 "1 u1 65 105 0.5"]]
} -returnCodes error -match glob -result {*:3: expected `group segment close_ns open_ns v_track v_hold`*}

test latchhold-10 {a level that is not finite fails} -body {
    ::latchhold::measure [scratch lh.txt [known_with 2 "1 u1 65 105 0.5 nan"]]
} -returnCodes error -match glob -result {*not a finite number: 'nan'}

test latchhold-11 {a line after the closing count fails} -body {
    ::latchhold::measure [scratch lh.txt [concat [data_lines $KNOWN] [list "2 b0 75 80 -0.48 -0.48"]]]
} -returnCodes error -match glob -result {*a line after the closing count*}

test latchhold-12 {a track level under 0.1 V defines no state and fails} -body {
    ::latchhold::measure [scratch lh.txt [known_with 4 "1 u2 35 40 0.09 0.09"]]
} -returnCodes error -match glob -result {*latch 1.u2 tracked 0.09 V before 35 ns*}

test latchhold-13 {a track level of 0.1 V is a state} -body {
    all_within [::latchhold::measure [scratch lh.txt [known_with 4 "1 u2 35 40 0.1 0.1"]]] {held_fraction_min -0.3}
} -result [ok_list held_fraction_min]

test latchhold-14 {a latch read twice at one edge fails} -body {
    ::latchhold::measure [scratch lh.txt [known_with 1 "1 u1 25 30 0.5 0.5"]]
} -returnCodes error -match glob -result {*:2: latch 1.u1 at 25 ns appears twice}

test latchhold-15 {a latch missing a hold phase fails} -body {
    ::latchhold::measure [scratch lh.txt [known_with 8 ""]]
} -returnCodes error -match glob -result {*latch 2.b0 was read at other clock edges*}

test latchhold-16 {a latch that tracks the same state twice running fails} -body {
    ::latchhold::measure [scratch lh.txt [known_with 7 "2 b0 35 40 0.48 0.48"]]
} -returnCodes error -match glob -result {*latch 2.b0 tracked the same state before 25 and 35 ns*}

test latchhold-17 {an empty file fails} -body {
    ::latchhold::measure [scratch lh.txt {"# nothing" "lines 0"}]
} -returnCodes error -match glob -result {*no data lines}

foreach name {decay_first decay_last} {
    test latchhold-18-$name {long holds keeping 0.97 and 0.6 of their normal holds' mean: 0.6, in either order} -body {
        all_within [::latchhold::measure [case latchhold_$name.txt]] \
            {held_decay_min 0.6 held_fraction_min 0.54 held_level_min_v 0.27 flipped 0 flipped_latches 0 latches 2
             hold_phases 10}
    } -result [ok_list $ALL]
}

test latchhold-19 {the other latch's decay is the least once 3.b2 keeps its level} -body {
    all_within [::latchhold::measure [scratch lh.txt [decay_with 2 "3 b2 45 85 -0.5 -0.45"]]] {held_decay_min 0.97}
} -result [ok_list held_decay_min]

test latchhold-20 {a latch with no normal hold in its long hold's state fails} -body {
    ::latchhold::measure [scratch lh.txt {
        "1 u1 25 30 0.5 0.5" "1 u1 35 75 -0.5 -0.45" "1 u1 80 85 0.5 0.5" "lines 3"}]
} -returnCodes error -match glob -result {*latch 1.u1 has no normal hold phase in the state of its long hold at 35 ns}

test latchhold-21 {normal holds averaging under 0.1 V in the long hold's state fail} -body {
    ::latchhold::measure [scratch lh.txt [decay_with 0 "3 b2 25 30 -0.45 -0.05" 4 "3 b2 100 105 -0.45 -0.1"]]
} -returnCodes error -match glob \
    -result {*latch 3.b2's normal holds in the state of its long hold at 45 ns average -0.075 V, under the 0.1 V*}

test latchhold-22 {normal holds flipped on average, a long hold that kept its state: a negative decay} -body {
    set path [scratch lh.txt [decay_with 0 "3 b2 25 30 -0.45 0.2" 4 "3 b2 100 105 -0.45 0.3"]]
    all_within [::latchhold::measure $path] {held_decay_min -1.08 flipped 2 flipped_latches 1}
} -result [ok_list {held_decay_min flipped flipped_latches}]

test latchhold-23 {normal holds averaging 0.1 V define a state} -body {
    set path [scratch lh.txt [decay_with 0 "3 b2 25 30 -0.45 -0.1" 4 "3 b2 100 105 -0.45 -0.1"]]
    all_within [::latchhold::measure $path] {held_decay_min 0.97}
} -result [ok_list held_decay_min]

test latchhold-24 {a latch with no long hold fails} -body {
    ::latchhold::measure [scratch lh.txt [decay_with 2 "3 b2 45 50 -0.5 -0.27" 7 "1 u1 45 50 0.5 0.485"]]
} -returnCodes error -match glob -result {*latch 3.b2 has 0 hold phases longer than its shortest (5 ns), expected one}

test latchhold-25 {a latch with two long holds fails} -body {
    ::latchhold::measure [scratch lh.txt [decay_with 3 "3 b2 90 130 0.45 0.46" 8 "1 u1 90 130 -0.5 -0.5"]]
} -returnCodes error -match glob -result {*latch 3.b2 has 2 hold phases longer than its shortest (5 ns), expected one}

test latchhold-26 {a hold of a third length fails} -body {
    ::latchhold::measure [scratch lh.txt [decay_with 3 "3 b2 90 100 0.45 0.46" 8 "1 u1 90 100 -0.5 -0.5"]]
} -returnCodes error -match glob -result {*latch 3.b2 has 2 hold phases longer than its shortest (5 ns), expected one}

test latchhold-27 {a latch whose hold ends at another edge than the others' fails} -body {
    ::latchhold::measure [scratch lh.txt [decay_with 2 "3 b2 45 80 -0.5 -0.27"]]
} -returnCodes error -match glob -result {*was read at other clock edges than latch*}

test latchhold-28 {a hold that ends before its closing edge fails} -body {
    ::latchhold::measure [scratch lh.txt [known_with 0 "1 u1 25 20 0.5 0.5"]]
} -returnCodes error -match glob -result {*:1: the hold ends at 20 ns, not after its closing edge at 25 ns}

finish
