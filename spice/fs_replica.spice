* fs_replica: swing replica and servo of one segment, setting vsw for an off-side share of about 0.05 %
.subckt fs_replica_core vdda vss en vbn vcn vcs vrb vsw vtg
* A copy of one b0 driver half gives the switch gate levels V_H' and V_L'. Replica pair P1 (on, gate V_H') and
* P2 (off, gate V_L', 8x P1's fingers) share 8 cascoded unit sources, so at the target share e P2 carries
* 64 e I_unit. A reference of 66 nA (a ratio of device counts) is sourced into P2's drain x, the loop's
* integrating node; a pair compares x with vr and sinks from vsw: x up (swing too big) -> vsw down.
* vtg is the chain tail's gate, the loop input; fs_replica ties it to vsw, benches/replica_loop.sp breaks it.

* enable inversion (kit devices)
XMEP enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- copy of one b0 driver half (fs_sw_b0): same R1, R2, pair device and tail, at the same vsw
XR1R vdda hr vss sky130_fd_pr__res_high_po w=0.35 l=9.3
XR2R hr lr vss sky130_fd_pr__res_high_po w=0.35 l=55.2
* on pair device with its gate at the latch's high level (vdda)
XMDR lr vdda tr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the chain tail is the loop input (vtg, tied to vsw by fs_replica; benches/replica_loop.sp breaks it)
XMTR tr vtg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- replica switch pair at the segments' density (1.68/0.15 fingers, as in the unary cells)
* P1: 8 units on (gate V_H'), one finger two units as in the unary segments, its lvt cascode to vdda
XMP1 dr1 hr sr vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=4 mult=4
XMC1 vdda vcs dr1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=4 mult=4
* P2: 64 units, gate V_L'; fingers of one 1.68/0.15 instance (m with mult), as in the unary cells
XMP2 x lr sr vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=32 mult=32
* replica source: 8 unit sources (w=1.5 l=4) and cascodes (w=1.5 l=0.5) as fs_src's; 48 um2 on vbn
XMS1 cr vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8
XMS2 sr vcn cr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8
* --- reference: vrb mirror w=0.42 l=1 (10 uA * 0.42/2 = 2.1 uA) into 32 pfet diodes, one pfet out:
* I_ref = 2.1 uA / 32 = 66 nA into x. The pfets are short (0.42/1) so that the diode node pr, near vdda in
* power-down, falls fast enough after en for the reference to exist during the wake.
XMNR pr vrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR pr pr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
XMPO x pr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* x is the loop's integrating node (I_ref - I_P2). The 34 fF MIM pad halves the UGF (12 to 6.7 MHz at slow),
* for 10 dB or more of gain margin at every corner (6.7 dB at slow without it)
XCX x vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* --- level vr for x: lvt followers from vcs, so P2's drain sits near the segment's off-side switch drain
* (vcs - Vgs of an lvt cascode at small current); 16 x w=0.42 l=1 at 2.1 uA from vrb
XMFV vdda vcs vr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XMFS vr vrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clamp: near x = vr it adds a few tens of nA to I_ref (part of the target); below vr it sources up to
* about 1 uA, so x recovers quickly from the wake overshoot
XMCL vdda vcs x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- servo output: pair compares x with vr (tail 4.2 uA from vrb); the x side sinks from vsw, which a
* pfet feed of ~5 uA supplies (the diode needs ~3.2 uA at tt, so the pair sits near balance):
* x up (swing too big) -> more sink -> less current in the vsw diode -> vsw down.
* The feed is its own vrb mirror at the tail's length, so the feed to tail ratio holds at every corner and
* x stays near vr.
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
