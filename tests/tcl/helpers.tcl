# Shared set-up for the Tcl measurement tests: paths, scratch files and running a meas script as signoff does.
set ::root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set ::cases [file join $::root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

# Writes lines to a fresh file in a scratch folder; returns its path.
proc scratch {name lines} {
    set dir [file join [::tcltest::temporaryDirectory] scratch]
    file mkdir $dir
    set path [file join $dir $name]
    set f [open $path w]
    foreach l $lines {
        puts $f $l
    }
    close $f
    return $path
}

# Runs meas/NAME.tcl with args from the project's root; returns {exit-code stdout stderr}.
proc run_meas {name args} {
    set env_dir ""
    if {[lindex $args 0] eq "-dir"} {
        set env_dir [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$env_dir ne ""} {
        set ::env(SIGNOFF_DIR) $env_dir
    }
    set cmd [list tclsh [file join $::root meas $name.tcl] {*}$args]
    set code 0
    if {[catch {exec -ignorestderr {*}$cmd 2>@1} out opts]} {
        set code 1
    }
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {[llength $saved]} {
        array set ::env $saved
    }
    return [list $code $out]
}

# Runs meas/NAME.tcl as run_meas does, keeping the streams apart; returns {exit-code stdout stderr}.
proc run_split {name args} {
    set env_dir ""
    if {[lindex $args 0] eq "-dir"} {
        set env_dir [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$env_dir ne ""} {
        set ::env(SIGNOFF_DIR) $env_dir
    }
    set errFile [file join [::tcltest::temporaryDirectory] stderr-[pid].txt]
    set code 0
    if {[catch {exec tclsh [file join $::root meas $name.tcl] {*}$args 2> $errFile} out]} {
        set code 1
        # exec's message ends with "child process exited abnormally"; the script's own stdout comes first
        set out [regsub {\n?child process exited abnormally$} $out ""]
    }
    set f [open $errFile r]
    set err [read $f]
    close $f
    file delete $errFile
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {[llength $saved]} {
        array set ::env $saved
    }
    return [list $code $out $err]
}

# The data lines of a file (neither blank nor a # comment), as a list.
proc data_lines {path} {
    set f [open $path r]
    set out {}
    foreach l [split [read $f] \n] {
        if {[string trim $l] ne "" && [string index $l 0] ne "#"} {
            lappend out $l
        }
    }
    close $f
    return $out
}

# The data lines of a file, each row (a list of words, named row) rewritten by a script.
proc map_rows {path body} {
    set out {}
    foreach l [data_lines $path] {
        set row [regexp -all -inline {\S+} $l]
        lappend out [join [apply [list row $body] $row]]
    }
    return $out
}

# "ok" when |got - want| <= tol, else what was got.
proc within {got want tol} {
    if {abs($got - $want) <= $tol} {
        return ok
    }
    return "$got, expected $want +- $tol"
}

# "name = number" lines -> dict; any other line is an error.
proc figures {text} {
    set d [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> k v]} {
            error "not a figure line: '$line'"
        }
        dict set d $k $v
    }
    return $d
}

# Ends a test file: removes its scratch files, then tcltest's own clean-up.
proc finish {} {
    file delete -force [file join [::tcltest::temporaryDirectory] scratch]
    ::tcltest::cleanupTests
}
