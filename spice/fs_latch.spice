* fs_latch: reduced-swing quasi-CML latch, transparent while ckl is low, holds while ckl is high; drives one fs_sw driver.
* Ports: vdda, vss; ckl (CMOS clock, 0..vdda, falling edge = update edge); s, sb (CMOS data, complementary,
*   settle while ckl is high); vbl (latch bias from fs_bias: gate of a pfet_01v8 w=2 l=0.5 diode at 20 uA,
*   at vdda in power-down); q, qb (differential out, reduced swing: high = vdda, low = vdda - 0.40 V tt, 0.46 slow, 0.49 fast;
*   q high when s = 1).
* Budget: 12 latches <= 0.5 mA from vdda (power row): 30 uA each (10 uA bias diode, 20 uA tail), 0.36 mA.
*   Latch + driver <= 0.8 ns (settle row). Equal load on q/qb in every segment (binary drivers pad their
*   inputs): glitch row. Whole-DAC runs (signoff sim, this file; settle and function before the padding re-set
*   in fs_sw_b4..b0): settle 3.78 ns tt, 4.12 ns slow (4.2 / 5.0
*   with the rail-to-rail latch); glitch 0.010 pV*s tt (0.06 before; 1.65 until the binary drivers' q/qb
*   padding was re-set for this latch); function code error 0.056 LSB slow, 0.071 fast; powerdown 0.127 uA fast.
*   Scratch bench (latch + fs_sw_u + replica, /tmp/work_b3/lat/bench.sp, run v2_slowb): ckl fall (50%) to q/qb crossing 0.44 ns, to switch-gate
*   crossing 0.58 ns at slow; low level vdda - 0.46 V at slow; the driver pair's off device carries 0.0004%
*   of its tail at slow, 0.057% at fast (run v2_fast: low level vdda - 0.49 V, ckl to switch gates 0.42 ns).
* Topology (quasi-CML, K. Vasilakopoulos, M.A.Sc. thesis, Univ. of Toronto, 2016, sec. 4.1.2): resistive loads,
*   current from one device MI at a bias level vtb (a local nfet diode fed from vbl), steered by the clock pair
*   between the track pair (gates s, sb) and the cross-coupled hold pair. Unlike the thesis there is a tail
*   device: without one (clocked devices as the only current limit) the low level and the hold failed (B2).
*   The low level is vdda - I*R: I tracks iref, R the corner's res_high_po.
* Why the tail is shared: a first cut with separate switched currents for track and hold (run v1) doubled
*   the current on the low side while the clocks overlap; q/qb dipped 0.16 V at every update edge, coupled
*   through the driver into the switch sources and moved the output 1.6 mV at unchanged codes (settle 30.7 ns
*   at tt, /tmp/work_b3/dbg). With one steered tail the low level stays put (settle 3.78 ns).
* s and sb both high (logic overlap) cannot join q to qb through the track pair: its source et sits at
*   ~vdda - 0.75 V, so both gates would have to be above ~vdda - 0.2 V at once; complementary CMOS edges
*   cross near vdda/2. (The rail-to-rail latch's et sat near vss, which is why B2 put the clocked device at
*   the drain.) s moving couples into q/qb only through M1/M2's gate-drain capacitance.
* Clocks: the track enable cke = NAND(ckl, ckd) and the hold enable ckd = ckl delayed by two inverters overlap
*   by one gate delay at both edges, so the tail always has a path. Every clock device is l=0.35 (power-down
*   leakage at fast, 125 C).
* Power-down: vbl at vdda turns MPB off, vtb falls to vss and the tail is cut; the loads then hold q, qb
*   at vdda and carry no current.
.subckt fs_latch vdda vss ckl s sb vbl q qb
* clock: ckb = not ckl, ckd = not ckb (ckl two gate delays late), cke = NAND(ckl, ckd); l=0.35 for leakage
XMIP ckb ckl vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMIN ckb ckl vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.35 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMDP ckd ckb vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMDN ckd ckb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.35 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* NAND: series nfets twice the inverter's width
XMAP1 cke ckl vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMAP2 cke ckd vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMAN1 cke ckl na vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.35 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XMAN2 na ckd vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.35 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* bias level vtb: pfet w=1 l=0.5 from vbl (20 uA * 1/2 = 10 uA) into an nfet diode w=1 l=0.5
XMPB vtb vbl vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB vtb vtb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vtb decoupling: nfet MOS capacitor 16 um2 (~0.13 pF) against the switched sources' coupling through Cgs
XMCB vss vtb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: one current device at vtb, 2 x (w=1 l=0.5) = 20 uA, steered by the clock pair MKT (track, cke) and
* MKH (hold, ckd). While both are on (the clocks overlap) the 20 uA splits and the low level stays vdda - I*R.
XMI ct vtb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XMKT et cke ct vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKH th ckd ct vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* track pair: s = 1 pulls qb down, so q = 1
XM1 qb s et vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 q sb et vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold: cross-coupled pair w=1 l=0.15 (steers the 20 uA fully with 0.4 V between its gates)
XM3 qb q th vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 q qb th vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* loads: res_high_po w=0.35 l=21 (~21 kohm): low level vdda - 20 uA * R
XRQ vdda q vss sky130_fd_pr__res_high_po w=0.35 l=21
XRB vdda qb vss sky130_fd_pr__res_high_po w=0.35 l=21
.ends fs_latch
