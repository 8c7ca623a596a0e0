# Writes the README's results table and the datasheet's characteristics from a sign-off run's spec/values.csv.
# Usage: tclsh scripts/results_table.tcl ?build/signoff/finestep/spec/values.csv? ?--readme README.md?
#        ?--datasheet doc/datasheet.md?
#
# With --readme, the lines between '<!-- results: begin -->' and '<!-- results: end -->' are replaced, and with
# --datasheet those between '<!-- characteristics: begin -->' and '<!-- characteristics: end -->' (min, typ at tt,
# max over the corners); otherwise the table is printed. Limits and units come from signoff/finestep.limits.toml and signoff/finestep.toml. For rows with
# mismatch samples the worst sample of each corner is shown (the largest for an upper limit, the smallest for a lower
# one). A row that the run did not measure shows '-'. signoff calls a bench's netlist 'schematic' while any of its
# blocks is; where the configuration gives the drawn switch cells their extracted netlists (every bench of it
# simulates them), such a figure is written 'extracted switch cells'.
package require csv

set ROOT [file dirname [file dirname [file normalize [info script]]]]
set CORNERS {tt slow fast}
set BEGIN "<!-- results: begin -->"
set END "<!-- results: end -->"

proc fail {msg} {
    puts stderr "results_table: $msg"
    exit 1
}

proc read_file {path} {
    set f [open $path r]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f
    return $text
}

# ---- a reader for the TOML that signoff's configurations use ----
# Tables, arrays of tables, bare keys, basic and literal strings, numbers, booleans, arrays and inline tables; any
# other form is an error, never skipped. Returns a list of {table-name dict} entries, the top level first as "".

namespace eval ::toml {
    variable text
    variable i
    variable path
}

proc ::toml::error_here {msg} {
    variable text
    variable i
    variable path
    set line [expr {[regexp -all \n [string range $text 0 $i-1]] + 1}]
    fail "$path:$line: $msg"
}

# Skips spaces and tabs; with newlines, also line ends and comments.
proc ::toml::skip {{newlines 0}} {
    variable text
    variable i
    while {$i < [string length $text]} {
        set c [string index $text $i]
        if {$c eq " " || $c eq "\t" || $c eq "\r"} {
            incr i
        } elseif {$c eq "#" && $newlines} {
            set e [string first \n $text $i]
            set i [expr {$e < 0 ? [string length $text] : $e}]
        } elseif {$c eq "\n" && $newlines} {
            incr i
        } else {
            break
        }
    }
}

proc ::toml::key {} {
    variable text
    variable i
    if {[string index $text $i] eq "\""} {
        return [basic_string]
    }
    if {![regexp -start $i -indices {\A[A-Za-z0-9_-]+} $text range]} {
        error_here "expected a key"
    }
    set k [string range $text {*}$range]
    set i [expr {[lindex $range 1] + 1}]
    return $k
}

proc ::toml::basic_string {} {
    variable text
    variable i
    if {[string range $text $i $i+2] eq "\"\"\""} {
        error_here "multi-line strings are not read here"
    }
    incr i
    set out ""
    while {1} {
        set c [string index $text $i]
        if {$c eq "" || $c eq "\n"} {
            error_here "a string is not closed"
        }
        incr i
        if {$c eq "\""} {
            return $out
        }
        if {$c eq "\\"} {
            set e [string index $text $i]
            incr i
            switch -- $e {
                n {append out \n}
                t {append out \t}
                \" {append out \"}
                \\ {append out \\}
                u {
                    append out [format %c [scan [string range $text $i $i+3] %x]]
                    incr i 4
                }
                default {error_here "unknown escape \\$e"}
            }
        } else {
            append out $c
        }
    }
}

