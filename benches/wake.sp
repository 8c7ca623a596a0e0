* wake: from power-down, en rises (50% at 15 ns) with the reference, the clock running and the pins at mid-code
* (128). Two runs from the same power-down start:
*  run 1: mid-code to 1.105 us; each output sampled once a period, 0.2 ns before every update edge, into
*         wake_samples.txt (t vp vn). The post script meas/wake.py takes each output's final level as the mean of
*         the last 10 samples, fails if that mean moved more than 0.1 mV over the last 200 ns, and prints wake_ns:
*         the time from en after which every sample stays within 1.56 mV of the final level (review item DR3).
*  run 2: the same to 705 ns, but code 255 is on the pins from the falling edge at 210 ns, so it reaches the
*         outputs at the update edge of 220 ns, the first after 200 ns from en; samples into wake2_samples.txt.
*         meas/wake.py prints post_wake_error_lsb: each output's error at the end of that first code-255 period
*         (sample at 229.8 ns) against its settled code-255 level (the mean of the run's last 10 samples, which
*         must not have moved more than 0.1 mV over the last 200 ns), in single-ended LSB, the worse of the two
*         (review item DR8).
* The deck also prints, from run 1, each replica's time from en to within 2% of its final vsw (replica_<seg>_ns).
.param post=0
.include benches/common.inc
Vclk clk_s 0 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
Rclk clk_s clk 50
Ven en_s 0 PWL(0 0 14.95n 0 15.05n {vdd})
Ren en_s en 50
* the reference turns on with en, as the system's would; 10 Mohm beside it
Iiref vdda iref PWL(0 0 14.95n 0 15.05n 50u)
Riref vdda iref 10Meg
Vd7 d7_s 0 {vdd}
Rd7 d7_s d7 50
* d6..d0: low (mid-code 128); in run 2 they rise at the falling edge of 210 ns (code 255)
Vdlow dlow_s 0 PWL(0 0 209.95n 0 210.05n {vdd*post})
Rd6 dlow_s d6 50
Rd5 dlow_s d5 50
Rd4 dlow_s d4 50
Rd3 dlow_s d3 50
Rd2 dlow_s d2 50
Rd1 dlow_s d1 50
Rd0 dlow_s d0 50
.save v(outp) v(outn) v(vdda) v(xdut.vsw_u1) v(xdut.vsw_u2) v(xdut.vsw_u3) v(xdut.vsw_u4) v(xdut.vsw_u5) v(xdut.vsw_u6) v(xdut.vsw_u7) v(xdut.vsw_b4) v(xdut.vsw_b3) v(xdut.vsw_b2) v(xdut.vsw_b1) v(xdut.vsw_b0)
.control
tran 100p 1105n 0 300p
echo "# wake run 1 (mid-code), written by benches/wake.sp: t vp vn" > wake_samples.txt
let k = 1
while k < 111
  let ts = k*10n - 0.2n
  meas tran sp find v(outp) at=$&ts
  meas tran sn find v(outn) at=$&ts
  echo "$&ts $&sp $&sn" >> wake_samples.txt
  let k = k + 1
end
let ten = 15n
foreach seg u1 u2 u3 u4 u5 u6 u7 b4 b3 b2 b1 b0
  meas tran fin avg v(xdut.vsw_$seg) from=1005n to=1105n
  let out = (time gt ten)*(abs(v(xdut.vsw_$seg) - fin) gt 0.02*abs(fin))
  let tr = (vecmax(out*time) - ten)*1e9
  echo "replica_{$seg}_ns = $&tr"
end
alterparam post=1
reset
tran 100p 705n 0 300p
echo "# wake run 2 (code 255 from the update edge of 220 ns), written by benches/wake.sp: t vp vn" > wake2_samples.txt
let k = 1
while k < 71
  let ts = k*10n - 0.2n
  meas tran sp find v(outp) at=$&ts
  meas tran sn find v(outn) at=$&ts
  echo "$&ts $&sp $&sn" >> wake2_samples.txt
  let k = k + 1
end
.endc
.end
