# function: code error, off-side share, full-scale swing and current at 100 MS/s
source [file join [file dirname [file normalize [info script]]] table.tcl]

# The deck's wave file (function_wave.txt) has twenty columns: t, vd = v(outp) - v(outn), vp, vn, the two load
# resistors' currents ip and in, vdda, the clock pin, then the twelve segment currents at fs_src's cascode drains
# (u1 to u7, b4 to b0). Its codes file (function_codes.txt) is `index code`, one code a period from t = 0.
namespace eval ::function {
    variable COLUMNS 20
    # the first three codes flush the register after the operating point
    variable FIRST 3
    variable HOLD 20
    variable SAMPLE_BEFORE 0.2e-9
    variable PERIOD_TOL 0.01
    # the loads carry the segments' current and the keep-alive sinks' (about 1 %)
    variable LOAD_TOL 0.1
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

# Update edges (falling clock), each spacing within 1 % of the median; edge n ends the last code's period.
proc ::function::update_edges {t vclk n path} {
    variable PERIOD_TOL
    set edges [::meas::falling_edges $t $vclk]
    if {[llength $edges] < $n + 1} {
        ::meas::fail "$path: [llength $edges] update edges for $n codes; edge $n, which ends the last code's period, is missing"
    }
    set gaps {}
    for {set k 1} {$k < [llength $edges]} {incr k} {
        lappend gaps [expr {[lindex $edges $k] - [lindex $edges $k-1]}]
    }
    set period [::meas::median $gaps]
    foreach g $gaps {
        if {abs($g - $period) > $PERIOD_TOL * $period} {
            ::meas::fail [format "%s: irregular clock: an update-edge spacing of %.4g ns against a median %.4g ns" \
                $path [expr {$g * 1e9}] [expr {$period * 1e9}]]
        }
    }
    return $edges
}

# Off side's share of its own segments' current, from currents of one sample: s = (I_src - (I_on - I_off)) / (2 I_src).
# The keep-alive sinks add the same current to both loads, so they cancel.
proc ::function::off_share {isrc ion ioff where} {
    variable LOAD_TOL
    if {$isrc <= 0} {
        ::meas::fail [format "%s: the segments carry no current (I_src %.6g A)" $where $isrc]
    }
    set extra [expr {$ion + $ioff - $isrc}]
    if {abs($extra) > $LOAD_TOL * $isrc} {
        ::meas::fail [format "%s: the loads carry %.6g A against I_src %.6g A: a probe misses part of a segment" \
            $where [expr {$ion + $ioff}] $isrc]
    }
    return [expr {($isrc - ($ion - $ioff)) / (2.0 * $isrc)}]
}

# Figures as a dict (in print order); an error when the inputs can't decide them.
# Code i reaches the outputs at update edge i and is sampled 0.2 ns before edge i + 1. Codes 0 and 255 count once
# held 20 periods; the last sample of each hold gives V0 and V255 and the currents. Error: |vd - (V0 + code LSB)|
# in LSB = (V255 - V0) / 255, the worst over every sample. The outp side is on at code 0, outn at 255.
proc ::function::measure {wavePath codesPath} {
    variable COLUMNS
    variable FIRST
    variable HOLD
    variable SAMPLE_BEFORE
    set codes [read_codes $codesPath]
    set n [llength $codes]
    set rows [::meas::read_table $wavePath $COLUMNS]
    foreach k {0 1 2 3 4 5 6 7} name {t vd vp vn ip in vdda vclk} {
        set $name [::meas::column $rows $k]
    }
    set segments {}
    for {set k 8} {$k < $COLUMNS} {incr k} {
        lappend segments [::meas::column $rows $k]
    }
    ::meas::check_rising $t $wavePath
    set edges [update_edges $t $vclk $n $wavePath]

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
        if {$held >= $HOLD && ($c == 0 || $c == 255)} {
            set isrc 0.0
            foreach col $segments {
                set isrc [expr {$isrc + [::meas::at $t $col $ts]}]
            }
            set end($c) [list $v [expr {abs([::meas::at $t $ip $ts])}] [expr {abs([::meas::at $t $in $ts])}] $isrc]
        }
    }
    foreach c {0 255} {
        if {![info exists end($c)]} {
            ::meas::fail "$codesPath: code $c is not held $HOLD periods"
        }
    }
    lassign $end(0) v0 ip0 in0 isrc0
    lassign $end(255) v255 ip255 in255 isrc255
    set lsb [expr {($v255 - $v0) / 255.0}]
    if {$lsb == 0} {
        ::meas::fail "$wavePath: codes 0 and 255 give the same level ([format %.6g $v0] V)"
    }
    set worst 0.0
    foreach {c v} $samples {
        set worst [expr {max($worst, abs($v - ($v0 + $c * $lsb)) / abs($lsb))}]
    }
    set off0 [expr {100 * [off_share $isrc0 $ip0 $in0 "$wavePath at code 0"]}]
    set off255 [expr {100 * [off_share $isrc255 $in255 $ip255 "$wavePath at code 255"]}]
    return [dict create code_error_lsb $worst off_side_pct [expr {max($off0, $off255)}] \
        off_side_pct_code0 $off0 off_side_pct_code255 $off255 fs_swing_v [expr {$v255 - $v0}] \
        i_fs_ma [expr {$isrc255 * 1000}] load_excess_ua [expr {($ip255 + $in255 - $isrc255) * 1e6}]]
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
