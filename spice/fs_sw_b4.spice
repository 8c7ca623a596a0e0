* fs_sw_b4: driver, cascoded switch pair and lvt switch cascodes for segment b4 (16 units = 62.8 uA).
* Ports: vdda, vss; q, qb (from fs_latch, reduced swing: high vdda, low vdda - 0.40..0.49 V; q high = segment on);
*   vsw (from this segment's fs_replica: gate of the driver tail, 0.79..0.88 V; vss in power-down);
*   vcs (switch cascode gate, ~vdda - 0.2 V); src (drain of this segment's cascoded unit sources in fs_src);
*   outp, outn (fs_load nodes, vdda - 0.2 V at mid-code); q high steers the segment current into outn.
* Budget: driver 25.00 uA nominal from vdda (27.0 uA at tt: 12 drivers 0.44 mA against 1.0 mA, power row).
*   Switch gate levels V_H = vdda - I*R1, V_L = V_H - I*R2; vsw sets the swing I*R2 so that the off side
*   carries ~0.05% (function row off_side_pct). Scratch runs (two segments, replica closed, tt / slow / fast):
*   V_H = vdda - 0.187 / 0.174 / 0.228 V (<= vdda - 0.15 V at slow), swing 0.375 / 0.348 / 0.456 V, off share
*   0.054 / 0.034 / 0.059% steady. Latch + driver (reduced-swing fs_latch): ckl fall (50%) to switch-gate
*   crossing 0.48 ns at tt (budget 0.8 ns; binary cells from the unary: b3 +5.7, b2 -2.2, b1 -2.1, b0 +3.6 ps, b4 ~0 interpolated; scratch
*   /tmp/work_b3/lat/bench6.sp), 0.58 ns slow, 0.42 ns fast (unary, /tmp/work_b3/lat/bench.sp). Driver output RC
*   equal in all six cells and switch open-circuit time constants equal within 3% (glitch row;
*   scripts/switch_tau.py); src node capacitance proportional to weight within 5% (DR10, table below).
* Driver: a CML stage, one tail (gate vsw) steered by q/qb between two R2 loads from a rail h that R1 drops
*   from vdda. The tail current through R1 is constant, so h needs no decoupling. The stage is M/4 parallel
*   copies of the b0 driver (M = 16: 4 copies), which fs_replica copies once, so every
*   driver has the same levels at the same vsw and the same output RC (R2 / k, C x k). Every device is
*   written as m=N mult=N copies of one finger: the kit's corner and mismatch shape factor uses the
*   instance w, so fingers of different cells (and of fs_replica) get the same Vth at every corner.
.subckt fs_sw_b4 vdda vss q qb vsw vcs src outp outn
* R1: 28 kohm / 4 (res_high_po w=0.35 l=27.1, 4 in parallel): V_H = vdda - 25.00 uA * R1 = vdda - 0.175 V nominal
XR1 vdda h vss sky130_fd_pr__res_high_po w=0.35 l=27.1 m=4 mult=4
* R2: 56 kohm / 4: swing = 25.00 uA * R2 = 0.35 V nominal (vsw sets the current: 0.375 V at tt)
XR2P h gp vss sky130_fd_pr__res_high_po w=0.35 l=55.2 m=4 mult=4
XR2N h gn vss sky130_fd_pr__res_high_po w=0.35 l=55.2 m=4 mult=4
* driver pair: w = 0.105 um per 1.5625 uA of tail (l=0.15), saturated: its source sits ~0.8 V under vdda
XMDA gp q t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XMDB gn qb t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
* latch-load padding: dummy pair devices (drain = source = vss) so the switch-gate crossing follows the unary cell's: 3 fingers, set for the reduced-swing fs_latch from a sweep of the dummy count (~10.5 ps a finger at tt; cell within ~6 ps of the unary at tt, scratch /tmp/work_b3/lat/bench6.sp)
XMQP vss q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3
XMQN vss qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3
* tail: w = 0.25 um per 1.5625 uA, l=1 as the replica's and b0's tail (mirror from the same vsw)
XMDT t vsw vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
* switch pair: 16 fingers of 0.42/0.15 (one current density, Vth shape the same for every finger);
* gates contacted at both ends, one contact an end: R_G = 11.9 ohm against the driver's 14 kohm; open-circuit
* time constant 57.0 ps, the same as every cell's within 0.11% (scripts/switch_tau.py, tt .op figures)
* gp high -> current to outp; gn high -> current to outn
XMSP xp gp src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XMSN xn gn src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
* switch cascodes: nfet_01v8_lvt, same fingers as the switch (lvt: the switch keeps Vds >= 0.2 V at slow)
XMCP outp vcs xp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XMCN outn vcs xn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
* DR10 src node capacitance (fF, tt .op, per-unit figures x 16; wire 3 fF a node is an estimate for the level above):
*   switch pair 4.64 + unit-source cascode drains 8.32 + wire 3.00 + pad 45.00 = 60.96 = 16 x 3.810
*   (all six cells: 3.81 fF a unit; the ratio holds while the wire is equal for every segment)
* src pad: cap_mim_m3_1, 45 fF (2 fF/um2 on (w+0.15)(l+0.15)), plate to vss (bottom plate in layout); bias-independent
XCSRC vss src sky130_fd_pr__cap_mim_m3_1 w=4.59 l=4.59
.ends fs_sw_b4
