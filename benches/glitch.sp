* glitch: one run with the full-scale step 0 -> 255 (update edge 4, 50 ns) and then the major carry 127 -> 128
* (update edge 10, 110 ns), benches/stim/glitch.inc. Writes glitch_wave.txt (time, v(outp)-v(outn), v(clk)) in
* the run folder; the post script meas/glitch.py takes the net area over one clock period after the carry's update
* edge less the same run's full-scale step response scaled to one LSB, and prints glitch_pvs.
* Edge numbers count the falling crossings of clk at half its swing from t = 0, the first (10 ns) being 0.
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
.end
