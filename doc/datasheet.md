# finestep-dac datasheet

finestep-dac is an 8-bit, 100 MS/s current-steering DAC hard macro on SKY130 (sky130A). It steers 1.0 mA full scale
between two on-chip 400-ohm loads to vdda, so the differential output swings 0.8 V peak to peak into 1 pF on each
pin. It is made for a sensor interface that wakes it only for short excitation bursts: asleep it draws well under
1 uA, and it is ready for codes within 200 ns of its enable.

Each of its twelve segments (seven unary segments of 32 units for the three MSBs, then binary segments of 16 down to
1 unit) has a cascoded current source, a MOS-MOS cascoded switch pair, a reduced-swing latch and driver, and a
replica that holds the switch-gate swing at the least that fully switches the pair at every corner. The small swing
keeps the gate edges' coupling into the outputs low, which is what sets the mid-scale carry glitch. A small sink on
each switch cascode's source keeps the off cascode conducting, so the outputs settle exponentially after a step.

## Using it in bursts

While en is low the macro is powered down: every bias line is off, the wake-up sequencer is held reset and ready is
low. The clock may stop at either level, and the system's reference current should be off too. Hold en low until
vdda and vccd are within their range. The sequencer is reset only while en is low, so ready means that the bias has
settled only after en has risen with the supplies up. Do not tie en to vccd.

To start a burst, raise en together with the 50 uA reference and keep clk running at 100 MHz. The bias lines
precharge and settle, and the outputs reach mid-code within 153 ns at the slowest corner (CI of 76f73fc). Meanwhile the sequencer
feeds mid-code 128 to the register whatever d carries, so the outputs wake to a known level. It samples en on the
update edges through two flip-flops and raises ready on the 17th update edge after that, 180 to 190 ns after en plus
about 1 ns of cell delay. From then on d passes through unchanged.

In use, change d on clk's falling edge. The register takes d on the next rising edge, and the falling edge after it
is the update edge: every switch moves on it, and the outputs settle within half an LSB 3.7 ns later at tt
and up to 4.4 ns later at the slow corner. A code presented at one falling edge therefore reaches the outputs at the next one. At the end of the burst, drop en
first and then stop the clock.

For example, with en rising at 19.8 ns, the first update edge at 20 ns takes it, ready rises just after 200 ns, and
a code placed on d at the falling edge of 210 ns is on the outputs from the update edge of 220 ns.

## Pins

| pin | direction | what |
|---|---|---|
| vdda | supply | analog supply, 1.62 to 1.98 V |
| vccd | supply | logic supply, at the same value as vdda |
| vss | supply | ground |
| iref | input | 50 uA pushed into the pin from vdda by the system's reference; off in power-down. The pin sits at about 1.40 to 1.52 V, so the reference needs that compliance |
| en | input | 1 = awake, 0 = power-down; asynchronous. Hold it low until vdda and vccd are within their range |
| clk | input | 100 MHz clock; the falling edge is the update edge |
| d7..d0 | input | code, offset binary; taken on clk's rising edge, changed on its falling edge |
| outp, outn | output | current outputs into the on-chip loads; 1 pF external load each. v(outp) - v(outn) = R_L I_LSB (2 code - 255) |
| ready | output | high once the bias has settled after en, where en rose with the supplies up; the macro follows d from then on. Logic level on vccd |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| vdda, vccd | 1.62 | 1.80 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| clk frequency | | 100 | | MHz |
| iref | | 50 | | uA |
| load on each output | | 1 | | pF |
| clk, d, en edges (through 50 ohm) | | 100 | | ps |

The corners at which every figure below was taken are tt (tt, 1.80 V, 27 C), slow (ss, 1.62 V, -40 C, resistors
and capacitors high) and fast (ff, 1.98 V, 125 C, resistors and capacitors low).

## Electrical characteristics

Figures from `signoff run signoff/finestep.toml` in the run of `.ci/run` on a clean clone of commit 76f73fc, with the latch's hold repair. Min and max are over the three
corners, typ is tt; where a row has mismatch samples, each corner's worst sample is taken. The last column but one
says what each figure comes from: "extracted switch cells" are transistor runs of the whole macro with the six drawn
switch-cell designs extracted and every other block schematic; "model" figures come from the real-number model,
whose parameters the same bench takes from its own block runs at the corner; the logic rows come from the
sequencer's RTL, its synthesised kit cells and its routed layout.

