* wake: from power-down at mid-code, en at two phases against clk, then a full-scale step
.param post=0 ten=19.8n
.include benches/common.inc
Vclk clk_s 0 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
Rclk clk_s clk 50
Ven en_s 0 PWL(0 0 {ten-50p} 0 {ten+50p} {vdd})
Ren en_s en 50
* the reference turns on with en, as the system's would; 10 Mohm beside it
Iiref vdda iref PWL(0 0 {ten-50p} 0 {ten+50p} 50u)
Riref vdda iref 10Meg
Vd7 d7_s 0 {vdd}
Rd7 d7_s d7 50
* d6..d0: low (mid-code 128); in run 3 they rise at the falling edge of 210 ns (code 255)
Vdlow dlow_s 0 PWL(0 0 209.95n 0 210.05n {vdd*post})
Rd6 dlow_s d6 50
Rd5 dlow_s d5 50
Rd4 dlow_s d4 50
Rd3 dlow_s d3 50
Rd2 dlow_s d2 50
Rd1 dlow_s d1 50
Rd0 dlow_s d0 50
* charge tolerance 10x the default in runs 1 and 2: with TMAX 1 ns there and the shorter runs, a third fewer
* iterations, wake within 0.1 ns
.options chgtol=1e-13
.save v(outp) v(outn) v(en) v(ready) v(vdda) v(xdut.vbn) v(xdut.xbias.p) v(xdut.vsw_u1) v(xdut.vsw_u2) v(xdut.vsw_u3) v(xdut.vsw_u4) v(xdut.vsw_u5) v(xdut.vsw_u6) v(xdut.vsw_u7) v(xdut.vsw_b4) v(xdut.vsw_b3) v(xdut.vsw_b2) v(xdut.vsw_b1) v(xdut.vsw_b0)
.control
* run 1: en at 19.8 ns, just before the update edge of 20 ns, which the sequencer samples; mid-code to 1.035 us (the
* samples reach 1 us after en, as meas/wake.tcl needs), each output and vbn sampled 0.2 ns before every update edge.
* TMAX 1 ns: only the samples at the update edges are read.
tran 100p 1035n 0 1n
echo "# wake run 1 (mid-code, en at 19.8 ns), written by benches/wake.sp: t vp vn" > wake_samples.txt
echo "# wake run 1, written by benches/wake.sp: t vbn" > wake_vbn.txt
let k = 1
while k < 104
  let ts = k*10n - 0.2n
  meas tran sp find v(outp) at=$&ts
  meas tran sn find v(outn) at=$&ts
  meas tran sb find v(xdut.vbn) at=$&ts
  echo "$&ts $&sp $&sn" >> wake_samples.txt
  echo "$&ts $&sb" >> wake_vbn.txt
  let k = k + 1
end
* end of the precharge pulse (its 50% fall) and vbn there
let half = v(vdda)[0]/2
meas tran tpe when v(xdut.xbias.p)=$&half fall=1
meas tran vpe find v(xdut.vbn) at=$&tpe
echo "# wake run 1, written by benches/wake.sp: t_end vbn_end" > wake_precharge.txt
echo "$&tpe $&vpe" >> wake_precharge.txt
* each replica's vsw, for meas/replica_wake.tcl (full precision: wrdata writes numdgt + 1 digits)
set wr_singlescale
set numdgt=15
wrdata wake_vsw.txt v(xdut.vsw_u1) v(xdut.vsw_u2) v(xdut.vsw_u3) v(xdut.vsw_u4) v(xdut.vsw_u5) v(xdut.vsw_u6) v(xdut.vsw_u7) v(xdut.vsw_b4) v(xdut.vsw_b3) v(xdut.vsw_b2) v(xdut.vsw_b1) v(xdut.vsw_b0)
* ready, for meas/ready.tcl
wrdata wake_ready.txt v(ready)
* run 2: the same with en at 20.6 ns, after that edge: the sequencer's first flip-flop still takes en up to about
* 0.4 ns after the clk pin's edge at slow, so this run waits one period more for ready
alterparam ten=20.6n
reset
tran 100p 1035n 0 1n
echo "# wake run 2 (mid-code, en at 20.6 ns), written by benches/wake.sp: t vp vn" > wake_late_samples.txt
let k = 1
while k < 104
  let ts = k*10n - 0.2n
  meas tran sp find v(outp) at=$&ts
  meas tran sn find v(outn) at=$&ts
  echo "$&ts $&sp $&sn" >> wake_late_samples.txt
  let k = k + 1
end
wrdata wake_late_ready.txt v(ready)
* run 3: en at 19.8 ns; code 255 on the pins from the falling edge at 210 ns reaches the outputs at the update
* edge of 220 ns, the first after 200 ns from en; to 535 ns, 300 ns after the step as meas/wake.tcl needs
alterparam ten=19.8n
alterparam post=1
reset
* the default charge tolerance: with 1e-13, post_wake at slow moved by 0.006 LSB
option chgtol=1e-14
tran 100p 535n 0 300p
echo "# wake run 3 (code 255 from the update edge of 220 ns), written by benches/wake.sp: t vp vn" > wake2_samples.txt
let k = 1
while k < 54
  let ts = k*10n - 0.2n
  meas tran sp find v(outp) at=$&ts
  meas tran sn find v(outn) at=$&ts
  echo "$&ts $&sp $&sn" >> wake2_samples.txt
  let k = k + 1
end
* the datasheet's wake plot
wrdata wake_plot.txt v(en) v(ready) v(outp) v(outn)
.endc
.include benches/cpu.inc
.end
