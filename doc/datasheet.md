# finestep-dac datasheet

finestep-dac is an 8-bit, 100 MS/s current-steering DAC hard macro on SKY130 (sky130A). It steers 1.0 mA full scale
between two on-chip 400-ohm loads to vdda, so the differential output swings 0.8 V peak to peak into 1 pF on each
pin. It is made for a sensor interface that wakes it only for short excitation bursts: asleep it draws well under
1 uA, and it is ready for codes within 200 ns of its enable.

Each of its twelve segments (seven unary segments of 32 units for the three MSBs, then binary segments of 16 down to
1 unit) has a cascoded current source, a MOS-MOS cascoded switch pair, a reduced-swing latch and driver, and a
replica that holds the switch-gate swing at the least that fully switches the pair at every corner. The small swing
keeps the gate edges' coupling into the outputs low, which is what sets the mid-scale carry glitch.

## Using it in bursts

While en is low the macro is powered down: every bias line is off, the wake-up sequencer is held reset and ready is
low. The clock may stop at either level, and the system's reference current should be off too.

To start a burst, raise en together with the 50 uA reference and keep clk running at 100 MHz. The bias lines
precharge and settle, and the outputs reach mid-code within 149 ns at the slowest corner. Meanwhile the sequencer
feeds mid-code 128 to the register whatever d carries, so the outputs wake to a known level. It samples en on the
update edges through two flip-flops and raises ready on the 17th update edge after that, 180 to 190 ns after en plus
about 1 ns of cell delay. From then on d passes through unchanged.

In use, change d on clk's falling edge. The register takes d on the next rising edge, and the falling edge after it
is the update edge: every switch moves on it, and the outputs settle within half an LSB about 4 to 6 ns later. A
code presented at one falling edge therefore reaches the outputs at the next one. At the end of the burst, drop en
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
| en | input | 1 = awake, 0 = power-down; asynchronous |
| clk | input | 100 MHz clock; the falling edge is the update edge |
| d7..d0 | input | code, offset binary; taken on clk's rising edge, changed on its falling edge |
| outp, outn | output | current outputs into the on-chip loads; 1 pF external load each. v(outp) - v(outn) = R_L I_LSB (2 code - 255) |
| ready | output | high once the bias has settled after en; the macro follows d from then on. Logic level on vccd |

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

Figures from `signoff run signoff/finestep.toml` in the CI run named in the README. Min and max are over the three
corners, typ is tt; where a row has mismatch samples, each corner's worst sample is taken. The last column but one
says what each figure comes from: "extracted switch cells" are transistor runs of the whole macro with the six drawn
switch-cell designs extracted and every other block schematic; "model" figures come from the real-number model,
whose parameters the same bench takes from its own block runs at the corner; the logic rows come from the
sequencer's RTL, its synthesised kit cells and its routed layout.

<!-- characteristics: begin -->
<!-- characteristics: end -->

The rows are the specification's and the project's own (signoff/finestep.toml); limits are the specification's.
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
(flow_setup, flow_hold). The register and decoder are hand-written kit cells; their hold margin to the latches is
shown by the function bench on transistors at every corner.

## Power

Active power at 100 MS/s with pseudo-random codes is the power row above (tt, both supplies, logic included).
In power-down, with the clock stopped high or low and the data pins static, the macro draws the powerdown row's
current at the fast corner (ff, 1.98 V, 125 C), the sequencer's flip-flops included.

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
Nyquist zone, far above the 50 dB of 8-bit quantisation. These figures come from `make noise` at commit efb8411.

## Plots

Each plot is drawn by `scripts/plots.tcl` (gnuplot) from the files of the CI run named in the README, except the
layout, which `scripts/plot_cell.tcl` draws from the build's Magic files.

![INL and DNL](inl_dnl.png)

INL and DNL of one mismatch sample at tt (linearity bench, extracted switch cells).

![Full-scale step](fs_step.png)

The full-scale step 0 to 255 at the fast corner, where it settles slowest (settle bench, extracted switch cells).

![Carry glitch](glitch.png)

The mid-scale carry 127 to 128 at tt against the full-scale step scaled to one LSB (glitch bench, extracted switch
cells). The glitch is the net area between the two over one period.

![Model spectrum](spectrum.png)

The model's output for the SFDR tone at tt (model bench: the real-number model on parameters from its block runs).

![Wake](wake.png)

Wake at the slow corner: en, ready and the differential output, then code 255 from the update edge at 220 ns (wake
bench, extracted switch cells).

![Switch cell fs_sw_u](fs_sw_u.png)

The unary switch cell as drawn (`layout/fs_sw.tcl`).

## Open rows

The rows still open are listed in `signoff/pending` with their figures and causes; the README's results table
shows each beside its limit.