<!-- characteristics: begin -->
| row | characteristic | min | typ | max | limit | from | status |
|---|---|---|---|---|---|---|---|
| function_tt | whole circuit at 100 MS/s: worst sampled code error against the endpoint line | 0.04883 | 0.04883 | 0.04883 | ≤ 0.5 LSB | extracted switch cells | met |
| function | whole circuit at 100 MS/s, every corner: worst sampled code error against the endpoint line | 0.04245 | 0.04883 | 0.06511 | ≤ 0.5 LSB | extracted switch cells | met |
| dnl (20 samples) | DNL, untrimmed, transistors with mismatch | 0.2051 | 0.2341 | 0.387 | ≤ 0.5 LSB | extracted switch cells | met |
| inl (20 samples) | INL (endpoint), untrimmed, transistors with mismatch | 0.1823 | 0.1948 | 0.322 | ≤ 1 LSB | extracted switch cells | met |
| glitch | mid-scale carry glitch, code 127 to 128, net area over one clock period less the scaled full-scale step; extracted | 0.6624 | 0.6624 | 0.8191 | ≤ 3 pV*s | extracted switch cells | met |
| settle | full-scale step, both directions, within 0.5 LSB after the update clock edge; extracted | 3.716 | 3.716 | 4.429 | ≤ 6 ns | extracted switch cells | met |
| wake | wake-up from enable at mid-code until each output stays within 1.56 mV of its final level | 120.7 | 129 | 152.2 | ≤ 200 ns | extracted switch cells | met |
| power | active power from all supplies, logic included, at 100 MS/s | 6.012 | 6.012 | 6.012 | ≤ 10 mW | extracted switch cells | met |
| powerdown | power-down current from all supplies, clock stopped | 0.1463 | - | 0.1463 | ≤ 5 uA | extracted switch cells | met |
| replica_loop | worst phase margin of the swing replicas' servo loops, each loaded by its driver | 78.58 | 85.74 | 101.6 | ≥ 45 deg | extracted switch cells | met |
| sfdr | SFDR of the model, coherent tone near 10 MHz at 100 MS/s, parameters from this corner's block runs | 69.45 | 69.52 | 69.62 | ≥ 52 dBc | model, 409 cycles in 4096 samples at 100 MS/s (9.985 MHz), from the output's period means (block runs: extracted switch cells) | met |
| model_settle | model's full-scale settling time against the transistors' at the same corner | 0.5223 | 0.5528 | 4.467 | ≤ 15 % | model against extracted switch cells | met |
| logic_bench | self-checking bench of the logic around the model: failed checks | 0 | 0 | 0 | ≤ 0 | RTL and synthesised kit cells | met |
| logic_reset | reset test in Icarus: outputs unknown after reset | 0 | 0 | 0 | ≤ 0 | RTL and synthesised kit cells | met |
| flow_setup | worst setup slack of the routed logic, slow and fast corners, 5% derate | 1.68 | 1.68 | 1.68 | ≥ 0 ns | routed logic | met |
| flow_hold | worst hold slack of the routed logic, slow and fast corners, 5% derate | 0.1581 | 0.1581 | 0.1581 | ≥ 0 ns | routed logic | met |
| flow_violations | routing and DRC violations of the routed logic | 0 | 0 | 0 | ≤ 0 | routed logic | met |
| full_switching | off side's share at codes 0 and 255: fully switched, and by the least swing that does it (architecture.md, Budgets, Swing) | 0.03962 | 0.04928 | 0.07177 | 0.02 to 0.1 % | extracted switch cells | met |
| post_wake | code 255 sent at the first update edge after 200 ns from en: error at the end of that period, single-ended LSB | 0.04083 | 0.04472 | 0.05615 | ≤ 0.5 LSB | extracted switch cells | met |
| wake_sync | wake at mid-code, the worse of en just before and just after an update edge (the sequencer's sampling edge): one clock period left for its synchroniser | 120.7 | 129 | 152.2 | ≤ 190 ns | extracted switch cells | met |
| ready | en to ready rising at the pin, the later of en just before and just after an update edge | 189.9 | 190 | 190.4 | ≤ 200 ns | extracted switch cells | met |
| ready_after_wake | ready's time less the wake's, in the same run: ready never comes before the outputs have woken | 28.93 | 51.8 | 60.98 | ≥ 0 ns | extracted switch cells | met |
| rewake | re-wake at mid-code after sleeps of 10 ns to 1 us, each from awake and settled: the worst time until each output stays within 1.56 mV of its final level | 122 | 129.3 | 152.1 | ≤ 200 ns | extracted switch cells | met |
| fs_swing | signed v(outp)-v(outn) at code 255 less at code 0: +0.8 V within 5%, the stated polarity | 0.7985 | 0.7985 | 0.7985 | 0.76 to 0.84 V | extracted switch cells | met |
| fs_current | total load current at code 255: the full-scale current, 1 mA within 3% | 0.9894 | 1 | 1.013 | 0.97 to 1.03 mA | extracted switch cells | met |
| headroom | least V_ds - V_dsat over the on devices of the output stack (unit source, unit cascode, switch, switch cascode) of every segment, codes 0 and 255 held | 60.74 | 70.17 | 84.09 | ≥ 50 mV | extracted switch cells | met |
| headroom_low_supply | headroom at 1.62 V, cold and hot, at every corner's process and passives | 52.44 | 57.25 | 57.25 | ≥ 50 mV | extracted switch cells | met |
| headroom_high_supply | headroom at 1.98 V, cold and hot, at every corner's process and passives | 58.05 | 61.47 | 65.31 | ≥ 50 mV | extracted switch cells | met |
| replica_gain_margin | worst gain margin of the swing replicas' servo loops, each loaded by its driver | 11.08 | 11.64 | 13.13 | ≥ 10 dB | extracted switch cells | met |
| hold_feedthrough | a held code's output while the register launches a next code that toggles every bit: its largest move from the held level over that period, differential LSB | 0.05019 | 0.05019 | 0.0756 | ≤ 0.1 LSB | extracted switch cells | met |
| hold_margin | register to latches: each latch's closing (its track clock through half of vdda) to the first move of its own s or sb line by 10 % of vccd, the least over every clock edge where a line moves | 0.1749 | 0.274 | 0.6327 | ≥ 0.1 ns | extracted switch cells | met |
| dnl_hold (20 samples) | DNL with the levels read while the latches hold, untrimmed, transistors with mismatch | 0.2095 | 0.237 | 0.3908 | ≤ 0.5 LSB | extracted switch cells | met |
| inl_hold (20 samples) | INL (endpoint) with the levels read while the latches hold, untrimmed, transistors with mismatch | 0.1806 | 0.1936 | 0.321 | ≤ 1 LSB | extracted switch cells | met |
| dnl_hold_hot (20 samples) | dnl_hold at ss, 1.62 V, 125 C, resistors and capacitors high | 0.1813 | - | 0.1813 | ≤ 0.5 LSB | extracted switch cells | met |
| inl_hold_hot (20 samples) | inl_hold at ss, 1.62 V, 125 C, resistors and capacitors high | 0.1521 | - | 0.1521 | ≤ 1 LSB | extracted switch cells | met |
| settle_low_supply_hot | settle at ff, 1.62 V, 125 C | 4.156 | - | 4.156 | ≤ 6 ns | extracted switch cells | met |
| hold_feedthrough_low_supply_hot | hold_feedthrough at ff, 1.62 V, 125 C | 0.05116 | - | 0.05116 | ≤ 0.1 LSB | extracted switch cells | met |
| full_switching_low_supply_hot | full_switching at ff, 1.62 V, 125 C | 0.09391 | - | 0.09391 | 0.02 to 0.1 % | extracted switch cells | met |
<!-- characteristics: end -->

The rows are the specification's and the project's own (signoff/finestep.toml); limits are the specification's.
The linearity bench reads each code twice in the same run: with the clock stopped low, the latches transparent
(dnl, inl), and with it stopped high, the latches holding the code while the register carries the next one
(dnl_hold, inl_hold), so DNL and INL hold in both halves of the clock period. The sfdr row takes every segment at its nominal current, and its record is 409 cycles in 4096 samples at 100 MS/s
(9.985 MHz), from the output's period means. For an 8-bit output the figure depends strongly on the record: the
project's SFDR code (`meas/sfdr.tcl`) reads ideal 8-bit codes at about 57 dBc in 128 samples of 13 cycles. Over 100 fixed-seed mismatch draws of the segment currents
the model's SFDR keeps a median of 68.0 to 69.5 dBc and a worst of 60.7 dBc (slow), 61.9 (tt) and 63.4 (fast)
(`make sfdr-mc` at commit 0b54051, `doc/sfdr-mc.md`).
A row marked missed (pending) is on the list of open rows below.

## Timing

| parameter | value | note |
|---|---|---|
| update edge | clk falling | latches open, switches move |
| register | clk rising | d taken; change d on the falling edge |
| latency | one period | from the falling edge that presents a code to the update edge that puts it out |
| en to ready | 180 to 190 ns plus cell delay | 17 counted update edges after a two-flop synchroniser |
| full-scale settling | see settle above | within 0.5 LSB, from the update edge at the clk pin |

The sequencer's routed layout meets setup and hold at the slow and fast Liberty corners with a 5% derate
(flow_setup, flow_hold). The register and decoder are hand-written kit cells; their hold margin to the latches,
from each latch's closing to the first move of its own s or sb line, is the hold_margin row above (settle bench, on
transistors, every corner).

