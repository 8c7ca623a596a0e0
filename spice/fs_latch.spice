* fs_latch: clocked latch, transparent while ckl is low, holds while ckl is high; drives one fs_sw driver.
* Ports: vdda, vss; ckl (CMOS clock, 0..vdda, falling edge = update edge); s, sb (CMOS data, complementary,
*   settle while ckl is high); vbl (latch bias from fs_bias: gate of a pfet_01v8 w=2 l=0.5 diode at 20 uA,
*   at vdda in power-down); q, qb (differential out: high = vdda, low ~vss + 20 mV; q high when s = 1).
* Budget: 12 latches <= 0.5 mA from vdda (power row): 12 uA static each (one load on). Latch + driver <= 0.8 ns
*   (settle row). Whole-DAC runs (signoff sim, this file): settle 4.0 ns tt (was 37.1 ns with the shared track
*   source), 5.0 ns slow (was 37.1); ckl at the latch (50%) to q/qb crossing 0.46 ns at slow (0.32 ns without
*   the overlapped clocks below). Equal load on q/qb in every segment (binary drivers pad their inputs): glitch.
* Track path: the clocked device sits at the drain (MT1/MT2 between q/qb and the data devices M1/M2, whose
*   sources are at vss). While holding, MT1/MT2 are off, so s/sb moving cannot reach q/qb. The former form
*   (data pair on one shared source ts, one clocked device under it) let ts float while holding; with s and
*   sb briefly both high it joined q to qb through M2-ts-M1, q dipped 110 mV and the output moved ~1 LSB
*   (settle 37 ns at tt; the debug run of the lead, /tmp/dbg_settle).
* Clocks: the track enable cke = NAND(ckl, ckd) and the hold enable ckd = ckl delayed by two inverters overlap
*   by one gate delay at both edges, so q/qb never float. With ckb/ckl straight on the two paths the gap at
*   the update edge let the low side float up (0.24 V at slow) and moved the output 0.76 LSB at an update edge
*   whose code did not change (settle 30.6 ns at slow); with the overlap, <= 0.32 LSB (scratch run
*   /tmp/work_b2/dbg_slow3, slow). Every clock device is l=0.35 (power-down leakage at fast, 125 C; at
*   l=0.15 an inverter pfet leaked 145 nA with ckl stopped high).
* Swing: q/qb go rail to rail (the on side's pull-down beats the 12 uA load). The reduced swing is at the
*   switch gates (fs_sw driver, held by fs_replica). A reduced-swing (quasi-CML, K. Vasilakopoulos, M.A.Sc.
*   thesis, Univ. of Toronto, 2016, sec. 4.1.2) latch output stays open: a scratch cut with res_high_po loads
*   (w=0.35 l=17.4) and clocked nfets w=0.42 l=4 from the CMOS clock as the only current limit did not hold
*   fully at tt (q 1.51 V / qb 1.73 V: the hold pair's source sat at 0.8 V, where both devices conducted), and
*   the clock edges lifted the floating pair sources to 2.6..3.0 V through the long devices' gate capacitance.
*   An earlier cut with a vbl-derived clock level (~0.87 V) through nfet pass gates failed at slow.
*   Power-down: vbl at vdda turns both loads off, so no static branch conducts whatever ckl and s do.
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
* track path, clocked device at the drain (on while cke is high): s = 1 pulls qb down, so q = 1
XMT1 qb cke n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 q cke n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1 n1 s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 n2 sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold: cross-coupled pair through one clocked device (on while ckd is high)
XMTH th ckd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 qb q th vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 q qb th vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* loads: pfet l=0.5 as the fs_bias diode, w=1.2 -> 20 uA * 1.2/2 = 12 uA; rises q at ~1 V/ns into ~12 fF
XMLQ q vbl vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMLB qb vbl vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends fs_latch
