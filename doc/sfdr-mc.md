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

The model's SFDR over 100 draws at tt, from the model with transistor block runs (extracted switch cells) and the
schematic fs_bias and fs_src for the draws:

| figure | tt | slow | fast |
|---|---|---|---|
| nominal (the model bench) | 68.10 dBc | not run | not run |
| median | 67.81 dBc | not run | not run |
| 5th percentile | 63.15 dBc | not run | not run |
| worst of 100 | 62.07 dBc (seed 50) | not run | not run |
| standard deviation | 1.74 dB | not run | not run |

The largest spur is the second harmonic (bin 818) in 92 draws and the third (bin 1227) in the other 8, and the
nominal model's largest spur is the second harmonic too. A draw can partly cancel the nominal second harmonic, so 39
draws come out above the nominal figure (the best 68.58 dBc). Every draw is above the sfdr row's 52 dBc, and the
worst is 4 dB above its 58 dBc stretch.

The tt draws were made by `tclsh scripts/sfdr_mc.tcl tt` on the files of commit 9a3bfd0 (38 minutes with two Icarus
runs at a time on a shared machine). Its model bench run gave 68.095 dBc, and the nominal parameters through the
runner gave the same. That run stopped at its last step, because the record carries a spur-bin column that the
spread rule did not yet read. After that fix the spread above was taken from the run's record with
`tclsh meas/sfdr_mc.tcl spread build/sfdr-mc/tt/sfdr_mc.txt --count 100`. slow and fast have not been run yet
(`make sfdr-mc SFDR_MC_CORNERS="slow fast"`).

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
