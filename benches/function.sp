* function: the whole macro at 100 MS/s through full-scale steps and every major carry (benches/stim/function.inc)
* meas/function.tcl samples each code before the update edge that follows its own and compares it with the endpoint
* line through codes 0 and 255 read at the end of their 21-period holds, where the off-side share is read too.
.include benches/common.inc
.include benches/awake.inc
.include benches/stim/function.inc
.save v(outp) v(outn) v(vdda) v(clk) @r.xdut.xload.xrp.rbody[i] @r.xdut.xload.xrn.rbody[i]
.control
let n = length(codes)
let tstop = (n + 1)*10n + 0.5n
tran 50p $&tstop 0 300p
let vd = v(outp) - v(outn)
let ip = @r.xdut.xload.xrp.rbody[i]
let inn = @r.xdut.xload.xrn.rbody[i]
* full precision: wrdata writes numdgt + 1 digits
set wr_singlescale
set numdgt=15
wrdata function_wave.txt vd v(outp) v(outn) ip inn v(vdda) v(clk)
echo "# codes on the pins, one a period from t = 0, written by benches/function.sp: index code" > function_codes.txt
let i = 0
while i < n
  let c = codes[i]
  echo "$&i $&c" >> function_codes.txt
  let i = i + 1
end
.endc
.end
