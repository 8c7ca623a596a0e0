# Sweeps outside CI

These are the longer runs that CI does not make. Each is a make target on `sweeps/finestep_sweeps.toml` (the same
cells, corners and kit as the sign-off configuration, with benches of its own) or, for latch-hold, on
`sweeps/finestep_latch_hold.toml` (its own corners), and each result below names its commit and says what it shows,
misses included. Figures are schematic figures unless a section names the drawn switch cells extracted.

## segment-sigma: does each segment draw its own mismatch?

`make segment-sigma` runs fs_bias and fs_src alone (benches/segment.sp) for 20 fixed seeds at slow, with every
source node held at 0.55 V. `meas/segment.tcl` divides each segment's current by its share of the total, so an
error of the reference that all segments share cancels, and signoff takes the sigma over the seeds.

| figure | 20 seeds at slow | expected |
|---|---|---|
| sigma(I)/I of one unit (b0) | 1.27 % | at most 1.5 % (unit sizing) |
| sigma(I)/I of a 32-unit segment (u1) | 0.138 % | about 1.27 % / sqrt(32) = 0.225 %, less the part its own share of the total takes out |

A segment written as one instance with m = 32 would draw one unit's mismatch and show about 1.3 % here; 0.138 %
shows 32 independent draws. (Run on commit 5fa475f, and on the first-cut bias of commit 0428e02, where it gave 1.36 % and
0.179 %; with 20 seeds a sigma is known to about 16 %.)

## linearity at tt without mismatch: are the levels read settled?

`signoff sim signoff/finestep.toml linearity --corner tt --samples 0` on the first-cut circuit (commit 1c4fb89):
with each code followed by a 40 ns pause with the clock stopped, INL 0.0076 LSB and DNL 0.0076 LSB. The same run with
80 ns pauses moved no level by more than 0.002 LSB, so 40 ns reads settled levels within the 0.01 LSB asked. The
one-period reads before gave 0.159 / 0.190 LSB.

## bias-kick: do the bias lines remember the last codes?

`make bias-kick CORNER=slow` clocks full-scale steps and carries through the macro, then holds mid-code for 30
periods, and samples vcs, vcn, vbn, vsw (u1 and b0) and vbl 0.2 ns before every update edge. `meas/biaskick.tcl`
takes each line's largest departure from its level at the end of the hold.

| line | first cut (commit 0428e02, tt) | commit a855727, slow | commit 76f73fc, fast |
|---|---|---|---|
| vcs | 3.17 mV | 0.050 mV | 0.020 mV |
| vcn | 0.50 mV | 0.070 mV | **0.46 mV** |
| vbn | 0.023 mV | 0.004 mV | 0.033 mV |
| vsw, u1 / b0 | 0.96 / 1.08 mV | 0.072 / 0.031 mV | **0.112** / 0.015 mV |
| vbl | 0.001 mV | 0.000 mV | 0 mV |

At slow on a855727 every line's kick had died to 0.1 mV or less by the next update edge (row bias_kick, at most
0.1 mV). At fast on 76f73fc, with the keep-alive sinks, the drawn switch cells extracted and the latch's hold
repair, vcn and vsw_u1 miss (`make bias-kick CORNER=fast`; pending key bias-kick). tt and slow were not run on
76f73fc.

## latch-hold: does every latch keep its state through the hold phase?

`make latch-hold` runs four logic blocks, each with its twelve latches, on one bias block (`benches/latch_hold.sp`),
with codes 0 and 255 alternating every period, so every latch takes a new state each period and holds it while the
register launches the opposite code; once in the run the clock stops high for 40 ns. `meas/latchhold.tcl` reads
each latch's q - qb at the end of every track and hold phase. The rows (`sweeps/finestep_latch_hold.toml`) are
held_decay, the long hold's level over the mean of the same latch's normal (5 ns) holds in that state, at least
0.95, and hold_flips, the hold phases that end on the other side of the tracked state, none. Each corner has four
fixed-seed mismatch samples of 48 latches (192 latches, 1,728 hold phases). The figures come from the schematic
blocks; each q and qb carries 16 fF, an estimate of the switch cell driver's input.

On the design of commit 76f73fc (the hold tail steered at the cross-coupled pair's source):

| corner (process, supply, temperature; passives as the process's locked corner unless named) | held_decay (worst sample) | flipped hold phases | least held level (V) |
|---|---|---|---|
| tt, 1.62 V, -40 C | 0.99914 | 0 | 0.333 |
| tt, 1.62 V, 125 C | 0.99925 | 0 | 0.403 |
| tt, 1.98 V, -40 C | 0.99961 | 0 | 0.376 |
| tt, 1.98 V, 125 C | 0.99943 | 0 | 0.444 |
| ss, 1.62 V, -40 C | 0.99824 | 0 | 0.349 |
| ss, 1.62 V, 125 C | 0.99884 | 0 | 0.422 |
| ss, 1.98 V, -40 C | 0.99946 | 0 | 0.398 |
| ss, 1.98 V, 125 C | 0.99927 | 0 | 0.469 |
| ff, 1.62 V, -40 C | 0.99946 | 0 | 0.309 |
| ff, 1.62 V, 125 C | 0.99940 | 0 | 0.373 |
| ff, 1.98 V, -40 C | 0.99971 | 0 | 0.347 |
| ff, 1.98 V, 125 C | 0.99951 | 0 | 0.410 |
| ss, 1.62 V, 125 C, passives low | 0.99890 | 0 | 0.315 |
| ff, 1.98 V, 125 C, passives high | 0.99947 | 0 | 0.541 |

Every latch kept its state at every corner. The sweep shared the machine with other simulations, and at tt, 1.98 V,
-40 C two samples were killed for lack of memory; that corner was run again on its own with the Makefile's command
(`--out build/latch-hold/tt_highv_cold_rerun`), and the table gives that run. The same sweep on the latch before
its hold repair, at ss, 1.62 V, 125 C with the passives high, flipped 30 of its 192 latches (four samples) and
printed held_fraction_min -1.06 to -1.01 (the ratio of held to tracked level, an earlier form of the figure; a run
of the sweep's first cut in a copy of commit 98fe205). The held level is not judged, because the track and hold
tails' mismatch sets it up to about 20 % apart from the tracked level with nothing lost.

## linearity-full: does the superposition of 14 codes stand for the whole transfer?

`make linearity-full` clocks all 256 codes of two mismatch samples at slow, each read after the same 40 ns pause as
the linearity bench, and `meas/inl.tcl --full` compares the measured transfer with the one built from the same run's
14 isolating codes (commit 43805c5, latch with a tail a pair).

| sample | INL measured / superposed (LSB) | DNL measured / superposed (LSB) | worst difference (LSB) |
|---|---|---|---|
| 1 | 0.221 / 0.218 | 0.146 / 0.163 | 0.035 |
| 2 | 0.160 / 0.159 | 0.163 / 0.144 | 0.019 |

The superposed levels lie within 0.035 LSB of the measured ones (row superposition_error, at most 0.05 LSB: met),
and both samples' full DNL is well inside 0.5 LSB. Two samples at one corner are all that was run. Since then the
sweep's stimulus also reads each code while the latches hold (`meas/inl.tcl --full --hold`); it was not run again.
