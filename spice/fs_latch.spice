* fs_latch: quasi-CML latch, transparent while ckl is low, holds while ckl is high; drives one fs_sw driver.
* Ports: vdda, vss; ckl (CMOS clock, 0..vdda, falling edge = update edge); s, sb (CMOS data, complementary,
*   settle while ckl is high); vbl (latch bias from fs_bias: gate of a pfet_01v8 w=2 l=0.5 diode at 20 uA,
*   at vdda in power-down); q, qb (differential out: high = vdda, low ~vss + 30 mV; q high when s = 1).
* Budget: 12 latches <= 0.5 mA from vdda (power row): 12 uA static each (one load on), ~14 uA at tt with
*   the data toggling every other period (scratch runs), ~0.17 mA for 12. Latch + driver <= 0.8 ns from
*   ckl's fall to the switch gates' crossing (settle row): q/qb cross 0.19..0.20 ns after ckl's fall (50%),
*   switch gates 0.54..0.58 ns at tt, 0.62..0.63 ns slow, 0.55 ns fast. Equal load on q/qb in every segment
*   (the binary drivers pad their inputs): glitch row. Hold (DR2): with s changing t after ckl's rise (50%
*   to 50%, 100 ps edges, unary driver load), q keeps its state for t >= -20 ps (tt and fast) and its
*   extra dip stays <= 0.1 V for t >= +40 ps (tt) / +60 ps (fast): take t_hold = 60 ps (scratch hold.py).
*   Power-down (vbl at vdda, fast, 125 C): 1.5 nA (ckl stopped low) / 0.2 nA (ckl high) a latch; the
*   ckl inverter is l=0.35 because at l=0.15 its pfet leaked 145 nA with ckl stopped high.
* Topology (quasi-CML, K. Vasilakopoulos, M.A.Sc. thesis, Univ. of Toronto, 2016, sec. 4.1.2): no tail
*   current source; the track pair and the cross-coupled pair each reach vss through one clocked device
*   (CMOS gates ckb / ckl). PMOS loads from vbl limit the current to 12 uA whatever the CMOS levels.
*   Swing: q/qb go rail to rail (the on side's pull-down beats the 12 uA load). A first cut with clocked
*   devices whose on-level was a vbl-derived vck (defined current, res_high_po loads, 0.55 V swing) worked at
*   tt but not at slow: its nfet pass gates could not pass vck (~0.87 V) from a 1.62 V, -40 C clock. The
*   design's reduced swing is at the switch gates (fs_sw driver, held by fs_replica); a reduced-swing latch
*   output stays open.
*   Power-down: vbl at vdda turns both loads off, so no static branch conducts whatever ckl and s do.
.subckt fs_latch vdda vss ckl s sb vbl q qb
* internal ckl inversion (kit devices): ckb = not ckl; l=0.35 for power-down leakage at fast, 125 C
XMIP ckb ckl vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMIN ckb ckl vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.35 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* clocked devices: track (on while ckl low, gate ckb), hold (on while ckl high, gate ckl)
XMTT ts ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH th ckl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* track pair: CMOS gates (s = 1 pulls qb down, so q = 1)
XM1 qb s ts vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 q sb ts vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled pair: holds the state while ckl is high
XM3 qb q th vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 q qb th vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* loads: pfet l=0.5 as the fs_bias diode, w=1.2 -> 20 uA * 1.2/2 = 12 uA; rises q at ~1 V/ns into ~12 fF
XMLQ q vbl vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMLB qb vbl vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends fs_latch
