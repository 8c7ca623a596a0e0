* cpu.inc: the run's CPU time in its log, for scripts/ci_times.tcl; include it last, after the deck's analyses
.control
* ngspice's own rusage gives wall time only. $$ is ngspice's process id: fields 14 to 17 of its /proc line are its
* user and system time and its children's, in 1/100 s.
shell sed s/^/cpu_stat:/ /proc/$$/stat
.endc
