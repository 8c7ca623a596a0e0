# finestep-dac: make targets. `make sim` runs the main job (the whole DAC at typical, with its table);
# `make test` runs the measurement code's tests and then `signoff run` on each configuration in signoff/.
SIGNOFF ?= signoff
CONFIG  := signoff/finestep.toml
# every configuration in signoff/ (the locked limits file is included by them, not a configuration itself)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function linearity glitch settle wake rewake power powerdown replica_loop headroom model model_settle
CORNER  ?= tt

.PHONY: all build stim sequencer layout layout-png sim unit test signoff pending linearity-full segment-sigma bias-kick latch-hold noise crossings $(addprefix bench-,$(BENCHES)) clean

all: build

# Everything the runs use that is built from source: the benches' data-pin stimulus, the sequencer's netlist and the
# switch cells' GDS.
build: stim sequencer layout

# The six switch cells, drawn by layout/fs_sw.tcl in Magic, one run a cell.
# Each run draws its own resistor cells: Magic left the resistor layers out of later cells written in one run.
MAGIC     ?= magic
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SW_CELLS  := fs_sw_u fs_sw_b4 fs_sw_b3 fs_sw_b2 fs_sw_b1 fs_sw_b0
layout: $(SW_CELLS:%=build/gds/%.gds) $(SW_CELLS:%=build/ext/%.spice)

build/gds/%.gds: layout/fs_sw.tcl
	@mkdir -p build/gds build/mag
	rm -f $@
	FS_SW_CELLS=$* $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/fs_sw.tcl > build/gds/$*.log 2>&1 \
	  || { cat build/gds/$*.log; echo "magic failed on $*"; exit 1; }
	@grep -q "^drew $*$$" build/gds/$*.log && test -s $@ \
	  || { cat build/gds/$*.log; echo "magic did not draw $*"; exit 1; }

# Each drawn cell's own extraction (layout/fs_sw_ext.tcl: Magic, flat, capacitance only, parallel fingers merged),
# the netlist that every bench simulates; signoff checks it against the schematic and Magic's capacitance.
build/ext/%.spice: build/gds/%.gds layout/fs_sw_ext.tcl
	@mkdir -p build/ext
	rm -f $@
	CELL=$* $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/fs_sw_ext.tcl > build/ext/$*.log 2>&1 \
	  || { cat build/ext/$*.log; echo "magic failed to extract $*"; exit 1; }
	@grep -q "^extracted $*$$" build/ext/$*.log && test -s $@ \
	  || { cat build/ext/$*.log; echo "magic did not extract $*"; exit 1; }

# The datasheet's picture of a drawn cell (committed): doc/fs_sw_u.png, from Magic's .mag files of the build
layout-png: build/gds/fs_sw_u.gds
	tclsh scripts/plot_cell.tcl build/mag fs_sw_u doc/fs_sw_u.png

stim:
	tclsh scripts/gen_stim.tcl
	@git diff --quiet -- benches/stim 2>/dev/null || { echo "benches/stim differs from scripts/gen_stim.tcl's output: commit both"; exit 1; }

# The sequencer synthesised to kit cells (Yosys), rebuilt into build/ and held to the committed spice/fs_sequencer.spice.
# After an RTL change, copy build/sequencer/fs_sequencer.spice to spice/ and commit both.
sequencer:
	tclsh scripts/gen_sequencer.tcl build/sequencer
	@cmp -s build/sequencer/fs_sequencer.spice spice/fs_sequencer.spice \
	  || { echo "spice/fs_sequencer.spice differs from scripts/gen_sequencer.tcl's output: commit both"; exit 1; }

# The main job: the whole DAC on transistors at typical, through the function bench, then its table.
# signoff sim exits non-zero when any row of the bench misses (rows still open stand in signoff/pending); the
# job fails when the table is missing or its main row, function_tt (the table row "whole circuit at 100 MS/s:
# worst sampled code error"), is not met.
SIMTABLE := build/signoff/finestep.sim.function/spec/table.md
sim: build
	rm -f $(SIMTABLE)
	-$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 0
	@cat $(SIMTABLE)
	@grep -q '^| whole circuit at 100 MS/s: worst sampled code error.*| met on the' $(SIMTABLE) \
	  || { echo "make sim: function_tt is not met at tt"; exit 1; }

