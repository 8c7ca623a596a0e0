# A command bench's CPU time in its log, for scripts/ci_times.tcl.
# Fields 14 to 17 of the process's /proc line: its user and system time and those of the children it waited for
# (every ngspice, Icarus and flow run of the bench), in 1/100 s. Without /proc the line is left out.
proc cpu_stat {} {
    if {![catch {open /proc/[pid]/stat r} f]} {
        puts "cpu_stat:[string trim [read $f]]"
        close $f
    }
}
