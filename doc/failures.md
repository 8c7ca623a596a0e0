# Design failures: cause and fix

Each entry: what missed, why, and what was done (or what is still open). Runs are named by the command that made
them; scratch runs of the block designers are named by their deck.

## 2026-12-19 fs_bias: wake of vbn missed 120 ns in the block run (143 ns tt, 174 slow, 184 fast)
Cause: when the fast-wake one-shot ends, cutting the parallel copies kicks the pfet master line by about 16 mV and
vcn by about 50 mV, which pulls vbn down by up to 34 mV; vbn then recovers with tau about 20 ns, vcn with 50 to
100 ns (its branch is 44 kohm). Slow-edged cut-off inverters (l = 6) were tried and were worse.
Fix: none in fs_bias for the vbn kick itself; the output-level wake row is met at every corner on the whole macro
(152 / 144 / 179 ns tt / slow / fast, signoff run in CI of 292aaa8), so the block figure only eats margin.

## 2026-12-19 fs_bias: a power-down leak of 1.17 uA at fast
Cause: the power-down switches were l = 0.15 devices. Fix: every switch and gate in fs_bias at l >= 0.5; 2.4 nA
at ff, 1.98 V, 125 C (block run).

## 2026-12-19 fs_latch: first reduced-swing cut failed at slow
Cause: the clocked devices' on-level was a vbl-derived 0.87 V level passed by nfet pass gates, which a 1.62 V,
-40 C clock could not pass. Fix (first cut): CMOS clocked devices and rail-to-rail q/qb; the reduced swing is at the
switch gates (driver + replica). Later replaced by the reduced-swing latch with resistive loads (entries below);
its one biased tail device is still open (pending key latch-tail).

## 2026-12-19 fs_sw: a 40 mV corner offset between a 0.42 um device and an nf = 32 device at slow
Cause: the kit's corner threshold shift uses the instance's total w, so one 13.44 um nf = 32 switch and the 0.42 um
replica finger sat 40 mV apart at slow. Fix: every switch, cascode, driver-pair and tail finger is its own
0.42/0.15 instance (m = N with mult = N), as in the replica.

## 2026-12-19 settle missed at tt (37 ns): latch outputs disturbed while holding
Cause: when the register launches the next code (ckl high, latches holding), the rising sb turns on the track
device M2 and shares q's charge with the floating track-pair source node; q dips 110 mV, the 12 uA pfet load is too
weak to restore it, and through the driver the output moves by +3 / -2 mV (about 1 LSB) 36 ns after the update
edge (signoff sim signoff/finestep.toml settle --corner tt; a debug copy with .save all).
Fix: each side's clocked device moved to the drain (between q/qb and its data device), so s/sb cannot reach q/qb
while the latch holds. That alone left a gap at an update edge where the code does not change, with neither path on,
q/qb floating and the output moving 0.76 LSB at slow (settle 30.6 ns at slow); the track and hold clocks now overlap
by one gate delay (ckd = ckl through two inverters drives the hold device, cke = NAND(ckl, ckd) the track devices).
settle 4.18 ns tt, 5.0 slow, 3.84 fast (signoff sim ... settle, the block designer's copy).

## 2026-12-19 whole-macro runs too slow for CI (a 310 ns function run took 4.6 min)
Cause: ngspice's default maximum step is TSTEP (50 ps), and the default sparse solver. Fix: TMAX = 300 ps where
only settled levels are sampled (a 60 ns run: 1358 -> 535 time points, samples within 0.01 mV of the 50 ps run),
KLU (40% faster), gear integration.

## 2026-12-19 fs_latch, reduced-swing form: first cut with separate track and hold currents (settle 30.7 ns at tt)
Cause: the track and hold pairs each had their own switched current; during the one-gate clock overlap the low
side carried twice the current and dipped 0.16 V at every update edge, which reached the switch sources through the
driver and moved the output 1.6 mV even when the code did not change. Fix: one tail device steered by the clock pair
between the track and hold pairs; settle 3.78 ns tt, 4.12 slow (signoff sim ... settle, the block designer's copy).
Still open: the specification's quasi-CML form has no tail source (pending key latch-tail).

## 2026-12-19 glitch rose to 1.65 pV·s at tt with the reduced-swing latch
Cause: the binary cells' dummy input padding had been tuned for the rail-to-rail latch; with the new latch their
switch gates crossed 27 ps (b3) to 46 ps (b0) after the unary cell's. Fix: the dummy counts re-set from a sweep
(b4 3, b3 5, b2 5, b1 4, b0 4); skew within 6 ps at tt, glitch 0.010 pV·s at tt (signoff sim ... glitch).

## 2026-12-19 a 20-sample dnl miss at slow (0.739 LSB, 5 of 20 samples), traced to headroom
Cause: at slow every switch source node sits at about 0.40 V, so the unit cascode has 0.05 V of V_ds against a
V_dsat of 0.11 V and works in triode; each segment's current then follows its own source node (about 12%/V), and the
switches' threshold mismatch moves a segment's node by up to 48 mV between codes 0 and 255. Tried and not kept: a
lower vcn (the unit drain at 0.28 V) cost wake at fast (193 ns, post_wake 1.08 LSB). Fix: open; the switch source
nodes must rise to about 0.48 V at slow (signoff/pending, row dnl).

## 2026-12-19 fs_bias: the full-scale current 3.6% low at slow and 3.5% high at fast
Cause: the two mirror stages' drain voltages differed with the corner (the pfet master line at 0.33 V at slow,
0.94 V at fast). Fix: a low-voltage cascode on the iref input mirror and on the master's sink (their bottom drains at
0.23 V at every corner): 0.987 mA slow, 1.000 tt, 1.013 fast (signoff sim ... function). The fast-wake copy of the
master sink first lacked that cascode and ran 5% high during the one-shot (post_wake 0.51 LSB at fast); it got its own.

