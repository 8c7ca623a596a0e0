* fs_sw_b3: driver, switch pair, lvt switch cascodes and keep-alive sinks of a 8-unit segment
.subckt fs_sw_b3 vdda vss q qb vsw vcs src outp outn vbn

* driver: 2 copies of b0's, so every cell has the same levels and output RC at one vsw
* R1 sets the switch gate high level, about 0.06 V under vdda at slow (6.25 uA a copy)
XR1 vdda h vss sky130_fd_pr__res_high_po w=0.35 l=9.3 m=2 mult=2
* R2 sets the swing; vsw sets the current
XR2P h gp vss sky130_fd_pr__res_high_po w=0.35 l=55.2 m=2 mult=2
XR2N h gn vss sky130_fd_pr__res_high_po w=0.35 l=55.2 m=2 mult=2
* driver pair, saturated at the latch's reduced swing
XMDA gp q t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
XMDB gn qb t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
* latch-load padding: q's load, wiring included (extracted), as the unary cell's
XMQP vss q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7 mult=7
XMQN vss qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7 mult=7
* tail, l=1 as the replica's copy
XMDT t vsw vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* switch pair: 0.84 um of width a unit source (4 fingers of 1.68/0.15, two units a finger), twice a
* 0.42 um finger a unit, so V_gs is about 0.1 V lower at ss/125 C; q high steers the segment to outn
* R_G 81.2 ohm (gates contacted at both ends) against the driver's 28 kohm; open-circuit time constant
* the same in all six cells (scripts/switch_tau.tcl)
XMSP xp gp src vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=4 mult=4
XMSN xn gn src vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=4 mult=4
* switch-gate padding: the switch delay set to b2's, wiring included (extracted)
XMGP vss gp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 mult=5
XMGN vss gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 mult=5
* lvt switch cascodes, fingers as the switch's; gates at vdda through vcs
XMCP outp vcs xp vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=4 mult=4
XMCN outn vcs xn vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=4 mult=4

* keep-alive sinks on the cascodes' sources, off with vbn in power-down: 0.42/6 as in the unary cell, so
* 2.2 % of this segment a side. Longer stacks that scaled it with the weight slowed vbn's settling.
XMKP xp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1806 as=0.1806 pd=1.7 ps=1.7
XMKN xn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1806 as=0.1806 pd=1.7 ps=1.7

* src node capacitance in proportion to weight (fF; devices from tt .op figures a unit, wiring from this
* cell's extraction, the 3 fF route from fs_src the level above's estimate):
*   devices 8.80 + cell wiring 10.31 + route 3.00 + pad 21.65 = 43.76 = 8 x 5.54 -1.3%
* src pad, MIM to vss
XCSRC vss src sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
.ends fs_sw_b3
