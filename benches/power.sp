* power: the macro awake at 100 MS/s through 100 pseudo-random codes from a named fixed seed
* (benches/stim/power.inc, scripts/gen_stim.tcl); meas/power.tcl averages the supplies' power over the periods
* that carry them.
.include benches/common.inc
.include benches/awake.inc
.include benches/stim/power.inc
.save v(vdda) v(vccd) v(clk) i(Vvdda) i(Vvccd)
* charge tolerance 10x the default: a third fewer iterations, power within 0.05%
.options chgtol=1e-13
.control
let n = length(codes)
let tstop = (n + 1)*10n + 0.5n
tran 50p $&tstop 0 300p
* full precision: wrdata writes numdgt + 1 digits
set wr_singlescale
set numdgt=15
wrdata power_wave.txt v(vdda) i(Vvdda) v(vccd) i(Vvccd) v(clk)
echo "# codes on the pins, one a period from t = 0, written by benches/power.sp: index code" > power_codes.txt
let i = 0
while i < n
  let c = codes[i]
  echo "$&i $&c" >> power_codes.txt
  let i = i + 1
end
.endc
.include benches/cpu.inc
.end
