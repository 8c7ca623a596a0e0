* levels.inc: runs the paused-code stimulus and writes each code's settled level to levels.txt (code volts)
.save v(outp) v(outn)
.control
* steps no longer than 2 ns: the pauses are static, the edges are held by the sources' breakpoints
tran 50p $&tstop 0 2n
let vd = v(outp) - v(outn)
echo "# levels of v(outp)-v(outn): code volts" > levels.txt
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
