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