# One bench at one corner while designing: make bench-settle CORNER=slow
$(addprefix bench-,$(BENCHES)): bench-%: build
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER) --samples 0

# Long sweeps outside CI (sweeps/finestep_sweeps.toml); their results, failures too, go in doc/sweeps.md.
SWEEPS := sweeps/finestep_sweeps.toml
linearity-full: build
	-$(SIGNOFF) sim $(SWEEPS) linearity_full --corner slow --samples 2
	@cat build/signoff/finestep_sweeps.sim.linearity_full/spec/table.md

bias-kick: build
	-$(SIGNOFF) sim $(SWEEPS) biaskick --corner $(CORNER) --samples 0
	@cat build/signoff/finestep_sweeps.sim.biaskick/spec/table.md

# Every latch's held state with mismatch, four samples at each crossing of process, supply, temperature and passives
# (sweeps/finestep_latch_hold.toml). It runs every corner, then fails if any missed or could not run; logs and
# each corner's runs in build/latch-hold/.
LATCH_HOLD := sweeps/finestep_latch_hold.toml
LATCH_HOLD_CORNERS := tt_lowv_cold tt_lowv_hot tt_highv_cold tt_highv_hot ss_lowv_cold ss_lowv_hot ss_highv_cold \
  ss_highv_hot ff_lowv_cold ff_lowv_hot ff_highv_cold ff_highv_hot ss_lowv_hot_passives_low ff_highv_hot_passives_high
# one core a sample
LATCH_HOLD_JOBS ?= 4
latch-hold:
	@mkdir -p build/latch-hold
	@missed=""; for c in $(LATCH_HOLD_CORNERS); do \
	  echo "== latch_hold at $$c"; \
	  $(SIGNOFF) sim $(LATCH_HOLD) latch_hold -j $(LATCH_HOLD_JOBS) --corner $$c --samples 4 --out build/latch-hold/$$c \
	    > build/latch-hold/$$c.log 2>&1 || missed="$$missed $$c"; \
	  grep -E "^row" build/latch-hold/$$c.log || { echo "no row (build/latch-hold/$$c.log)"; missed="$$missed $$c"; }; \
	done; \
	test -z "$$missed" || { echo "latch-hold missed or did not run at:$$missed"; exit 1; }

# Output noise at code 128 from .noise at each corner (sweeps/finestep_noise.toml), an estimate; figures in the datasheet.
noise: build
	@for c in tt slow fast; do \
	  $(SIGNOFF) sim sweeps/finestep_noise.toml noise --corner $$c --samples 0 || exit 1; \
	  grep -E "^noise_" build/signoff/finestep_noise.sim.noise/spec/noise/$$c/run.log; \
	done

segment-sigma: build
	-$(SIGNOFF) sim $(SWEEPS) segment --corner slow --samples 20
	@cat build/signoff/finestep_sweeps.sim.segment/spec/table.md

# The model's SFDR over 100 fixed-seed mismatch draws of the segment currents at each corner (scripts/sfdr_mc.tcl);
# results in doc/sfdr-mc.md, each corner's draws and figures in build/sfdr-mc/CORNER/.
.PHONY: sfdr-mc
SFDR_MC_CORNERS ?= tt slow fast
sfdr-mc: build
	@for c in $(SFDR_MC_CORNERS); do tclsh scripts/sfdr_mc.tcl $$c || exit 1; done

# The crossings of process, supply, temperature and passives outside the locked corners (sweeps/finestep_crossings.toml),
# each block's shortest bench once at each; results in doc/crossings.md. Logs in build/crossings/.
CROSSINGS := ss_hot ff_lowv_hot ss_passives_low ff_passives_high
CROSS_BENCHES ?= headroom replica_loop settle function powerdown wake
crossings: build
	@mkdir -p build/crossings
	@for c in $(CROSSINGS); do for b in $(CROSS_BENCHES); do \
	  echo "== $$b at $$c"; \
	  $(SIGNOFF) sim sweeps/finestep_crossings.toml $$b --corner $$c --samples 0 > build/crossings/$$b.$$c.log 2>&1; \
	  grep -E "^(row|$$b )" build/crossings/$$b.$$c.log; \
	done; done

unit:
	tclsh tests/tcl/all.tcl

pending:
	@echo "signoff/pending (unmet rows, and parts not built yet):"
	@cat signoff/pending

signoff: build pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

test: unit signoff

clean:
	rm -rf build
