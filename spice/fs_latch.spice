* fs_latch: reduced-swing latch, transparent while ckl is low; track steered at the drains, hold at the source
.subckt fs_latch vdda vss ckl s sb vbl q qb

* clock: ckb = not ckl, ckd = not ckb, cke = NAND(ckl, ckd); l=0.35 for leakage
* The NAND is skewed (strong pfets, weak nfets) and ckd rises fast, so at each edge the rising clock is nearly
* high before the falling one leaves the top: the outputs keep their current through the handover.
XMIP ckb ckl vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMIN ckb ckl vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.35 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XMDP ckd ckb vdda vdda sky130_fd_pr__pfet_01v8 w=3.78 l=0.35 nf=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XMDN ckd ckb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.35 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMAP1 cke ckl vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.35 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMAP2 cke ckd vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.35 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMAN1 cke ckl na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN2 na ckd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias level vtb: pfet w=1 l=0.5 from vbl (20 uA * 1/2 = 10 uA) into an nfet diode w=1 l=0.5
XMPB vtb vbl vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB vtb vtb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vtb decoupling: nfet MOS capacitor 16 um2 (~0.13 pF) against the tails' drain coupling through Cgd
XMCB vss vtb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* track pair on its own tail, 2 x (w=1 l=0.5) = 20 uA: s = 1 pulls qb down, so q = 1
* The pair conducts all the time and only its drain current is steered.
XMIT et vtb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XM1 a1 s et vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 a2 sb et vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* track steering, minimum width for the least clock coupling into q/qb: to q/qb on cke, to qd on ckd
* While the latch holds, the next code moves only a1/a2, which the off devices keep from q/qb.
XMTA1 qb cke a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTA2 q cke a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD1 qd ckd a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD2 qd ckd a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold tail, 20 uA, steered at its source: to the cross-coupled pair on ckd, to the dump on cke
XMIH th vtb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XMHA cs ckd th vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHD csd cke th vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cross-coupled pair, drains on q/qb, lvt
* The steering sits below the pair: under a steering cascode gated at vdda the on device kept only 40 to 60 mV
* of V_ds, and mismatch, not the stored state, set the held level. Here its V_ds is its V_gs less the swing.
XM3 qb q cs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 q qb cs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dump level: the pair's on device copied with its gate at vdda, so csd sits at cs and both steering devices
* see the same V_ds through the handover
XMD qd vdda csd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keep-alive, about 3.5 uA each, so cs and csd stay near their levels while their side is idle
XMKH cs vtb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKD csd vtb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* loads: res_high_po w=0.35 l=18 (~18 kohm): low level vdda - 23 uA * R, tail and keep-alive
XRQ vdda q vss sky130_fd_pr__res_high_po w=0.35 l=18
XRB vdda qb vss sky130_fd_pr__res_high_po w=0.35 l=18
* dump load, as q's, so the steering devices see the same V_ds on either side
XRD vdda qd vss sky130_fd_pr__res_high_po w=0.35 l=18
.ends fs_latch
