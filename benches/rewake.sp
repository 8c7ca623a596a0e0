* rewake: one run of bursts at mid-code, sleeps of 10, 30, 100, 300 and 1000 ns, each from awake and settled
.include benches/common.inc

* en and the reference (on with en, as the system's), just before a rising clk edge: awake 1 us for the final
* level, then sleeps of 10, 30, 100, 300 and 1000 ns, each followed by 300 ns awake
.param h=50p
Ven en_s 0 PWL(0 0 {14.8n-h} 0 {14.8n+h} {vdd}
+ {1014.8n-h} {vdd} {1014.8n+h} 0 {1024.8n-h} 0 {1024.8n+h} {vdd}
+ {1324.8n-h} {vdd} {1324.8n+h} 0 {1354.8n-h} 0 {1354.8n+h} {vdd}
+ {1654.8n-h} {vdd} {1654.8n+h} 0 {1754.8n-h} 0 {1754.8n+h} {vdd}
+ {2054.8n-h} {vdd} {2054.8n+h} 0 {2354.8n-h} 0 {2354.8n+h} {vdd}
+ {2654.8n-h} {vdd} {2654.8n+h} 0 {3654.8n-h} 0 {3654.8n+h} {vdd})
Ren en_s en 50
Iiref vdda iref PWL(0 0 {14.8n-h} 0 {14.8n+h} 50u
+ {1014.8n-h} 50u {1014.8n+h} 0 {1024.8n-h} 0 {1024.8n+h} 50u
+ {1324.8n-h} 50u {1324.8n+h} 0 {1354.8n-h} 0 {1354.8n+h} 50u
+ {1654.8n-h} 50u {1654.8n+h} 0 {1754.8n-h} 0 {1754.8n+h} 50u
+ {2054.8n-h} 50u {2054.8n+h} 0 {2354.8n-h} 0 {2354.8n+h} 50u
+ {2654.8n-h} 50u {2654.8n+h} 0 {3654.8n-h} 0 {3654.8n+h} 50u)
Riref vdda iref 10Meg

* clk: runs through the 10 and 30 ns sleeps; in the longer ones it stops low from about 20 ns after en falls and
* restarts at least 20 ns before en rises, as at the end of a burst. Four stretches of pulses in series, rising
* edges at 5 ns + k * 10 ns: k 0..166, 172..206, 232..266, 362 on.
Vclk1 clk_s ck1 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n 167)
Vclk2 ck1 ck2 PULSE(0 {vdd} 1724.95n 100p 100p 4.9n 10n 35)
Vclk3 ck2 ck3 PULSE(0 {vdd} 2324.95n 100p 100p 4.9n 10n 35)
Vclk4 ck3 0 PULSE(0 {vdd} 3624.95n 100p 100p 4.9n 10n 40)
Rclk clk_s clk 50

* mid-code 128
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

* charge tolerance 10x the default: a quarter fewer iterations, re-wake within 0.2 ns
.options chgtol=1e-13
.save v(outp) v(outn) v(en) v(vdda)
.control
* TMAX 1 ns: the re-wake times agree with a 300 ps run within 0.01 ns at tt, in three quarters of the time
tran 100p 3960n 0 1n
* each output once a period, 0.2 ns before every update edge
echo "# rewake (mid-code), written by benches/rewake.sp: t vp vn" > rewake_samples.txt
let k = 1
while k < 397
  let ts = k*10n - 0.2n
  meas tran sp find v(outp) at=$&ts
  meas tran sn find v(outn) at=$&ts
  echo "$&ts $&sp $&sn" >> rewake_samples.txt
  let k = k + 1
end
* en's 50% crossings at the pin: t dir (1 rise, 0 fall)
let half = v(vdda)[0]/2
echo "# en's crossings, written by benches/rewake.sp: t dir" > rewake_en.txt
let k = 1
while k < 7
  meas tran tr when v(en)=$&half rise=$&k
  echo "$&tr 1" >> rewake_en.txt
  if k < 6
    meas tran tf when v(en)=$&half fall=$&k
    echo "$&tf 0" >> rewake_en.txt
  end
  let k = k + 1
end
.endc
.include benches/cpu.inc
.end
