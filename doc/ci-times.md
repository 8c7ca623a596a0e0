# CI times

From the run of `.ci/run` on a clean clone of commit 2afaaaa (8 cores, CI=true, empty HOME): `make test` took
2634 s (44 min), of which the sign-off configuration's spec check 2266 s, its planted fault 292 s (the function bench
again at the three corners), and the rest (the tests, the layout build and extraction, and the six switch-cell
configurations) about 75 s. The machine was shared during that run with crossing runs (two to six ngspice runs of
one core each), so these times read long. Every DAC bench simulates the drawn switch cells' merged extraction,
which runs about as fast as their schematics did. The aim is 30 minutes and the hard limit 120: the three wake runs,
the re-wake bursts and the 60 linearity samples are the largest parts.

Seconds a bench and corner (one ngspice run on one core while the others share the machine), written by
`scripts/ci_times.py build/signoff/finestep` from that run's folders (headroom: the corner itself; its four
supply and temperature crossings a corner take about as long each):

| bench | tt | slow | fast |
|---|---|---|---|
| function | 295 | 319 | 289 |
| glitch | 503 | 500 | 474 |
| headroom | 53 | 39 | 40 |
| power | 437 | - | - |
| powerdown | - | - | 140 |
| replica_loop | 2 | 4 | 2 |
| rewake | 911 | 936 | 853 |
| settle | 277 | 276 | 261 |
| wake | 989 | 918 | 925 |
| linearity (samples) | 20 x 102 = 2039 | 20 x 105 = 2100 | 20 x 100 = 1993 |
