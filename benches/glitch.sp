* glitch testbench: full-scale step, then the carry 127 -> 128 held and followed by a launched 127
.include benches/common.inc
.include benches/awake.inc
.include benches/stim/glitch.inc
.save v(outp) v(outn) v(clk)
* charge tolerance 10x the default and TMAX 20 ps: half the iterations, glitch within 0.003 pV*s at tt and fast
.options chgtol=1e-13
.control
* to the update edge of the last code: the last carry's period (edge n - 3) ends there
let n = length(codes)
let tstop = (n - 1)*10n + 0.5n
tran 5p $&tstop 0 20p
let vd = v(outp) - v(outn)
wrdata glitch_wave.txt vd v(clk)
.endc
.include benches/cpu.inc
.end
