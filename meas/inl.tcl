# INL and DNL of the 8-bit transfer, built by superposition from the 14 codes that isolate the 12 segments.
#
# Input: levels.txt, one line `code volts` a code (v(outp) - v(outn) at that code); lines starting with # are
# comments. It holds exactly the codes 0, 255, 32, 64, 96, 128, 160, 192, 224 (unary prefixes: segment u_k adds
# L(32k) - L(32(k-1))) and 16, 8, 4, 2, 1 (binary segment b_j alone adds L(2^j) - L(0)).
#
# Rule: the 256 levels are L(0) plus the weights of the segments that each code turns on. INL is taken against the
# endpoint line through the superposed L(0) and L(255), DNL against that line's step, both in LSB:
#   LSB = (L(255) - L(0)) / 255,  INL(c) = (L(c) - L(0)) / LSB - c,  DNL(c) = (L(c) - L(c-1)) / LSB - 1
#
# Prints inl_lsb and dnl_lsb (worst magnitude), inl_max_lsb, inl_min_lsb, dnl_max_lsb, dnl_min_lsb (signed
# extremes), and sup_residual_lsb: the measured L(255) less the superposed one, a check on the superposition.
# With --full the file holds all 256 codes: the figures above are those of the full transfer, and the
# superposition from the same file's 14 codes is compared with it: inl_sup_lsb .. dnl_sup_min_lsb and
# sup_error_lsb (worst |full - superposed| over the 256 codes, in LSB).
# With --hold the default file is levels_hold.txt (the levels read while the latches hold), and every figure's
# name gains _hold after its first word (dnl_hold_lsb, dnl_hold_min_lsb).
# A missing, duplicate or unexpected code, a garbled line, or a full scale that falls (outputs swapped) fails.
#
# Usage: tclsh meas/inl.tcl ?levels.txt? ?--full? ?--hold?

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval ::inl {
    variable FILE levels.txt
    variable HOLD_FILE levels_hold.txt
    variable UNARY_CODES {32 64 96 128 160 192 224}
    variable BINARY_CODES {16 8 4 2 1}
    variable SEGMENT_CODES {0 1 2 4 8 16 32 64 96 128 160 192 224 255}
}