## Power

Active power at 100 MS/s with pseudo-random codes is the power row above (tt, both supplies, logic included).
In power-down, with the clock stopped high or low and the data pins static, the macro draws the powerdown row's
current at the fast corner (ff, 1.98 V, 125 C) 40 us after en falls, with d at 128 and the sequencer's flip-flops
included. A longer sleep can draw somewhat more.

## Output noise (estimate)

ngspice's devices are silent in transient and it has no periodic noise analysis, so the output noise is an estimate
from `.noise` at a static code (128) with the latches held transparent and the switches at rest (`make noise`,
`benches/noise.sp`, the drawn switch cells extracted). It leaves out the noise that the clocked circuit folds and
samples.

| corner | at 1 MHz | at 10 MHz | 1 kHz to 50 MHz |
|---|---|---|---|
| tt | 7.6 nV/rtHz | 7.0 nV/rtHz | 47.2 uV rms |
| slow | 7.9 nV/rtHz | 7.1 nV/rtHz | 47.9 uV rms |
| fast | 7.6 nV/rtHz | 7.2 nV/rtHz | 47.9 uV rms |

Against a full-scale sine (283 mV rms differential) that is a signal-to-noise ratio of about 75 dB in the first
Nyquist zone, far above the 50 dB of 8-bit quantisation. These figures come from `make noise` at commit efb8411,
before the keep-alive sinks; with them the tt figure from 1 kHz to 50 MHz is 48.6 uV rms (`make noise` at tt only).

