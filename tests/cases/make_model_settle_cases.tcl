# Writes the model-settle comparison's test cases: model_settle_4ns.txt and model_settle_5ns.txt.
#
# Both follow the settle bench's code list (update edges every 10 ns from 10 ns; codes 0 and 255 held, the step up at
# edge 5, the step down at edge 14) in its columns `t vd t vclk`, piecewise linear, so that every answer is exact.
# Levels: code 0 at -0.4 V, code 255 at +0.4 V. The measured steps (edges 5 and 14) are straight ramps that reach
# their target X ns after the edge (X = 4 or 5), entering the 0.5 LSB band at X (1 - 1/510); every other move is a
# 1 ns ramp.
# Usage: tclsh tests/cases/make_model_settle_cases.tcl (from the project's root)

set codes {0 0 0 0 0 255 0 0 0 0 255 255 255 255 0 255 255 255 255}
set vdd 1.8

proc level {code} {
    return [expr {$code == 255 ? 0.4 : -0.4}]
}

proc write {name x} {
    global codes vdd
    # vd breakpoints (ns, V): code i reaches the output at edge i, 10 (i + 1) ns
    set vd [list 0.0 [level [lindex $codes 0]]]
    for {set i 1} {$i < [llength $codes]} {incr i} {
        set a [level [lindex $codes [expr {$i - 1}]]]
        set b [level [lindex $codes $i]]
        if {$a == $b} {
            continue
        }
        set te [expr {10.0 * ($i + 1)}]
        set ramp [expr {$i + 1 == 6 || $i + 1 == 15 ? $x : 1.0}]
        lappend vd $te $a [expr {$te + $ramp}] $b
    }
    set tend [expr {10.0 * ([llength $codes] + 1)}]
    lappend vd $tend [level [lindex $codes end]]
    # clock breakpoints: rising at 5 + 10 k ns, falling at 10 k ns, 100 ps edges
    set clk [list 0.0 0.0]
    for {set k 0} {10.0 * $k + 5.0 < $tend} {incr k} {
        set tr [expr {10.0 * $k + 5.0}]
        lappend clk [expr {$tr - 0.05}] 0.0 [expr {$tr + 0.05}] $vdd
        set tf [expr {10.0 * ($k + 1)}]
        if {$tf < $tend} {
            lappend clk [expr {$tf - 0.05}] $vdd [expr {$tf + 0.05}] 0.0
        }
    }
    set times {}
    foreach {t v} $vd { lappend times $t }
    foreach {t v} $clk { lappend times $t }
    set times [lsort -real -unique $times]
    set f [open [file join tests cases $name] w]
    puts $f "# $name: written by tests/cases/make_model_settle_cases.tcl (do not edit by hand); t vd t vclk"
    foreach t $times {
        set s [expr {$t * 1e-9}]
        puts $f [format "%.6e %.9e %.6e %.6e" $s [pwl $vd $t] $s [pwl $clk $t]]
    }
    close $f
}

# value of a piecewise-linear {t v ...} list at t; at a repeated time, the later point
proc pwl {points t} {
    set value [lindex $points 1]
    foreach {t1 v1} $points {t2 v2} [lrange $points 2 end] {
        if {$t2 eq ""} {
            break
        }
        if {$t >= $t1 && $t <= $t2} {
            if {$t2 == $t1} {
                set value $v2
            } else {
                set value [expr {$v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
            }
        }
    }
    if {$t >= [lindex $points end-1]} {
        set value [lindex $points end]
    }
    return $value
}

write model_settle_4ns.txt 4.0
write model_settle_5ns.txt 5.0
