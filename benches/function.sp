* function: the whole macro at 100 MS/s through full-scale steps and every major carry (benches/stim/function.inc)
* meas/function.tcl samples each code before the update edge that follows its own and compares it with the endpoint
* line through codes 0 and 255 read at the end of their 21-period holds, where the off-side share is read too.
.include benches/common.inc
.include benches/awake.inc
.include benches/stim/function.inc
.save v(outp) v(outn) v(vdda) v(clk) @r.xdut.xload.xrp.rbody[i] @r.xdut.xload.xrn.rbody[i]
* segment currents at fs_src's cascode drains, u1..u7 then b4..b0 ([id] of an m=N instance is its total)
.save @m.xdut.xsrc.xc1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsrc.xc2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsrc.xc3.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsrc.xc4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsrc.xc5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsrc.xc6.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsrc.xc7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsrc.xd4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsrc.xd3.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsrc.xd2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsrc.xd1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsrc.xd0.msky130_fd_pr__nfet_01v8[id]
.control
let n = length(codes)
let tstop = (n + 1)*10n + 0.5n
tran 50p $&tstop 0 300p
let vd = v(outp) - v(outn)
let ip = @r.xdut.xload.xrp.rbody[i]
let inn = @r.xdut.xload.xrn.rbody[i]
let iu1 = @m.xdut.xsrc.xc1.msky130_fd_pr__nfet_01v8[id]
let iu2 = @m.xdut.xsrc.xc2.msky130_fd_pr__nfet_01v8[id]
let iu3 = @m.xdut.xsrc.xc3.msky130_fd_pr__nfet_01v8[id]
let iu4 = @m.xdut.xsrc.xc4.msky130_fd_pr__nfet_01v8[id]
let iu5 = @m.xdut.xsrc.xc5.msky130_fd_pr__nfet_01v8[id]
let iu6 = @m.xdut.xsrc.xc6.msky130_fd_pr__nfet_01v8[id]
let iu7 = @m.xdut.xsrc.xc7.msky130_fd_pr__nfet_01v8[id]
let ib4 = @m.xdut.xsrc.xd4.msky130_fd_pr__nfet_01v8[id]
let ib3 = @m.xdut.xsrc.xd3.msky130_fd_pr__nfet_01v8[id]
let ib2 = @m.xdut.xsrc.xd2.msky130_fd_pr__nfet_01v8[id]
let ib1 = @m.xdut.xsrc.xd1.msky130_fd_pr__nfet_01v8[id]
let ib0 = @m.xdut.xsrc.xd0.msky130_fd_pr__nfet_01v8[id]
* full precision: wrdata writes numdgt + 1 digits
set wr_singlescale
set numdgt=15
wrdata function_wave.txt vd v(outp) v(outn) ip inn v(vdda) v(clk) iu1 iu2 iu3 iu4 iu5 iu6 iu7 ib4 ib3 ib2 ib1 ib0
echo "# codes on the pins, one a period from t = 0, written by benches/function.sp: index code" > function_codes.txt
let i = 0
while i < n
  let c = codes[i]
  echo "$&i $&c" >> function_codes.txt
  let i = i + 1
end
.endc
.include benches/cpu.inc
.end
