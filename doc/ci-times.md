# CI times

CI's budget is CPU time: `make test` within 4 core-hours, aiming at 3. Each ngspice run prints its own CPU time
at its end (`benches/cpu.inc`, the kernel's count for the ngspice process, since ngspice's `rusage` gives wall time
only), and each command bench prints that of itself and all it ran (`benches/cpu.tcl`). `tclsh
scripts/ci_times.tcl build/signoff/finestep` sums these core-seconds by bench and corner, with each planted fault's
runs and the total, and `.ci/run` prints the CPU core-seconds that `make test` used in all. The function, settle
and headroom decks do not include `benches/cpu.inc` yet, so until they do their runs are counted in wall seconds,
marked `w`; since commit 80bd5f5 they do.

## The CI run of 76f73fc (core-seconds)

`.ci/run` on a clean clone of commit 76f73fc (8 cores, CI=true, empty HOME; a `make latch-hold` run with three
ngspice runs at a time shared the machine throughout), written by `tclsh scripts/ci_times.tcl` from its run folder:
`make test` took 4295 s and, as `.ci/run` printed, 22,184 CPU core-seconds (6.2 core-hours) in all, against the 4
core-hours it may use: the budget is not met (pending key ci-budget). The linearity bench now reads each code twice
and runs 80 samples (the rows dnl_hold_hot and inl_hold_hot add 20 at the slow corner, 1.62 V, 125 C): 9,166
core-seconds. The planted faults' rows marked `w` are wall seconds.

| bench | tt | slow | fast | sum |
|---|---|---|---|---|
| flow | 78 | - | - | 78 |
| function | 320 | 332 | 2 x 283 = 566 | 1218 |
| glitch | 290 | 282 | 260 | 832 |
| headroom | 5 x 60 = 300 | 5 x 52 = 260 | 5 x 49 = 246 | 806 |
| linearity | 20 x 119 = 2383 | 40 x 114 = 4570 | 20 x 111 = 2213 | 9166 |
| logic | 3 | - | - | 3 |
| model | 245 | 247 | 226 | 718 |
| model_settle | 474 | 468 | 412 | 1354 |
| power | 366 | - | - | 366 |
| powerdown | - | - | 63 | 63 |
| replica_loop | 1 | 2 | 1 | 4 |
| rewake | 793 | 891 | 670 | 2354 |
| settle | 310 | 309 | 2 x 278 = 556 | 1175 |
| wake | 736 | 806 | 562 | 2104 |
| fault b1_three_units: function | 318 | 311 | 263 | 893 |
| fault b3_s_sb_swapped: model | 262 | 247 | 243 | 753 |
| fault sequencer_ready_early: logic | 4 | - | - | 4 |
| all runs |  |  |  | 21892 |

## The last CI run (wall seconds)

From the run of `.ci/run` on a clean clone of commit 0b54051 (8 cores, CI=true, empty HOME; a `make sfdr-mc` run
shared the machine for its last 20 minutes): `make test` took 4549 s (76 min), of which the sign-off
configuration's spec check 3622 s, its three planted faults 770 s (the function bench and the model bench again at
the three corners, and the logic bench), and the rest (the tests, the builds) about 160 s. That run's folders gave
the seconds below, each from a run's deck to the last file it wrote (the script's earlier form); the runs add up to
about 25,000 s, 27,000 s with the faults' runs: about 7.6 core-hours. The cuts below came after it.

| bench | tt | slow | fast |
|---|---|---|---|
| flow | 153 | - | - |
| function | 408 | 434 | 384 |
| glitch | 710 | 723 | 695 |
| headroom (the corner alone; each of its four crossings about as long) | 64 | 77 | 67 |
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

## Cheaper decks

