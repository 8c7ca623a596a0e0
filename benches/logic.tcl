# logic bench: the self-checking bench around the model, and the reset test on the RTL and on the synthesised cells
#
# Runs in $SIGNOFF_DIR (else build/logic) from the project's root; prints failures and unknown_outputs (meas/logic.tcl).
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {msg} {
    puts stderr "logic.tcl: $msg"
    exit 1
}

# each step's command, with its output to a log; a non-zero exit stops the bench
proc step {log args} {
    if {[catch {exec {*}$args > $log 2>@1} msg]} {
        fail "[lindex $args 0] failed: $msg (log $log)"
    }
}

foreach tool {iverilog vvp yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build logic]
}
file mkdir $dir
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]

# the sequencer around the model
step $dir/logic_tb.build.log iverilog -g2012 -o $dir/logic_tb.vvp \
    benches/logic_tb.sv rtl/fs_sequencer.sv model/finestep_dac_model.sv
step $dir/logic_tb.log vvp -n $dir/logic_tb.vvp

# reset test, RTL
step $dir/reset_rtl.build.log iverilog -g2012 -o $dir/reset_rtl.vvp benches/logic_reset_tb.sv rtl/fs_sequencer.sv
step $dir/reset_rtl.log vvp -n $dir/reset_rtl.vvp

# reset test, the kit cells that Yosys maps it to (the netlist that spice/fs_sequencer.spice is written from)
step $dir/gates.log tclsh scripts/gen_sequencer.tcl $dir/gates
step $dir/reset_gates.build.log iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $dir/reset_gates.vvp \
    benches/logic_reset_tb.sv $dir/gates/fs_sequencer.v $cells/primitives.v $cells/sky130_fd_sc_hd.v
step $dir/reset_gates.log vvp -n $dir/reset_gates.vvp

if {[catch {exec tclsh meas/logic.tcl $dir/logic_tb.log $dir/reset_rtl.log $dir/reset_gates.log 2>@stderr} out]} {
    fail "meas/logic.tcl failed: $out"
}
puts $out

# CPU time of the bench and all it ran, for scripts/ci_times.tcl
source [file join $root benches cpu.tcl]
cpu_stat
