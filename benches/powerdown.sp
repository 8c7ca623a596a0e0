* powerdown: entered from awake at the end of a burst, clock stopped low and high
.param clkhi=0
.include benches/common.inc

* awake from t = 0 at mid-code; en and the reference fall at 54.8 ns; the clock's last falling edge is at 70 ns,
* then it stays low (run 1) or rises at 75 ns and stays high (run 2); the data pins stay static
Ven en_s 0 PWL(0 {vdd} 54.75n {vdd} 54.85n 0)
Ren en_s en 50
Iiref vdda iref PWL(0 50u 54.75n 50u 54.85n 0)
Riref vdda iref 10Meg
Vclk1 clk_s ck1 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n 7)
Vclk2 ck1 0 PWL(0 0 74.95n 0 75.05n {vdd*clkhi})
Rclk clk_s clk 50
Vd7 d7_s 0 {vdd}
Rd7 d7_s d7 50
Vdlow dlow_s 0 0
Rd6 dlow_s d6 50
Rd5 dlow_s d5 50
Rd4 dlow_s d4 50
Rd3 dlow_s d3 50
Rd2 dlow_s d2 50
Rd1 dlow_s d1 50
Rd0 dlow_s d0 50

.save i(Vvdda) i(Vvccd)
* charge tolerance 10x the default and TMAX 100 ns: 60% fewer iterations, idd within 0.01% at fast
.options chgtol=1e-13
.control
* current from all supplies (the reference's 10 Mohm hangs on vdda, so it is counted), mean over 2 us windows.
* The run lasts 40 us: at ff, 1.98 V, 125 C the current falls from about 4 uA at 4 us to 0.13 uA at 20 us, still
* 10% a window there; the falls shrink by about half a window, so 40 us leaves it settled within 1%. TMAX 100 ns:
* the clock and en edges are the sources' breakpoints, and the rest is a slow decay.
tran 1n 40u 0 100n
let itot = -(i(Vvdda) + i(Vvccd))
echo "# powerdown, clock stopped low, written by benches/powerdown.sp: t_end i" > powerdown_low.txt
let k = 0
while k < 20
  let ta = k*2u
  let tb = ta + 2u
  meas tran iw avg itot from=$&ta to=$&tb
  echo "$&tb $&iw" >> powerdown_low.txt
  let k = k + 1
end
alterparam clkhi=1
reset
tran 1n 40u 0 100n
let itot = -(i(Vvdda) + i(Vvccd))
echo "# powerdown, clock stopped high, written by benches/powerdown.sp: t_end i" > powerdown_high.txt
let k = 0
while k < 20
  let ta = k*2u
  let tb = ta + 2u
  meas tran iw avg itot from=$&ta to=$&tb
  echo "$&tb $&iw" >> powerdown_high.txt
  let k = k + 1
end
.endc
.include benches/cpu.inc
.end
