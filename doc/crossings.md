# Crossings outside the locked corners

The locked corners put slow process with cold and low supply, and fast process with hot and high supply. The
specification's ranges allow more: slow process hot, fast process at low supply, and the passives moving against the
transistors. `make crossings` runs each block's shortest bench once at four such crossings, from
`sweeps/finestep_crossings.toml` (the sign-off configuration with four more corners). Where supply and temperature
express a crossing, CI holds it by a row's `at` (the headroom rows at 1.62 V and 1.98 V, cold and hot, at every
corner's process and passives); passives can't be crossed that way, so those cases stand here and in
`signoff/pending`.

| crossing | process, supply, temperature | resistors and capacitors |
|---|---|---|
| ss_hot | ss, 1.62 V, 125 C | high |
| ff_lowv_hot | ff, 1.62 V, 125 C | low |
| ss_passives_low | ss, 1.62 V, -40 C | low |
| ff_passives_high | ff, 1.98 V, 125 C | high |

The runs below are `signoff sim sweeps/finestep_crossings.toml BENCH --corner CROSSING --samples 0` on commit
a855727, whose latch steered one tail between its pairs; the settle figures of the latch with a tail a pair that
replaced it come from `signoff sim signoff/finestep.toml settle --corner slow --at temp=125` and
`--corner fast --at vdd=1.62 --at vdda=1.62`. All are schematic figures.

| bench: figure | limit | ss_hot | ff_lowv_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| headroom: least V_ds - V_dsat (mV), at the crossing | >= 50 | 53.2 | 77.3 | 60.0 | 51.0 |
| headroom at 1.62 V, -40 C and 125 C (mV) | >= 50 | 53.2 | 54.0 | 59.5 | **40.6** (125 C, switch cascode) |
| headroom at 1.98 V, -40 C and 125 C (mV) | >= 50 | 64.9 | 58.0 | 64.8 | 51.0 |
| replica_loop: phase margin (deg) | >= 45 | 87.3 | 104.1 | 106.4 | 94.7 |
| replica_loop: gain margin (dB) | >= 10 | 13.4 | 12.5 | 14.0 | 19.3 |
| settle (ns), latch with one steered tail | <= 6 | **6.61** | **6.10** | 4.45 | **6.04** |
| settle (ns), latch with a tail a pair | <= 6 | **6.08** | 5.37 | not run | not run |
| function: code error (LSB) | <= 0.5 | 0.224 | 0.169 | 0.092 | 0.213 |
| function: off-side share (%) | 0.02 to 0.1 | 0.045 | 0.093 | **0.104** | 0.045 |
| function: full-scale current (mA) | 0.97 to 1.03 | 0.998 | 0.999 | 0.987 | 1.015 |
| wake (ns), the later phase of en | <= 190 | 174.3 | 143.4 | 150.4 | 146.5 |
| wake: post_wake (LSB) | <= 0.5 | 0.217 | 0.192 | 0.108 | 0.202 |
| wake: vbn's precharge error (mV) | <= 5 | 50.5 | 44.3 | 248.8 | 9.8 |
| powerdown (uA) | <= 5 | 0.046 | about 0.10, no figure | about 0.007, no figure | 0.117 |

What failed, and what stands for it:

- settle is over 6 ns at three crossings with the latch that CI simulated then. The latch with a tail a pair brings
  ff, 1.62 V, 125 C to 5.37 ns and ss, 1.62 V, 125 C to 6.08 ns, still over (pending key crossing-settle). At the
  locked corners settling is set by the off cascodes' charging tail (`doc/failures.md`); the crossings were not
  traced further.
- headroom at ff, 1.62 V, 125 C with the passives high is 40.6 mV, on the switch cascode: the high load resistance
  lowers the output at full scale and the lvt cascode's V_ds with it (pending key crossing-headroom).
- The off-side share at ss, 1.62 V, -40 C with the passives low is 0.104 %, just over the 0.1 % that fully switched
  allows; its cause is not traced yet (pending key crossing-full-switching).
- powerdown gives no figure at two crossings because the current still creeps about 2 % a window at 40 us; the level
  is about 0.10 uA at ff, 1.62 V, 125 C and 7 nA at ss with the passives low, far under the 5 uA that the fast corner
  is held to. The powerdown row is set at the fast corner alone.

The wake is met at every crossing; vbn's precharge error misses there as at the corners (row vbn_precharge in
`signoff/pending`), worst with the passives low at slow (248.8 mV; not traced there).

fs_swing is held at tt only (the load moves with the resistor corner), so its figure at a crossing is no finding.
The hold_feedthrough figures at the crossings (0.22 to 0.29 LSB with the old latch; 0.152 and 0.091 with the new
one at the first two) stand with that row in `signoff/pending`.