proc ::toml::value {} {
    variable text
    variable i
    set c [string index $text $i]
    if {$c eq "\""} {
        return [basic_string]
    }
    if {$c eq "'"} {
        set e [string first ' $text $i+1]
        if {$e < 0 || [string first \n [string range $text $i $e]] >= 0} {
            error_here "a string is not closed"
        }
        set s [string range $text $i+1 $e-1]
        set i [expr {$e + 1}]
        return $s
    }
    if {$c eq "\["} {
        incr i
        set out {}
        while {1} {
            skip 1
            if {[string index $text $i] eq "\]"} {
                incr i
                return $out
            }
            lappend out [value]
            skip 1
            set c [string index $text $i]
            if {$c eq ","} {
                incr i
            } elseif {$c ne "\]"} {
                error_here "expected ',' or ']' in an array"
            }
        }
    }
    if {$c eq "\{"} {
        incr i
        set out [dict create]
        skip
        if {[string index $text $i] eq "\}"} {
            incr i
            return $out
        }
        while {1} {
            skip
            set k [key]
            skip
            if {[string index $text $i] ne "="} {
                error_here "expected '=' in an inline table"
            }
            incr i
            skip
            dict set out $k [value]
            skip
            set c [string index $text $i]
            incr i
            if {$c eq "\}"} {
                return $out
            }
            if {$c ne ","} {
                error_here "expected ',' or '\}' in an inline table"
            }
        }
    }
    if {[regexp -start $i -indices {\A(true|false)\M} $text range]} {
        set i [expr {[lindex $range 1] + 1}]
        return [string range $text {*}$range]
    }
    if {[regexp -start $i -indices {\A[+-]?([0-9]+)(\.[0-9]+)?([eE][+-]?[0-9]+)?} $text range]} {
        set tok [string range $text {*}$range]
        set i [expr {[lindex $range 1] + 1}]
        # decimal, whatever leading zeros
        return [expr {[string is integer -strict $tok] && ![regexp {^[+-]?0[0-9]} $tok] ? $tok : [scan $tok %g]}]
    }
    error_here "a value of a form not read here"
}

proc ::toml::parse {filePath} {
    variable text
    variable i
    variable path
    set path $filePath
    set text [read_file $filePath]
    set i 0
    set entries {}
    set name ""
    set current [dict create]
    while {1} {
        skip 1
        if {$i >= [string length $text]} {
            break
        }
        if {[string index $text $i] eq "\["} {
            lappend entries $name $current
            set array [expr {[string index $text $i+1] eq "\["}]
            set close [expr {$array ? "\]\]" : "\]"}]
            set e [string first $close $text $i]
            if {$e < 0} {
                error_here "a table header is not closed"
            }
            set name [string trim [string range $text [expr {$i + 1 + $array}] $e-1]]
            if {![regexp {^[A-Za-z0-9_-]+$} $name]} {
                error_here "a table name of a form not read here: '$name'"
            }
            set current [dict create]
            set i [expr {$e + [string length $close]}]
        } else {
            set k [key]
            skip
            if {[string index $text $i] ne "="} {
                error_here "expected '=' after '$k'"
            }
            incr i
            skip
            if {[dict exists $current $k]} {
                error_here "'$k' given twice"
            }
            dict set current $k [value]
        }
        skip
        set c [string index $text $i]
        if {$c eq "#"} {
            skip 1
        } elseif {$c ne "\n" && $c ne ""} {
            error_here "unexpected text after a value"
        }
    }
    lappend entries $name $current
    return $entries
}

proc ::toml::tables {entries name} {
    set out {}
    foreach {n d} $entries {
        if {$n eq $name} {
            lappend out $d
        }
    }
    return $out
}

# ---- the table ----

proc rows_in_order {} {
    set specs {}
    foreach f {signoff/finestep.limits.toml signoff/finestep.toml} {
        lappend specs {*}[::toml::tables [::toml::parse [file join $::ROOT $f]] spec]
    }
    return $specs
}

proc drawn_cells {} {
    set out {}
    foreach c [::toml::tables [::toml::parse [file join $::ROOT signoff/finestep.toml]] cell] {
        set e [expr {[dict exists $c extracted] ? [dict get $c extracted] : ""}]
        set l [expr {[dict exists $c layout] ? [dict get $c layout] : ""}]
        if {$e ne "" || $l ne ""} {
            lappend out [dict get $c name]
        }
    }
    return $out
}

proc limit_text {s} {
    set unit [expr {[dict exists $s unit] ? [dict get $s unit] : ""}]
    if {[dict exists $s min] && [dict exists $s max]} {
        set t [format "%g to %g %s" [dict get $s min] [dict get $s max] $unit]
    } elseif {[dict exists $s max]} {
        set t [format "\u2264 %g %s" [dict get $s max] $unit]
    } else {
        set t [format "\u2265 %g %s" [dict get $s min] $unit]
    }
    return [string trim $t]
}

# Where a row's figure comes from, by its bench: the model benches run the model on parameters from block runs, the
# logic and flow benches run the sequencer's RTL, kit cells and routed layout, the rest simulate the macro.
proc source_of {s name nets drawn} {
    set bench [lindex [split [dict get $s figure] .] 0]
    switch -- $bench {
        model { return "model, 409 cycles in 4096 samples at 100 MS/s (9.985 MHz), from the output's period means (block runs: extracted switch cells)" }
        model_settle { return "model against extracted switch cells" }
        logic { return "RTL and synthesised kit cells" }
        flow { return "routed logic" }
    }
    set kinds [expr {[dict exists $nets $name] ? [lsort [dict keys [dict get $nets $name]]] : {}}]
    if {[llength $drawn] && $kinds eq "schematic"} {
        set kinds [list "extracted switch cells"]
    }
    return [expr {[llength $kinds] ? [join $kinds /] : "-"}]
}

# Takes "--name PATH" out of the list named by argsVar; the path, or "" when the option is absent.
proc take_option {argsVar name} {
    upvar 1 $argsVar args
    set k [lsearch -exact $args $name]
    if {$k < 0} {
        return ""
    }
    if {$k + 1 >= [llength $args]} {
        fail "$name needs a path"
    }
    set value [lindex $args $k+1]
    set args [lreplace $args $k $k+1]
    return $value
}

set args $argv
set readme [take_option args --readme]
set datasheet [take_option args --datasheet]
set path [expr {[llength $args] ? [lindex $args 0] : [file join $ROOT build/signoff/finestep/spec/values.csv]}]
if {![file exists $path]} {
    fail "$path: missing (run signoff run signoff/finestep.toml first)"
}

# vals: row -> corner -> values; nets: row -> netlist kinds
set vals [dict create]
set nets [dict create]
set lines [split [string trimright [read_file $path] \n] \n]
set header [::csv::split [lindex $lines 0]]
foreach col {row where value netlist} {
    set at($col) [lsearch -exact $header $col]
    if {$at($col) < 0} {
        fail "$path: no '$col' column"
    }
}
set n 1
foreach line [lrange $lines 1 end] {
    incr n
    set r [::csv::split $line]
    if {[llength $r] != [llength $header]} {
        fail "$path:$n: [llength $r] fields, expected [llength $header]"
    }
    set row [lindex $r $at(row)]
    set corner [lindex [regexp -all -inline {\S+} [lindex $r $at(where)]] 0]
    set value [lindex $r $at(value)]
    if {![string is double -strict $value]} {
        fail "$path:$n: not a number: '$value'"
    }
    set seen [expr {[dict exists $vals $row $corner] ? [dict get $vals $row $corner] : {}}]
    dict set vals $row $corner [linsert $seen end [expr {double($value)}]]
    dict set nets $row [lindex $r $at(netlist)] 1
}
set pending {}
foreach line [split [read_file [file join $ROOT signoff/pending]] \n] {
    set first [lindex [regexp -all -inline {\S+} $line] 0]
    if {[string match finestep:spec:* $first]} {
        lappend pending [lindex [split $first :] end]
    }
}
set drawn [drawn_cells]

set out [list "| row | limit | tt | slow | fast | from | status |" "|---|---|---|---|---|---|---|"]
set sheet [list "| row | characteristic | min | typ | max | limit | from | status |" "|---|---|---|---|---|---|---|---|"]
foreach s [rows_in_order] {
    set name [dict get $s name]
    set pick [expr {[dict exists $s min] && ![dict exists $s max] ? "min" : "max"}]
    set stretch [expr {[dict exists $s stretch] && [dict get $s stretch] eq "true"}]
    set measured [dict exists $vals $name]
    set cells {}
    foreach c $CORNERS {
        if {$measured && [dict exists $vals $name $c]} {
            lappend cells [format %.4g [tcl::mathfunc::$pick {*}[dict get $vals $name $c]]]
        } else {
            lappend cells -
        }
    }
    if {!$measured} {
        set status [expr {$name in $pending ? "no bench yet" : "not measured"}]
        if {$stretch} {
            append status " (stretch)"
        }
    } else {
        set ok 1
        dict for {c vs} [dict get $vals $name] {
            foreach x $vs {
                if {([dict exists $s min] && $x < [dict get $s min]) || ([dict exists $s max] && $x > [dict get $s max])} {
                    set ok 0
                }
            }
        }
        set status [expr {$ok ? "met" : "missed"}]
        if {$stretch} {
            append status " (stretch)"
        } elseif {!$ok && $name in $pending} {
            append status " (pending)"
        }
    }
    set src [source_of $s $name $nets $drawn]
    set label [expr {[dict exists $s samples] ? "$name ([dict get $s samples] samples)" : $name}]
    if {$measured && !$stretch} {
        set picks {}
        foreach c $CORNERS {
            if {[dict exists $vals $name $c]} {
                lappend picks [tcl::mathfunc::$pick {*}[dict get $vals $name $c]]
            }
        }
        set typ [expr {[dict exists $vals $name tt] ? [format %.4g [tcl::mathfunc::$pick {*}[dict get $vals $name tt]]] : "-"}]
        set about [expr {[dict exists $s about] ? [dict get $s about] : ""}]
        lappend sheet "| $label | $about | [format %.4g [tcl::mathfunc::min {*}$picks]] | $typ |\
            [format %.4g [tcl::mathfunc::max {*}$picks]] | [limit_text $s] | $src | $status |"
    }
    lappend out "| $label | [limit_text $s] | [join $cells { | }] | $src | $status |"
}
# Replaces the lines between a file's markers with table.
proc write_between {path begin end table} {
    set text [read_file $path]
    set b [string first $begin $text]
    set e [string first $end $text $b]
    if {$b < 0 || $e < 0} {
        fail "$path has no '$begin' ... '$end' markers"
    }
    set f [open $path w]
    fconfigure $f -encoding utf-8
    puts -nonewline $f "[string range $text 0 $b-1]$begin\n$table\n[string range $text $e end]"
    close $f
}

set table [join $out \n]
if {$readme eq "" && $datasheet eq ""} {
    fconfigure stdout -encoding utf-8
    puts $table
    exit 0
}
if {$readme ne ""} {
    write_between $readme $BEGIN $END $table
}
# the datasheet: min, typ (tt) and max over the corners, each corner's worst sample where a row has samples
if {$datasheet ne ""} {
    write_between $datasheet "<!-- characteristics: begin -->" "<!-- characteristics: end -->" [join $sheet \n]
}
