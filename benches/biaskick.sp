* biaskick testbench: the bias lines sampled before every update edge through full-scale steps and carries
.include benches/common.inc
.include benches/awake.inc
.include benches/stim/biaskick.inc
.save v(xdut.vcs) v(xdut.vcn) v(xdut.vbn) v(xdut.vsw_u1) v(xdut.vsw_b0) v(xdut.vbl)
.control
let n = length(codes)
let tstop = (n + 1)*10n + 0.5n
tran 50p $&tstop 0 300p
echo "# t vcs vcn vbn vsw_u1 vsw_b0 vbl, written by benches/biaskick.sp" > lines.txt
let i = 2
while i < n
  let ts = (i + 2)*10n - 0.2n
  meas tran a find v(xdut.vcs) at=$&ts
  meas tran b find v(xdut.vcn) at=$&ts
  meas tran c find v(xdut.vbn) at=$&ts
  meas tran d find v(xdut.vsw_u1) at=$&ts
  meas tran e find v(xdut.vsw_b0) at=$&ts
  meas tran f find v(xdut.vbl) at=$&ts
  echo "$&ts $&a $&b $&c $&d $&e $&f" >> lines.txt
  let i = i + 1
end
.endc
.end
