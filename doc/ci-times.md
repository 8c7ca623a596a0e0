# CI times

From the run of `.ci/run` on a clean clone (8 cores, CI=true, empty HOME) of commit 292aaa8, the commit before
the one that added this table: `.ci/run` took 22.0 min wall (1317 s), of which `make test` 1309 s: the measurement tests 3 s, `signoff run`
1300 s (the spec check 1186 s, the planted fault 118 s, which reruns the function bench at the three corners).
Aim: 30 minutes; hard limit 120. The longest single runs are wake (two transients from power-down, 1.1 us and
0.7 us) and power (100 codes, 1 us); the 60 linearity samples are the largest sum.

Seconds a bench and corner (one ngspice run on one core while the others share the machine), written by
`scripts/ci_times.py build/signoff/finestep` from that run's folders:

| bench | tt | slow | fast |
|---|---|---|---|
| function | 125 | 147 | 117 |
| glitch | 313 | 321 | 321 |
| power | 373 | - | - |
| powerdown | - | - | 19 |
| replica_loop | 1 | 2 | 2 |
| settle | 159 | 163 | 166 |
| wake | 475 | 521 | 436 |
| linearity (samples) | 20 x 73 = 1455 | 20 x 81 = 1627 | 20 x 65 = 1295 |