## 2026-12-19 fs_replica: the servo woke 216 ns after en at slow (post_wake 0.71 LSB at slow)
Cause: in power-down the reference's pfet diode node sits near vdda; at slow the 2.1 uA mirror had to pull it about
1.1 V down through about 1 pF of gate (pfets w=1 l=4), so the reference current was near zero until about 210 ns
after en. Fix: reference pfets w=0.42 l=1 (same ratio of device counts): the replicas reach 2% of their final vsw by
141 ns at slow (wake bench). post_wake at slow stayed 0.71 LSB: the rest is a 1.2 mV creep of the on output over
450 ns after the step to code 255, not from vsw and not traced yet (signoff/pending, row post_wake).

## 2026-12-19 full_switching missed at fast (0.122 %, then 0.142 % with the reduced-swing latch) and at tt (0.109 %)
Cause: the function bench samples 9.8 ns after a full-scale step, when the off side's cascode source node (which
climbs about 0.43 V) still draws charging current; about 0.07 % of the fast figure is that tail, the steady share is
0.05 % tt and 0.08 % fast. Tried in the replica (fast, function bench): clamp l=12 0.117 %; clamp l=16 with the
reference halved 0.106 % or quartered 0.103 %; a four times lower target 0.084 % tt but 0.105 % fast, with the
servo's unity-gain frequency down to 2.4 to 3.3 MHz. None kept. Fix: open; it needs less capacitance at the off
cascode's source node in fs_sw (signoff/pending).

