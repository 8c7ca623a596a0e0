* linearity testbench: one mismatch sample through the 14 codes that isolate the 12 segments, each read settled
.include benches/common.inc
.include benches/enable.inc
.include benches/stim/linearity.inc
.save v(outp) v(outn)
.control
* steps no longer than 2 ns: the pauses are static, the edges are held by the sources' breakpoints
tran 50p $&tstop 0 2n
let vd = v(outp) - v(outn)
echo "# levels of v(outp)-v(outn), written by benches/linearity.sp: code volts" > levels.txt
* the first two codes (mid-code) flush the register after the operating point
let n = length(codes)
let i = 2
while i < n
  let c = codes[i]
  let ts = tread[i]
  meas tran vs find vd at=$&ts
  echo "$&c $&vs" >> levels.txt
  let i = i + 1
end
.endc
.end
