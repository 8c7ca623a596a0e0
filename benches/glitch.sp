* glitch testbench: full-scale step, then the carry 127 -> 128 held and followed by a launched 127
.include benches/common.inc
.include benches/awake.inc
.include benches/stim/glitch.inc
.save v(outp) v(outn) v(clk)
.control
let n = length(codes)
let tstop = (n + 1)*10n + 0.5n
tran 5p $&tstop 0 10p
let vd = v(outp) - v(outn)
wrdata glitch_wave.txt vd v(clk)
.endc
.include benches/cpu.inc
.end
