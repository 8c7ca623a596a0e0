* fs_src: 255 cascoded unit current sources of 3.922 uA, one output node per segment
.subckt fs_src vss vbn vcn src_u1 src_u2 src_u3 src_u4 src_u5 src_u6 src_u7 src_b4 src_b3 src_b2 src_b1 src_b0

* unit w=1.5 l=4: sigma(I)/I 1.14 % at slow by the kit's expression (sigma(V_th) 1.57 mV at gm/I 7.2 /V)
* cascode w=1.5 l=0.5 in moderate inversion; vcn keeps the unit drain 54 to 96 mV above the unit's V_dsat
* Each segment is its own instance pair with m=N mult=N, so it draws its own mismatch.

* unary segments u1..u7: 32 units each
XU1 x_u1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC1 src_u1 vcn x_u1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU2 x_u2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC2 src_u2 vcn x_u2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU3 x_u3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC3 src_u3 vcn x_u3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU4 x_u4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC4 src_u4 vcn x_u4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU5 x_u5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC5 src_u5 vcn x_u5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU6 x_u6 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC6 src_u6 vcn x_u6 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU7 x_u7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC7 src_u7 vcn x_u7 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
* binary segments b4..b0: 16, 8, 4, 2, 1 units
XB4 x_b4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=16 mult=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD4 src_b4 vcn x_b4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=16 mult=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB3 x_b3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=8 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD3 src_b3 vcn x_b3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=8 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB2 x_b2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=4 mult=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD2 src_b2 vcn x_b2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=4 mult=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB1 x_b1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD1 src_b1 vcn x_b1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB0 x_b0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD0 src_b0 vcn x_b0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends fs_src
