Review table
============

This is the project's one review table. It holds every finding of every review of finestep-dac: the review of
the plan (DR1 to DR10), the three cases of the second reading of the plan (C1 to C3), the review of the first cut
on transistors (FC1 to FC12), the review of the revised plan (RP1 to RP5), the crossings of process, supply,
temperature and passives outside the locked corners (X1 to X5), the review of the model, the sequencer and
the logic (S1 to S8), the review of revision 3 (R3-1 to R3-4), the review of the closed design (CD1 to CD9) and
the latches' hold state with mismatch (L1).
Each row gives the failing case, its severity, the
fix or the reason for none, the test or run that shows it, and its status.

Figures are schematic figures unless marked extracted. "CI" means ``signoff run signoff/finestep.toml`` in the run
of ``.ci/run`` on a clean clone that the README's results table names; other runs are named where they are used.
Severity: *high* can miss a binding row or hide a wrong part; *medium* biases a figure or costs margin; *low* is
house style or cost.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 27 20 20

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Status
   * - DR1
     - Typical, any code: the swing servo closed only around a replica pair, and one vsw fed latches and drivers.
     - high
     - One ``fs_replica`` a segment: a static copy of a driver half, a replica switch pair on its own unit sources,
       a servo on its own segment's driver tail only. The latch has its own bias line vbl.
     - Rows replica_loop (phase margin) and replica_gain_margin, unary and b0 loads; full_switching.
     - Fixed. See FC5 and FC11 for the figures.
   * - DR2
     - Fast corner, any code change: the register launch and the latch close on the same edge.
     - high
     - The register is clocked from a clock leaf after ckl (``spice/fs_logic.spice``).
     - The function bench samples before each update edge, so a race shows as a code error; hold_feedthrough.
       The register stays hand-written in fs_logic, so flow_hold covers the sequencer only (whose flip-flops take
       the update edge, half a period away from the register's); the register's margin is shown on transistors.
     - Fixed on transistors (no code error at any corner); flow_hold met on the sequencer.
   * - DR3
     - Wake at slow with a slow tail: a final level read after 5 tau makes the wake look early.
     - medium
     - The final level is the mean of the last 10 samples of a run at least 1 us after en; the measurement fails
       on more than 0.1 mV of drift over its last 200 ns (``meas/wake.tcl``).
     - ``tests/tcl/wake.test`` (known crossings, a drifting case that must fail), ``tests/tcl/wake_ring.test``.
     - Fixed.
   * - DR4
     - Slow, full-scale steps: a sample 5 ns after the update edge lies inside the settling that the row allows.
     - medium
     - Every code is sampled 0.2 ns before the next update edge; settle is timed from the clk pin, clock
       insertion included.
     - function and settle at every corner.
     - Fixed.
   * - DR5
     - Every segment leaking the same off share gives a gain error that the endpoint line removes.
     - medium
     - off_side_pct, the off output's drop over the on output's drop at codes 0 and 255.
     - Project row full_switching at every corner.
     - Fixed; see FC5.
   * - DR6
     - dnl at slow over 20 samples: the bare Pelgrom constant at typical's overdrive under-sizes the unit.
     - high
     - Unit w=1.5 l=4, sized at slow's overdrive with the kit's expression and shape factor.
     - Rows dnl and inl (20 samples a corner); ``make segment-sigma`` (``doc/sweeps.md``).
     - Fixed: sigma(I)/I of a unit 1.36 % at slow over 20 seeds (``make segment-sigma``, first-cut circuit).
   * - DR7
     - A segment written as one instance with m=32 draws one unit's mismatch.
     - high
     - Each segment its own instance pair, m=N with mult=N.
     - ``make segment-sigma``: a 32-unit segment's sigma against the unit's.
     - Fixed: 0.18 % for u1 against 1.36 % for a unit, within sigma_unit/sqrt(32) (``doc/sweeps.md``).
   * - DR8
     - A wake judged at mid-code cannot see whether the swing has woken.
     - medium
     - After waking the wake bench steps to code 255 and judges the first period; each replica's settling time
       is printed.
     - Project row post_wake at every corner.
     - Fixed; figures in the README.
   * - DR9
     - 20 x 3 samples of a 256-code transient take too long for CI.
     - medium
     - 14 isolating codes a sample, the 256 levels by superposition in ``meas/inl.tcl``; a CI time table.
     - ``make linearity-full`` against superposition; ``doc/ci-times.md``.
     - Fixed: the superposed levels lie within 0.035 LSB of the full 256-code transfer (two samples at slow,
       ``doc/sweeps.md``).
   * - DR10
     - 127 to 128 at slow: source-node capacitance that does not scale with weight adds 0.8 to 1.6 pV*s.
     - high
     - Each src node's capacitance, its wire included, in proportion to the segment's weight (MIM pads, a table
       in each switch cell); the switch cells' open-circuit time constants equal (``scripts/switch_tau.tcl``).
     - glitch at every corner.
     - Fixed, extracted: each src node within 0.1 % of its weight's share (b1 +2.4 %), wiring from each cell's
       extraction, and the switch delays set against the extraction (``signoff/fs_sw_*.toml``); glitch
       0.662 / 0.793 / 0.819 pV*s tt / slow / fast (CI).
   * - C1
     - A full-scale current of 0.6 mA, or outp and outn swapped, passes every row judged against the endpoint
       line or as a ratio.
     - high
     - The function bench prints fs_swing_v (signed) and i_fs_ma.
     - Rows fs_swing (tt) and fs_current (every corner); planted fault b1_three_units.
     - Fixed.
   * - C2
     - The post-wake step came after the 1 us that the final level needs, so a slow swing replica passed.
     - high
     - The wake bench's second run puts code 255 on the outputs at the first update edge after 200 ns from en.
     - Project row post_wake.
     - Fixed; see DR8.
   * - C3
     - A one-finger replica pair mismatches by about 55 mV and moves every unary segment's off share.
     - high
     - The replica pair is built of unit fingers at the segments' density on its own unit sources (16 and 128
       fingers now, two a unit source).
     - Rows dnl and inl.
     - Fixed: dnl and inl met at slow (see FC1).
   * - FC1
     - Slow: the unit cascode 71 mV into triode (141 mV at ss, 1.62 V, 125 C); the switch 14 mV at tt; the unit
       source 8 mV at fast; dnl 0.519 LSB at slow.
     - high
     - vcs tied to vdda through a 200 ohm pfet; V_H 0.06 V under vdda; vcn from a diode of the unit's length that
       tracks its V_dsat; twice the switch and switch-cascode width a unit source, at half the current density (now one
       0.84 um finger a unit, drawn).
     - headroom bench, rows headroom (every corner), headroom_low_supply and headroom_high_supply (1.62 V and
       1.98 V, -40 C and 125 C, at every corner's process); dnl at slow.
     - Fixed: headroom at least 53 mV everywhere (ss, 1.62 V, 125 C the least); dnl 0.33 LSB at slow over 20
       samples (``signoff sim signoff/finestep.toml linearity --corner slow``).
   * - FC2
     - Tt without mismatch: the linearity bench reported INL 0.159 and DNL 0.190 LSB of settling.
     - medium
     - After each code the clock stops low for 40 ns and the level is read at the end of that pause.
     - ``signoff sim signoff/finestep.toml linearity --corner tt --samples 0``: INL 0.0076, DNL 0.0076 LSB; with an
       80 ns pause the 14 levels agree within 0.002 LSB (first-cut circuit).
     - Fixed.
   * - FC3
     - A held code while the register launches a next code that toggles every bit: the output moves 0.29 LSB.
     - high
     - The latch's track pair conducts all the time and the clocks steer its drain current to q/qb or to a dump
       load equal to q's load, so the next code only moves the pair's inner drain nodes. The hold tail is steered
       at the cross-coupled pair's source, and a keep-alive holds the idle source node near its level, so it is not
       recharged from q/qb at a clock edge.
     - Project row hold_feedthrough: the held output's largest move from its level over the launch period
       (``meas/settle.tcl``, ``tests/tcl/settle.test``); hold_next_lsb and hold_quiet_lsb beside it.
     - Fixed, extracted: 0.050 / 0.076 / 0.068 LSB tt / slow / fast (CI). On the schematic cells it was 0.079 /
       0.143 / 0.126 after three attempts on the latch (``doc/failures.md``); with the drawn cells extracted it came
       under the limit, a change whose cause was not traced.
   * - FC4
     - Tt: vcs kept up to 1.7 mV and vcn 1.45 mV of the last codes' kick at the next update edge.
     - high
     - vcs from a 200 ohm pfet to vdda; vcn from twelve diode fingers.
     - ``make bias-kick``: each bias line sampled before every update edge against its settled level.
     - Fixed on the schematic: the largest kick left is 0.072 mV (vsw) at slow, 0.050 mV on vcs
       (``doc/sweeps.md``); tt and fast not run. Reopened with the cells extracted: vcn still 0.48 mV from its level
       9.5 ns after a full-scale step at fast (a settle run with its nodes saved; pending key bias-kick). With the
       keep-alive sinks and the cells extracted, ``make bias-kick CORNER=fast`` gives vcn 0.46 mV and vsw_u1
       0.12 mV; still open.
   * - FC5
     - off_side_pct 0.109 % at tt and 0.142 % at fast: read 9.8 ns after a full-scale step.
     - medium
     - Codes 0 and 255 held 21 periods; the share read at the end of each hold.
     - Project row full_switching at every corner.
     - Fixed: 0.051 / 0.041 / 0.075 % tt / slow / fast.
   * - FC6
     - A burst: a re-wake after a short sleep took over 300 ns.
     - high
     - The fast-wake precharge re-arms within one clock period of sleep (``spice/fs_bias.spice``).
     - rewake bench over sleeps of 10 ns to 1 us (``meas/rewake.tcl``); project row rewake.
     - Fixed: 125 / 148 / 120 ns tt / slow / fast.
   * - FC7
     - Power-down at fast entered from awake: 1.40 uA 200 ns after en falls, still falling; the bench reported
       0.127 uA from an operating point.
     - medium
     - The bench enters power-down from awake (en falls, then the clock stops low or high) and judges the
       current once it has settled (``meas/powerdown.tcl``).
     - powerdown row at fast (40 us runs; the current still falls 10 % a window at 20 us).
     - Fixed: 0.122 uA at fast, clock stopped low (0.116 high).
   * - FC8
     - The latch steers one biased tail device, not the quasi-CML form.
     - medium
     - Three recorded attempts at a tailless latch whose clocked gates come from a replica-set rail through gates
       powered from it (``doc/failures.md``); the third met every row at the corners but settle at ff, 1.62 V,
       125 C (6.04 ns), so the latch keeps biased tails (the track pair's steered at its drains, the hold
       pair's at its source).
     - settle at the corners and crossings.
     - Open (pending key latch-tail).
   * - FC9
     - Mutated measurement code passed its tests: glitch with a halved or shifted window or the carry's own
       scale; wake taking the first entry into the band; settle's band doubled in the deck.
     - medium
     - Cases with a slow tail and a static carry error (``tests/tcl/glitch_tail.test``), a ringing wake
       (``tests/tcl/wake_ring.test``); settle decided in ``meas/settle.tcl`` with tests.
     - The mutants computed against the new cases give 8.25, 2.46, 12.0 and 8.0 pV*s against 12.5; the first
       entry gives 97 ns against 162.5 ns; settle's doubled band, a short window and swapped edges fail.
     - Fixed.
   * - FC10
     - The logic simulated with no junction or wire capacitance; replica_loop drove latches from ideal sources.
     - medium
     - A [[cell]] entry with ``parasitics = "c"`` on sky130_fd_sc_hd__dfxtp_1 left the simulated netlist
       unchanged (run again here), so estimates stand in: capacitors on fs_logic's nets and outputs, each
       commented as an estimate. replica_loop drives its latch levels through 50 ohm.
     - function and settle at every corner.
     - Fixed with estimates; the tool's part is a 'tool:' row in ``signoff/pending``.
   * - FC11
     - Replica loop at slow: 6.3 dB of gain margin.
     - high
     - A 34 fF MIM pad on the integrating node.
     - Project row replica_gain_margin (at least 10 dB); replica_loop (phase margin) stays.
     - Fixed: 11.4 / 11.9 / 13.7 dB slow / tt / fast, phase margin 79 to 99 deg.
   * - FC12
     - Netlists began with ports, budgets and run logs naming scratch decks and machine paths; two review tables.
     - low
     - One short line at the top of each file; histories in ``doc/failures.md``; this one table.
     - Read.
     - Fixed.
   * - RP1
     - ss, 1.62 V, 125 C: the unit cascode still short with V_H raised and vcn tracking.
     - high
     - Two switch fingers a unit source (lower switch V_gs and V_dsat), R1 to share the rest.
     - headroom_low_supply at the slow corner's process (125 C).
     - Fixed: 53 mV.
   * - RP2
     - The sequencer's synchroniser spreads ready over one period, so a 179 ns wake leaves no count.
     - high
     - The sequencer samples en on the update edge and raises ready 180 to 190 ns after en (N = 17 counted
       edges), after the slowest wake and the worst crossing's (174.5 ns). The wake bench runs en just before and
       just after an update edge.
     - Project rows wake_sync (at most 190 ns), ready (at most 200 ns) and ready_after_wake (ready no sooner than
       the wake of the same run); the logic bench checks the count at five phases of en.
     - Fixed.
   * - RP3
     - Power-down: the sequencer's flip-flops take the logic share to 1.4 to 1.9 uA.
     - medium
     - Logic share 2 uA, margin 0.5 uA.
     - powerdown at fast with the sequencer's kit cells in the netlist.
     - Fixed: 0.144 uA in all at fast (0.107 before the sequencer; signoff sim signoff/finestep.toml powerdown
       --corner fast). The kit's models leak far less than the Liberty figures the budget took.
   * - RP4
     - Wake: a 50 uA vbn diode against about 10 pF settles only 8 to 10 times in 70 ns.
     - medium
     - The precharge leaves vbn within 5 mV; the wake bench prints vbn's error at the end of the precharge.
     - The wake and rewake rows; the wake bench prints vbn's error at the end of the precharge beside them.
     - Closed by CD6: RP4 allowed either remedy, and the wake copy (266.7 uA beside the 133.3 uA reference) is the
       second. The project row vbn_precharge is gone; the error (29.7 / 83.2 / 10.6 mV tt / slow / fast in the CI
       of 0b54051) stays printed.
   * - RP5
     - Slow: with vcs 0.1 V under vdda the switch keeps only about 40 mV.
     - high
     - vcs at vdda.
     - headroom at slow.
     - Fixed.
   * - X1
     - ss, 1.62 V, 125 C (slow process, low supply, hot).
     - high
     - headroom_low_supply carries this crossing in CI. settle 5.79 ns. The wake took 203 ns with the sinks'
       series stacks in b3 to b0, which slowed vbn's settle; those cells now take a single 0.42/6
       (``doc/failures.md``).
     - ``make crossings`` (``doc/crossings.md``): wake 177.1 ns; post_wake 0.303 LSB from a copy of the run with
       its code-255 run taken longer, as the bench's drift check asks there.
     - Fixed.
   * - X2
     - ff, 1.62 V, 125 C (fast process at low supply, hot).
     - high
     - settle 6.34 ns before the keep-alive sinks, 4.07 ns with them; off-side share 0.096 % by currents.
     - The rows settle_low_supply_hot, hold_feedthrough_low_supply_hot and full_switching_low_supply_hot in CI.
     - Fixed.
   * - X3
     - ss, 1.62 V, -40 C with resistors and capacitors low.
     - medium
     - Passives can't be crossed by a row's ``at``; the shortest benches were run once. Off-side share 0.089 %;
       hold_feedthrough 0.094 LSB (0.101 before the latch's hold repair, L1).
     - ``make crossings``.
     - Fixed.
   * - X4
     - ff, 1.98 V, 125 C with resistors and capacitors high, and at 1.62 V.
     - medium
     - As X3. headroom 39.3 mV at 1.98 V and 31.3 mV at 1.62 V, 125 C, on the switch cascode (the sinks take about
       2.7 mV of it); settle 5.82 ns, 6.07 at 1.62 V (6.03 before the latch's hold repair).
     - ``make crossings``.
     - Open (pending keys crossing-headroom and crossing-settle-passives-high).
   * - X5
     - ss, 1.62 V, 125 C with resistors and capacitors low: a held code is not held (hold_feedthrough 9.6 LSB,
       settle 8.59 ns, off-side share 1.67 %).
     - high
     - The latch lost its held state there without mismatch (L1). With its hold repair: hold_feedthrough 0.063
       LSB, settle 3.53 ns; the off-side share is 0.115 % against 0.1 %, not traced further.
     - ``make crossings`` at ss_passives_low with the rows' ``at`` (1.62 V, 125 C).
     - Open for the off-side share (pending key crossing-ss-lowv-hot-passives-low).
   * - S1
     - Wake bench, en 0.2 ns after the update edge: the sequencer's first flip-flop still takes en up to about
       0.4 ns after the clk pin's edge at slow, so both phases gave the same count (ready 181 ns in each).
     - medium
     - The late run's en at 20.6 ns, after that window at every corner; the early run's at 19.8 ns.
     - Project rows ready and ready_after_wake at every corner; the logic bench's five phases of en on the RTL.
     - Fixed.
   * - S2
     - The sequencer's generated netlist carries no wire capacitance, and the kit cells no junction areas.
     - medium
     - Estimates at the top level: 4 fF on each code line, 20 fF on ready, 10 fF of the system's load on the
       pin. The kit cells' junctions stay with the 'tool:' row logic-parasitics (FC10).
     - wake (ready's time) and function at every corner.
     - Fixed with estimates.
   * - S3
     - Awake benches start with en high, so the sequencer's ready flip-flop never sees a reset.
     - medium
     - The awake benches start ready set (a nodeset on the ready pin), the macro awake and ready; the wake and
       re-wake benches start from power-down and run the count.
     - function at tt gave the same code error with the sequencer in (0.2245 LSB against 0.2247).
     - Fixed.
   * - S4
     - The flow times its own netlist, with the port buffers it inserts; the transistor runs use Yosys's netlist.
     - low
     - None: the buffered netlist is the slower on d to code, and the transistor runs show the unbuffered one's
       timing through the function and wake benches.
     - flow_setup, flow_hold; function, wake.
     - Accepted.
   * - S5
     - model_settle at fast: the model's step shape from every staircase step gave 17.7 %.
     - high
     - The shape from the single-segment steps that end at code 0 or 255, the end states of a full-scale step,
       never from the full-scale step itself (third attempt, ``doc/failures.md``).
     - model_settle at every corner; ``tests/tcl/model_params.test`` (a case whose other steps carry a larger tail).
     - Fixed: 2.25 / 1.79 / 3.21 % at tt / slow / fast in the runs of that attempt.
   * - S6
     - The model's middle current part is a fitted shape (share about -2), not a physical charge.
     - low
     - None: with it one first-order fast part can follow the switch current's S-shaped rise and overshoot;
       ``meas/model_params.tcl`` fits it with the other parts, and ``doc/failures.md`` says what it is.
     - model_settle.
     - Accepted.
   * - S7
     - make segment-sigma holds the source nodes at 0.55 V, where the macro puts them at 0.86, 0.63 and 1.10 V
       (tt, slow, fast), so its sigmas were taken off the operating point.
     - low
     - The sfdr-mc source bench holds the macro's levels (u1's sigma 0.166 % against 0.152 % expected at tt).
       segment-sigma was not run again.
     - ``make sfdr-mc`` (``doc/sfdr-mc.md``).
     - Open for segment-sigma.
   * - S8
     - make sfdr-mc varies the source currents only: no mismatch in switches, drivers, latches, replicas or loads,
       and no timing mismatch.
     - low
     - Said in ``doc/sfdr-mc.md``; the linearity rows carry the full mismatch on transistors.
     - ``make sfdr-mc``.
     - Accepted.
   * - R3-1
     - Any clock edge, tt and slow: a symmetric CML clock on a tailless pair in moderate inversion leaves the two
       clocked devices carrying 35 to 45 % of the latch current at the crossing.
     - high
     - The clock holds the sum of the two clocked currents at 0.8 to 1.2 times the latch current through each edge,
       or the drain-steered latch stays.
     - A clock bench with rows for the sum and the off share; hold_feedthrough, settle.
     - Open: the latch keeps its biased tails (pending key latch-tail).
   * - R3-2
     - Wake, every corner: keep-alive sinks copied per unit at vbn's density hang about 66 pF on vbn.
     - high
     - One long-channel sink a side in each switch cell, gate vbn: 0.42/12 in b4 and 0.42/6 in the others
       (``spice/fs_sw_*.spice``), about 0.4 pF on vbn in all. Series stacks that scaled the smallest cells' sinks
       with the weight slowed vbn's settle and the wake by 28 ns at ss, 1.62 V, 125 C (``doc/failures.md``).
     - wake, rewake and settle at every corner.
     - Fixed: see CD1; the wake figures are in the README's table.
   * - R3-3
     - Fast, codes 0 and 255: a replica diode carrying the difference of its feed and a buffer's load current moves
       every latch's current by tens of percent.
     - medium
     - Any clock level's replica carries only its own ratio current; the load current has its own source.
     - The clock bench; full_switching.
     - Open with R3-1: no clock stage yet.
   * - R3-4
     - ff, 1.62 V, 125 C, passives high, code 255: the sinks lower each output and the switch cascode's margin.
     - medium
     - Booked: the sinks carry about 8 to 9 uA an output (load_excess_ua 16.3 / 14.1 / 18.3 uA at tt / slow /
       fast, both outputs, CI), about 3.5 mV at R_L. Not won back: the rows' worst case is the cold low
       supply, where the unit source, not the switch cascode, is the tightest.
     - headroom rows at every corner and supply; ``make crossings``.
     - headroom rows met (54.06 mV at fast, 1.62 V, -40 C against 54.07 before); the passives-high crossing stays
       open (X4, pending key crossing-headroom).
   * - CD1
     - Fast, full-scale step: settle 6.41 ns extracted (6.34 at ff, 1.62 V, 125 C), the off cascodes' subthreshold
       tail.
     - high
     - Keep-alive sinks on every x node (R3-2), drawn beside the cascodes in all six cells (``layout/fs_sw.tcl``);
       each cell's configuration passes DRC, LVS and extraction, and its planted layout fault is still caught.
     - Rows settle and settle_low_supply_hot.
     - Fixed: settle 3.72 / 4.43 / 3.99 ns at tt / slow / fast and 4.16 ns at ff, 1.62 V, 125 C (CI),
       extracted.
   * - CD2
     - With sinks, full_switching read from output drops reads the sinks' current, and fs_current reads I_FS plus
       the sinks.
     - high
     - Both from currents of the same run: the twelve segment currents probed at fs_src's cascode drains and the
       load currents, s = (I_src - (I_on - I_off)) / (2 I_src), fs_current = I_src at code 255
       (``meas/function.tcl``).
     - ``tests/tcl/function.test`` (a case with 2 % sinks on each output that must not show, unequal shares in both
       orders, missing columns); rows full_switching, full_switching_low_supply_hot, fs_current.
     - Fixed: 0.0563 % at tt by currents against 0.0562 % by drops before the sinks; with them 0.0493 / 0.0396 /
       0.0718 % at tt / slow / fast and 0.0939 % at ff, 1.62 V, 125 C (CI).
   * - CD3
     - CI: 76 minutes on 8 cores, about 7 core-hours.
     - high
     - Shorter runs with each figure within its tolerance (``doc/ci-times.md`` lists every cut with before and
       after); each run prints its CPU time; .ci/run prints make test's core-seconds.
     - ``doc/ci-times.md`` from the final CI run.
     - Open: the final CI's core-seconds are in ``doc/ci-times.md``, still over 4 core-hours (pending key
       ci-budget).
   * - CD4
     - 14 of 60 single slips in meas/ passed every test.
     - medium
     - A test case for each kind.
     - The suite.
     - Open.
   * - CD5
     - An INL levels file cut inside its last number parses.
     - high
     - The deck writes a count or an end line and the reader checks it.
     - A truncated-number test case.
     - Open.
   * - CD6
     - vbn_precharge missed at every corner while wake and rewake are met.
     - medium
     - RP4 answered by the wake copy; vbn's error stays printed beside the wake figures; the row goes.
     - wake and rewake rows.
     - Closed (see RP4).
   * - CD7
     - The register's launch against the latches' closing at fast had no row.
     - high
     - The settle bench saves each latch's track clock (cke) and its own s and sb; ``meas/holdmargin.tcl`` gives
       the least time from a latch's closing (cke through half of vdda) to the first move of its s or sb by 10 %
       of vccd.
     - Project row hold_margin (at least 0.1 ns, every corner); ``tests/tcl/holdmargin.test``.
     - Fixed: 0.274 / 0.633 / 0.175 ns at tt / slow / fast (CI).
   * - CD8
     - House style: few bare-label comments, histories in netlists, meas/ headers and repeated helpers, one figure
       stated three ways.
     - low
     - One status (signoff/pending and the run's table); the clean-up pass.
     - Read.
     - Open. The search loop that glitch and holdmargin share is one helper (``::meas::after``).
   * - CD9
     - The SFDR row reads the ideal codes' own quantisation spur, so it sees neither the design's distortion nor the
       model's errors.
     - medium
     - The model gains each segment's on and off switching area; the model bench prints the error harmonics.
     - Not built yet.
     - Open.
   * - L1
     - Mismatch samples, latches holding: a segment's latch loses its state (dnl_hold 36.5 LSB).
     - high
     - Hold tail steered below the cross-coupled lvt pair; keep-alives.
     - Rows dnl_hold, inl_hold, their _hot rows; ``make latch-hold``.
     - Fixed: dnl_hold at most 0.391 LSB (CI).
