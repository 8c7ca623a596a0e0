* fs_latch: reduced-swing latch with one steered tail, transparent while ckl is low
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
* neutralization, half width with drain and source on the output
* s couples into q and sb into qb as much as M1 and M2 couple them into qb and q, so the next code's edges cancel
* on q/qb while the latch holds.
XMZQ q s q vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMZB qb sb qb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends fs_latch