# Dict code -> volts from `code volts` lines.
proc ::inl::read_levels {path} {
    if {![file exists $path]} {
        ::meas::fail "$path: missing"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set levels [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set toks [regexp -all -inline {\S+} $line]
        if {![llength $toks] || [string index [lindex $toks 0] 0] eq "#"} {
            continue
        }
        set shown [string range [string trim $line] 0 79]
        if {[llength $toks] != 2 || ![regexp {^[+-]?[0-9]+$} [lindex $toks 0]]} {
            ::meas::fail "$path:$n: expected `code volts`: '$shown'"
        }
        set code [scan [lindex $toks 0] %d]
        if {[catch {::meas::number [lindex $toks 1] "$path:$n"} volts opts]} {
            if {[string match {*not a finite number*} $volts]} {
                ::meas::fail "$path:$n: level is not a finite number: '[lindex $toks 1]'"
            }
            ::meas::fail "$path:$n: expected `code volts`: '$shown'"
        }
        if {$code < 0 || $code > 255} {
            ::meas::fail "$path:$n: code $code outside 0..255"
        }
        if {[dict exists $levels $code]} {
            ::meas::fail "$path:$n: code $code appears twice"
        }
        dict set levels $code $volts
    }
    return $levels
}

proc ::inl::check_codes {levels expected path} {
    set missing {}
    foreach c $expected {
        if {![dict exists $levels $c]} {
            lappend missing $c
        }
    }
    set extra {}
    foreach c [lsort -integer [dict keys $levels]] {
        if {$c ni $expected} {
            lappend extra $c
        }
    }
    if {[llength $missing]} {
        ::meas::fail "$path: missing code(s) \[[join [lsort -integer $missing] {, }]\]"
    }
    if {[llength $extra]} {
        ::meas::fail "$path: unexpected code(s) \[[join $extra {, }]\]"
    }
}

# The 256 levels built from L(0) and the 12 segment weights.
proc ::inl::superpose {levels} {
    variable UNARY_CODES
    set l0 [dict get $levels 0]
    # unary prefix sums u1 .. uk, as differences of the prefix levels
    set prev $l0
    set sum 0.0
    set prefix [list 0.0]
    foreach c $UNARY_CODES {
        set l [dict get $levels $c]
        set sum [expr {$sum + ($l - $prev)}]
        lappend prefix $sum
        set prev $l
    }
    set binary {}
    for {set j 0} {$j < 5} {incr j} {
        lappend binary [expr {[dict get $levels [expr {1 << $j}]] - $l0}]
    }
    set out {}
    for {set c 0} {$c < 256} {incr c} {
        set b 0.0
        for {set j 0} {$j < 5} {incr j} {
            if {($c >> $j) & 1} {
                set b [expr {$b + [lindex $binary $j]}]
            }
        }
        lappend out [expr {$l0 + [lindex $prefix [expr {$c >> 5}]] + $b}]
    }
    return $out
}

# Endpoint INL and DNL (in LSB) of 256 levels: {inl dnl lsb}.
proc ::inl::linearity {levels path what} {
    set l0 [lindex $levels 0]
    set fs [expr {[lindex $levels 255] - $l0}]
    if {!($fs > 0)} {
        ::meas::fail [format "%s: %s full scale L(255) - L(0) = %.4g V is not positive (outputs swapped?)" $path $what $fs]
    }
    set lsb [expr {$fs / 255.0}]
    set inl {}
    set dnl {}
    for {set c 0} {$c < 256} {incr c} {
        lappend inl [expr {([lindex $levels $c] - $l0) / $lsb - $c}]
        if {$c > 0} {
            lappend dnl [expr {([lindex $levels $c] - [lindex $levels $c-1]) / $lsb - 1.0}]
        }
    }
    return [list $inl $dnl $lsb]
}

proc ::inl::worst {values} {
    set w 0.0
    foreach x $values {
        set w [expr {max($w, abs($x))}]
    }
    return $w
}

proc ::inl::figures_of {inl dnl {prefix ""}} {
    return [dict create \
        inl${prefix}_lsb [worst $inl] \
        dnl${prefix}_lsb [worst $dnl] \
        inl${prefix}_max_lsb [tcl::mathfunc::max {*}$inl] \
        inl${prefix}_min_lsb [tcl::mathfunc::min {*}$inl] \
        dnl${prefix}_max_lsb [tcl::mathfunc::max {*}$dnl] \
        dnl${prefix}_min_lsb [tcl::mathfunc::min {*}$dnl]]
}

# Figures as a dict (in print order); an error when the input can't decide them.
proc ::inl::measure {path {full 0}} {
    variable SEGMENT_CODES
    set levels [read_levels $path]
    if {$full} {
        set all {}
        for {set c 0} {$c < 256} {incr c} {
            lappend all $c
        }
        check_codes $levels $all $path
        set measured {}
        foreach c $all {
            lappend measured [dict get $levels $c]
        }
        lassign [linearity $measured $path measured] inl dnl lsb
        set sup [superpose $levels]
        lassign [linearity $sup $path superposed] inlS dnlS
        set out [figures_of $inl $dnl]
        set out [dict merge $out [figures_of $inlS $dnlS _sup]]
        set err 0.0
        foreach m $measured s $sup {
            set err [expr {max($err, abs($m - $s))}]
        }
        dict set out sup_error_lsb [expr {$err / $lsb}]
        return $out
    }
    check_codes $levels $SEGMENT_CODES $path
    set fs [expr {[dict get $levels 255] - [dict get $levels 0]}]
    if {!($fs > 0)} {
        ::meas::fail [format "%s: measured full scale L(255) - L(0) = %.4g V is not positive (outputs swapped?)" $path $fs]
    }
    set sup [superpose $levels]
    lassign [linearity $sup $path superposed] inl dnl lsb
    set out [figures_of $inl $dnl]
    dict set out sup_residual_lsb [expr {([dict get $levels 255] - [lindex $sup 255]) / $lsb}]
    return $out
}

# The figures with _hold after each name's first word.
proc ::inl::hold_names {figures} {
    set out [dict create]
    dict for {k v} $figures {
        dict set out [regsub {^([a-z]+)_} $k {\1_hold_}] $v
    }
    return $out
}

proc ::inl::parse {argv} {
    variable FILE
    variable HOLD_FILE
    set path ""
    set full 0
    set hold 0
    foreach a $argv {
        if {$a eq "--full"} {
            set full 1
        } elseif {$a eq "--hold"} {
            set hold 1
        } elseif {[string match -* $a] || $path ne ""} {
            ::meas::fail "unknown argument '$a' (usage: inl.tcl ?levels.txt? ?--full? ?--hold?)"
        } else {
            set path $a
        }
    }
    if {$path eq ""} {
        set path [::meas::run_file [expr {$hold ? $HOLD_FILE : $FILE}]]
    }
    return [list $path $full $hold]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::meas::main inl.tcl {
        lassign [::inl::parse $argv] path full hold
        set figures [::inl::measure $path $full]
        if {$hold} {
            set figures [::inl::hold_names $figures]
        }
        dict for {k v} $figures {
            ::meas::figure $k $v
        }
    }
}
