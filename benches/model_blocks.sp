* model block runs: the staircase that switches one segment a step, each code read settled, and the outputs' admittance
.include benches/common.inc
.include benches/enable.inc
.include model_stim.inc

* admittance probes, open in the transient
Iacp 0 outp dc 0 ac 1
Iacn 0 outn dc 0 ac 1 180

.save v(outp) v(outn) v(clk) @r.xdut.xload.xrp.rbody[i] @r.xdut.xload.xrn.rbody[i]
.control
set num_threads=1

* differential output impedance near the output pole
ac lin 1 300meg 300meg
let zd = v(outp) - v(outn)
let zr = real(zd)
let zi = imag(zd)
echo "# differential output impedance: hz re_ohm im_ohm" > model_ac.txt
echo "300e6 $&zr $&zi" >> model_ac.txt

* staircase; steps no longer than 100 ps, so each step's first nanoseconds are resolved
tran 10p $&tstop 0 100p
let vd = v(outp) - v(outn)
let ip = abs(@r.xdut.xload.xrp.rbody[i])
let inn = abs(@r.xdut.xload.xrn.rbody[i])
wrdata model_wave.txt vd v(clk)
echo "# settled levels: code vd_v ip_a in_a" > model_levels.txt
let n = length(codes)
let i = 0
while i < n
  let c = codes[i]
  let ts = tread[i]
  meas tran vs find vd at=$&ts
  meas tran ps find ip at=$&ts
  meas tran ns find inn at=$&ts
  echo "$&c $&vs $&ps $&ns" >> model_levels.txt
  let i = i + 1
end
.endc
.include benches/cpu.inc
.end
