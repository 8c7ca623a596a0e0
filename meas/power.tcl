# Active power at 100 MS/s: the mean power from vdda and vccd, and the reference's share, over the random codes.
#
# Inputs (the power bench writes both in $SIGNOFF_DIR, or give the two paths):
#   power_wave.txt   `wrdata` with wr_singlescale, six columns t vdda i_vdda vccd i_vccd vclk: each supply's voltage
#                    and its source's current (negative when the supply delivers), and the clock pin; taken as
#                    piecewise linear between the written points
#   power_codes.txt  `index code`, the codes on the pins, one a period from t = 0
# Update edges are the falling crossings of vclk at half its swing (re-armed above 70% of it), every spacing within
# 1% of the median. Code i reaches the outputs at update edge i (0-based).
#
# Rules:
#   window    from the update edge at which code 2 reaches the outputs (the first two, mid-code, flush the register)
#             to the one at which the last code does
#   supplies  p_vdda_mw and p_vccd_mw: the mean of -v i over the window, trapezoidal with the window's ends
#             interpolated
#   reference p_ref_mw: the 50 uA reference drawn from vdda, at vdda's level at t = 0. The clock and data sources
#             outside the macro are not counted.
#   power_mw  the sum of the three
#
# Usage: tclsh meas/power.tcl ?power_wave.txt power_codes.txt?

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval ::power {
    variable FIRST 2
    variable IREF 50e-6
    variable PERIOD_TOL 0.01
}

# Codes in index order from `index code` lines; indices must run 0, 1, 2 ...
proc ::power::read_codes {path} {
    set codes {}
    set k 0
    foreach row [::meas::read_table $path 2 1] {
        lassign $row i c
        if {$i != $k} {
            ::meas::fail "$path: index [format %g $i] where $k was expected"
        }
        lappend codes $c
        incr k
    }
    return $codes
}

# Mean of the piecewise-linear v(t) over [a, b].
proc ::power::mean {t v a b} {
    set sum 0.0
    set t1 $a
    set v1 [::meas::at $t $v $a]
    foreach ti $t vi $v {
        if {$ti <= $a} {
            continue
        }
        if {$ti >= $b} {
            break
        }
        set sum [expr {$sum + 0.5 * ($v1 + $vi) * ($ti - $t1)}]
        set t1 $ti
        set v1 $vi
    }
    set sum [expr {$sum + 0.5 * ($v1 + [::meas::at $t $v $b]) * ($b - $t1)}]
    return [expr {$sum / ($b - $a)}]
}

# Figures as a dict (in print order); an error when the inputs can't decide them.
proc ::power::measure {wavePath codesPath} {
    variable FIRST
    variable IREF
    variable PERIOD_TOL
    set n [llength [read_codes $codesPath]]
    if {$n < $FIRST + 2} {
        ::meas::fail "$codesPath: $n codes, too few for a window after the first $FIRST"
    }
    set rows [::meas::read_table $wavePath 6]
    foreach k {0 1 2 3 4 5} name {t va ia vc ic vclk} {
        set $name [::meas::column $rows $k]
    }
    ::meas::check_rising $t $wavePath
    set edges [::meas::falling_edges $t $vclk]
    if {[llength $edges] < $n} {
        ::meas::fail "$wavePath: [llength $edges] update edges for $n codes; edge [expr {$n - 1}], at which the last code reaches the outputs, is missing"
    }
    set gaps {}
    for {set k 1} {$k < [llength $edges]} {incr k} {
        lappend gaps [expr {[lindex $edges $k] - [lindex $edges $k-1]}]
    }
    set period [::meas::median $gaps]
    foreach g $gaps {
        if {abs($g - $period) > $PERIOD_TOL * $period} {
            ::meas::fail [format "%s: irregular clock: an update-edge spacing of %.4g ns against a median %.4g ns" \
                $wavePath [expr {$g * 1e9}] [expr {$period * 1e9}]]
        }
    }
    set t0 [lindex $edges $FIRST]
    set t1 [lindex $edges $n-1]
    set pa [lmap v $va i $ia {expr {-$v * $i}}]
    set pc [lmap v $vc i $ic {expr {-$v * $i}}]
    set pv [expr {[mean $t $pa $t0 $t1] * 1000}]
    set pl [expr {[mean $t $pc $t0 $t1] * 1000}]
    set pr [expr {[lindex $va 0] * $IREF * 1000}]
    return [dict create p_vdda_mw $pv p_vccd_mw $pl p_ref_mw $pr power_mw [expr {$pv + $pl + $pr}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::meas::main power.tcl {
        if {[llength $argv] == 2} {
            lassign $argv wave codes
        } elseif {[llength $argv] == 0} {
            set wave [::meas::run_file power_wave.txt]
            set codes [::meas::run_file power_codes.txt]
        } else {
            ::meas::fail "usage: tclsh meas/power.tcl \[power_wave.txt power_codes.txt\]"
        }
        dict for {k v} [::power::measure $wave $codes] {
            ::meas::figure $k $v
        }
    }
}