## 2026-12-19 replica_loop gave no value at slow and fast
Cause: the bench's first draft set its own temperature and models, and then drove en from {vdda} only, so signoff
refused it (a deck must use the corner's {vdd}). Fix: the deck takes models and temperature from signoff and drives
en at the vccd level, {vdd}; 55.4 / 49.4 / 72.7 deg.

## 2026-12-20 the unit cascode in triode at slow (headroom -71 mV), dnl 0.519 LSB
Cause: vcs sat 0.25 V and the switch gate high level V_H 0.18 V under vdda, and vcn held the unit drain at a fixed
0.35 to 0.38 V, so the switch source nodes sat near 0.40 V at slow. Fix: vcs tied to vdda through a pfet switch,
V_H 0.06 V under vdda (R1 l 27.1 -> 9.3), vcn from a diode of the unit's length that tracks its V_dsat: the least
V_ds - V_dsat of the output stack came to 60 mV at slow (signoff sim signoff/finestep.toml headroom --corner slow).

## 2026-12-20 levels alone left ss, 1.62 V, 125 C short (unit cascode -59 mV)
Cause: with vcs at vdda, the spare V_ds of the switch and of the unit cascode add up to a sum that V_H only moves
between them; it was 51 mV against the 100 mV the two need. Fix: two 0.42/0.15 switch and switch-cascode fingers a
unit source (half the current density: the lvt cascode's V_gs 70 mV lower, the switch's V_dsat 35 mV lower), then
R1 l=9.3 to share the rest: 53 mV for the cascode, 76 mV for the switch (headroom --corner slow --at temp=125).

## 2026-12-20 vcs and vcn kept a switching kick into the next period
Cause: at the next update edge after a full-scale step vcs (through a 3.2 kohm switch) held 1.35 mV and vcn (one
diode finger) 0.49 mV of the kick at slow; the off cascodes draw gate current while their source nodes recharge.
Fix: a 200 ohm pfet from vdda for vcs, twelve diode fingers at the same density for vcn: 0.055 and 0.080 mV left
(a scratch copy of the function deck at slow with the lines saved; the recorded run is make bias-kick, doc/sweeps.md).

## 2026-12-20 replica loop gain margin 6.7 dB at slow
Cause: the integrating node x had only its own 35 fF, so the loop's unity-gain frequency sat close to the second
pole. Fix: a 34 fF MIM pad on x halves the unity-gain frequency: 11.4 / 11.9 / 13.7 dB slow / tt / fast, phase
margin 79 to 99 deg (signoff sim ... replica_loop).

## 2026-12-20 full_switching was read on the off cascode's charging tail
Cause: off_side_pct was read 9.8 ns after a full-scale step. Fix: codes 0 and 255 are now held 21 periods and the
share is read at the end of each hold: 0.051 / 0.041 / 0.075 % tt / slow / fast (signoff sim ... function).

## 2026-12-20 settle lost margin with two switch fingers a unit (3.4 -> 5.9 ns at fast)
Cause: when a switch turns off, its lvt cascode goes on charging its source node from the output with a current
that falls roughly as 1/t and scales with the node's capacitance, which the second finger doubled. Not fixed: a
small keep-alive current on each switch-cascode source node is the next thing to try.

## 2026-12-20 linearity read levels one period after steps of up to 255 codes (FC2)
Cause: the off cascodes' tails had not settled: 0.159 / 0.190 LSB of INL / DNL at tt without mismatch, 0.204 /
0.260 at slow with the two-finger switches. Fix: after each code the clock stops low for 40 ns and the level is read
at the end of the pause: 0.0076 / 0.0076 LSB at tt without mismatch, and the levels agree within 0.002 LSB with a
pause of 80 ns (signoff sim signoff/finestep.toml linearity --corner tt --samples 0, first-cut circuit).

## 2026-12-20 hold feedthrough 0.226 LSB at tt
Cause: while the latch holds, the next code's s/sb edges couple through the track pair's gate-drain capacitance
into q and qb (q up about 39 mV, qb down about 56 mV), which moves the driver's tail node and the switch gate
levels. Fix: a neutralization pair in fs_latch (a device with gate s on q, one with gate sb on qb, drain and source
on the output) takes the opposite charge: the next code's part came to 0.062 / 0.059 / 0.072 LSB tt / slow / fast
(signoff sim signoff/finestep.toml settle). Still open: the held output moves 0.23 to 0.39 LSB at every clock edge
whether or not a code is launched, so the row hold_feedthrough is missed (signoff/pending).

## 2026-12-20 fs_latch without a tail: three attempts, none kept
The clocked devices' sources to vss and their gate high level from a rail set by a replica of the clocked device.
Attempt 1 (scratch deck of one segment): a rail from a replica-biased lvt follower, clocked gates powered from it;
the rail-powered pfets rose slowly and the gates overshot the rail by up to 0.2 V, so the two clocked devices
carried three times the latch current or none during the handover: clock-edge kicks of 1.4 to 6.0 LSB (scaled to
the whole DAC), delay about 1 ns. Attempt 2: make-before-break, each clocked gate falling only once the other is
high; no gap, but about 2.5 times the current in the overlap, kicks 1.2 LSB, delay 1.26 ns. Attempt 3 (whole DAC):
fs_ckrail, ten copies of the vbl pfet into ten diode copies of the clocked device with 3.4 pF of decoupling, the
rail at 0.88 to 0.95 V; settle 3.91 / 4.20 / 3.52 ns tt / slow / fast but 6.04 ns at ff, 1.62 V, 125 C, from a 0.62
LSB kick at the latch's closing edge (signoff sim signoff/finestep.toml settle --corner fast --at vdd=1.62
--at vdda=1.62). Three variants against that kick (weaker NAND pfet, more gate capacitance, three times the
decoupling) left it at 0.44 to 0.54 LSB. The latch keeps its one steered tail (pending key latch-tail). The common
cause: two separately set currents hand over at each clock edge.

## 2026-12-20 a re-wake after a short sleep took over 300 ns
Cause: the fast-wake one-shot's capacitor emptied only through its 150 kohm resistor, so after a short sleep it was
still charged and no precharge pulse came. Fix: an nfet on enb empties it within a few ns of en falling; a re-wake
now equals the first wake (signoff sim signoff/finestep.toml rewake, sleeps of 10 ns to 1 us).

## 2026-12-20 power-down current judged while still falling
Cause: after en falls from awake, floating nodes discharge slowly: 0.2 to 3.5 uA in the first microseconds at
fast, still falling 3 % per 100 ns at 2 us. Fix: the powerdown bench runs 20 us from awake (clock stopped low, and
high) and takes the last 2 us window once it is within 1 % of the one before: 0.104 uA at fast.

## 2026-12-20 wake at fast 180 ns: the wake copies kicked the lines when the pulse ended
Cause: each wake copy's drain was cut at the pulse's end but its gate stayed on the shared line, so its gate charge
kicked pline by +64 mV and vbn by -45 mV at fast, which recovered with a time constant near 30 ns. Fixing only the
kicks made slow worse (196 to 209 ns), because the pline kick had masked a vbn overshoot from vcn being low at slow.
Fix: each copy's gate is also cut from its line by a transmission gate, the pulse drivers are four times stronger,
the vbn copy is cascoded like the reference, the supply copies are the mirrors' own device, and the pulse lasts 71 to
80 ns: wake 121 / 188 / 132 ns tt / slow / fast on the bias block of this change before it was joined with the new
output stack (signoff sim signoff/finestep.toml wake).

