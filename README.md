# finestep-dac

finestep-dac is an 8-bit, 100 MS/s current-steering DAC hard macro on SKY130 (sky130A: sky130_fd_pr devices,
sky130_fd_sc_hd logic) for an automotive sensor interface that wakes it only for short excitation bursts. It has a
differential current output, 1.0 mA full scale into two on-chip 400-ohm res_high_po loads to vdda: 0.8 Vpp
differential, with 1 pF on each output. Its main figure is the mid-scale carry glitch (127 -> 128), which must be at
most 3 pV·s after extraction.

Each segment's switch is a MOS-MOS cascoded pair (nfet_01v8 switches under nfet_01v8_lvt cascodes) driven through a
CML driver by a reduced-swing latch, and a replica beside each segment holds the switch-gate swing at the least that
fully switches the pair (the off side carrying 0.02% to 0.1% of the segment's current), at every corner. A small
long-channel sink on each switch cascode's source node keeps the off cascode conducting about 0.55 % of the
segment's current, so that its source node settles exponentially after a step instead of creeping up in
subthreshold. The latch's outputs swing from vdda to about 0.48 V below it at tt. Its track pair and its
cross-coupled hold pair each have a biased tail. The clocks steer the track tail's current at the pair's drains, to
the outputs or to a dump load, so the next code on the latch's inputs cannot reach the outputs while it holds. They
steer the hold tail's current at the cross-coupled pair's source, so the pair's on device stays saturated and the
held state keeps its full loop gain. The reference's quasi-CML form has no tail source (open, pending key
latch-tail).
Reference: K. Vasilakopoulos, "Front-end Building Blocks for 100+ GS/s ADCs", M.A.Sc. thesis, University of
Toronto, 2016, sections 4.1.1 and 4.1.2.

Status: the whole macro works on transistors at the three corners, with mismatch where matching matters; the
twelve switch cells (six designs) are drawn in Magic and extracted into every DAC bench, while the latches, bias,
sources, logic and loads stay schematic, as the specification has it. A wake-up sequencer (SystemVerilog,
synthesised to sky130_fd_sc_hd cells and run through the stock OpenROAD flow) holds mid-code after en and raises
ready once the bias has settled. A real-number SystemVerilog model takes its parameters from block runs that its
bench makes at each corner, and gives the SFDR. The datasheet is `doc/datasheet.md`. Every locked row is met. The
linearity bench reads each code twice, with the latches transparent and while they hold it, so DNL and INL are
judged in both halves of the clock period.
The rows and parts still open, with their figures and causes, are listed in `signoff/pending`: the tailless latch,
the bias lines' kick, three crossings that no row can express, and the CI's CPU budget. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed
off; the CI run of 76f73fc ended SIGNOFF PASS, while the project's own open items above stay in
`signoff/pending`.

## Block diagram

```
 en, d7..d0 ─► fs_sequencer (vccd; synthesised from rtl/fs_sequencer.sv): mid-code 128 until ready, then d ─► ready
 clk ──► fs_logic (vccd; sky130_fd_sc_hd): clock buffer ──► ckl ──► 12 latches
 code ─►     8-bit register on a clock leaf after ckl ─► 3→7 thermometer decoder ─► 12 pairs s/sb
 12 segments (u1..u7: 32 units each; b4..b0: 16, 8, 4, 2, 1 units), each:
    fs_latch (reduced swing, transparent while ckl is low; bias vbl; track tail steered at the drains, hold at the source) ─► q/qb
      ─► fs_sw_<seg>: CML driver (tail gate vsw; V_H 0.06 V under vdda) ─► switch pair (one 0.84/0.15 nfet_01v8
           finger a unit source) ─► lvt switch cascodes (gate vcs = vdda) ─► outp / outn ─► fs_load: 2 × 400 Ω;
           a long-channel keep-alive sink from vbn on each cascode's source node
    fs_replica: a copy of one driver half + a replica switch pair on 8 unit sources + servo ─► vsw
 fs_src: 255 cascoded unit sources (nfet_01v8 1.5/4 under 1.5/0.5), one output node a segment
 fs_bias: iref (50 µA) ─► mirrors ─► vbn, vcn (a diode that tracks the unit's V_dsat), vcs (a pfet to vdda), vbl,
          vrb; fast-wake precharge that re-arms within one clock period of sleep; every line off while en is low
```

