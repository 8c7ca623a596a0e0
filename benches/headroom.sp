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

* per segment: unit source, unit cascode, p and n switch, p and n switch cascode; V_ds then V_dsat
.save @m.xdut.xsrc.xu1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u1.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u1.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xs_u1.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u1.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u1.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u1.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_u1.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u1.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xsrc.xu2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u2.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u2.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xs_u2.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u2.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u2.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u2.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_u2.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u2.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xsrc.xu3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u3.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u3.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xs_u3.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u3.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u3.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u3.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_u3.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u3.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xsrc.xu4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u4.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u4.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xs_u4.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u4.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u4.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u4.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_u4.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u4.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xsrc.xu5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u5.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u5.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xs_u5.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u5.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u5.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u5.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_u5.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u5.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xsrc.xu6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu6.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc6.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u6.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u6.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xs_u6.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u6.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u6.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u6.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_u6.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u6.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xsrc.xu7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu7.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc7.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u7.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u7.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xs_u7.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u7.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u7.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u7.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_u7.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u7.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xsrc.xb4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b4.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b4.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xs_b4.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b4.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b4.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b4.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_b4.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b4.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xsrc.xb3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b3.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b3.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xs_b3.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b3.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b3.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b3.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_b3.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b3.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xsrc.xb2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b2.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b2.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xs_b2.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b2.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b2.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b2.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_b2.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b2.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xsrc.xb1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b1.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b1.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xs_b1.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b1.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b1.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b1.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_b1.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b1.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xsrc.xb0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b0.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b0.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xs_b0.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b0.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b0.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b0.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_b0.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b0.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* code 0 is out from 10 ns, 255 from 50 ns; meas/headroom.tcl reads each 0.2 ns before an update edge
.control
tran 50p 90n 0 200p
linearize
set wr_singlescale
wrdata headroom.txt @m.xdut.xsrc.xu1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u1.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u1.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u1.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u1.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u1.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u1.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_u1.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u1.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xu2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u2.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u2.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u2.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u2.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u2.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u2.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_u2.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u2.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xu3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u3.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u3.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u3.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u3.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u3.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u3.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_u3.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u3.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xu4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u4.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u4.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u4.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u4.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u4.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u4.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_u4.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u4.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xu5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u5.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u5.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u5.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u5.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u5.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u5.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_u5.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u5.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xu6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu6.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc6.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u6.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u6.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u6.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u6.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u6.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u6.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_u6.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u6.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xu7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xu7.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xc7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xc7.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u7.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u7.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u7.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_u7.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_u7.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u7.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_u7.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_u7.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xb4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b4.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b4.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b4.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b4.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b4.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b4.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_b4.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b4.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xb3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b3.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b3.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b3.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b3.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b3.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b3.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_b3.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b3.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xb2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b2.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b2.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b2.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b2.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b2.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b2.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_b2.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b2.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xb1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b1.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b1.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b1.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b1.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b1.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b1.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_b1.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b1.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsrc.xb0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xb0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsrc.xd0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsrc.xd0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b0.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b0.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b0.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs_b0.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs_b0.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b0.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xs_b0.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs_b0.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.endc
.end
