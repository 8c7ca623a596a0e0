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