The falling edge of clk is the update edge: the latches open and all twelve switches move on it. The register
takes d on the rising edge. v(outp) − v(outn) = R_L · I_LSB · (2·code − 255): −0.4 V at code 0, +0.4 V at 255.

## Pins

| pin | what |
|---|---|
| vdda | analog supply, 1.62 to 1.98 V |
| vccd | logic supply (the same value as vdda) |
| vss | ground |
| iref | 50 µA pushed into the pin from vdda by the system's reference; off in power-down. The pin sits at about 1.52 V at slow (1.48 tt, 1.40 fast), so the reference needs that compliance |
| en | 1 = awake, 0 = power-down (every bias line off, no static current). Hold it low until vdda and vccd are within their range: the sequencer is reset only while en is low |
| clk | 100 MHz clock; falling edge = update edge |
| d7..d0 | code, taken on clk's rising edge; change them on the falling edge |
| outp, outn | current outputs into the on-chip loads; 1 pF external load each |
| ready | high 180 to 190 ns after en rises with the supplies up (17 update edges after a two-flop synchroniser); until then the register gets mid-code 128 whatever d carries |

## Results

Figures from `signoff run signoff/finestep.toml` in the run of `.ci/run` on a clean clone of commit 76f73fc, with
the latch's hold repair: SIGNOFF PASS for finestep (spec 38 of 38, the three planted faults caught) and for each of
the six fs_sw configurations (b1's planted layout fault caught); make test took 4295 s and 22,184 CPU core-seconds. Every transistor bench simulates the drawn switch cells' extraction and the other blocks'
schematics ("extracted switch cells"). sfdr comes from the real-number model, whose bench takes its parameters from
its own block runs of the macro at the corner; model_settle compares the model's full-scale settling with a
transistor run in the same bench; the logic rows come from the sequencer's RTL, its synthesised kit cells and its
routed layout. tt = tt, 1.80 V, 27 C; slow = ss, 1.62 V, −40 C, res and cap high; fast = ff, 1.98 V, 125 C, res
and cap low. Mismatch rows have 20 fixed-seed samples a corner, and the worst is shown. Rows below the locked ones
are the project's own: full_switching (static off-side share), post_wake (code 255 at the first update edge after
200 ns from en), wake_sync (the later of en just before and just after the update edge that the sequencer
samples), ready (en to ready, the later of those two) and ready_after_wake (ready less the wake in the same run),
rewake (the worst re-wake after sleeps of 10 ns to 1 us), fs_swing and fs_current, headroom (least V_ds − V_dsat of the output stack; the two supply rows at −40 C and
125 C), replica_gain_margin, hold_feedthrough (a held output's largest move while the register launches a code that
toggles every bit), hold_margin (each latch's closing to the first move of its own s or sb line, in the settle
bench), dnl_hold and inl_hold (the linearity bench's levels read while the latches hold; the rows ending in _hot
at the slow corner's process and passives at 1.62 V, 125 C), and settle, hold_feedthrough and full_switching again
at ff, 1.62 V, 125 C (the rows ending in _low_supply_hot, fast corner only). full_switching and fs_current come from currents: the twelve segment currents at fs_src's
cascode drains and the two load currents, so that the keep-alive sinks' current, which both loads carry, cancels.

<!-- results: begin -->
| row | limit | tt | slow | fast | from | status |
|---|---|---|---|---|---|---|
| function_tt | ≤ 0.5 LSB | 0.04883 | - | - | extracted switch cells | met |
| function | ≤ 0.5 LSB | 0.04883 | 0.04245 | 0.06511 | extracted switch cells | met |
| dnl (20 samples) | ≤ 0.5 LSB | 0.2341 | 0.387 | 0.2051 | extracted switch cells | met |
| inl (20 samples) | ≤ 1 LSB | 0.1948 | 0.322 | 0.1823 | extracted switch cells | met |
| glitch | ≤ 3 pV*s | 0.6624 | 0.7926 | 0.8191 | extracted switch cells | met |
| glitch_stretch | ≤ 1.5 pV*s | 0.6624 | 0.7926 | 0.8191 | extracted switch cells | met (stretch) |
| settle | ≤ 6 ns | 3.716 | 4.429 | 3.986 | extracted switch cells | met |
| wake | ≤ 200 ns | 129 | 152.2 | 120.7 | extracted switch cells | met |
| power | ≤ 10 mW | 6.012 | - | - | extracted switch cells | met |
| powerdown | ≤ 5 uA | - | - | 0.1463 | extracted switch cells | met |
| replica_loop | ≥ 45 deg | 85.74 | 78.58 | 101.6 | extracted switch cells | met |
| sfdr | ≥ 52 dBc | 69.52 | 69.62 | 69.45 | model, 409 cycles in 4096 samples at 100 MS/s (9.985 MHz), from the output's period means (block runs: extracted switch cells) | met |
| sfdr_stretch | ≥ 58 dBc | 69.52 | 69.62 | 69.45 | model, 409 cycles in 4096 samples at 100 MS/s (9.985 MHz), from the output's period means (block runs: extracted switch cells) | met (stretch) |
| model_settle | ≤ 15 % | 0.5528 | 0.5223 | 4.467 | model against extracted switch cells | met |
| logic_bench | ≤ 0 | 0 | - | - | RTL and synthesised kit cells | met |
| logic_reset | ≤ 0 | 0 | - | - | RTL and synthesised kit cells | met |
| flow_setup | ≥ 0 ns | 1.68 | - | - | routed logic | met |
| flow_hold | ≥ 0 ns | 0.1581 | - | - | routed logic | met |
| flow_violations | ≤ 0 | 0 | - | - | routed logic | met |
| full_switching | 0.02 to 0.1 % | 0.04928 | 0.03962 | 0.07177 | extracted switch cells | met |
| post_wake | ≤ 0.5 LSB | 0.04472 | 0.04083 | 0.05615 | extracted switch cells | met |
| wake_sync | ≤ 190 ns | 129 | 152.2 | 120.7 | extracted switch cells | met |
| ready | ≤ 200 ns | 190 | 190.4 | 189.9 | extracted switch cells | met |
| ready_after_wake | ≥ 0 ns | 51.8 | 28.93 | 60.98 | extracted switch cells | met |
| rewake | ≤ 200 ns | 129.3 | 152.1 | 122 | extracted switch cells | met |
| fs_swing | 0.76 to 0.84 V | 0.7985 | - | - | extracted switch cells | met |
| fs_current | 0.97 to 1.03 mA | 1 | 0.9894 | 1.013 | extracted switch cells | met |
| headroom | ≥ 50 mV | 70.17 | 60.74 | 84.09 | extracted switch cells | met |
| headroom_low_supply | ≥ 50 mV | 57.25 | 52.44 | 54.06 | extracted switch cells | met |
| headroom_high_supply | ≥ 50 mV | 61.47 | 65.31 | 58.05 | extracted switch cells | met |
| replica_gain_margin | ≥ 10 dB | 11.64 | 11.08 | 13.13 | extracted switch cells | met |
| hold_feedthrough | ≤ 0.1 LSB | 0.05019 | 0.0756 | 0.06773 | extracted switch cells | met |
| hold_margin | ≥ 0.1 ns | 0.274 | 0.6327 | 0.1749 | extracted switch cells | met |
| dnl_hold (20 samples) | ≤ 0.5 LSB | 0.237 | 0.3908 | 0.2095 | extracted switch cells | met |
| inl_hold (20 samples) | ≤ 1 LSB | 0.1936 | 0.321 | 0.1806 | extracted switch cells | met |
| dnl_hold_hot (20 samples) | ≤ 0.5 LSB | - | 0.1813 | - | extracted switch cells | met |
| inl_hold_hot (20 samples) | ≤ 1 LSB | - | 0.1521 | - | extracted switch cells | met |
| settle_low_supply_hot | ≤ 6 ns | - | - | 4.156 | extracted switch cells | met |
| hold_feedthrough_low_supply_hot | ≤ 0.1 LSB | - | - | 0.05116 | extracted switch cells | met |
| full_switching_low_supply_hot | 0.02 to 0.1 % | - | - | 0.09391 | extracted switch cells | met |
<!-- results: end -->

The table between the markers is written by `scripts/results_table.tcl` from the run's `spec/values.csv`.

The switch cells (`layout/fs_sw.tcl`, picture `doc/fs_sw_u.png`) are extracted by `layout/fs_sw_ext.tcl`
(capacitance only, parallel fingers merged); each cell's configuration (`signoff/fs_sw_*.toml`) passes DRC, LVS
against its schematic, the extraction check and a switch-delay row, and every bench of the sign-off configuration
simulates those extractions, so the DAC's figures are marked extracted above. Each switch cell carries its
keep-alive sinks: 0.42/12 a side in b4 and 0.42/6 in the others, all gated by vbn, so they follow the unit
current over the corners and are off in power-down. That is about 0.55 % of the segment's current in u and b4, and a
larger share in b3 to b0 (2.2 to 17.6 %), where longer series stacks slowed vbn's settle and the wake. The sinks add about 8 µA to each output; the differential output cancels
it, and full_switching and fs_current come from currents so that it cancels there too. The output noise is an
estimate from `.noise` at a static code (ngspice's devices are silent in transient), given in the datasheet. CPU
time per bench and corner is in `doc/ci-times.md`; the longer sweeps are in `doc/sweeps.md` (run on the schematic
cells) and `doc/sfdr-mc.md`, and the crossings of process, supply, temperature and passives outside the locked
corners in `doc/crossings.md`.

## Set-up and use

Required tools (on PATH): `signoff` (the project's sign-off command; `signoff help`), ngspice 45 with the SKY130
kit under `$PDK_ROOT` (sky130A), Magic (the switch cells' drawing), KLayout (signoff's DRC; the layout picture),
tclsh 8.6 with tcllib, gnuplot (the datasheet's plots), GNU make; for the logic, Icarus Verilog 13, Yosys and
OpenROAD with its flow scripts under `$FLOW_HOME`. Only `SIGNOFF PASS` is signed off.

```
make sim     # the main job: the whole DAC on transistors at typical (function bench) and its table
make test    # the measurement code's tests, then signoff run on each configuration in signoff/
```

Other targets: `make bench-NAME CORNER=slow` runs one bench at one corner (function, linearity, glitch, settle,
wake, rewake, power, powerdown, replica_loop, headroom, model, model_settle); `make stim` rewrites the benches'
stimulus from `scripts/gen_stim.tcl`; `make sequencer` synthesises the sequencer and checks it against the committed
`spice/fs_sequencer.spice`; `make layout` draws the six switch cells into `build/gds/` and extracts them into
`build/ext/`; `make layout-png` draws `doc/fs_sw_u.png`; `make pending` prints the open rows. The sweeps outside CI,
each recorded in `doc/`: `make linearity-full` (two samples' full 256-code transfer against superposition, at
slow), `make segment-sigma` (20 seeds of a segment's current against a unit's), `make bias-kick CORNER=slow` (the
bias lines before every update edge against their settled levels), `make crossings` (each block's shortest bench
at the four crossings), `make latch-hold` (every latch's held state with mismatch, four samples of 48 latches at
each supply and temperature crossing of tt, ss and ff and at two passives crossings, `doc/sweeps.md`), `make sfdr-mc` (the model's SFDR over 100 mismatch draws of the segment currents, `doc/sfdr-mc.md`) and
`make noise` (the output-noise estimate in the datasheet). `tclsh scripts/plots.tcl RUN doc` redraws the
datasheet's plots from a run's folder.

## Files

- `spice/`: one leaf block a file (fs_logic, fs_bias, fs_src, fs_latch, fs_sw_u, fs_sw_b4..b0, fs_replica,
  fs_load), `fs_sequencer.spice` (generated from the RTL by `scripts/gen_sequencer.tcl`) and the top level
  `finestep_dac.spice` with the estimated wire loads of its routes between blocks.
- `rtl/`: `fs_sequencer.sv`, the wake-up sequencer. `flow/`: its stock OpenROAD flow (`config.mk`, the SDC, the
  runner `run.tcl` and `slack.tcl`).
- `model/`: `finestep_dac_model.sv`, the real-number model of the macro.
- `layout/`: `fs_sw.tcl`, the Magic script that draws the six switch-cell designs; `fs_sw_ext.tcl`, their
  extraction (capacitance only, parallel fingers merged), the netlists every DAC bench simulates.
- `benches/`: plain ngspice decks, one a bench, each driving the macro through its pins (`common.inc`,
  `enable.inc`, `awake.inc`); `benches/stim/` is generated by `scripts/gen_stim.tcl`; `swdelay_*.sp` drive one
  switch cell alone; `noise.sp` is the noise estimate. Command benches: `model.tcl` (the model's block runs
  `model_blocks.sp`, its parameters, and the model in Icarus through `model_tb.sv`) and `logic.tcl` (the logic
  bench `logic_tb.sv` around the model, and the reset test `logic_reset_tb.sv`).
- `meas/`: product measurement code in Tcl, on the reader `table.tcl`: the function bench's code error, off-side
  share, swing and current, glitch area, INL/DNL by superposition, settle and hold feedthrough, wake, re-wake, power,
  power-down, the replica loops' margins, headroom, vbn's precharge error, ready's time, switch delay, segment shares
  and bias kicks; the model's parameters, SFDR and settling agreement; the logic bench's counts and the flow's
  slacks. Each deck writes raw values and its post script decides the figures. Tests in `tests/tcl/` (tcltest,
  `tclsh tests/tcl/all.tcl`), inputs in `tests/cases/` (written by `tests/cases/make_cases.tcl`).
- `scripts/`: `switch_tau.tcl` (the switch cells' open-circuit time constants and finger gate resistance from the
  specification's two equations), `gen_stim.tcl` (the benches' stimulus), `results_table.tcl` and `ci_times.tcl`
  (this page's table, the datasheet's characteristics and `doc/ci-times.md` from a run's folders), `plots.tcl` and
  `plot_cell.tcl` (the datasheet's plots, with gnuplot), `gen_sequencer.tcl` (the sequencer's kit-cell netlist).
- `signoff/`: `finestep.toml` (the configuration), `finestep.limits.toml` (the locked limits, an unchanged copy),
  `fs_sw_*.toml` (each drawn switch cell), `pending` (every unmet row, and every part not built yet).
- `sweeps/`: the configurations of the sweeps and crossings outside CI.
- `doc/`: `datasheet.md` with its plots (PNG), `design_review.rst` (every review finding, its fix, test and
  status), `failures.md` (design failures, cause and fix), `ci-times.md`, `sweeps.md`, `crossings.md`,
  `sfdr-mc.md`.
- `tests/faults/`: planted faults, each a patch that signoff applies to a copy (`[[fault]]` in a configuration).