## Plots

Each plot is drawn by `scripts/plots.tcl` (gnuplot) from the files of the CI run of commit 76f73fc, except the
layout, which `scripts/plot_cell.tcl` draws from the build's Magic files.

![INL and DNL](inl_dnl.png)

INL and DNL of one mismatch sample at tt (linearity bench, extracted switch cells).

![Full-scale step](fs_step.png)

The full-scale step 0 to 255 at the fast corner, where the off cascode's tail was largest before the keep-alive sinks
(settle bench, extracted switch cells).

![Carry glitch](glitch.png)

The mid-scale carry 127 to 128 at tt against the full-scale step scaled to one LSB (glitch bench, extracted switch
cells). The glitch is the net area between the two over one period.

![Model spectrum](spectrum.png)

The model's output for the SFDR tone at tt (model bench: the real-number model on parameters from its block runs).

![Wake](wake.png)

Wake at the slow corner: en, ready and the differential output, then code 255 from the update edge at 220 ns (wake
bench, extracted switch cells). The lower panel is clipped to show mid-code (+1.7 mV at slow); the precharge's end
near 100 ns and code 255 leave its scale.

![Switch cell fs_sw_u](fs_sw_u.png)

The unary switch cell as drawn (`layout/fs_sw.tcl`).

## Open rows

These rows are still open (`signoff/pending`), each with its best figure:

| row | figure | limit | why |
|---|---|---|---|
| latch tail | two biased tails in each latch | no tail source | the reference's quasi-CML latch has none; three attempts without one missed settle |
| bias kick at fast | vcn 0.46 mV, vsw_u1 0.11 mV from their levels before an update edge | 0.1 mV | the design review's bound for a bias line's kick (`make bias-kick CORNER=fast`) |
| headroom at ff, 125 C, passives high | 39.3 mV at 1.98 V, 31.3 mV at 1.62 V | 50 mV | the switch cascode (a crossing) |
| settle at ff, 1.62 V, 125 C, passives high | 6.07 ns | 6 ns | a crossing; 6.03 ns before the latch's hold repair |
| full_switching at ss, 1.62 V, 125 C, passives low | 0.115 % | 0.1 % | a crossing; not traced |

The kit cells' netlists carry no junction areas or wire capacitance, and a signoff setting that should add them did
not; capacitance estimates at the top level stand in (a 'tool:' row). The crossings were run on the design with the
latch's hold repair (`doc/crossings.md`).
