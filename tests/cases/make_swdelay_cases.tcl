# Writes the switch delay measurement's test cases: swdelay_known.txt and swdelay_swapped.txt.
#
# Piecewise-linear q, qb and pin currents in the swdelay bench's columns (t vq t vqb t ip t in), so that every
# answer is exact. q falls at 2 ns and rises at 7 ns (60 ps edges, crossing qb at 2 and 7 ns); the segment's
# 4 uA moves from outp to outn and back, each current ramping over 100 ps about its crossing.
#   known:   the current crosses 150 ps after the falling edge and 250 ps after the rising one
#   swapped: 250 ps after the falling edge and 150 ps after the rising one
# Usage: tclsh tests/cases/make_swdelay_cases.tcl (from the project's root)

# value of a piecewise-linear {t v ...} list at t
proc pwl {points t} {
    set prev_t [lindex $points 0]
    set prev_v [lindex $points 1]
    if {$t <= $prev_t} { return $prev_v }
    foreach {pt pv} [lrange $points 2 end] {
        if {$t <= $pt} {
            return [expr {$prev_v + ($pv - $prev_v) * ($t - $prev_t) / ($pt - $prev_t)}]
        }
        set prev_t $pt
        set prev_v $pv
    }
    return $prev_v
}

proc write_case {name d_fall d_rise} {
    set vq [list 0 1.8 1.97e-9 1.8 2.03e-9 1.4 6.97e-9 1.4 7.03e-9 1.8 12e-9 1.8]
    set vqb [list 0 1.4 1.97e-9 1.4 2.03e-9 1.8 6.97e-9 1.8 7.03e-9 1.4 12e-9 1.4]
    set c1 [expr {2e-9 + $d_fall}]
    set c2 [expr {7e-9 + $d_rise}]
    set ip [list 0 -4e-6 [expr {$c1 - 50e-12}] -4e-6 [expr {$c1 + 50e-12}] 0 [expr {$c2 - 50e-12}] 0 [expr {$c2 + 50e-12}] -4e-6 12e-9 -4e-6]
    set in [list 0 0 [expr {$c1 - 50e-12}] 0 [expr {$c1 + 50e-12}] -4e-6 [expr {$c2 - 50e-12}] -4e-6 [expr {$c2 + 50e-12}] 0 12e-9 0]
    set ts {}
    foreach pts [list $vq $vqb $ip $in] {
        foreach {t v} $pts { lappend ts $t }
    }
    for {set i 0} {$i <= 120} {incr i} { lappend ts [expr {$i * 1e-10}] }
    set f [open [file join tests cases $name] w]
    foreach t [lsort -real -unique $ts] {
        puts $f [format "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e" $t [pwl $vq $t] $t [pwl $vqb $t] $t [pwl $ip $t] $t [pwl $in $t]]
    }
    close $f
}

write_case swdelay_known.txt 150e-12 250e-12
write_case swdelay_swapped.txt 250e-12 150e-12
