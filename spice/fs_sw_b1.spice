* fs_sw_b1: driver, switch pair, lvt switch cascodes and keep-alive sinks of a 2-unit segment
.subckt fs_sw_b1 vdda vss q qb vsw vcs src outp outn vbn

* driver: one copy of b0's, the one fs_replica copies
* R1 sets the switch gate high level, about 0.06 V under vdda at slow (6.25 uA a copy)
XR1 vdda h vss sky130_fd_pr__res_high_po w=0.35 l=9.3
* R2 sets the swing; vsw sets the current
XR2P h gp vss sky130_fd_pr__res_high_po w=0.35 l=55.2
XR2N h gn vss sky130_fd_pr__res_high_po w=0.35 l=55.2
* driver pair, saturated at the latch's reduced swing
XMDA gp q t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDB gn qb t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* latch-load padding: q's load, wiring included (extracted), as the unary cell's
XMQP vss q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=9 mult=9
XMQN vss qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=9 mult=9
* tail, l=1 as the replica's copy
XMDT t vsw vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch pair: one 0.84/0.15 finger a unit source (2 here), twice the width of a 0.42 um finger a unit,
* so V_gs is about 0.1 V lower at ss/125 C; q high steers the segment to outn
* R_G 117.5 ohm (gates contacted at both ends) against the driver's 56 kohm; open-circuit time constant
* the same in all six cells (scripts/switch_tau.tcl)
XMSP xp gp src vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 mult=2
XMSN xn gn src vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 mult=2
* switch-gate padding: the switch delay set to b2's, wiring included (extracted)
XMGP vss gp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN vss gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt switch cascodes, fingers as the switch's; gates at vdda through vcs
XMCP outp vcs xp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 mult=2
XMCN outn vcs xn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 mult=2

* keep-alive sinks on the cascodes' sources, off with vbn in power-down: 0.42/6 as in the unary cell, so
* 8.8 % of this segment a side. Longer stacks that scaled it with the weight slowed vbn's settling.
XMKP xp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1806 as=0.1806 pd=1.7 ps=1.7
XMKN xn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1806 as=0.1806 pd=1.7 ps=1.7

* src node capacitance in proportion to weight (fF; devices from tt .op figures a unit, wiring from this
* cell's extraction, the 3 fF route from fs_src the level above's estimate):
*   devices 2.20 + cell wiring 6.09 + route 3.00 + pad 0.00 = 11.29 = 2 x 5.54 +1.9%
* (b1's src spine runs up to where a MIM would sit: the spine is its pad)
.ends fs_sw_b1
