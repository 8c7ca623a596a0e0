# sfdr-mc: the model's SFDR over mismatch

The model bench gives one SFDR figure a corner, with every segment at its nominal current. `make sfdr-mc` asks how
far the kit's mismatch of the current sources moves that figure. It plays the model bench's tone (409 cycles in 4096
samples at 100 MS/s, 9.985 MHz, after 64 periods of warm-up) through the real-number model once for each of 100
fixed-seed mismatch draws of the twelve segment currents, and records the spread. It runs outside CI.

## How a draw is made

`scripts/sfdr_mc.tcl CORNER` takes three runs at the corner:

1. The model bench itself (`signoff sim signoff/finestep.toml model --corner CORNER --samples 0`). Its block runs
   simulate the whole macro on transistors (the drawn switch cells' extraction, the other blocks' schematics) and
   give every model parameter, and its own SFDR is the nominal figure.
2. fs_bias and fs_src alone (`benches/sfdr_mc_src.sp` in `sweeps/finestep_sfdr_mc.toml`), without mismatch.
3. The same bench for signoff's 100 mismatch samples (seeds 1 to 100).

In the source bench each source node is held at its level in the macro, which we took from the headroom bench at
codes 0 and 255 (0.860 V at tt, 0.625 V at slow, 1.100 V at fast; the b1 and b0 cells sit 18 mV lower). Each draw
keeps every model parameter of the block runs and scales each segment's current by its draw's current over the
nominal run's (`meas/sfdr_mc.tcl scale`). The model then runs in Icarus with the bench's own compiled testbench and
code list, and `meas/sfdr.tcl` measures it. `meas/sfdr_mc.tcl spread` gives the median, the worst draw, the 5th
percentile (the 5th lowest of 100) and the standard deviation.

The runner checks itself in two ways before any draw counts. No two draws may give the same twelve currents, and the
nominal parameters played through the runner's own path must reproduce the model bench's SFDR within 0.001 dB.

## Result

The model's SFDR over 100 draws at each corner, from the model with transistor block runs (extracted switch cells)
and the schematic fs_bias and fs_src for the draws:

| figure | tt | slow | fast |
|---|---|---|---|
| nominal (the model bench) | 69.53 dBc | 68.36 dBc | 69.47 dBc |
| median | 69.49 dBc | 67.96 dBc | 69.45 dBc |
| 5th percentile | 64.44 dBc | 63.42 dBc | 65.50 dBc |
| worst of 100 | 61.95 dBc (seed 50) | 60.72 dBc (seed 50) | 63.43 dBc (seed 50) |
| standard deviation | 1.73 dB | 1.93 dB | 1.35 dB |

Every draw at every corner is above the sfdr row's 52 dBc and the 58 dBc stretch. The worst draw is the same seed at
the three corners, with the second harmonic (bin 818) as its largest spur. Over the draws the largest spur is the
second harmonic in 23 / 21 / 25 draws (tt / slow / fast), the third (bin 1227) in 24 / 79 / 1, and otherwise bin 753
(18.38 MHz, not a harmonic below the 200th), which is the nominal model's largest spur at tt and fast. A draw can
partly cancel the nominal spur, so 33 / 43 / 40 draws come out above the nominal figure.

These figures come from `make sfdr-mc SFDR_MC_CORNERS=tt`, and `tclsh scripts/sfdr_mc.tcl slow` and `... fast` run
side by side, on the files of commit 0b54051 (about 40 minutes a corner with two Icarus runs at a time each, the
three corners sharing the machine). An earlier run at tt on commit 9a3bfd0, with the model bench's earlier block
runs (nominal 68.10 dBc), gave a median of 67.81, a 5th percentile of 63.15 and a worst of 62.07 dBc.

The same source run checks the draws themselves. All 100 draws differ. Over them, signoff's sigma of one unit (b0)
against its share of the total is 0.858 %, and of a 32-unit segment (u1) 0.166 %. That is close to
0.858 % / sqrt(32) = 0.152 %, so a segment's spread follows its 32 units' area as the kit scales it. With 100 draws
a sigma is known to about 7 %, and the 9 % difference is a little beyond that.
The reference's own error moves the total by 1.75 % (sigma), but it scales every segment alike, which leaves the
SFDR unchanged.

## What the sweep leaves out

Only the current sources' mismatch is drawn. The switches, drivers, latches, replicas and loads keep their nominal
devices, so mismatch in the switching times and in the two load resistors is not in these figures. The timing and
the three current parts of each step are the nominal block runs' for every draw. The source currents come from a
static operating point, so a source's mismatch does not move its switch's timing here either. The source bench
writes six significant digits a current, which rounds a segment's current to about 1e-5 of itself, far below its
0.17 % spread.
