* headroom: V_ds and V_dsat of every output-stack device of every segment, codes 0 and 255 held
.include benches/common.inc
.include benches/awake.inc

* data pins: code 0 until the update edge at 40 ns, then 255 (all eight bits together)
Vd7 d7_s 0 PWL(0 0 39.95n 0 40.05n {vdd})
Rd7 d7_s d7 50
Vd6 d6_s 0 PWL(0 0 39.95n 0 40.05n {vdd})
Rd6 d6_s d6 50
Vd5 d5_s 0 PWL(0 0 39.95n 0 40.05n {vdd})
Rd5 d5_s d5 50
Vd4 d4_s 0 PWL(0 0 39.95n 0 40.05n {vdd})
Rd4 d4_s d4 50
Vd3 d3_s 0 PWL(0 0 39.95n 0 40.05n {vdd})
Rd3 d3_s d3 50
Vd2 d2_s 0 PWL(0 0 39.95n 0 40.05n {vdd})
Rd2 d2_s d2 50
Vd1 d1_s 0 PWL(0 0 39.95n 0 40.05n {vdd})
Rd1 d1_s d1 50
Vd0 d0_s 0 PWL(0 0 39.95n 0 40.05n {vdd})
Rd0 d0_s d0 50

* Per segment: V_ds and V_dsat of the unit source and unit cascode (fs_src, probed), and of the p and n switch
* and switch cascode. The switch cells are extracted, where devices can't be probed: their V_ds comes from node
* voltages, their V_dsat from a one-finger copy, of the cell's finger width, whose terminals follow the cell's
* nodes (sensing sources only).
.subckt hd_sw d g s w=0.84
Ed dd 0 d 0 1
Eg gg 0 g 0 1
Es ss 0 s 0 1
XM dd gg ss 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends
.subckt hd_cs d g s w=0.84
Ed dd 0 d 0 1
Eg gg 0 g 0 1
Es ss 0 s 0 1
XM dd gg ss 0 sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends
Xhsp_u1 xdut.xs_u1.xp xdut.xs_u1.gp xdut.src_u1 hd_sw w=1.68
Xhsn_u1 xdut.xs_u1.xn xdut.xs_u1.gn xdut.src_u1 hd_sw w=1.68
Xhcp_u1 outp xdut.vcs xdut.xs_u1.xp hd_cs w=1.68
Xhcn_u1 outn xdut.vcs xdut.xs_u1.xn hd_cs w=1.68
Xhsp_u2 xdut.xs_u2.xp xdut.xs_u2.gp xdut.src_u2 hd_sw w=1.68
Xhsn_u2 xdut.xs_u2.xn xdut.xs_u2.gn xdut.src_u2 hd_sw w=1.68
Xhcp_u2 outp xdut.vcs xdut.xs_u2.xp hd_cs w=1.68
Xhcn_u2 outn xdut.vcs xdut.xs_u2.xn hd_cs w=1.68
Xhsp_u3 xdut.xs_u3.xp xdut.xs_u3.gp xdut.src_u3 hd_sw w=1.68
Xhsn_u3 xdut.xs_u3.xn xdut.xs_u3.gn xdut.src_u3 hd_sw w=1.68
Xhcp_u3 outp xdut.vcs xdut.xs_u3.xp hd_cs w=1.68
Xhcn_u3 outn xdut.vcs xdut.xs_u3.xn hd_cs w=1.68
Xhsp_u4 xdut.xs_u4.xp xdut.xs_u4.gp xdut.src_u4 hd_sw w=1.68
Xhsn_u4 xdut.xs_u4.xn xdut.xs_u4.gn xdut.src_u4 hd_sw w=1.68
Xhcp_u4 outp xdut.vcs xdut.xs_u4.xp hd_cs w=1.68
Xhcn_u4 outn xdut.vcs xdut.xs_u4.xn hd_cs w=1.68
Xhsp_u5 xdut.xs_u5.xp xdut.xs_u5.gp xdut.src_u5 hd_sw w=1.68
Xhsn_u5 xdut.xs_u5.xn xdut.xs_u5.gn xdut.src_u5 hd_sw w=1.68
Xhcp_u5 outp xdut.vcs xdut.xs_u5.xp hd_cs w=1.68
Xhcn_u5 outn xdut.vcs xdut.xs_u5.xn hd_cs w=1.68
Xhsp_u6 xdut.xs_u6.xp xdut.xs_u6.gp xdut.src_u6 hd_sw w=1.68
Xhsn_u6 xdut.xs_u6.xn xdut.xs_u6.gn xdut.src_u6 hd_sw w=1.68
Xhcp_u6 outp xdut.vcs xdut.xs_u6.xp hd_cs w=1.68
Xhcn_u6 outn xdut.vcs xdut.xs_u6.xn hd_cs w=1.68
Xhsp_u7 xdut.xs_u7.xp xdut.xs_u7.gp xdut.src_u7 hd_sw w=1.68
Xhsn_u7 xdut.xs_u7.xn xdut.xs_u7.gn xdut.src_u7 hd_sw w=1.68
Xhcp_u7 outp xdut.vcs xdut.xs_u7.xp hd_cs w=1.68
Xhcn_u7 outn xdut.vcs xdut.xs_u7.xn hd_cs w=1.68
Xhsp_b4 xdut.xs_b4.xp xdut.xs_b4.gp xdut.src_b4 hd_sw w=1.68
Xhsn_b4 xdut.xs_b4.xn xdut.xs_b4.gn xdut.src_b4 hd_sw w=1.68
Xhcp_b4 outp xdut.vcs xdut.xs_b4.xp hd_cs w=1.68
Xhcn_b4 outn xdut.vcs xdut.xs_b4.xn hd_cs w=1.68
Xhsp_b3 xdut.xs_b3.xp xdut.xs_b3.gp xdut.src_b3 hd_sw w=1.68
Xhsn_b3 xdut.xs_b3.xn xdut.xs_b3.gn xdut.src_b3 hd_sw w=1.68
Xhcp_b3 outp xdut.vcs xdut.xs_b3.xp hd_cs w=1.68
Xhcn_b3 outn xdut.vcs xdut.xs_b3.xn hd_cs w=1.68
Xhsp_b2 xdut.xs_b2.xp xdut.xs_b2.gp xdut.src_b2 hd_sw w=1.68
Xhsn_b2 xdut.xs_b2.xn xdut.xs_b2.gn xdut.src_b2 hd_sw w=1.68
Xhcp_b2 outp xdut.vcs xdut.xs_b2.xp hd_cs w=1.68
Xhcn_b2 outn xdut.vcs xdut.xs_b2.xn hd_cs w=1.68
Xhsp_b1 xdut.xs_b1.xp xdut.xs_b1.gp xdut.src_b1 hd_sw
Xhsn_b1 xdut.xs_b1.xn xdut.xs_b1.gn xdut.src_b1 hd_sw
Xhcp_b1 outp xdut.vcs xdut.xs_b1.xp hd_cs
Xhcn_b1 outn xdut.vcs xdut.xs_b1.xn hd_cs
Xhsp_b0 xdut.xs_b0.xp xdut.xs_b0.gp xdut.src_b0 hd_sw
Xhsn_b0 xdut.xs_b0.xn xdut.xs_b0.gn xdut.src_b0 hd_sw
Xhcp_b0 outp xdut.vcs xdut.xs_b0.xp hd_cs
Xhcn_b0 outn xdut.vcs xdut.xs_b0.xn hd_cs

