# Writes the latch hold measurement's test cases: latchhold_*.txt.
#
# Each is the latch_hold bench's file (`group segment close_ns open_ns v_track v_hold`, then `lines N`) for a few
# latches, their tracked states alternating, with 5 ns normal holds and one 40 ns long hold, and values chosen so every
# answer is exact.
#   known:       edges 25, 35 and 65 ns, the long hold at 65 ns. 1.u1 keeps 0.8 of its level in the long hold,
#                1.u2 flips there (held fraction and decay -0.3), 2.b0 keeps 0.95 to 1
#   worst_first: the same edges; held fractions 0.85 (2.u7 at 35 ns, a negative level) down to 1.002, the worst on
#                the first line
#   worst_last:  the same lines in the opposite order
#   decay_first: edges 25, 35, 45 (the long hold, to 85 ns), 90 and 100 ns. 1.u1's long hold keeps 0.97 of the mean
#                of its normal holds in that state, 3.b2's, in a negative state, 0.6 (held fraction 0.54); the
#                holds in the other state differ, so a mean over both states gives other answers. 3.b2 comes first
#   decay_last:  the same lines in the opposite order
#   truncated:   known without its last data line and its closing count
#   garbled:     known with a unit after one held level
# Usage: tclsh tests/cases/make_latchhold_cases.tcl (from the project's root)

set header "# latch hold measurement test case, written by tests/cases/make_latchhold_cases.tcl"

set known {
    {1 u1 25 30 0.5 0.5}
    {1 u1 35 40 -0.5 -0.5}
    {1 u1 65 105 0.5 0.4}
    {1 u2 25 30 -0.4 -0.4}
    {1 u2 35 40 0.4 0.4}
    {1 u2 65 105 -0.4 0.12}
    {2 b0 25 30 0.48 0.48}
    {2 b0 35 40 -0.48 -0.456}
    {2 b0 65 105 0.48 0.47}
}

set worst {
    {2 u7 35 40 -0.5 -0.425}
    {2 u7 25 30 0.5 0.49}
    {2 u7 65 105 0.5 0.46}
    {3 b4 25 30 -0.44 -0.44088}
    {3 b4 35 40 0.44 0.4356}
    {3 b4 65 105 -0.44 -0.4092}
}

set decay {
    {3 b2 25 30 -0.45 -0.44}
    {3 b2 35 40 0.45 0.45}
    {3 b2 45 85 -0.5 -0.27}
    {3 b2 90 95 0.45 0.46}
    {3 b2 100 105 -0.45 -0.46}
    {1 u1 25 30 0.5 0.52}
    {1 u1 35 40 -0.5 -0.49}
    {1 u1 45 85 0.5 0.485}
    {1 u1 90 95 -0.5 -0.5}
    {1 u1 100 105 0.5 0.48}
}

proc write_case {name lines {count 1}} {
    set f [open [file join tests cases latchhold_$name.txt] w]
    puts $f $::header
    foreach l $lines {
        puts $f [join $l]
    }
    if {$count} {
        puts $f "lines [llength $lines]"
    }
    close $f
}

write_case known $known
write_case worst_first $worst
write_case worst_last [lreverse $worst]
write_case decay_first $decay
write_case decay_last [lreverse $decay]
write_case truncated [lrange $known 0 end-1] 0
set garbled $known
lset garbled 4 5 "0.4V"
write_case garbled $garbled
