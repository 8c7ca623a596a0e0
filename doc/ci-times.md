# CI times

From the run of `.ci/run` on a clean clone of commit 541ee52 (8 cores, CI=true, empty HOME): `make test` took
2895 s (48 min), of which the sign-off configuration's spec check 2537 s, its planted fault 258 s (the function bench
again at the three corners), and the rest (the tests, the layout build and the six switch-cell configurations) about 100 s. The machine was shared
during that run with four crossing runs and two sweep runs of one core each, so these times read long. The aim is
30 minutes and the hard limit 120: the three wake runs, the re-wake bursts and the 60 linearity samples are the
largest parts.

Seconds a bench and corner (one ngspice run on one core while the others share the machine), written by
`scripts/ci_times.py build/signoff/finestep` from that run's folders (headroom: the corner itself; its four
supply and temperature crossings a corner take about as long each):

| bench | tt | slow | fast |
|---|---|---|---|
| function | 336 | 367 | 324 |
| glitch | 559 | 586 | 572 |
| headroom | 47 | 55 | 52 |
| power | 556 | - | - |
| powerdown | - | - | 192 |
| replica_loop | 2 | 3 | 2 |
| rewake | 855 | 889 | 841 |
| settle | 324 | 329 | 316 |
| wake | 1049 | 1026 | 950 |
| linearity (samples) | 20 x 132 = 2634 | 20 x 149 = 2984 | 20 x 109 = 2181 |