.save v(outp) v(outn) v(xdut.vcs)
.save @m.xdut.xsrc.xu1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc1.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsp_u1.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsn_u1.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhcp_u1.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xhcn_u1.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xs_u1.xp) v(xdut.xs_u1.xn) v(xdut.src_u1)
.save @m.xdut.xsrc.xu2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc2.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsp_u2.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsn_u2.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhcp_u2.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xhcn_u2.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xs_u2.xp) v(xdut.xs_u2.xn) v(xdut.src_u2)
.save @m.xdut.xsrc.xu3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc3.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsp_u3.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsn_u3.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhcp_u3.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xhcn_u3.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xs_u3.xp) v(xdut.xs_u3.xn) v(xdut.src_u3)
.save @m.xdut.xsrc.xu4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc4.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsp_u4.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsn_u4.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhcp_u4.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xhcn_u4.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xs_u4.xp) v(xdut.xs_u4.xn) v(xdut.src_u4)
.save @m.xdut.xsrc.xu5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc5.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsp_u5.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsn_u5.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhcp_u5.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xhcn_u5.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xs_u5.xp) v(xdut.xs_u5.xn) v(xdut.src_u5)
.save @m.xdut.xsrc.xu6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu6.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc6.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsp_u6.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsn_u6.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhcp_u6.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xhcn_u6.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xs_u6.xp) v(xdut.xs_u6.xn) v(xdut.src_u6)
.save @m.xdut.xsrc.xu7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu7.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc7.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsp_u7.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsn_u7.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhcp_u7.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xhcn_u7.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xs_u7.xp) v(xdut.xs_u7.xn) v(xdut.src_u7)
.save @m.xdut.xsrc.xb4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd4.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsp_b4.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsn_b4.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhcp_b4.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xhcn_b4.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xs_b4.xp) v(xdut.xs_b4.xn) v(xdut.src_b4)
.save @m.xdut.xsrc.xb3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd3.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsp_b3.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsn_b3.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhcp_b3.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xhcn_b3.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xs_b3.xp) v(xdut.xs_b3.xn) v(xdut.src_b3)
.save @m.xdut.xsrc.xb2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd2.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsp_b2.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsn_b2.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhcp_b2.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xhcn_b2.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xs_b2.xp) v(xdut.xs_b2.xn) v(xdut.src_b2)
.save @m.xdut.xsrc.xb1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd1.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsp_b1.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsn_b1.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhcp_b1.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xhcn_b1.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xs_b1.xp) v(xdut.xs_b1.xn) v(xdut.src_b1)
.save @m.xdut.xsrc.xb0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd0.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsp_b0.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhsn_b0.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xhcp_b0.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xhcn_b0.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(xdut.xs_b0.xp) v(xdut.xs_b0.xn) v(xdut.src_b0)

