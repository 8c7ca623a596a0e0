* fs_bias: bias lines from iref, fast-wake precharge, every line off while en is low
.subckt fs_bias vdda vss iref en vbn vcn vcs vbl vrb
*
* --- enable logic (vdda level; en comes at vccd = vdda) ---
* Every switch and gate here is l >= 0.5: l = 0.15 devices leaked 1.2 uA in power-down at fast.
XI1P enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P eni enb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N eni enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one-shot delay: about 190 kohm into about 1 pF of gate; p (73 to 82 ns) lasts while c is below the inverter
* threshold and switches in the wake copies below, at the main devices' density, so levels hold while gm rises
XRD eni c vss sky130_fd_pr__res_high_po w=0.35 l=190
XCD vss c vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
* re-arm: c emptied within a few ns of en falling, so a sleep of one clock period still gives a full pulse
XCZ c enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI3P delb c vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3N delb c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pbn = NAND(eni, delb); p = NOT(pbn)
XN1P pb0 eni vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2P pb0 delb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1N pb0 eni n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2N n1 delb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* p = NOT(pbn0); pbn = NOT(p): strong and sharp, so each copy's supply and sink are cut together (long-channel
* slow edges were tried and kicked pline harder)
XI4P p pb0 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XI4N p pb0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI5P pbn p vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XI5N pbn p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
*
* All ratios are whole device counts from iref = 50 uA: iref diode 15, master sink 6 (20 uA), vbl 6;
* pfet mirrors (w=2 l=1) vbn reference 40 (133.3 uA = 34 units), vcn 36, vrb 3.
*
* --- iref input: series switch so the bench's 10 Mohm draws nothing in power-down ---
* The pin sits near 1.52 V at slow (1.48 tt, 1.40 fast): a real reference must comply to vdda - 0.1 V.
XSI iref enb ni vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPDI ni enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* iref input: low-voltage cascode. ni (pin side) = V_gs(bottom) + 50 uA * R_I; the bottom gates sit at nb;
* the cascodes (gates ni) hold the bottom drains nic and npc at ni - V_gs(cascode), 0.23 V at every corner
* (R_I = l 7 on w 0.69, about 3.3 kohm: 0.232 slow / 0.230 tt / 0.232 fast at nic).
* Bottom l=2 for whole-number ratios to every sink; alone it moves 7.5 %/V with V_ds above 0.3 V.
XRI ni nb vss sky130_fd_pr__res_high_po w=0.69 l=7
XMIC nb ni nic vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=15 mult=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI nic nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=15 mult=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP npc nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet master's sink, cascoded as the diode (6 of the 15 cascode fingers' density): V_ds(XNP) = V_ds(XMI)
XNPC pline ni npc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNL vbl nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wake copy of the pfet master's sink: 30 devices (x5 more), on only during p
XNB nbc nbw vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
* its cascode, as the master sink's, so the copy runs at the same V_ds and density (uncascoded, it ran ~5 %
* high at fast during p, and pline stepped when p ended: post_wake 0.51 LSB at fast against 0.29)
XNBC pba niw nbc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=30 mult=30 ad=1.16 as=1.16 pd=8.58 ps=8.58
*
* --- gates of the wake copies: joined to their lines during p, else at their off levels ---
* A copy cut at its drain alone kept its gate on the line, and its gate charge, which moves as the cut node
* swings, kicked pline by +64 mV and vbn by -45 mV at fast when p ended; cut at the gate and the drain, it takes
* its charge away with it. TGs sized for a pole well above the copy diodes' loops (XBU: about 3.5 pF of gate).
XGPN plw p pline vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGPP plw pbn pline vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGPU plw p vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGNN nbw p nb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGNP nbw pbn nb vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGND nbw pbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGIN niw p ni vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGIP niw pbn ni vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGID niw pbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGBN vbw p vbn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XGBP vbw pbn vbn vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XGBD vbw pbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGCN vcw p vcn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGCP vcw pbn vcn vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGCD vcw pbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* --- pfet master line pline (off level vdda) ---
XPU pline eni vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R_e lowers the master's V_sd from V_sg (1.19 V at tt) to the vbn mirror's (vdda - vbn = 0.94 V at tt; the
*   two differ by about 0.3 V at slow and fast: +-0.9 % on the vbn reference)
XPM pmd pline vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRE pmd pline vss sky130_fd_pr__res_high_po w=0.69 l=25
* wake copy of the master diode (x5 more), joined to pline by a transmission gate during p
XPB pba plw vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPN pba p pline vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPP pba pbn pline vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirrors: vbn reference 40 (133.3 uA), vcn 3 (10 uA), vrb 3 (10 uA)
XPR vbn pline vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC vcn pline vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRB vrb pline vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wake currents: vbn copy 80 (266.7 uA), vcn copy 24 (80 uA), the mirrors' own device, so the ratios hold at every
* corner; through pfet switches on pbn
XPBB bbp plw vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=80 mult=80 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBBS bba pbn bbp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPCB cbp plw vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=24 mult=24 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPCBS vcn pbn cbp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
*
* --- vbn: reference of 34 cascoded units at 133.3 uA (= 34 x 3.922 uA); gate taken at the cascode drain ---
XRU xr vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=34 mult=34 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRC vbn vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=34 mult=34 ad=0.435 as=0.435 pd=3.58 ps=3.58
* wake copy: 68 cascoded units at 266.7 uA, gate and cascode gate switched (vbw, vcw), so it answers to vcn
* as the reference does; joined to vbn through a transmission gate on p
XBU bbx vbw vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=68 mult=68 ad=0.435 as=0.435 pd=3.58 ps=3.58
XBC bba vcw bbx vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=68 mult=68 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTBN bba p vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTBP bba pbn vbn vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPDB vbn enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
*
* --- vcn: wide-swing cascode bias, a diode of the unit's length at 120 uA ---
* w=1.15 l=4 fingers at 10 uA each run at 2.2x the unit's density, so vcn - V_gs(cascode) puts the unit drain
* 54 to 96 mV above the unit's V_dsat (0.22 to 0.34 V) at every corner and crossing (headroom bench).
* Twelve fingers, not one, so the switching's kick on vcn dies within a period: 0.08 mV left at the next
* update edge at slow (0.49 mV with one finger).
XPCX vcn pline vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=33 mult=33 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCR vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=4 m=12 mult=12 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
* wake copy x8 (80 uA), same density, source cut by a switch when p is low
XCB vcn vcn rcs vss sky130_fd_pr__nfet_01v8 w=1.15 l=4 m=8 mult=8 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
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
* --- vcs: tied to vdda by a wide pfet while awake, so it carries no static current and kicks die fast ---
* The lvt switch cascodes keep 0.2 to 0.4 V to spare with their gates at vdda; the switch gets the rest.
* The off cascodes' source nodes charge for tens of ns after switch-off and draw gate current from vcs, so
* the switch is wide: 0.06 mV of a full-scale step's kick is left at the next update edge at slow.
* local inverter from eni drives the switch's gate, low while awake
XSIP vcsg eni vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSIN vcsg eni vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSS vcs vcsg vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=12 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPDS vcs enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fs_bias
