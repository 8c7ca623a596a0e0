* fs_latch: reduced-swing quasi-CML latch without a tail, transparent while ckl is low
.subckt fs_latch vdda vss ckl s sb vrl q qb

* clock buffers at vdda: ckb = not ckl, ckd = not ckb; l=0.35 for power-down leakage
XMIP ckb ckl vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMIN ckb ckl vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.35 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMDP ckd ckb vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMDN ckd ckb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.35 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* clocked gates, powered from vrl (pfets in their own n-well at vrl)
* Their high level is vrl itself, which sets each clocked device's current. lvt pfets: at slow they switch with
* V_SG = vrl, about 0.95 V. The track gate falls one gate delay after the hold gate rises, and rises one gate
* delay before it falls, so the low side never floats up between the two.
* track gate gt = NAND(ckl, ckd)
XGP1 gt ckl vrl vrl sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGP2 gt ckd vrl vrl sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGN1 gt ckl gn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGN2 gn ckd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* hold gate gh = not ckb
XHP gh ckb vrl vrl sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHN gh ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clocked devices, sources at vss: the size of fs_ckrail's replica, 20 uA at a gate level of vrl
XMKT et gt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKH th gh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track pair: s = 1 pulls qb down, so q = 1
XM1 qb s et vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 q sb et vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold pair: steers the 20 uA fully with 0.4 V between its gates
XM3 qb q th vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 q qb th vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* neutralization, half width with drain and source on the output
* s couples into q and sb into qb as much as M1 and M2 couple them into qb and q, so the next code's edges
* cancel on q/qb while the latch holds.
XMZQ q s q vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMZB qb sb qb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* loads: res_high_po w=0.35 l=21 (about 21 kohm), low level vdda - 20 uA * R
XRQ vdda q vss sky130_fd_pr__res_high_po w=0.35 l=21
XRB vdda qb vss sky130_fd_pr__res_high_po w=0.35 l=21
.ends fs_latch
