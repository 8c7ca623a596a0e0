* fs_bias: cascode-mirror bias distribution from iref, with fast-wake precharge and power-down of every line.
* Ports: vdda; vss; iref (bench pushes 50 uA into it from vdda, off in power-down); en (0 = power-down,
*   vdda = awake); vbn (unit-source gate, 0.82 to 0.89 V); vcn (unit-cascode gate, about 1 V); vcs (switch
*   cascode gate, vdda - 0.2 V); vbl (latch PMOS bias, diode of pfet w=2 l=0.5 at 20 uA); vrb (replica servo
*   NMOS bias, diode of nfet w=2 l=1 at 10 uA). Off levels: vbn vcn vcs vrb at vss, vbl at vdda.
* Budget: I_unit = 3.922 uA by geometry (full scale 1.000 mA, function and linearity rows); vbn within
*   1 mV of final by 120 ns after en (wake row, 200 ns; not met yet: 143 ns tt, 174 slow, 184 fast); <= 0.25 mA from vdda awake, iref included (power
*   row); power-down leakage within the 1.5 uA shared by bias, replicas, latches, drivers (powerdown row).
* Current plan (all ratios by whole device counts from iref = 50 uA; measured at tt, runs /tmp/work_a/tb_op_*.sp):
*   iref diode 15 x (w=2 l=2), 3.333 uA a device. nfet sinks: pfet master 6 (20 uA), vbl 6 (20 uA), vcs 1 (3.33 uA).
*   pfet mirrors (w=2 l=1): vbn reference 40 (133.3 uA = 34 units x 3.922 uA), vcn 3 (10 uA), vrb 3 (10 uA).
*   Total from vdda, iref included: 247 uA tt, 240 uA slow, 253 uA fast (run /tmp/work_a/tb_wake_*.sp).
*   Full scale from fs_src (src at 0.8 V): 1.0017 mA tt, 0.9637 mA slow, 1.0341 mA fast; the slow and fast
*   errors come from the two mirrors' V_ds differences (pline sits at 0.33 V at slow, 0.94 V at fast).
* Fast wake: a one-shot p (en to a 150 um res_high_po into a MOS capacitor; 57 to 64 ns wide) switches in
*   parallel copies at the same density, so the levels hold while current, slew and gm rise: pfet master
*   x6 (36 devices, 120 uA), vbn 68 more units (short-L pfet copy of 56 x w=1 l=0.5, counted to the same density
*   at tt), vcn x9, vcs x10. When p ends the copies are cut; no steady level depends on them.
* Power-down: every switch and gate at l >= 0.5 (l=0.15 leaked 1.2 uA at fast); 2.4 nA measured at fast.
.subckt fs_bias vdda vss iref en vbn vcn vcs vbl vrb
*
* --- enable logic (vdda level; en comes at vccd = vdda) ---
XI1P enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P eni enb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N eni enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one-shot delay: about 150 kohm into about 1 pF of gate; p lasts while c is below the inverter threshold
XRD eni c vss sky130_fd_pr__res_high_po w=0.35 l=150
XCD vss c vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
XI3P delb c vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3N delb c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pbn = NAND(eni, delb); p = NOT(pbn)
XN1P pb0 eni vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2P pb0 delb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1N pb0 eni n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2N n1 delb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* p = NOT(pbn0); pbn = NOT(p): sharp edges (long-channel slow edges were tried and kicked pline harder)
XI4P p pb0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI4N p pb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI5P pbn p vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI5N pbn p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* --- iref input: series switch so the bench's 10 Mohm draws nothing in power-down ---
XSI iref enb ni vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPDI ni enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* iref diode: 15 devices at 3.333 uA; l=2 for r_o, whole-number ratios to every sink below
* R_i lowers the diode's V_ds by 0.11 V to the pfet master sink's V_ds (pline, 0.61 V at tt): ratio error 0.6 % -> small
XRI ni nid vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XMI nid ni vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=15 mult=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP pline ni vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL vbl ni vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS vcs ni vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wake copy of the pfet master's sink: 30 devices (x5 more), on only during p
XNB nb1 ni vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNBS pba p nb1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
*
* --- pfet master line pline (off level vdda) ---
XPU pline eni vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R_e lowers the master's V_sd from V_sg (1.19 V at tt) to the vbn mirror's (vdda - vbn = 0.95 V): ratio error 0.6 % -> small
XPM pmd pline vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRE pmd pline vss sky130_fd_pr__res_high_po w=0.69 l=25
* wake copy of the master diode (x5 more), joined to pline by a transmission gate during p
XPB pba pline vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPN pba p pline vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPP pba pbn pline vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirrors: vbn reference 40 (133.3 uA), vcn 3 (10 uA), vrb 3 (10 uA)
XPR vbn pline vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC vcn pline vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRB vrb pline vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wake currents: vbn copy (about 266.7 uA), vcn copy (about 80 uA): short-L pfets for a small pline load, counts
* set at tt so the copies run at the main diodes' density (overshoot 1.3 mV on vbn at tt); through pfet switches on pbn
XPBB bbp pline vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=56 mult=56 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBBS bba pbn bbp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPCB cbp pline vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=17 mult=17 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCBS vcn pbn cbp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
*
* --- vbn: reference of 34 cascoded units at 133.3 uA (= 34 x 3.922 uA); gate taken at the cascode drain ---
XRU xr vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=34 mult=34 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRC vbn vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=34 mult=34 ad=0.435 as=0.435 pd=3.58 ps=3.58
* wake copy: 68 units at about 266.7 uA, no cascode (a cascoded copy kicked vcn by 0.2 V when cut); joined
* to vbn through a transmission gate on p
XBU bba vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=68 mult=68 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTBN bba p vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTBP bba pbn vbn vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPDB vbn enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
*
* --- vcn: cascode replica diode (w=4 l=0.5 at 10 uA, the unit cascode's density) on 39 kohm: the unit
*     drain sits near 10 uA x 39 kohm: 0.368 V tt, 0.381 V slow, 0.352 V fast (run tb_wake_*.sp); output
*     impedance about 44 kohm, so vcn recovers slowly from kicks ---
XCR vcn vcn rc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRCR rc vss vss sky130_fd_pr__res_high_po w=0.69 l=81
* wake copy x8 (80 uA, x9 total): w=32 on 39k/8, source cut by a switch when p is low
XCB vcn vcn rcb vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRCB rcb rcs vss sky130_fd_pr__res_high_po w=0.69 l=9
XCBS rcs p vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPDC vcn enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
*
* --- vrb: nfet diode w=2 l=1 at 10 uA ---
XRB vrb vrb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDR vrb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* --- vbl: pfet diode w=2 l=0.5 at 20 uA ---
XBL vbl vbl vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUL vbl eni vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* --- vcs: 3.33 uA through 60 kohm from vdda: vdda - 0.22 V tt, - 0.25 V slow, - 0.21 V fast; the drop scales
*     with res_high_po like the loads ---
XSS rst enb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS rst vcs vss sky130_fd_pr__res_high_po w=0.69 l=124
XPDS vcs enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wake copy x9: 30 uA through 60k/9 from the same switched top, joined to vcs by a pfet on pbn during p
XRSB rst vsb vss sky130_fd_pr__res_high_po w=0.69 l=13.5
XTSP vsb pbn vcs vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNSS vsb p nsb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNSB nsb ni vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=9 mult=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fs_bias