## 2026-12-20 vbn's error at the end of the precharge above 5 mV
Three attempts: the first cut's precharge 53.4 / 100.8 / 8.2 mV tt / slow / fast; copies cut at their gates with
stronger drivers, -1.5 mV at fast but -148.7 mV at slow (scratch decks); the kept design 24.8 / 87.6 / 8.2 mV
(signoff sim ... wake). Cause at slow: the vcn precharge copy sits about 166 mV low during the pulse and the
reference's cascode carries that error into vbn's target; a four times longer pulse still left 33 mV. Open
(signoff/pending, row vbn_precharge).

## 2026-12-20 drawn switch cells: full-height spines made the switch 3.7 times slower
Cause: 78 um of parallel metal-3 spines put 17.9 fF between gp and gn; b0's switch delay was 1446 ps against
390 ps on the schematic (signoff run signoff/fs_sw_b0.toml). Fix: each spine only as long as its connections, gp
and gn beside the rows and resistors with the vcs track between them, the b0 and b1 gate padding in the switch row:
1105 to 1230 ps over the six cells at tt.

## 2026-12-20 drawn switch cells: shapes doubled, resistors mis-extracted, dummies counted by LVS
Causes: Magic's load picked up the .mag an earlier run had left, doubling shapes and shorting ports; when one Magic
run wrote several cells, every cell after the first had its resistors extracted as res_generic_po; dummy devices
with drain and source on the gate net were counted by LVS. Fixes: the .mag is deleted before drawing, Magic runs
once a cell, and the dummies are poly only past the strip's ends.

