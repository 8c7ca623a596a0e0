# fs_sequencer through the stock OpenROAD flow (sky130hd), timed at the slow and fast Liberty corners
export FS_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = fs_sequencer
export DESIGN_NICKNAME = fs_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(FS_ROOT)/rtl/fs_sequencer.sv
export SDC_FILE = $(FS_ROOT)/flow/fs_sequencer.sdc

# corners: the macro's slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 125 C) by the nearest views the kit has
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan: 31 cells, about 340 um2
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# timing repair against both corners; hold with 0.1 ns to spare
export HOLD_SLACK_MARGIN = 0.1

# per-corner slacks written after the final extraction
export POST_FINAL_REPORT_TCL = $(FS_ROOT)/flow/slack.tcl