Each cut was compared on the same design and corner by ngspice's transient iterations and time points (`rusage
traniter tranpoints` after each `tran`, summed over a deck's runs), from `signoff sim signoff/finestep.toml BENCH
--corner C --samples 0` on a copy of commit 4bf04a4 (before) and of this change (after), both with the `rusage`
lines added. Linearity was run at the nominal (no mismatch sample). The table gives the main figures; every figure
that moved is listed after it, and the others are unchanged in their printed digits.

| deck | change | corner | iterations | time points | figures, before -> after |
|---|---|---|---|---|---|
| linearity (levels.inc), withdrawn | chgtol 1e-13 | tt | 7787 -> 4957 (-36%) | 1782 -> 1035 | levels within 1 uV (their printed resolution); inl 0.02956 -> 0.02878 LSB, dnl 0.03660 -> 0.03596 LSB |
| wake | chgtol 1e-13 and TMAX 1 ns in runs 1 and 2, those to 1035 ns; run 3 to 535 ns at the default chgtol | tt | 104,903 -> 67,652 (-36%) | 25,983 -> 13,916 | wake 126.009 -> 126.112 ns; post_wake 0.2045 LSB unchanged; vbn_precharge 29.72 -> 29.67 mV; precharge 71.53 -> 71.47 ns; ready 189.943 -> 189.954 ns; ready_margin 54.79 -> 54.64 ns; replicas 0.2 to 0.6 ns earlier |
| wake | the same | slow | 109,961 -> 73,755 (-33%) | 24,753 -> 13,765 | wake 148.197 -> 148.293 ns; post_wake 0.1750 LSB unchanged; vbn_precharge 83.15 -> 82.99 mV; precharge 78.79 -> 78.76 ns; ready 190.345 -> 190.376 ns; ready_margin 32.95 -> 32.88 ns; replicas within 0.6 ns |
| rewake | chgtol 1e-13 | tt | 96,277 -> 70,015 (-27%) | 22,032 -> 13,165 | rewake 125.154 -> 125.338 ns (each sleep within 0.19 ns) |
| rewake | chgtol 1e-13 | slow | 105,038 -> 74,456 (-29%) | 21,859 -> 12,996 | rewake 148.023 -> 148.140 ns (each sleep within 0.25 ns) |
| glitch | chgtol 1e-13, TMAX 20 ps (was 10), to the end of the last carry's period (180.5 ns, was 200.5) | tt | 46,912 -> 22,774 (-51%) | 20,299 -> 9251 | glitch 1.2041 -> 1.2021 pV*s |
| glitch | the same | fast | 46,328 -> 22,216 (-52%) | 20,299 -> 9251 | glitch 0.8549 -> 0.8527 pV*s |
| power | chgtol 1e-13 | tt | 50,815 -> 31,926 (-37%) | 11,181 -> 6101 | power 5.8234 -> 5.8261 mW (vdda 5.5838 -> 5.5885, vccd 0.1496 -> 0.1476 mW) |
| powerdown | chgtol 1e-13, TMAX 100 ns (was 20) | fast | 13,022 -> 5232 (-60%) | 5106 -> 1485 | idd 0.14390 -> 0.14389 uA (clock high 0.138509 -> 0.138495 uA) |
| model_settle's transistor run | to 160.5 ns, a period after edge 14, the last that it reads (the settle bench's own run goes to 200.5 ns) | tt | that run 25,289 -> 20,343 (-20%) | 10,274 -> 8226 | transistor settle 3.81932 ns unchanged; model_settle 2.24905% unchanged |

The linearity cut was withdrawn: in the CI run of c702aa6 four of the 60 mismatch samples read another code's level at
some pauses with it (dnl up to 139 LSB; `doc/failures.md`), and the same samples read every code without it.

### Every figure that moved (before -> after)

- linearity, tt: inl 0.0295582 -> 0.0287751, inl_max 0.0294455 -> 0.0285809, inl_min -0.0295582 -> -0.0287751,
  dnl 0.0366048 -> 0.0359595, dnl_max 0.0366048 -> 0.0359595, dnl_min -0.00843715 -> -0.00812392, sup_residual
  0.0127779 -> 0.0115 LSB.
- wake, tt: wake 126.009 -> 126.112, wake_p 125.795 -> 125.898, wake_n 125.955 -> 126.112, wake_early 125.955 ->
  126.112, wake_late 126.009 -> 126.017 ns; final_n 1.5994 -> 1.59941 V; post_wake_n 0.0574776 -> 0.0549242 LSB
  (from the shorter run 3's final level; post_wake, the worse output, 0.204488 unchanged); vbn_precharge 29.724 ->
  29.6722 mV; precharge 71.53 -> 71.4747 ns; replica_u1..u7 118.528 -> 118.064, b4 114.705 -> 114.301, b3 112.905 ->
  112.301, b2..b0 112.005 -> 111.777 ns; ready 189.943 -> 189.954, ready_early 180.743 -> 180.754, ready_late
  189.943 -> 189.954, ready_margin 54.7875 -> 54.6419 ns.
- wake, slow: wake 148.197 -> 148.293, wake_p 148.099 -> 148.182, wake_n 148.197 -> 148.293, wake_early 148.197 ->
  148.293, wake_late 148.037 -> 147.94 ns; vbn_precharge 83.149 -> 82.992 mV; precharge 78.7888 -> 78.7554 ns;
  replica_u1..u7 136.112 -> 135.992, b4 130.982 -> 130.952, b3 127.877 -> 127.337, b2..b0 126.417 -> 126.526 ns;
  ready 190.345 -> 190.376, ready_early 181.145 -> 181.176, ready_late 190.345 -> 190.376, ready_margin 32.9481 ->
  32.8837 ns.
- rewake, tt: rewake 125.154 -> 125.338; after sleeps of 10, 30, 100, 300 and 1000 ns 121.915 -> 121.968, 123.692 ->
  123.804, 124.474 -> 124.579, 124.829 -> 124.932, 125.154 -> 125.338 ns.
- rewake, slow: rewake 148.023 -> 148.14; after 30, 100, 300 and 1000 ns 143.279 -> 143.48, 146.039 -> 146.282,
  147.099 -> 147.317, 148.023 -> 148.14 ns (after 10 ns 117.921 unchanged).
- glitch, tt: glitch and glitch_net 1.2041 -> 1.20212, carry1 1.16925 -> 1.16657, carry2 1.2041 -> 1.20212 pV*s.
- glitch, fast: glitch and glitch_net 0.854911 -> 0.852673, carry1 0.76255 -> 0.760299, carry2 0.854911 -> 0.852673
  pV*s.
- power, tt: power 5.82342 -> 5.82607, p_vdda 5.58383 -> 5.58845, p_vccd 0.149592 -> 0.147618 mW.
- powerdown, fast: idd and idd_clk_low 0.1439 -> 0.143889, idd_clk_high 0.138509 -> 0.138495 uA.

The wake bench's rules still hold with the shorter runs: the samples reach 1 us after en (1029.8 ns), and 300 ns
after the code-255 step (529.8 ns). The final levels' drift over their last 200 ns, against the 0.1 mV that
meas/wake.tcl allows: at most 0.010 mV in runs 1 and 2 at tt and slow, and 0.031, 0.015 and 0.025 mV in run 3 at
tt, slow and fast (run 3 alone at fast, post_wake 0.2598 LSB as in the CI run of 0b54051). The datasheet's wake
plot, drawn from run 3, now ends at 535 ns.

Measured and not taken:

| deck | change | corner | iterations | figures, before -> after |
|---|---|---|---|---|
| wake, run 3 | chgtol 1e-13 | slow | - | post_wake 0.1750 -> 0.1808 LSB |
| wake, runs 1 and 2 | TMAX 2 ns | tt | 47,915 -> 45,333 (-5%) | wake 126.112 -> 126.067 ns; too little gained for another corner's check |
| rewake | TMAX 2 ns with chgtol 1e-13 | tt, slow | 70,015 -> 63,813; 74,456 -> 76,654 | rewake 125.338 -> 125.308, 148.140 -> 148.172 ns; no gain at slow |
| model block runs | chgtol 1e-13 | tt | 18,561 -> 16,124 (-13%) | model_settle 2.249 -> 1.714%; a_mid -1.222 -> -1.302; t_delay 1265 -> 1285 ps |
| model block runs | TMAX 200 ps (was 100) | tt | 18,561 -> 13,216 (-29%) | model_settle 2.249 -> 6.224% |
| model block runs | pauses of 21 ns (was 25) | tt | 18,561 -> 16,940 (-9%) | model_settle 2.249 -> 2.425%; a_tail 0.380 -> 0.445%, tau_tail 5.11 -> 4.33 ns |

The model's fit moves with any change to its block runs, so they are as before; the model's SFDR (69.53 dBc at tt)
is its codes' own quantisation spur and moved by under 0.01 dB in each of these.

chgtol 1e-13 in copies of the function and settle decks (not changed here), at tt: function 28,942 -> 19,668
iterations (-32%), 6858 -> 4201 time points, code_error 0.224448 -> 0.226704 LSB, off_side 0.0561984 -> 0.0562695%
(code 0 0.0561971 -> 0.0562695, code 255 0.0561984 -> 0.056215), fs_swing 0.798367 -> 0.798369 V, i_fs unchanged;
settle 25,289 -> 25,257 iterations with the same 10,274 time points (its TMAX of 20 ps sets its steps), settle 3.81932
ns unchanged, hold_feedthrough and hold_hi 0.0428059 -> 0.0427956, hold_lo 0.0363279 -> 0.036328, hold_quiet
0.0607304 -> 0.0607232 LSB.

## Expected cost of the next CI run

An estimate, not a run: each bench's seconds above scaled by its iteration ratio (the mean of the measured corners
where a corner was not measured). It gives about 20,300 core-seconds for the runs with the faults' (5.6
core-hours), against about 27,200 before: linearity 8041 -> 5120, wake 3828 -> 2520, rewake 3670 -> 2630, glitch
2128 -> 1030, model_settle 1979 -> 1760, power 663 -> 420, powerdown 205 -> 80; function, settle, headroom, model,
the flow and the faults' runs unchanged. That is still over the 4 core-hours: the largest parts left are the 60
linearity samples (about 5100 s), the model benches' six block runs and the model fault's three (about 2800 s), and
the function bench with its fault's three runs (about 2450 s, 1670 s with chgtol 1e-13).
