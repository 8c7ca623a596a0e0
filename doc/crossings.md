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
`make crossings` runs, here side by side with a separate `--out` each) on commit 2afaaaa: the drawn switch cells
extracted, the latch with a tail a pair. The figures are the DAC's with its switch cells extracted and its other
blocks schematic; replica_loop's bench holds one unary and one b0 cell. Bold is a miss.

| bench: figure | limit | ss_hot | ff_lowv_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| headroom: least V_ds - V_dsat (mV), at the crossing | >= 50 | 61.2 | 77.0 | 60.6 | **43.1** (switch cascode) |
| headroom at 1.62 V, -40 C and 125 C (mV) | >= 50 | 60.7 | 54.1 | 60.6 | **35.0** (125 C, switch cascode) |
| headroom at 1.98 V, -40 C and 125 C (mV) | >= 50 | 65.3 | 58.1 | 65.2 | **43.1** (125 C) |
| replica_loop: phase margin (deg) | >= 45 | 91.5 | 109.9 | 106.0 | 93.7 |
| replica_loop: gain margin (dB) | >= 10 | 13.1 | 12.2 | 13.4 | 18.0 |
| settle (ns) | <= 6 | 5.33 | **6.34** | 4.18 | 5.14 |
| settle: hold_feedthrough (LSB) | <= 0.1 | 0.078 | 0.055 | **0.104** | 0.050 |
| function: code error (LSB) | <= 0.5 | 0.341 | 0.252 | 0.152 | 0.310 |
| function: off-side share (%) | 0.02 to 0.1 | 0.052 | **0.109** | 0.099 | 0.051 |
| function: full-scale current (mA) | 0.97 to 1.03 | 0.998 | 0.999 | 0.987 | 1.015 |
| powerdown (uA) | <= 5 | 0.037 | 0.083 | no figure (still moving) | 0.106 |
| wake (ns), the later phase of en | <= 190 | 174.5 | 143.4 | 150.4 | 146.5 |
| wake: post_wake (LSB) | <= 0.5 | 0.315 | 0.263 | 0.139 | 0.286 |
| wake: vbn's precharge error (mV) | <= 5 | **50.6** | **44.3** | **248.2** | **9.7** |

What failed, and what stands for it:

- settle is 6.34 ns at ff, 1.62 V, 125 C: the off cascode's subthreshold tail, largest hot, as at the fast corner
  (`doc/failures.md`). The other three crossings meet it. The row settle_low_supply_hot now holds this crossing,
  and it stands in `signoff/pending`.
- headroom at ff with the passives high is 43.1 mV at 1.98 V and 35.0 mV at 1.62 V, 125 C, on the switch cascode:
  the high load resistance lowers the output at full scale, and the lvt cascode's V_ds with it; the wider (1.68 um)
  cascode fingers, with a lower threshold, sit its source higher than the 0.42 um ones did (40.6 mV before at
  1.62 V). Pending key crossing-headroom.
- The off-side share at ff, 1.62 V, 125 C is 0.109 %, just over the 0.1 % that fully switched allows (0.099 % at
  ss with the passives low, 0.104 % there before); not traced. The row full_switching_low_supply_hot now holds it,
  and it stands in `signoff/pending`.
- hold_feedthrough at ss with the passives low is 0.104 LSB against 0.1 (pending key crossing-hold-feedthrough).
- powerdown gives no figure at ss with the passives low because the current still creeps at 40 us, at about 7 nA,
  far under the 5 uA that the fast corner is held to. The powerdown row is set at the fast corner alone.

The wake is met at every crossing; vbn's precharge error misses there as at the corners (row vbn_precharge in
`signoff/pending`), worst with the passives low at slow (248.2 mV; not traced there). The runs shared the machine
with other runs (a full sign-off run and CI); settle and function at ss_hot and the four wake runs ran again after
their first tries ran past signoff's 30-minute limit there.

fs_swing is held at tt only (the load moves with the resistor corner), so its figure at a crossing is no finding.
