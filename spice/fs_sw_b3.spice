* fs_sw_b3: driver, switch pair and lvt switch cascodes of a 8-unit segment
.subckt fs_sw_b3 vdda vss q qb vsw vcs src outp outn

* driver: 2 copies of b0's, so every cell has the same levels and output RC at one vsw
* R1 sets the switch gate high level, about 0.06 V under vdda at slow (6.25 uA a copy)
XR1 vdda h vss sky130_fd_pr__res_high_po w=0.35 l=9.3 m=2 mult=2
* R2 sets the swing; vsw sets the current
XR2P h gp vss sky130_fd_pr__res_high_po w=0.35 l=55.2 m=2 mult=2
XR2N h gn vss sky130_fd_pr__res_high_po w=0.35 l=55.2 m=2 mult=2
* driver pair, saturated at the latch's reduced swing
XMDA gp q t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
XMDB gn qb t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
* latch-load padding, so the switch-gate crossing follows the unary cell's (about 10.5 ps a finger at tt)
XMQP vss q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 mult=5
XMQN vss qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 mult=5
* tail, l=1 as the replica's copy
XMDT t vsw vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* switch pair: two 0.42/0.15 fingers a unit source (16 here), at half the density of one finger a unit,
* so V_gs is about 0.1 V lower at ss/125 C; q high steers the segment to outn
* R_G 11.9 ohm (gates contacted at both ends) against the driver's 28 kohm; open-circuit time constant
* the same in all six cells (scripts/switch_tau.py)
XMSP xp gp src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XMSN xn gn src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
* lvt switch cascodes, fingers as the switch's; gates at vdda through vcs
XMCP outp vcs xp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XMCN outn vcs xn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16

* src node capacitance in proportion to weight (fF, tt .op figures a unit, the switch pair's doubled from
* one finger a unit; the 3 fF wire is the level above's estimate):
*   switch pair 4.64 + source cascode drains 4.16 + wire 3.00 + pad 21.00 = 32.80 = 8 x 4.10
* src pad, MIM to vss
XCSRC vss src sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09
.ends fs_sw_b3
