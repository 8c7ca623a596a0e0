# flow bench: fs_sequencer through the stock OpenROAD flow (flow/config.mk), then its slacks and violations
#
# Works in $SIGNOFF_DIR (else build/flow) from the project's root; prints the figures of meas/flow.tcl.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {msg} {
    puts stderr "run.tcl: $msg"
    exit 1
}

foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
foreach var {FLOW_HOME PDK_ROOT} {
    if {![info exists env($var)] || ![file isdirectory $env($var)]} {
        fail "$var does not name a folder"
    }
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build flow]
}
set work [file join [file normalize $dir] orfs]
file delete -force $work
file mkdir $work

# the stock flow to the routed, filled design, then KLayout's DRC; one thread
set log [file join $dir flow.log]
if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=1 \
        finish drc > $log 2>@1} msg]} {
    fail "the flow failed: $msg (log $log)"
}

set reports [file join $work reports sky130hd fs_sequencer base]
if {[catch {exec tclsh meas/flow.tcl $reports/fs_slack.rpt $reports/5_route_drc.rpt $reports/6_drc_count.rpt \
        2>@stderr} out]} {
    fail "meas/flow.tcl failed: $out"
}
puts $out

# CPU time of the bench and all it ran, for scripts/ci_times.tcl
source [file join $root benches cpu.tcl]
cpu_stat