* code 0 is out from 10 ns, 255 from 50 ns; meas/headroom.tcl reads each 0.2 ns before an update edge
.control
tran 50p 90n 0 200p
linearize
set wr_singlescale
let swp_u1 = v(xdut.xs_u1.xp) - v(xdut.src_u1)
let swn_u1 = v(xdut.xs_u1.xn) - v(xdut.src_u1)
let cp_u1 = v(outp) - v(xdut.xs_u1.xp)
let cn_u1 = v(outn) - v(xdut.xs_u1.xn)
let swp_u2 = v(xdut.xs_u2.xp) - v(xdut.src_u2)
let swn_u2 = v(xdut.xs_u2.xn) - v(xdut.src_u2)
let cp_u2 = v(outp) - v(xdut.xs_u2.xp)
let cn_u2 = v(outn) - v(xdut.xs_u2.xn)
let swp_u3 = v(xdut.xs_u3.xp) - v(xdut.src_u3)
let swn_u3 = v(xdut.xs_u3.xn) - v(xdut.src_u3)
let cp_u3 = v(outp) - v(xdut.xs_u3.xp)
let cn_u3 = v(outn) - v(xdut.xs_u3.xn)
let swp_u4 = v(xdut.xs_u4.xp) - v(xdut.src_u4)
let swn_u4 = v(xdut.xs_u4.xn) - v(xdut.src_u4)
let cp_u4 = v(outp) - v(xdut.xs_u4.xp)
let cn_u4 = v(outn) - v(xdut.xs_u4.xn)
let swp_u5 = v(xdut.xs_u5.xp) - v(xdut.src_u5)
let swn_u5 = v(xdut.xs_u5.xn) - v(xdut.src_u5)
let cp_u5 = v(outp) - v(xdut.xs_u5.xp)
let cn_u5 = v(outn) - v(xdut.xs_u5.xn)
let swp_u6 = v(xdut.xs_u6.xp) - v(xdut.src_u6)
let swn_u6 = v(xdut.xs_u6.xn) - v(xdut.src_u6)
let cp_u6 = v(outp) - v(xdut.xs_u6.xp)
let cn_u6 = v(outn) - v(xdut.xs_u6.xn)
let swp_u7 = v(xdut.xs_u7.xp) - v(xdut.src_u7)
let swn_u7 = v(xdut.xs_u7.xn) - v(xdut.src_u7)
let cp_u7 = v(outp) - v(xdut.xs_u7.xp)
let cn_u7 = v(outn) - v(xdut.xs_u7.xn)
let swp_b4 = v(xdut.xs_b4.xp) - v(xdut.src_b4)
let swn_b4 = v(xdut.xs_b4.xn) - v(xdut.src_b4)
let cp_b4 = v(outp) - v(xdut.xs_b4.xp)
let cn_b4 = v(outn) - v(xdut.xs_b4.xn)
let swp_b3 = v(xdut.xs_b3.xp) - v(xdut.src_b3)
let swn_b3 = v(xdut.xs_b3.xn) - v(xdut.src_b3)
let cp_b3 = v(outp) - v(xdut.xs_b3.xp)
let cn_b3 = v(outn) - v(xdut.xs_b3.xn)
let swp_b2 = v(xdut.xs_b2.xp) - v(xdut.src_b2)
let swn_b2 = v(xdut.xs_b2.xn) - v(xdut.src_b2)
let cp_b2 = v(outp) - v(xdut.xs_b2.xp)
let cn_b2 = v(outn) - v(xdut.xs_b2.xn)
let swp_b1 = v(xdut.xs_b1.xp) - v(xdut.src_b1)
let swn_b1 = v(xdut.xs_b1.xn) - v(xdut.src_b1)
let cp_b1 = v(outp) - v(xdut.xs_b1.xp)
let cn_b1 = v(outn) - v(xdut.xs_b1.xn)
let swp_b0 = v(xdut.xs_b0.xp) - v(xdut.src_b0)
let swn_b0 = v(xdut.xs_b0.xn) - v(xdut.src_b0)
let cp_b0 = v(outp) - v(xdut.xs_b0.xp)
let cn_b0 = v(outn) - v(xdut.xs_b0.xn)
wrdata headroom.txt @m.xdut.xsrc.xu1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc1.msky130_fd_pr__nfet_01v8[vdsat] swp_u1 @m.xhsp_u1.xm.msky130_fd_pr__nfet_01v8[vdsat] swn_u1 @m.xhsn_u1.xm.msky130_fd_pr__nfet_01v8[vdsat] cp_u1 @m.xhcp_u1.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] cn_u1 @m.xhcn_u1.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xu2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc2.msky130_fd_pr__nfet_01v8[vdsat] swp_u2 @m.xhsp_u2.xm.msky130_fd_pr__nfet_01v8[vdsat] swn_u2 @m.xhsn_u2.xm.msky130_fd_pr__nfet_01v8[vdsat] cp_u2 @m.xhcp_u2.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] cn_u2 @m.xhcn_u2.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xu3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc3.msky130_fd_pr__nfet_01v8[vdsat] swp_u3 @m.xhsp_u3.xm.msky130_fd_pr__nfet_01v8[vdsat] swn_u3 @m.xhsn_u3.xm.msky130_fd_pr__nfet_01v8[vdsat] cp_u3 @m.xhcp_u3.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] cn_u3 @m.xhcn_u3.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xu4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc4.msky130_fd_pr__nfet_01v8[vdsat] swp_u4 @m.xhsp_u4.xm.msky130_fd_pr__nfet_01v8[vdsat] swn_u4 @m.xhsn_u4.xm.msky130_fd_pr__nfet_01v8[vdsat] cp_u4 @m.xhcp_u4.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] cn_u4 @m.xhcn_u4.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xu5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc5.msky130_fd_pr__nfet_01v8[vdsat] swp_u5 @m.xhsp_u5.xm.msky130_fd_pr__nfet_01v8[vdsat] swn_u5 @m.xhsn_u5.xm.msky130_fd_pr__nfet_01v8[vdsat] cp_u5 @m.xhcp_u5.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] cn_u5 @m.xhcn_u5.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xu6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu6.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc6.msky130_fd_pr__nfet_01v8[vdsat] swp_u6 @m.xhsp_u6.xm.msky130_fd_pr__nfet_01v8[vdsat] swn_u6 @m.xhsn_u6.xm.msky130_fd_pr__nfet_01v8[vdsat] cp_u6 @m.xhcp_u6.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] cn_u6 @m.xhcn_u6.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xu7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu7.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc7.msky130_fd_pr__nfet_01v8[vdsat] swp_u7 @m.xhsp_u7.xm.msky130_fd_pr__nfet_01v8[vdsat] swn_u7 @m.xhsn_u7.xm.msky130_fd_pr__nfet_01v8[vdsat] cp_u7 @m.xhcp_u7.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] cn_u7 @m.xhcn_u7.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xb4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd4.msky130_fd_pr__nfet_01v8[vdsat] swp_b4 @m.xhsp_b4.xm.msky130_fd_pr__nfet_01v8[vdsat] swn_b4 @m.xhsn_b4.xm.msky130_fd_pr__nfet_01v8[vdsat] cp_b4 @m.xhcp_b4.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] cn_b4 @m.xhcn_b4.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xb3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd3.msky130_fd_pr__nfet_01v8[vdsat] swp_b3 @m.xhsp_b3.xm.msky130_fd_pr__nfet_01v8[vdsat] swn_b3 @m.xhsn_b3.xm.msky130_fd_pr__nfet_01v8[vdsat] cp_b3 @m.xhcp_b3.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] cn_b3 @m.xhcn_b3.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xb2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd2.msky130_fd_pr__nfet_01v8[vdsat] swp_b2 @m.xhsp_b2.xm.msky130_fd_pr__nfet_01v8[vdsat] swn_b2 @m.xhsn_b2.xm.msky130_fd_pr__nfet_01v8[vdsat] cp_b2 @m.xhcp_b2.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] cn_b2 @m.xhcn_b2.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xb1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd1.msky130_fd_pr__nfet_01v8[vdsat] swp_b1 @m.xhsp_b1.xm.msky130_fd_pr__nfet_01v8[vdsat] swn_b1 @m.xhsn_b1.xm.msky130_fd_pr__nfet_01v8[vdsat] cp_b1 @m.xhcp_b1.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] cn_b1 @m.xhcn_b1.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xb0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd0.msky130_fd_pr__nfet_01v8[vdsat] swp_b0 @m.xhsp_b0.xm.msky130_fd_pr__nfet_01v8[vdsat] swn_b0 @m.xhsn_b0.xm.msky130_fd_pr__nfet_01v8[vdsat] cp_b0 @m.xhcp_b0.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] cn_b0 @m.xhcn_b0.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.endc
.include benches/cpu.inc
.end
