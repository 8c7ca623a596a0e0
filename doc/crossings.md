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
`make crossings` runs, here side by side with a separate `--out` each) on commit 1b4800b: the drawn switch cells
extracted with their keep-alive sinks, the latch with a tail a pair. On that commit the sinks of b3 were two 0.42/12
in series and those of b2, b1 and b0 two 0.42/18 in series; the final cells take a single 0.42/6 there
(`doc/failures.md`); the wake at ss_hot was started again on them and did not finish (below). The figures are the
DAC's with its switch cells extracted and its other blocks schematic; replica_loop's bench holds one unary and one
b0 cell. Each crossing's run also ran the rows' `at` cases (1.62 V at 125 C, and for headroom 1.62 V and 1.98 V at
-40 C and 125 C) at that crossing's process and passives; the table gives those where they add a case. Bold is a
miss. The figures in brackets are the runs on 2afaaaa, before the sequencer and the sinks.

| bench: figure | limit | ss_hot | ff_lowv_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| headroom: least V_ds - V_dsat (mV), at the crossing | >= 50 | 59.6 (61.2) | 77.0 (77.0) | 60.6 (60.6) | **40.4** (43.1), switch cascode |
| headroom at 1.62 V, -40 C and 125 C (mV) | >= 50 | 59.6 | 54.1 | 60.6 | **32.4** (35.0), 125 C, switch cascode |
| headroom at 1.98 V, -40 C and 125 C (mV) | >= 50 | 65.3 | 58.1 | 65.2 | **40.4** (43.1), 125 C |
| replica_loop: phase margin (deg) | >= 45 | 91.5 | 109.9 | 106.0 | 93.7 |
| replica_loop: gain margin (dB) | >= 10 | 13.1 | 12.2 | 13.4 | 18.0 |
| settle (ns) | <= 6 | 5.76 (5.33) | 4.07 (**6.34**) | 3.80 (4.18) | 5.76 (5.14) |
| settle at 1.62 V, 125 C (ns) | <= 6 | 5.76 | 4.07 | **8.59** | 5.99 |
| settle: hold_feedthrough (LSB) | <= 0.1 | 0.077 | 0.045 | **0.101** (0.104) | 0.047 |
| hold_feedthrough at 1.62 V, 125 C (LSB) | <= 0.1 | 0.077 | 0.045 | **9.60** | 0.032 |
| settle: hold_margin (ns) | >= 0.1 | 0.378 | 0.220 | 0.623 | 0.168 |
| function: code error (LSB) | <= 0.5 | 0.147 | 0.072 | 0.034 | 0.100 |
| function: off-side share (%) | 0.02 to 0.1 | 0.047 | 0.096 (**0.109**) | 0.095 | 0.042 |
| function: off-side share at 1.62 V, 125 C (%) | 0.02 to 0.1 | 0.047 | 0.096 | **1.67** | 0.051 |
| function: full-scale current (mA) | 0.97 to 1.03 | 0.998 | 0.999 | 0.987 | 1.015 |
| powerdown (uA) | <= 5 | 0.038 | 0.109 | no figure (still moving) | 0.143 |
| wake (ns), the later phase of en | <= 190 | **203.0** (174.5) | 169.0 (143.4) | 176.6 (150.4) | 166.9 (146.5) |
| wake: post_wake (LSB) | <= 0.5 | **1.158** | 0.433 | **0.539** | 0.180 |

What failed, and what stands for it:

- The wake ran 25 to 30 ns longer at every crossing than on 2afaaaa. The sinks' series stacks in b3 to b0 slowed
  vbn's final settle; a single 0.42/6 there settles it nearly as without sinks (`doc/failures.md`). A 400 ns wake run at
  ss_hot with that change put vbn within 1.7 mV of its level 190 ns after en, against 3.3 mV with the stacks and
  1.6 mV without sinks; the whole wake bench at ss_hot on the final cells ran out of its 45 minutes on a loaded
  machine, so the wake there stays open (pending key crossing-wake).
- ss, 1.62 V, 125 C with the passives low (a case that the rows' `at` added at ss_passives_low, outside the four
  crossings) fails badly: settle 8.59 ns, hold_feedthrough 9.6 LSB and an off-side share of 1.67 %, so a code is not
  held there. It is not the sinks: commit 4bf04a4, before them, gives settle 8.43 ns and hold_feedthrough 10.3 LSB
  in the same run. Not traced (pending key crossing-ss-lowv-hot-passives-low).
- headroom at ff with the passives high is 40.4 mV at 1.98 V and 32.4 mV at 1.62 V, 125 C, on the switch cascode:
  the high load resistance lowers the output at full scale, and the sinks' current about 2.7 mV more. Pending key
  crossing-headroom.
- hold_feedthrough at ss with the passives low is 0.101 LSB against 0.1 (pending key crossing-hold-feedthrough).
- powerdown gives no figure at ss with the passives low because the current still creeps at 40 us, at about 7 nA,
  far under the 5 uA that the fast corner is held to. The powerdown row is set at the fast corner alone.

The keep-alive closed settle at ff, 1.62 V, 125 C (4.07 ns against 6.34), which the row settle_low_supply_hot now
holds in CI with hold_feedthrough_low_supply_hot and full_switching_low_supply_hot. vbn's error at the end of the
precharge is printed by the wake bench and judged by no row (`doc/design_review.rst`, RP4 and CD6). The runs
shared the machine with other runs.

fs_swing is held at tt only (the load moves with the resistor corner), so its figure at a crossing is no finding.
