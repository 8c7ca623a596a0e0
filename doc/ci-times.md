# CI times

From the run of `.ci/run` on a clean clone of commit 0b54051 (8 cores, CI=true, empty HOME; a `make sfdr-mc` run
shared the machine for its last 20 minutes): `make test` took 4549 s (76 min), of which the sign-off
configuration's spec check 3622 s, its three planted faults 770 s (the function bench and the model bench again at
the three corners, and the logic bench), and the rest (the tests, the builds, and the six switch-cell
configurations) about 160 s. The aim is 30 minutes and the hard limit 120: CI now runs well over the aim. Against
the run of ebf2deb (39 min) every transistor bench takes about 1.6 times as long. The likely cause is the
sequencer's 31 kit cells, whose flip-flops the clock toggles every period, in every run; this was not profiled, and
no bench was made shorter for it. The model benches add about 45 core-minutes and the model's planted fault 15 more; the three
wake runs, the re-wake bursts and the 60 linearity samples remain the largest parts.

Seconds a bench and corner (one ngspice run, or one command bench, on one core while the others share the
machine), written by `scripts/ci_times.tcl build/signoff/finestep` from that run's folders (headroom: the corner
itself; its four supply and temperature crossings a corner take about as long each):

| bench | tt | slow | fast |
|---|---|---|---|
| flow | 153 | - | - |
| function | 408 | 434 | 384 |
| glitch | 710 | 723 | 695 |
| headroom | 64 | 77 | 67 |
| logic | 6 | - | - |
| model | 309 | 341 | 305 |
| model_settle | 640 | 699 | 640 |
| power | 663 | - | - |
| powerdown | - | - | 205 |
| replica_loop | 2 | 3 | 2 |
| rewake | 1229 | 1318 | 1123 |
| settle | 378 | 386 | 384 |
| wake | 1253 | 1386 | 1189 |
| linearity (samples) | 20 x 135 = 2698 | 20 x 145 = 2903 | 20 x 122 = 2440 |