## 2026-12-20 settle misses at slow with the drawn cells extracted into the DAC (6.84 ns)
Cause: the gp/gn wiring adds 15.6 to 18.9 fF a b0-sized driver, two to three times the gate load the 56 kohm
driver was sized for, so the driver and switch take 1.1 to 1.3 ns instead of 0.37; and the twelve cells add about
425 fF of wiring on each output against the 150 fF budget. Moving the output tracks away from xp/xn cut u's outp
wiring from 54 to 43 fF but raised outn's and slowed u, so it was not kept. settle 5.82 ns tt, 6.84 slow; glitch
0.071 / 0.069 pV*s (signoff sim signoff/finestep.toml settle|glitch, the cells' layout keys applied in a copy).
Fix: one 0.84/0.15 finger a unit source instead of two 0.42 um fingers (the same width and density), which halves
the rows and their tracks: u's outp wiring 53.7 to 23 fF, gp's 125 to 75 fF; and in the switch rows xp's and xn's
tracks below the strip, src's, outp's and outn's above, so that neighbouring columns' risers never run side by
side (xp 34.8 to 24 fF in u). After a step the off cascode's source node charges through the cascode's
subthreshold current, a tail of about C nVt / t into the load, so xp's and xn's capacitance sets the last part of
settle. settle 4.16 ns at tt with the cells extracted (signoff sim signoff/finestep.toml settle --corner tt, before
the padding below was re-set); the full figures are in the README.

## 2026-12-20 DAC runs on the cells' per-finger extraction took three times as long
Cause: Magic's flat netlist lists every finger (177 devices in fs_sw_u against 13 lines in its schematic); settle
took 577 s at tt against 181 s on the schematic, and CI would have run about two hours. Fix: each cell's own
extraction, layout/fs_sw_ext.tcl (Magic on the GDS, flat, capacitance only, parallel fingers merged, with m and
mult as the schematics have them), set as the cell's `extracted` netlist, which signoff checks against the
schematic; net by net it holds the same capacitance and device widths as the unmerged extraction (compared once
for fs_sw_u). settle at tt took 282 s on it.

## 2026-12-20 a settle figure (5.90 ns at tt) came from another run's netlists
Cause: two `signoff sim` runs of the sign-off configuration were started minutes apart, one of them in a second
checkout with the earlier 0.42 um cells; the run in the project printed the other's figure. Its own deck, run
again by hand with its own cells.spice, gave 4.18 ns. Fix: a separate `--out` a run, runs started apart, and each
run's cells.spice read before its figure is used (tools.md names the hazard).

## 2026-12-20 glitch 3.4 to 3.8 pV*s and settle 8.56 ns at fast with the cells extracted
The first full run with the drawn cells (signoff run signoff/finestep.toml on the 0.84 um cells, switch delays
padded equal in each cell's swdelay bench: 887 to 936 ps at slow) missed two rows. Glitch: -3.40 / -3.85 /
-3.34 pV*s (tt / slow / fast), the same sign at both carries: the binary segments left before the unary one
arrived, about 31 ps early in the DAC although the swdelay benches had them equal; an earlier run with u 50 ps
faster in swdelay gave -1.84 pV*s. The latch drives u's eight driver pairs, whose gate-drain capacitance the gp
swing multiplies, where a binary cell's latch load is mostly padding to vss, so in the DAC u's q edge is slower
than in swdelay's 2 kohm drive. Settle at fast: after the main step the error rose again to +0.65 LSB at 6 ns and
left the band only at 8.56 ns. Node voltages saved in a copy of that run: the off cascode's source (xn) still
rose 15 mV/ns at 5 ns, a subthreshold tail of about C_x nVt / t into the load, 1.3 fF of C_x a unit, over half of
it wiring; nVt is largest hot. A vcn kick from the src dips (13 mV, back in about 3 ns) moved vbn by 0.15 mV, a
smaller part. Fix for the glitch: fingers of 1.68/0.15 (two units a finger) in u, b4, b3 and b2, which halves
their rows and the xp/xn and gp wiring a unit (u's xp 24 to 12 fF, gp 82 to 46 fF); b1 and b0 keep 0.84 um
fingers. The switch-gate padding moved to a row of its own (0.42 um fingers, finer steps) and sets each cell's
switch delay against the extraction, u about 35 ps ahead of the binary cells to answer the latch's slower drive
of it: glitch 0.83 / 0.87 / 0.51 pV*s (tt / slow / fast), 1.20 / 1.29 / 0.85 with the tighter columns of the
next entry. Settle at fast stays open (next entry).

## 2026-12-20 settle at fast, extracted: three attempts, none met (pending)
The off cascode's tail is the whole miss: after a full-scale step the on side is within 0.2 LSB by 3.5 ns, and the
off side's current then decays as about C_x nVt / t, C_x being the capacitance at the cascode's source, largest
hot (fast is 125 C). Attempts, each a run of the settle bench at fast with the cells extracted:
1. One 0.84/0.15 finger a unit instead of two 0.42 um fingers, xp's and xn's tracks apart from the risers of
   their neighbouring columns: 8.56 ns (error +0.65 LSB at 6 ns).
2. Fingers of 1.68/0.15 in u, b4, b3 and b2 (xp/xn wiring a unit halved): 6.57 ns (+0.57 LSB at 6 ns).
3. src's and the outputs' columns 0.09 um from their gates (0.2 before), which shortens the rows and their
   tracks: 6.40 ns. xp's and xn's own columns can't shrink: the lvt cascode's implant must stay 0.415 um from
   the switch's gate (Magic's lvtn.3b failed at 0.09 um), so their junctions stay as they are.
Kept: 3. What would end the tail sooner is more current into the off side's node than its cascode's subthreshold
current (the off-side share is bounded at 0.1 % by full_switching) or less capacitance there than the two
devices' own; neither was found within the cell as drawn. With 3 kept and the switch delays set again: 6.41 ns at
fast, 3.82 at tt and 4.57 at slow (signoff run signoff/finestep.toml).

## 2026-12-20 powerdown gave no figure on the joined design
Cause: with the new output stack the current after en falls from awake still fell 10 % a 2 us window at 20 us
(0.148 then 0.133 uA at fast), so the settling rule refused it. Fix: 40 us runs; 0.118 uA at fast (signoff sim
signoff/finestep.toml powerdown --corner fast).

## 2026-12-20 hold_feedthrough missed at every corner (0.22 to 0.28 LSB): the latch's idle pair was recharged from q
Cause: fs_latch steered one tail between its track and hold pairs at their sources. The idle pair's source node
floated up to its zero-current level and its clock edge kicked it 0.28 V higher; at each handover it discharged
0.59 V into the tail, taking the current from the low output's load for about 0.1 ns, so q jumped 84 mV and,
through the driver's off device, the on switch's gate and the src nodes, the output moved 0.78 mV with no code
launched (tt, nodes saved in a copy of the settle bench). Attempts: on the old latch, capacitance on the tail node
(worse), half-width clocked devices (0.67 mV) and kick-cancelling dummies (0.98 mV); drain steering with full-width
steering devices (0.59 to 1.10 mV with various clock chains); kept: each pair its own tail, minimum-width devices
steering its drain current to q/qb or to a dump load equal to q's load, a skewed NAND and a fast ckd. hold_feedthrough
0.079 LSB tt, 0.143 slow, 0.126 fast, 0.152 at ss, 1.62 V, 125 C and 0.091 at ff, 1.62 V, 125 C (signoff sim
signoff/finestep.toml settle). What is left comes from the steering devices' gate-drain coupling: about 30 mV common
mode on q/qb at the falling ckl edge, with the two clock kicks 0.2 ns apart. Open (signoff/pending). The second
tail in each latch raises active power by about 0.5 mW (5.8 mW at tt).

## 2026-12-20 operating points failed on the extracted cells: the dummy gates floated
Cause: the dummy poly at the ends of each row touched nothing, so each was a node held only by capacitance; the
operating point was singular (ngspice: "singular matrix: check node xdut.xs_u3.a_5008_5485#"), fell back to a
transient start after gmin and source stepping, and some linearity samples took 300 to 400 s instead of 100 s.
Fix: every dummy is tied to vss through a poly contact, top and bottom in turn; no extracted node is left with
capacitance only (counted in each cell's netlist).

## 2026-12-20 off_side_pct read to three digits
Cause: ngspice's meas keeps 7 significant digits of the outputs' voltages, so the off side's 0.22 mV drop under
1.8 V kept about 3, and the deck read 0.056083 % at both codes against 0.056197 %. Fix: the function deck writes
the waveform at 16 digits (`set numdgt=15`, wrdata) and meas/function.tcl interpolates it (signoff sim
signoff/finestep.toml function --corner tt, the old deck against the new).

## 2026-12-20 ngspice's meas avg divides by the span of its samples, not the window's
Cause: over an exact window it averaged the points inside it and divided by their span (0.8608 against 0.8624 on a
scratch RC deck). Fix: meas/power.tcl integrates the exact window; at tt only the logic supply's power moved, in
its sixth digit.

## 2026-12-20 Tcl read 010 as octal
Cause: Tcl's own number reading takes a leading zero as octal and accepts hex. Fix: meas/table.tcl reads decimals
only (test table-9).

## 2026-12-20 the sequencer synthesised to an isolation cell
Cause: Yosys's mapping on the kit's Liberty chose sky130_fd_sc_hd__lpflow_isobufsrc_1, a power-domain isolation
cell, for a counter gate. Fix: scripts/gen_sequencer.tcl keeps the probe and lpflow cells out of the mapping, as
the stock flow's sky130hd platform does.

## 2026-12-20 the reset test read every output unknown
Cause: en was declared low from time zero, so the flip-flops never saw the falling edge that fires their reset in
simulation; on the synthesised cells, samples 1 ns after en fell also fell inside the cells' unit delays. Fix: the
test starts en unknown and drives it low, as at power-up, and samples 5 ns after the last change.

## 2026-12-20 the flow's timing report stopped
Cause: this OpenROAD's timer names its corners scenes, and `report_worst_slack -corner` stopped the report
(STA-0562). Fix: flow/slack.tcl reads `sta::worst_slack -scene`.

## 2026-12-20 the model's segment delays were ignored
Cause: Icarus never matched a `case` on a string, so every segment delay stayed zero and the model settled in
2.58 ns at tt against the transistors' 3.82 ns. Fix: plain `if`s on the parameter's name.

## 2026-12-20 one fast part did not follow the switch current's rise
Cause: a single first-order part with the measured C_L gave a full-scale settle of 4.45 ns against 3.85 ns at tt
and 3.75 against 7.4 ns at fast: the switch current rises in an S and overshoots by about 2 %. Fix: a third,
middle part in the model, fitted with the others to the sum of the block run's single-segment steps. Its share
(about -2.5) is a fitted shape, not a physical charge.

## 2026-12-20 the switch cell alone shows too little tail for the model
Cause: driven alone as in benches/swdelay.inc at fast, the unit cell's tail is 1.0e-3 of its step at 5 ns
against 2.2e-3 in the macro's staircase, so runs of the cell alone could not give the model its tail. The model's
block run is the macro's staircase (benches/model_blocks.sp).

## 2026-12-20 model_settle 17.7 % at fast (first attempt)
The model settled in 7.54 ns against the transistors' 6.41 ns at fast (tt 0.88 %, slow 1.69 %), its step being the
sum of a staircase's single-segment steps (codes 0, 32, ..., 224, 240, ..., 255). Read then as the off output sitting
lower in the staircase than after a full-scale step, so that the off cascode's tail was larger there (7.4 ns in the
raw sum, before any model); the second attempt showed that reading wrong.

## 2026-12-20 model_settle 20.9 % at fast with the segments timed near the ends of the code range
We timed u4..u1 on their way down to 0 and u5..b0 on their way up to 255, so that the output each leaves carries at
most 96 units: 7.75 ns, 20.9 %. In that block run the residual at 6 ns of the steps of u2..u7 stayed at 0.26 to
0.29 % whether the output left carried 31 or 223 units; only the steps that end at code 0 or 255 came near the
full-scale step's (u1 32 -> 0: 0.22 %; the full-scale step 0.22 % down, 0.20 % up). So the output's level was not
the cause (signoff sim signoff/finestep.toml model_settle --corner fast).

## 2026-12-20 model_settle at fast met: the step's shape from the steps that end at code 0 or 255
Cause: single-segment steps that end away from codes 0 and 255 had a larger tail at fast than the full-scale step
(0.27 to 0.29 % at 6 ns against 0.21 %); why was not traced, as no node voltages were saved. Fix (third attempt):
the block run's staircase 128 96 64 32 0 16 0 8 0 4 0 2 0 1 0 159 191 223 255 with 25 ns pauses (as long as before);
the shape from u1 (32 -> 0), u7 (223 -> 255) and each binary segment's w -> 0, the end states of a full-scale step,
with u2..u6 taking the mean of u1's and u7's. The full-scale step itself is not used. model_settle 2.25 % tt,
1.79 % slow, 3.21 % fast; sfdr 69.5 / 68.4 / 69.5 dBc (signoff sim signoff/finestep.toml model_settle|model
--corner tt|slow|fast). With the shorter fit window the model_params test recovers its planted tail less closely
(0.459 % against 0.4 %, within its 15 %).

## 2026-12-20 the results table showed a row's last sample, not its worst
Cause: the Tcl results_table kept each row's values with `dict lappend` under the row alone, so the corner and its
value went into one flat list and reading it back by corner returned the last of the 20 samples (dnl 0.078 LSB at
tt in place of 0.186) and the last of the supply rows' two temperatures. Fix: a list a row and corner; the table of
the CI run of 0b54051 was written again from its values.csv.

## 2026-12-20 the wake bench's late run took the same update edge as the early one
Cause: with en at 20.2 ns, 0.2 ns after the update edge, the sequencer's first flip-flop still took en at slow (its
window reaches about 0.4 ns past the clk pin's edge), so both runs gave ready 181 ns and the latest ready went
unmeasured (signoff sim signoff/finestep.toml wake --corner slow, ready read from the run's files). Fix: the late
run's en at 20.6 ns; ready 181.1 and 190.3 ns at slow in CI.

## 2026-12-20 the wake bench ran out of its 30 minutes under load
Cause: with the machine oversubscribed (load 12 to 14 on 8 cores) one run of the wake deck took 21 minutes, and
signoff stopped the bench at 30 (signoff sim signoff/finestep.toml wake --corner slow). Fix: wake and rewake get
`minutes = 45`; on the CI run they took 19 to 23 minutes.

## 2026-12-20 keep-alive sinks: 0.42/20 pairs do not simulate at slow
Cause: the kit's nfet_01v8 bin for w 0.42 um and l 8 to 20.2 um has a Pclm that the ss corner's wider active
region turns negative from about l = 18.8 um (-0.0043 at l = 20), so ngspice stops at its parameter check (an
operating point of one 0.42/20 device on a 1.5/4 diode at 3.92 uA, slow corner). tt and fast run. Fix: the three
smallest cells take two 0.42/18 in series a side, 0.74 / 1.5 / 2.9 % of the segment at tt in b2 / b1 / b0.

## 2026-12-20 keep-alive sinks: the first placement slowed b0 by 110 to 150 ps
Cause: the sinks' columns first stood right of the gp and gn spines. In the three smallest cells the switch row
ends about 7 um short of the widest row, so xp's and xn's metal-2 runs to the columns were 13 to 16 um long and
side by side: about 2 fF more on each x node (0.3 to 0.9 fF of wiring before), which the newly-on side must
discharge before its current reaches the output, and the gp and gn tracks to the resistors grew too. Switch delay at tt: b0 729 to
840 ps, b1 758 to 829, b2 727 to 759, u 682 to 650 (signoff sim signoff/fs_sw_*.toml swdelay). Under the q and qb
spines, the next place tried, q took 0.46 fF more in b3 to b0, a load the latch sees and swdelay does not. Fix: the
columns left of the rows, under t's and vbn's spines, clear of q's and qb's tracks; x gains 1.2 fF, q 0.08 fF in
b3 to b0, and the gate padding was set again.

## 2026-12-21 keep-alive sinks: series stacks in b3 to b0 slowed the wake by 28 ns
Cause: the b3 sinks (two 0.42/12 in series) and the b2, b1, b0 sinks (two 0.42/18 in series) slowed vbn's final
settle: at ss, 1.62 V, 125 C its error 190 ns after en was 3.3 mV against 1.6 mV without sinks, the wake took
203 ns against 175, and at the slow corner 178.7 ns against 148.2 (signoff sim sweeps/finestep_crossings.toml wake
--corner ss_hot; signoff sim signoff/finestep.toml wake --corner slow). The same runs with the sinks' gates at vss
settled as before, and with a single 0.42/6 in b3 to b0 vbn's error was 1.7 mV at 190 ns (a 400 ns wake run at
ss_hot). Fix: b3, b2, b1 and b0 take the unary cell's 0.42/6 a side, 2.2, 4.4, 8.8 and 17.6 % of their segments;
their switch delays at tt moved from 701, 711, 758 and 719 ps to 678, 675, 711 and 657 ps (signoff run
signoff/fs_sw_*.toml), u's and b4's are unchanged, and the four cells pass DRC, LVS and extraction again.

## 2026-12-21 linearity read wrong codes in 4 of 60 samples with a looser charge tolerance
Cause: with `.options chgtol=1e-13` in the levels deck, four mismatch samples (tt 12 and 13, slow 11 and 14) read
another code's level at some pauses (tt sample 12 read code 160's level at code 32), giving dnl up to 139 LSB; the
nominal runs that had shown the levels within 1 uV were right (CI of c702aa6, stopped in its spec check). The
earlier CI, on the same samples without the option, read every code. Fix: the levels deck keeps the default
tolerance; the other decks that take the option run no mismatch samples, and their rows judge each run.

## 2026-12-21 fs_latch: a latch with mismatch lost its held state (dnl_hold 36.5 LSB at tt)
Cause: the cross-coupled hold pair sat under its drain-steering devices, whose gates (ckd) are at vdda. The on
device's drain was one steering V_gs below vdda and its source one V_gs below the high output, so the two drops
nearly cancelled and it kept 36 to 66 mV of V_ds (V_ds - V_dsat -139 to -216 mV at tt, slow, fast and ss, 1.62 V,
125 C; a one-latch scratch deck). With so little loop gain the mismatch of the short hold and steering devices, not
the stored state, set where the latch settled: in 6 of 20 samples at tt one segment drifted to a fixed state or to
balance within 5 ns of the closing edge, with s and sb static (signoff sim signoff/finestep.toml linearity --corner
tt --samples 20, once the bench read each code while the latches hold), and in a scratch deck of four logic blocks
with 48 latches, 7 of 48 latches flipped at ss, 1.62 V, 125 C with the passives high. The linearity bench had read
its levels with the clock stopped low, the latches transparent, so it never saw a hold state with mismatch.
Attempts, each judged by the settle bench at ff, 1.62 V, 125 C with the latch swapped into a copy of the run
(hold_feedthrough was 0.045 LSB there before):
1. Four times wider nfet_01v8_lvt steering devices over the same pair: the on device kept only 9 mV over V_dsat at
   ss, 1.62 V, 125 C, and the steering devices' gate-drain coupling, now four times the track side's, moved the
   held output 0.133 LSB at the clock edges.
2. The hold tail steered at the pair's source, below it, so that the on device's V_ds is its V_gs less the swing:
   0.102 LSB, from the idle pair's source node that floated and was recharged at each edge; with a keep-alive on it
   and a copy of the on device on the dump side 0.077 to 0.082 LSB, still twice the old kick at the update edge,
   because the steering devices sat in triode under the pair's source.
3. Kept: the pair and the dump side's copy as nfet_01v8_lvt w=1, which lifts their common source so the steering
   devices stay saturated, keep-alives of about 3.5 uA (0.42/1 from vtb) on both sides, and loads of 18 kohm so
   that the swing stays 0.48 V at tt. hold_feedthrough 0.050 / 0.076 / 0.068 LSB at tt / slow / fast and 0.051 at
   ff, 1.62 V, 125 C (0.035 / 0.067 / 0.064 and 0.045 before), settle 3.72 / 4.43 / 3.99 ns, glitch 0.662 / 0.793 /
   0.819 pV*s, hold_margin unchanged (signoff sim signoff/finestep.toml settle, glitch and function at each
   corner). In the one-latch deck the on device keeps 140 to 460 mV over V_dsat at the three corners and at
   seven supply, temperature and passives crossings; at ff, 1.98 V, 125 C with the passives high, where the swing
   is 0.65 V, it sits at V_dsat, while its partner stays off by the full swing.
4. Results on transistors with mismatch (signoff sim signoff/finestep.toml linearity --corner C --samples 20, the
   hot rows' runs included): dnl_hold at most 0.237 / 0.391 / 0.209 LSB at tt / slow / fast and 0.181 at ss,
   1.62 V, 125 C, against 36.5 LSB before (19 samples at tt: sample 9 read no code, next entry); dnl and dnl_hold
   agree within 0.006 LSB in each of the 119 runs. The slow corner's dnl rose from 0.219 to 0.387 LSB in sample 12
   on both reads: the added latch devices shift the kit's mismatch draws of every device after them in the netlist,
   so the samples are new draws. The CI of 76f73fc gives the same figures, tt sample 9 included, and `make
   latch-hold` flipped none of its 2,688 latches (`doc/sweeps.md`).

## 2026-12-21 linearity tt sample 9 read no code: the sequencer's ready started low
Cause: on the new latch the operating point of that sample failed dynamic gmin stepping and fell back to true gmin
stepping, which drops nodesets, so `.nodeset v(ready)=1.6` was lost and ready started low. The sequencer then held
mid-code for the whole run and every level read the same (the bench's reader failed on the zero full scale, so the
run gave no value). Four of 120 such runs fell back this way. Fix: `benches/enable.inc` also holds the ready
flip-flop's master and slave nodes set while the operating point is found (`.ic`), which released that sample's
codes and let its operating point converge by dynamic gmin stepping (a copy of the run); in the CI of 76f73fc all 80
linearity runs read their codes.
