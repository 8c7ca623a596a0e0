# Crossings outside the locked corners

The locked corners put slow process with cold and low supply, and fast process with hot and high supply. The
specification's ranges allow more: slow process hot, fast process at low supply, and the passives moving against the
transistors. `make crossings` runs each block's shortest bench once at four such crossings, from
`sweeps/finestep_crossings.toml` (the sign-off configuration with four more corners). Where supply and temperature
express a crossing, CI holds it by a row's `at` (the headroom rows at 1.62 V and 1.98 V, cold and hot, at every
corner's process and passives, and the rows ending in _low_supply_hot, which hold settle, hold_feedthrough and
full_switching at ff, 1.62 V, 125 C); passives can't be crossed that way, so those cases stand here and in
`signoff/pending`.

| crossing | process, supply, temperature | resistors and capacitors |
|---|---|---|
| ss_hot | ss, 1.62 V, 125 C | high |
| ff_lowv_hot | ff, 1.62 V, 125 C | low |
| ss_passives_low | ss, 1.62 V, -40 C | low |
| ff_passives_high | ff, 1.98 V, 125 C | high |

The runs below are `signoff sim sweeps/finestep_crossings.toml BENCH --corner CROSSING --samples 0` (the command
`make crossings` runs, here side by side with a separate `--out` each) on the design with the latch's hold tail
steered at the cross-coupled pair's source (`doc/failures.md`), the commit that mended the latches' hold state.
The figures are the DAC's with its switch cells extracted and its other blocks schematic; replica_loop's bench holds
one unary and one b0 cell. Each crossing's run also ran the rows' `at` cases (1.62 V at 125 C, and for headroom
1.62 V and 1.98 V at -40 C and 125 C) at that crossing's process and passives; the table gives those where they add
a case. Bold is a miss. The figures in brackets are the runs on 1b4800b, the latch before its hold repair and the
keep-alive sinks of b3 to b0 before their final size.

| bench: figure | limit | ss_hot | ff_lowv_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| headroom: least V_ds - V_dsat (mV), at the crossing | >= 50 | 52.4 (59.6) | 77.0 (77.0) | 60.6 (60.6) | **39.3** (40.4), switch cascode |
| headroom at 1.62 V, -40 C and 125 C (mV) | >= 50 | 52.4 | 54.1 | 53.4 | **31.3** (32.4), 125 C, switch cascode |
| headroom at 1.98 V, -40 C and 125 C (mV) | >= 50 | 65.3 | 58.0 | 65.2 | **39.3** (40.4), 125 C |
| replica_loop: phase margin (deg) | >= 45 | 91.5 | 109.9 | 106.0 | 93.7 |
| replica_loop: gain margin (dB) | >= 10 | 13.1 | 12.2 | 13.4 | 18.0 |
| settle (ns) | <= 6 | 5.79 (5.76) | 4.16 (4.07) | 3.81 (3.80) | 5.82 (5.76) |
| settle at 1.62 V, 125 C (ns) | <= 6 | 5.79 | 4.16 | 3.53 (**8.59**) | **6.07** (5.99) |
| settle: hold_feedthrough (LSB) | <= 0.1 | 0.060 (0.077) | 0.051 (0.045) | 0.094 (**0.101**) | 0.051 (0.047) |
| hold_feedthrough at 1.62 V, 125 C (LSB) | <= 0.1 | 0.060 | 0.051 | 0.063 (**9.60**) | 0.041 (0.032) |
| settle: hold_margin (ns) | >= 0.1 | 0.389 | 0.228 | 0.633 | 0.175 |
| function: code error (LSB) | <= 0.5 | 0.131 | 0.061 | 0.028 | 0.084 |
| function: off-side share (%) | 0.02 to 0.1 | 0.046 | 0.094 | 0.089 | 0.042 |
| function: off-side share at 1.62 V, 125 C (%) | 0.02 to 0.1 | 0.046 | 0.094 | **0.115** (**1.67**) | 0.051 |
| function: full-scale current (mA) | 0.97 to 1.03 | 0.998 | 0.999 | 0.987 | 1.015 |
| powerdown (uA) | <= 5 | no figure (0.040, still moving) | 0.110 | no figure (0.008, still moving) | 0.145 |
| wake (ns), the later phase of en | <= 190 | 177.1 (**203.0**) | 146.1 (169.0) | 153.7 (176.6) | 147.7 (166.9) |
| wake: post_wake (LSB) | <= 0.5 | 0.303 (**1.158**) | 0.088 | 0.046 (**0.539**) | 0.025 |

What failed, and what stands for it:

- headroom at ff with the passives high is 39.3 mV at 1.98 V and 31.3 mV at 1.62 V, 125 C, on the switch cascode:
  the high load resistance lowers the output at full scale, and the sinks' current about 2.7 mV more. Pending key
  crossing-headroom.
- settle at ff, 1.62 V, 125 C with the passives high is 6.07 ns. It missed before the latch's hold repair too: the
  same run on b0ee705, the final keep-alive sinks with the old latch, gives 6.03 ns (5.99 on 1b4800b). Pending key
  crossing-settle-passives-high.
- ss, 1.62 V, 125 C with the passives low (a case that the rows' `at` added at ss_passives_low) no longer loses the
  held code: settle 3.53 ns and hold_feedthrough 0.063 LSB, against 8.59 ns and 9.6 LSB before, so the old latch
  lost its held state there without mismatch. The off side there carries 0.115 % of a segment, over the
  full_switching band's 0.1 % (the old latch's 1.67 % was its lost state); not traced further. Pending key
  crossing-ss-lowv-hot-passives-low.
- The wake at ss_hot: runs 1 and 2 of the bench give 177.1 ns, but its run 3 (code 255 after the wake) failed the
  bench's own check that the final level has stopped moving: vn moved 0.110 mV between the two 100 ns windows 200 ns
  apart, because the first window still held the step's tail; the level is flat to 10 uV from 380 ns on. A copy of
  that run with run 3 taken to 835 ns gives post_wake 0.303 LSB (`meas/wake.tcl` on runs 1 and 2 and on the longer
  run 3). CI's wake bench keeps its 535 ns at the three corners, where the check passes.
- powerdown gives no figure at ss, hot or with the passives low, because the current still creeps at 40 us, by 1 %
  a window at 0.040 uA and 0.008 uA, far under the 5 uA that the fast corner is held to. The powerdown row is set at
  the fast corner alone.

hold_feedthrough at ss, 1.62 V, -40 C with the passives low, 0.101 LSB before, is 0.094 LSB. The keep-alive closed
settle at ff, 1.62 V, 125 C (4.16 ns against 6.34 before the sinks), which the row settle_low_supply_hot holds in
CI with hold_feedthrough_low_supply_hot and full_switching_low_supply_hot. vbn's error at the end of the precharge
is printed by the wake bench and judged by no row (`doc/design_review.rst`, RP4 and CD6). The runs shared the
machine with other runs.

fs_swing is held at tt only (the load moves with the resistor corner), so its figure at a crossing is no finding.
