# Sweeps outside CI

These are the longer runs that CI does not make. Each is a make target on `sweeps/finestep_sweeps.toml` (the same
cells, corners and kit as the sign-off configuration, with benches of its own), and each result below names its
commit and says what it shows, misses included. All figures are schematic figures.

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

| line | first cut (commit 0428e02, tt) | now (commit a855727, slow) |
|---|---|---|
| vcs | 3.17 mV | 0.050 mV |
| vcn | 0.50 mV | 0.070 mV |
| vbn | 0.023 mV | 0.004 mV |
| vsw, u1 / b0 | 0.96 / 1.08 mV | 0.072 / 0.031 mV |
| vbl | 0.001 mV | 0.000 mV |

Every line's kick has died to 0.1 mV or less by the next update edge (row bias_kick, at most 0.1 mV: met at slow).
The other corners were not run.

## linearity-full: does the superposition of 14 codes stand for the whole transfer?

`make linearity-full` clocks all 256 codes of two mismatch samples at slow, each read after the same 40 ns pause as
the linearity bench, and `meas/inl.tcl --full` compares the measured transfer with the one built from the same run's
14 isolating codes (commit 43805c5, latch with a tail a pair).

| sample | INL measured / superposed (LSB) | DNL measured / superposed (LSB) | worst difference (LSB) |
|---|---|---|---|
| 1 | 0.221 / 0.218 | 0.146 / 0.163 | 0.035 |
| 2 | 0.160 / 0.159 | 0.163 / 0.144 | 0.019 |

The superposed levels lie within 0.035 LSB of the measured ones (row superposition_error, at most 0.05 LSB: met),
and both samples' full DNL is well inside 0.5 LSB. Two samples at one corner are all that was run.
