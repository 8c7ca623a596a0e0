* linearity: one mismatch sample (the seed is signoff's) clocked through the 14 codes that isolate the 12 segments
* (0, 255, the seven unary prefixes 32..224, the binary codes 16, 8, 4, 2, 1), each held one period and sampled
* 0.2 ns before the update edge that ends it (review item DR9). Writes levels.txt (code, level of
* v(outp)-v(outn) in volts) in the run folder; the post script meas/inl.py builds the 256 levels by superposition
* and prints inl_lsb and dnl_lsb (endpoint INL and DNL, worst magnitudes).
.include benches/common.inc
.include benches/awake.inc
.include benches/stim/linearity.inc
.save v(outp) v(outn)
.control
let n = length(codes)
let tstop = (n + 1)*10n + 0.5n
tran 50p $&tstop 0 300p
let vd = v(outp) - v(outn)
echo "# levels of v(outp)-v(outn), written by benches/linearity.sp: code volts" > levels.txt
* the first two codes (mid-code) flush the register after the operating point
let i = 2
while i < n
  let c = codes[i]
  let ts = (i + 2)*10n - 0.2n
  meas tran vs find vd at=$&ts
  echo "$&c $&vs" >> levels.txt
  let i = i + 1
end
.endc
.end
