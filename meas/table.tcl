# Shared reading and reporting for the Tcl measurement scripts.
#
# A table is whitespace-separated numbers, a fixed count a line (ngspice's wrdata); lines starting with #
# and blank lines are skipped. A missing or empty file, a short or long line, a word, NaN or inf is an error
# naming the file and line; a post script turns it into a message on stderr and exit 1, never a figure.

namespace eval ::meas {}

proc ::meas::fail {msg} {
    return -code error -errorcode {MEAS} $msg
}

proc ::meas::number {tok where} {
    # decimal only: Tcl's own reading takes 010 as octal and 0x10 as hex
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $tok]} {
        if {[regexp -nocase {^[+-]?(nan|inf|infinity)$} $tok]} {
            ::meas::fail "$where: not a finite number: '$tok'"
        }
        ::meas::fail "$where: not a number: '$tok'"
    }
    set x [scan $tok %e]
    if {abs($x) > 1e300} {
        ::meas::fail "$where: not a finite number: '$tok'"
    }
    return $x
}

# Rows (lists of numbers) of exactly ncols columns; at least minRows of them.
proc ::meas::read_table {path ncols {minRows 2}} {
    if {![file exists $path]} {
        ::meas::fail "$path: missing"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set rows {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set toks [regexp -all -inline {\S+} $line]
        if {[llength $toks] == 0 || [string index [lindex $toks 0] 0] eq "#"} {
            continue
        }
        if {[llength $toks] != $ncols} {
            ::meas::fail "$path:$n: [llength $toks] columns, expected $ncols: '[string range [string trim $line] 0 79]'"
        }
        set row {}
        foreach t $toks {
            lappend row [::meas::number $t "$path:$n"]
        }
        lappend rows $row
    }
    if {[llength $rows] < $minRows} {
        ::meas::fail "$path: [llength $rows] data lines, expected at least $minRows"
    }
    return $rows
}

# Column k of a table, as a list.
proc ::meas::column {rows k} {
    set out {}
    foreach r $rows {
        lappend out [lindex $r $k]
    }
    return $out
}

# $SIGNOFF_DIR/name, or an error when SIGNOFF_DIR is not set.
proc ::meas::run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        ::meas::fail "no input path given and SIGNOFF_DIR is not set (looked for $name)"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

# One figure line as signoff reads it.
proc ::meas::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Runs body (a script's main); a measurement error goes to stderr with exit 1.
proc ::meas::main {script body} {
    if {[catch {uplevel #0 $body} msg opts]} {
        puts stderr "$script: $msg"
        exit 1
    }
}

# Splits a command line into options (--name value, anywhere) and positional words. defaults is a dict of the
# known options and their values; an unknown option or one without a value is an error.
proc ::meas::options {argv defaults} {
    set opts $defaults
    set words {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {[string match --* $a]} {
            set k [string range $a 2 end]
            if {![dict exists $defaults $k]} {
                ::meas::fail "unknown option $a (known: [join [dict keys $defaults] {, }])"
            }
            if {$i + 1 >= [llength $argv]} {
                ::meas::fail "option $a needs a value"
            }
            dict set opts $k [lindex $argv [incr i]]
        } else {
            lappend words $a
        }
    }
    return [list $opts $words]
}

# Update edges: the falling crossings of a clock column at half its swing, linearly interpolated; a crossing
# counts once the clock has been above 70% of its swing since the last one.
proc ::meas::falling_edges {t v} {
    set vmin [tcl::mathfunc::min {*}$v]
    set vmax [tcl::mathfunc::max {*}$v]
    set swing [expr {$vmax - $vmin}]
    if {$swing <= 0.1} {
        ::meas::fail [format "the clock column does not switch (swing %.3g V)" $swing]
    }
    set mid [expr {$vmin + 0.5 * $swing}]
    set arm [expr {$vmin + 0.7 * $swing}]
    set edges {}
    set armed 0
    set n [llength $v]
    for {set i 0} {$i < $n - 1} {incr i} {
        set a [lindex $v $i]
        set b [lindex $v $i+1]
        if {$a >= $arm} {
            set armed 1
        }
        if {$armed && $a >= $mid && $b < $mid} {
            set ta [lindex $t $i]
            set tb [lindex $t $i+1]
            lappend edges [expr {$ta + ($mid - $a) * ($tb - $ta) / ($b - $a)}]
            set armed 0
        }
    }
    return $edges
}

# Median; the mean of the middle two of an even count.
proc ::meas::median {values} {
    set s [lsort -real $values]
    set n [llength $s]
    set k [expr {$n / 2}]
    if {$n % 2} {
        return [lindex $s $k]
    }
    return [expr {([lindex $s $k-1] + [lindex $s $k]) / 2.0}]
}

# A time column must rise strictly (a repeated or falling time means a garbled or spliced file).
proc ::meas::check_rising {t path} {
    for {set i 1} {$i < [llength $t]} {incr i} {
        if {[lindex $t $i] <= [lindex $t $i-1]} {
            ::meas::fail [format "%s: time does not rise at row %d (%.6e then %.6e)" \
                $path [expr {$i + 1}] [lindex $t $i-1] [lindex $t $i]]
        }
    }
}

# Index of the first sample of a rising time column after time x (its length when none is).
proc ::meas::after {t x} {
    set lo 0
    set hi [llength $t]
    while {$lo < $hi} {
        set m [expr {($lo + $hi) / 2}]
        if {[lindex $t $m] <= $x} {
            set lo [expr {$m + 1}]
        } else {
            set hi $m
        }
    }
    return $lo
}

# v at time x, linear between the samples of a rising time column; an error outside it.
proc ::meas::at {t v x} {
    set n [llength $t]
    if {$x < [lindex $t 0] || $x > [lindex $t end]} {
        ::meas::fail [format "no sample around %.6g s (the data runs from %.6g to %.6g s)" $x [lindex $t 0] [lindex $t end]]
    }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]
        if {[lindex $t $m] <= $x} {
            set lo $m
        } else {
            set hi $m
        }
    }
    set ta [lindex $t $lo]
    set tb [lindex $t $hi]
    set a [lindex $v $lo]
    return [expr {$a + ([lindex $v $hi] - $a) * ($x - $ta) / ($tb - $ta)}]
}
