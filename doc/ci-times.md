# CI times

From the run of `.ci/run` on a clean clone of commit ebf2deb (8 cores, CI=true, empty HOME, nothing else running):
`make test` took 2315 s (39 min), of which the sign-off configuration's spec check 1944 s, its planted fault 297 s
(the function bench again at the three corners), and the rest (the tests, the layout build and extraction, and the
six switch-cell configurations) about 75 s. Every DAC bench simulates the drawn switch cells' merged extraction,
which runs about as fast as their schematics did. The aim is 30 minutes and the hard limit 120: the three wake runs,
the re-wake bursts and the 60 linearity samples are the largest parts.

Seconds a bench and corner (one ngspice run on one core while the others share the machine), written by
`scripts/ci_times.tcl build/signoff/finestep` from that run's folders (headroom: the corner itself; its four
supply and temperature crossings a corner take about as long each):

| bench | tt | slow | fast |
|---|---|---|---|
| function | 263 | 262 | 233 |
| glitch | 406 | 413 | 402 |
| headroom | 47 | 42 | 40 |
| power | 396 | - | - |
| powerdown | - | - | 113 |
| replica_loop | 1 | 3 | 1 |
| rewake | 785 | 838 | 745 |
| settle | 222 | 223 | 213 |
| wake | 758 | 770 | 720 |
| linearity (samples) | 20 x 90 = 1803 | 20 x 89 = 1781 | 20 x 74 = 1487 |
