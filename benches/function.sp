* function: the whole macro at 100 MS/s through full-scale steps and every major carry (benches/stim/function.inc)
* Each code is sampled 0.2 ns before the update edge that follows its own and compared with the endpoint line
* through codes 0 and 255 read at the end of their 21-period holds, where the off-side share is read too.
.include benches/common.inc
.include benches/awake.inc
.include benches/stim/function.inc
.save v(outp) v(outn) v(vdda) @r.xdut.xload.xrp.rbody[i] @r.xdut.xload.xrn.rbody[i]
.control
let n = length(codes)
let tstop = (n + 1)*10n + 0.5n
tran 50p $&tstop 0 300p
let vd = v(outp) - v(outn)
let ip = abs(@r.xdut.xload.xrp.rbody[i])
let inn = abs(@r.xdut.xload.xrn.rbody[i])
let lv = vector(n)
let have0 = 0
let have255 = 0
let held = 0
let prev = -1
* the first three codes (mid-code) flush the register after the operating point; samples start at index 3
let i = 3
while i < n
  let c = codes[i]
  let ts = (i + 2)*10n - 0.2n
  meas tran vs find vd at=$&ts
  let lv[i] = vs
  if c = prev
    let held = held + 1
  else
    let held = 1
  end
  let prev = c
* codes 0 and 255 count once held 20 periods; the last sample of the hold is kept
  if c = 0
    if held ge 20
      let v0 = vs
      meas tran p0 find v(outp) at=$&ts
      meas tran n0 find v(outn) at=$&ts
      let have0 = 1
    end
  end
  if c = 255
    if held ge 20
      let v255 = vs
      meas tran p255 find v(outp) at=$&ts
      meas tran n255 find v(outn) at=$&ts
      meas tran ip255 find ip at=$&ts
      meas tran in255 find inn at=$&ts
      let have255 = 1
    end
  end
  let i = i + 1
end
if have0 = 0
  echo "function: code 0 is not held 20 periods"
  quit 1
end
if have255 = 0
  echo "function: code 255 is not held 20 periods"
  quit 1
end
let lsb = (v255 - v0)/255
let worst = 0
let i = 3
while i < n
  let c = codes[i]
  let e = abs(lv[i] - (v0 + c*lsb))/abs(lsb)
  if e gt worst
    let worst = e
  end
  let i = i + 1
end
let vt = v(vdda)
let vtop = vt[0]
let off0 = 100*(vtop - n0)/(vtop - p0)
let off255 = 100*(vtop - p255)/(vtop - n255)
let offpct = off0
if off255 gt off0
  let offpct = off255
end
let swing = v255 - v0
let ifs = (ip255 + in255)*1000
echo "code_error_lsb = $&worst"
echo "off_side_pct = $&offpct"
echo "off_side_pct_code0 = $&off0"
echo "off_side_pct_code255 = $&off255"
echo "fs_swing_v = $&swing"
echo "i_fs_ma = $&ifs"
.endc
.end
