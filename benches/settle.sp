* settle testbench: full-scale steps with the next code launched inside the measured period, and held codes
.include benches/common.inc
.include benches/awake.inc
.include benches/stim/settle.inc
.save v(outp) v(outn) v(clk)
.control
let n = length(codes)
let tstop = (n + 1)*10n + 0.5n
tran 10p $&tstop 0 20p
let vd = v(outp) - v(outn)
wrdata settle_wave.txt vd v(clk)
.endc
.end
