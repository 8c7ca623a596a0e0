# The sfdr-mc sweep's rules: a mismatch draw's model parameters, and the spread of the draws' SFDR.
#
# scale: each segment's model current i_seg_K (model.params from the nominal block runs) times the draw's segment
#        current over the nominal one (segments.txt of the fs_src bench, lines `units amperes`, u1..u7 b4..b0);
#        every other parameter is kept. Writes the draw's parameter file.
# spread: lines `seed sfdr_dbc spur_bin`, one a draw. Prints the median, the worst (lowest), the 5th percentile (nearest
#        rank: the ceil(0.05 N)-th lowest) and the standard deviation (N - 1) of the SFDR, and the draw count.
#
# Usage: tclsh meas/sfdr_mc.tcl scale --params model.params --nominal segments.txt --draw segments.txt --out FILE
#        tclsh meas/sfdr_mc.tcl spread sfdr_mc.txt --count N

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval ::sfdr_mc {
    # units a segment, u1..u7 b4..b0 (the model's i_seg_0..11)
    variable UNITS {32 32 32 32 32 32 32 16 8 4 2 1}
}

# "name value" lines -> a dict in file order; comments and blank lines skipped, anything else an error.
proc ::sfdr_mc::read_params {path} {
    if {![file exists $path]} {
        ::meas::fail "$path: missing"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set params [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set toks [regexp -all -inline {\S+} $line]
        if {[llength $toks] == 0 || [string index [lindex $toks 0] 0] eq "#"} {
            continue
        }
        if {[llength $toks] != 2 || ![regexp {^[a-z_0-9]+$} [lindex $toks 0]]} {
            ::meas::fail "$path:$n: not a 'name value' line: '[string range [string trim $line] 0 79]'"
        }
        lassign $toks name value
        if {[dict exists $params $name]} {
            ::meas::fail "$path:$n: $name given twice"
        }
        dict set params $name [::meas::number $value "$path:$n"]
    }
    for {set k 0} {$k < 12} {incr k} {
        if {![dict exists $params i_seg_$k]} {
            ::meas::fail "$path: no i_seg_$k"
        }
    }
    return $params
}

# The twelve segment currents of an fs_src run, in the order u1..u7 b4..b0.
proc ::sfdr_mc::read_segments {path} {
    variable UNITS
    set rows [::meas::read_table $path 2 12]
    if {[llength $rows] != 12} {
        ::meas::fail "$path: [llength $rows] segments, expected 12"
    }
    set out {}
    foreach r $rows want $UNITS {
        lassign $r n i
        if {$n != $want} {
            ::meas::fail "$path: a segment of $n units where u1..u7 b4..b0 has $want"
        }
        if {$i <= 0} {
            ::meas::fail "$path: segment of $n units carries [format %.4g $i] A, not a positive current"
        }
        lappend out $i
    }
    return $out
}

# The draw's parameters: i_seg_K scaled by draw_K / nominal_K, with its sign kept.
proc ::sfdr_mc::scale {params nominal draw} {
    for {set k 0} {$k < 12} {incr k} {
        set ratio [expr {[lindex $draw $k] / [lindex $nominal $k]}]
        dict set params i_seg_$k [expr {[dict get $params i_seg_$k] * $ratio}]
    }
    return $params
}

proc ::sfdr_mc::write_params {path params} {
    set f [open $path w]
    puts $f "# model parameters of one mismatch draw, written by meas/sfdr_mc.tcl"
    dict for {k v} $params {
        puts $f [format "%s %.9e" $k $v]
    }
    close $f
}

# Figures of a list of SFDR values (dBc) as a dict.
proc ::sfdr_mc::spread {values} {
    set n [llength $values]
    if {$n < 2} {
        ::meas::fail "$n draws: a spread needs at least two"
    }
    set sorted [lsort -real -increasing $values]
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($n)}]
    set ss 0.0
    foreach v $values {
        set ss [expr {$ss + ($v - $mean) ** 2}]
    }
    set rank [expr {int(ceil(0.05 * $n))}]
    return [dict create sfdr_median_dbc [::meas::median $values] sfdr_worst_dbc [lindex $sorted 0] \
        sfdr_p5_dbc [lindex $sorted [expr {$rank - 1}]] sfdr_sigma_db [expr {sqrt($ss / ($n - 1))}] draws $n]
}

# A record of `seed sfdr_dbc spur_bin` lines: exactly count draws, each seed once.
proc ::sfdr_mc::read_record {path count} {
    set rows [::meas::read_table $path 3 1]
    if {[llength $rows] != $count} {
        ::meas::fail "$path: [llength $rows] draws, expected $count"
    }
    set seen [dict create]
    set values {}
    foreach r $rows {
        lassign $r seed sfdr
        if {$seed != round($seed)} {
            ::meas::fail "$path: seed '$seed' is not a whole number"
        }
        if {[dict exists $seen $seed]} {
            ::meas::fail "$path: seed [expr {int($seed)}] appears twice"
        }
        dict set seen $seed 1
        lappend values $sfdr
    }
    return $values
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::meas::main sfdr_mc.tcl {
        set mode [lindex $argv 0]
        if {$mode eq "scale"} {
            lassign [::meas::options [lrange $argv 1 end] {params "" nominal "" draw "" out ""}] opts words
            foreach k {params nominal draw out} {
                if {[dict get $opts $k] eq ""} {
                    ::meas::fail "--$k is required"
                }
            }
            if {[llength $words]} {
                ::meas::fail "unexpected argument '[lindex $words 0]'"
            }
            set params [::sfdr_mc::read_params [dict get $opts params]]
            set nominal [::sfdr_mc::read_segments [dict get $opts nominal]]
            set draw [::sfdr_mc::read_segments [dict get $opts draw]]
            ::sfdr_mc::write_params [dict get $opts out] [::sfdr_mc::scale $params $nominal $draw]
        } elseif {$mode eq "spread"} {
            lassign [::meas::options [lrange $argv 1 end] {count ""}] opts words
            set count [dict get $opts count]
            if {![string is integer -strict $count] || $count < 2} {
                ::meas::fail "--count: '$count' is not a whole number of at least 2"
            }
            if {[llength $words] != 1} {
                ::meas::fail "one record is needed (usage: sfdr_mc.tcl spread sfdr_mc.txt --count N)"
            }
            set figs [::sfdr_mc::spread [::sfdr_mc::read_record [lindex $words 0] $count]]
            foreach k {sfdr_median_dbc sfdr_worst_dbc sfdr_p5_dbc sfdr_sigma_db draws} {
                ::meas::figure $k [dict get $figs $k]
            }
        } else {
            ::meas::fail "usage: sfdr_mc.tcl scale|spread ..."
        }
    }
}
