# Review table: the design review's findings and what answers each

The findings DR1 to DR10 are those of the design review of the plan (design-review.md, read-only beside the
project). Each row names the file that carries the fix and the run or test that shows it, with its status at the
last whole run (`signoff run signoff/finestep.toml` in the run of `.ci/run` on a clean clone of commit 292aaa8). Figures are
schematic figures unless marked otherwise.

| ID | fix in the project | test or run | status |
|---|---|---|---|
| DR1 | one fs_replica a segment (spice/fs_replica.spice): a static copy of one driver half, a replica switch pair on its own replica unit source, a servo acting only on its own segment's driver tail (vsw); the latch has its own bias vbl from fs_bias | replica_loop row (benches/replica_loop.sp, unary and b0 loads, real fs_bias); function's off_side_pct in the project row full_switching | replica_loop met at every corner (55.4 / 49.4 / 72.7 deg tt / slow / fast); full_switching missed at tt (0.109%) and fast (0.142%), in signoff/pending |
| DR2 | the register is clocked from a leaf (clkdlybuf4s25_1) after ckl (spice/fs_logic.spice) | logic block run: ckl rise to the first s/sb change 0.56 ns tt, 1.03 slow, 0.43 fast; the reduced-swing latch's block run at slow: data 0.3 ns after ckl rises flipped it, 0.8 ns held (so at least 0.23 ns of margin at slow); its hold at fast was not measured; the function bench samples just before each update edge and shows no code error at any corner; flow_hold is not built (signoff/pending) | slow shown by block runs; fast shown only by the function bench; flow_hold pending |
| DR3 | wake's final level is the mean of the last 10 once-a-period samples of a run >= 1 us after en, failing on > 0.1 mV drift over the last 200 ns (meas/wake.py) | tests/test_wake.py: exponentials with known crossings, a drifting case that must fail; wake bench | tests pass; wake met at every corner (152 / 144 / 179 ns) |
| DR4 | every code is sampled 0.2 ns before the next update edge (benches/function.sp, linearity.sp); clock insertion counted in settle, which is timed from the clk pin | function and settle at every corner | function met at every corner (0.058 / 0.067 / 0.069 LSB); settle met (3.76 / 4.10 / 3.42 ns) |
| DR5 | off_side_pct = the off output's drop over the on output's drop at codes 0 and 255 (benches/function.sp) | project row full_switching (0.02% to 0.1%) at every corner | full_switching 0.109 / 0.083 / 0.142 %: missed at tt and fast, in signoff/pending |
| DR6 | unit source w = 1.5, l = 4 sized at slow's own overdrive with the kit's expression and shape factor: sigma(I)/I = 1.14% at slow (spice/fs_src.spice comments) | linearity rows dnl and inl, 20 samples a corner | inl met; dnl met at tt and fast, missed at slow by 2 of 20 samples (headroom, not the unit's sigma: doc/failures.md) |
| DR7 | every segment's source is its own instance pair with m = N and mult = N (spice/fs_src.spice); every switch finger likewise | make target segment-sigma (20 seeds) is not built yet (signoff/pending key segment-sigma) | open |
| DR8 | the wake bench's second run puts code 255 on the outputs at the first update edge after 200 ns from en and prints post_wake_error_lsb; each replica's time to 2% of its final vsw is printed | project row post_wake at every corner | post_wake 0.38 / 0.71 / 0.08 LSB: missed at slow, in signoff/pending; replicas within 2% of final vsw by 65 ns tt, 141 ns slow |
| DR9 | linearity clocks the 14 isolating codes per sample, one period each, and meas/inl.py builds the 256 levels by superposition; power uses 100 codes; CI time table doc/ci-times.md | tests/test_inl.py; make target linearity-full is not built yet (signoff/pending key linearity-full) | superposition in CI; full-transfer check open |
| DR10 | each switch cell pads its source node with a MIM capacitor so that switch sources + unit cascode drains + the 3 fF wire estimate scale with weight (3.81 fF a unit; table in spice/fs_sw_u.spice); switch open-circuit time constants equal (scripts/switch_tau.py: 57.0 ps in every cell, 0.11% spread at tt) | glitch at every corner | glitch 0.017 / 0.105 / 0.015 pV·s on the schematic (limit 3; stretch 1.5 met); not yet extracted |