# Whole-macro function at 100 MS/s: code error against the endpoint line, off-side share, full-scale swing and current.
#
# Inputs (the function bench writes both in $SIGNOFF_DIR, or give the two paths):
#   function_wave.txt   `wrdata` with wr_singlescale, eight columns t vd vp vn ip in vdda vclk: vd = v(outp) - v(outn),
#                       vp and vn the outputs, ip and in the two load resistors' currents, vdda the supply, vclk the
#                       clock pin; taken as piecewise linear between the written points
#   function_codes.txt  `index code`, the codes on the pins, one a period from t = 0
# Update edges are the falling crossings of vclk at half its swing (re-armed above 70% of it), every spacing within
# 1% of the median. Code i reaches the outputs at update edge i (0-based) and is sampled 0.2 ns before edge i + 1.
#
# Rules:
#   samples   codes from index 3 on (the first three flush the register after the operating point)
#   endpoints codes 0 and 255 count once held 20 periods (counted from index 3); the last sample of each hold gives
#             V0 and V255, and the off-side share and full-scale current are read there
#   error     |vd(i) - (V0 + code(i) LSB)| / |LSB| at every sample, LSB = (V255 - V0) / 255; code_error_lsb is the worst
#   off side  100 (vdda - vn) / (vdda - vp) at code 0 and 100 (vdda - vp) / (vdda - vn) at code 255, vdda at t = 0;
#             off_side_pct is the larger
#   swing     fs_swing_v = V255 - V0, signed
#   current   i_fs_ma = |ip| + |in| at code 255, in mA
#
# Usage: tclsh meas/function.tcl ?function_wave.txt function_codes.txt?

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval ::function {
    variable FIRST 3
    variable HOLD 20
    variable SAMPLE_BEFORE 0.2e-9
    variable PERIOD_TOL 0.01
}

# Codes in index order from `index code` lines; indices must run 0, 1, 2 ...
proc ::function::read_codes {path} {
    set codes {}
    set k 0
    foreach row [::meas::read_table $path 2 1] {
        lassign $row i c
        if {$i != $k} {
            ::meas::fail "$path: index [format %g $i] where $k was expected"
        }
        if {$c != round($c) || $c < 0 || $c > 255} {
            ::meas::fail "$path: code [format %g $c] at index $k is not a code of 0 to 255"
        }
        lappend codes [expr {int(round($c))}]
        incr k
    }
    return $codes
}

# Figures as a dict (in print order); an error when the inputs can't decide them.
proc ::function::measure {wavePath codesPath} {
    variable FIRST
    variable HOLD
    variable SAMPLE_BEFORE
    variable PERIOD_TOL
    set codes [read_codes $codesPath]
    set n [llength $codes]
    set rows [::meas::read_table $wavePath 8]
    foreach k {0 1 2 3 4 5 6 7} name {t vd vp vn ip in vdda vclk} {
        set $name [::meas::column $rows $k]
    }
    ::meas::check_rising $t $wavePath
    set edges [::meas::falling_edges $t $vclk]
    if {[llength $edges] < $n + 1} {
        ::meas::fail "$wavePath: [llength $edges] update edges for $n codes; edge $n, which ends the last code's period, is missing"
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

    set samples {}
    set held 0
    set prev -1
    for {set i $FIRST} {$i < $n} {incr i} {
        set c [lindex $codes $i]
        set ts [expr {[lindex $edges $i+1] - $SAMPLE_BEFORE}]
        set v [::meas::at $t $vd $ts]
        lappend samples $c $v
        set held [expr {$c == $prev ? $held + 1 : 1}]
        set prev $c
        # the last sample of a hold of 20 periods or more
        if {$held >= $HOLD && ($c == 0 || $c == 255)} {
            set end($c) [list $v [::meas::at $t $vp $ts] [::meas::at $t $vn $ts] \
                [::meas::at $t $ip $ts] [::meas::at $t $in $ts]]
        }
    }
    foreach c {0 255} {
        if {![info exists end($c)]} {
            ::meas::fail "$codesPath: code $c is not held $HOLD periods"
        }
    }
    lassign $end(0) v0 p0 n0
    lassign $end(255) v255 p255 n255 ip255 in255
    set lsb [expr {($v255 - $v0) / 255.0}]
    if {$lsb == 0} {
        ::meas::fail "$wavePath: codes 0 and 255 give the same level ([format %.6g $v0] V)"
    }
    set worst 0.0
    foreach {c v} $samples {
        set worst [expr {max($worst, abs($v - ($v0 + $c * $lsb)) / abs($lsb))}]
    }
    set vtop [lindex $vdda 0]
    if {$vtop == $p0 || $vtop == $n255} {
        ::meas::fail "$wavePath: an on-side output sits at vdda (no current in its load)"
    }
    set off0 [expr {100 * ($vtop - $n0) / ($vtop - $p0)}]
    set off255 [expr {100 * ($vtop - $p255) / ($vtop - $n255)}]
    return [dict create code_error_lsb $worst off_side_pct [expr {max($off0, $off255)}] \
        off_side_pct_code0 $off0 off_side_pct_code255 $off255 fs_swing_v [expr {$v255 - $v0}] \
        i_fs_ma [expr {(abs($ip255) + abs($in255)) * 1000}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::meas::main function.tcl {
        if {[llength $argv] == 2} {
            lassign $argv wave codes
        } elseif {[llength $argv] == 0} {
            set wave [::meas::run_file function_wave.txt]
            set codes [::meas::run_file function_codes.txt]
        } else {
            ::meas::fail "usage: tclsh meas/function.tcl \[function_wave.txt function_codes.txt\]"
        }
        dict for {k v} [::function::measure $wave $codes] {
            ::meas::figure $k $v
        }
    }
}
