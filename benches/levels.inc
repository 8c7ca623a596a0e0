* levels.inc: runs the paused-code stimulus and writes each code's settled levels, latches transparent and holding
.save v(outp) v(outn)
.control
* steps no longer than 2 ns: the pauses are static, the edges are held by the sources' breakpoints
tran 50p $&tstop 0 2n
let vd = v(outp) - v(outn)
echo "# levels of v(outp)-v(outn), latches transparent: code volts" > levels.txt
echo "# levels of v(outp)-v(outn), latches holding: code volts" > levels_hold.txt
* the first two codes (mid-code) flush the register after the operating point
let n = length(codes)
let i = 2
while i < n
  let c = codes[i]
  let ts = tread[i]
  meas tran vs find vd at=$&ts
  echo "$&c $&vs" >> levels.txt
  let th = thold[i]
  meas tran vh find vd at=$&th
  echo "$&c $&vh" >> levels_hold.txt
  let i = i + 1
end
.endc
