* settle testbench: full-scale steps with the next code launched inside the measured period, and held codes
.include benches/common.inc
.include benches/awake.inc
.include benches/stim/settle.inc
.save v(outp) v(outn) v(clk)
* hold margin: each latch's track clock and its s/sb lines
.save v(vdda) v(vccd)
+ v(xdut.xl_u1.cke) v(xdut.s_u1) v(xdut.sb_u1) v(xdut.xl_u2.cke) v(xdut.s_u2) v(xdut.sb_u2)
+ v(xdut.xl_u3.cke) v(xdut.s_u3) v(xdut.sb_u3) v(xdut.xl_u4.cke) v(xdut.s_u4) v(xdut.sb_u4)
+ v(xdut.xl_u5.cke) v(xdut.s_u5) v(xdut.sb_u5) v(xdut.xl_u6.cke) v(xdut.s_u6) v(xdut.sb_u6)
+ v(xdut.xl_u7.cke) v(xdut.s_u7) v(xdut.sb_u7) v(xdut.xl_b4.cke) v(xdut.s_b4) v(xdut.sb_b4)
+ v(xdut.xl_b3.cke) v(xdut.s_b3) v(xdut.sb_b3) v(xdut.xl_b2.cke) v(xdut.s_b2) v(xdut.sb_b2)
+ v(xdut.xl_b1.cke) v(xdut.s_b1) v(xdut.sb_b1) v(xdut.xl_b0.cke) v(xdut.s_b0) v(xdut.sb_b0)
.control
let n = length(codes)
let tstop = (n + 1)*10n + 0.5n
tran 10p $&tstop 0 20p
let vd = v(outp) - v(outn)
wrdata settle_wave.txt vd v(clk)
set wr_singlescale
wrdata holdmargin.txt v(vdda) v(vccd) v(xdut.xl_u1.cke) v(xdut.s_u1) v(xdut.sb_u1) v(xdut.xl_u2.cke) v(xdut.s_u2) v(xdut.sb_u2) v(xdut.xl_u3.cke) v(xdut.s_u3) v(xdut.sb_u3) v(xdut.xl_u4.cke) v(xdut.s_u4) v(xdut.sb_u4) v(xdut.xl_u5.cke) v(xdut.s_u5) v(xdut.sb_u5) v(xdut.xl_u6.cke) v(xdut.s_u6) v(xdut.sb_u6) v(xdut.xl_u7.cke) v(xdut.s_u7) v(xdut.sb_u7) v(xdut.xl_b4.cke) v(xdut.s_b4) v(xdut.sb_b4) v(xdut.xl_b3.cke) v(xdut.s_b3) v(xdut.sb_b3) v(xdut.xl_b2.cke) v(xdut.s_b2) v(xdut.sb_b2) v(xdut.xl_b1.cke) v(xdut.s_b1) v(xdut.sb_b1) v(xdut.xl_b0.cke) v(xdut.s_b0) v(xdut.sb_b0)
.endc
.include benches/cpu.inc
.end
