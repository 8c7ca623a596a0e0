* fs_replica: swing replica and servo of one segment; sets vsw so that the switch pair's off side carries ~0.05%.
* Ports: vdda, vss; en (CMOS enable, low = power-down); vbn, vcn (unit-source gate and cascode gate from fs_bias);
*   vcs (switch cascode gate); vrb (servo bias: gate of an nfet_01v8 w=2 l=1 diode at 10 uA, vss in
*   power-down); vsw (out: gate of this segment's driver tail, 0.83 V tt, 0.88 V slow, 0.79 V fast; vss in
*   power-down). fs_replica_core has one more port, vtg (the chain tail's gate, the loop input), which
*   fs_replica ties to vsw; benches/replica_loop.sp breaks the loop there.
* Budget: 51 uA from vdda at tt (12 replicas 0.61 mA against ~0.45 mA: NOT MET; 31.4 uA of it is the
*   8-unit replica source, 6.8 uA the b0-size chain, ~13 uA the reference, vr follower and servo);
*   loop phase margin >= 45 deg at every corner loaded by the unary or b0 driver (replica_loop row):
*   55.4 / 49.4 / 72.7 deg (tt / slow / fast, unary load; b0 load 63.3 / 56.5 / 79.1; UGF 18 / 15 / 14 MHz;
*   signoff replica_loop, schematic; the loop gain at 1 kHz is only 2.2..15: x is loaded by
*   the clamp, P2 and the reference pfet); settles <= 40 ns
*   after the bias lines (wake row): NOT MET. Signoff wake slow, schematic: every replica within 2% of
*   its final vsw 139..141 ns after en (216 ns before the reference change below), wake 144 ns,
*   post_wake 0.71 LSB (NOT MET, unchanged): vsw has settled by then; the on output still creeps
*   1.2 mV over ~450 ns after the step, which this block does not set. Scratch wake deck (fs_bias,
*   fs_src, this replica loading fs_sw_u, 11 more replicas, en at 15 ns): 79 ns tt (before the change).
*   Off share 0.02..0.1% (function row off_side_pct, code 255 after a full-scale step, 9.8 ns):
*   0.109% tt (NOT MET; signoff function tt, schematic); steady share of one static
*   segment 0.052 / 0.024 / 0.081% tt / slow / fast (scratch deck, 1 us). The function figure is mostly the
*   off cascode's source node still charging 9.8 ns after switch-off: lowering the target 4x (I_ref
*   16 nA, clamp l=16, pair 1:2; signoff function) gave 0.084 / 0.072 / 0.105% tt / slow / fast but left vsw 1.4%
*   high at 230 ns at slow (UGF 3 MHz); that tail needs a change in fs_sw_*, not here.
* How: a copy of one b0 driver half (R1, R2, the on pair device, the tail) gives V_H' and V_L'.
*   The replica pair P1 (8 units, gate V_H', on) and P2 (64 units, gate V_L', off) share a source fed by
*   8 cascoded unit sources. P2 is 8x wider than P1, so at the target share e its current is
*   I_P2 = 64 * e * I_unit. The reference I_ref = 66 nA (vrb mirror 2.1 uA / 32 pfet diodes, a ratio of
*   device counts) plus the clamp's few tens of nA is sourced into P2's drain x, the loop's integrating
*   node: x rises while I_P2 is short of it (swing too big). A pair compares x with vr and sinks from
*   vsw, so x up -> vsw down -> swing down. vr (lvt followers from vcs) puts P2's drain near the
*   segments' off-side switch drain (DIBL at l=0.15 makes the share depend on it).
*   Loop: x dominant; vsw (diode, 1/gm) and V_L' (R2' * C) non-dominant.
* Mismatch (kit expression, 3.36 mV*um/sqrt(WL) x shape factor): a 0.42/0.15 unit has sigma(Vth) ~ 55 mV;
*   P1 = 8 units: 19.4 mV; P2 = 64 units: 6.9 mV; pair 20.6 mV. Chain tail w=1 l=1 against the segment's
*   tail: ~3.7 mV at Vov ~0.2 V, 3.7% of the chain current, ~14 mV of swing. Together ~25 mV; 4 sigma
*   = 100 mV moves the off share by exp(100/37) ~ 15x: 0.05% -> 0.75%, a unary segment loses
*   64 * 0.75% = 0.48 LSB (the 0.8% / 0.5 LSB bound, just). Hand estimate, no mismatch run made.
*   Gate area added to vbn by the replica sources: 8 x 1.5 x 4 = 48 um2 a replica, 576 um2 for 12.
.subckt fs_replica_core vdda vss en vbn vcn vcs vrb vsw vtg
* enable inversion (kit devices)
XMEP enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- copy of one b0 driver half (fs_sw_b0): same R1, R2, pair device and tail, at the same vsw
XR1R vdda hr vss sky130_fd_pr__res_high_po w=0.35 l=27.1
XR2R hr lr vss sky130_fd_pr__res_high_po w=0.35 l=55.2
* on pair device with its gate at the latch's high level (vdda)
XMDR lr vdda tr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the chain tail is the loop input (vtg, tied to vsw by fs_replica; benches/replica_loop.sp breaks it)
XMTR tr vtg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- replica switch pair at the segments' density (0.42/0.15 fingers)
* P1: 8 units on (gate V_H'), its lvt cascode to vdda as in the segment
XMP1 dr1 hr sr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
XMC1 vdda vcs dr1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
* P2: 64 units, gate V_L'. Every unit is an instance of one 0.42/0.15 finger (m with mult), as in the
* fs_sw cells, so the kit's corner and mismatch shape factor (which uses the instance w) is the same
XMP2 x lr sr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64
* replica source: 8 unit sources (w=1.5 l=4) and cascodes (w=1.5 l=0.5) as fs_src's; 48 um2 on vbn
XMS1 cr vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8
XMS2 sr vcn cr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8
* --- reference: vrb mirror w=0.42 l=1 (10 uA * 0.42/2 = 2.1 uA) into 32 pfet diodes, one pfet out:
* I_ref = 2.1 uA / 32 = 66 nA into x (a ratio of device counts). The pfets are 0.42/1, not 1/4: the diode
* node pr starts near vdda in power-down and its 2.1 uA must pull it ~1.1 V down at slow; with 32 x 1/4
* (~1 pF) I_ref was missing until ~210 ns after en at slow and x crawled on the clamp's current alone
* (replica to 2% of vsw 196 ns, scratch wake deck); with 0.42/1 it is 122 ns.
XMNR pr vrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR pr pr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
XMPO x pr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* x is the loop's integrating node (KCL: I_ref - I_P2). No capacitor is added: its own ~35 fF (P2's drain,
* the pfet, the pair's gate) lets x recover faster from the wake overshoot; the pair's gm sets the UGF.
* --- level vr for x: lvt followers from vcs, so P2's drain sits near the segment's off-side switch drain
* (vcs - Vgs of an lvt cascode at small current); 16 x w=0.42 l=1 at 2.1 uA from vrb
XMFV vdda vcs vr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XMFS vr vrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clamp: one lvt device w=0.42 l=4 from vcs: near x = vr it adds a few tens of nA to I_ref (a part of the
* target, exponential in vr - x; l=4 raised the segments' share by ~10% against l=8); below vr it sources
* up to ~1 uA, so x recovers faster from the wake overshoot (wake 46..53 ns against 48..72 ns with l=8)
XMCL vdda vcs x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- servo output: pair compares x with vr (tail 4.2 uA from vrb); the x side sinks from vsw, which a
* pfet feed of ~5 uA supplies (the diode needs ~3.2 uA at tt, so the pair sits near balance):
* x up (swing too big) -> more sink -> less current in the vsw diode -> vsw down.
* The feed is its own vrb mirror (2.1 uA into a pfet diode w=2 l=1, feed w=6.5 l=1: same l, so the feed to
* tail ratio holds at every corner and x stays near vr; the feed from the reference diodes
* (l=4 against l=1) left x 31 mV under vr at slow, where the clamp then set a large part of the target).
XMTA ta vrb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA vsw x ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB vdda vr ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNF pf vrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF pf pf vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPV vsw pf vdda vdda sky130_fd_pr__pfet_01v8 w=6.5 l=1 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
* vsw diode: w=0.5 l=1 against the chain's w=1 l=1 tail; low impedance keeps vsw a non-dominant pole
XMDV vsw vsw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-down: vsw to vss (vrb at vss has already cut the pfet feed)
XMZV vsw enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fs_replica_core
* fs_replica: the segment's replica with its loop closed (vsw drives the chain tail).
.subckt fs_replica vdda vss en vbn vcn vcs vrb vsw
X1 vdda vss en vbn vcn vcs vrb vsw vsw fs_replica_core
.ends fs_replica
