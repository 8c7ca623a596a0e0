* power: the macro awake at 100 MS/s through 100 pseudo-random codes from a named fixed seed
* (benches/stim/power.inc, scripts/gen_stim.py). Averages over the 100 update periods that carry them.
* Prints: power_mw (vdda and vccd supplies plus the 50 uA reference at vdda; the clock and data sources outside the
*   macro are not counted), p_vdda_mw, p_vccd_mw, p_ref_mw.
.include benches/common.inc
.include benches/awake.inc
.include benches/stim/power.inc
.save v(outp) v(outn) v(vdda) v(vccd) i(Vvdda) i(Vvccd)
.control
let n = length(codes)
let tstop = (n + 1)*10n + 0.5n
tran 50p $&tstop 0 300p
* codes 2 .. n-1 reach the outputs at the update edges 30 ns .. n*10 ns
let t0 = 30n
let t1 = n*10n
let pa = -v(vdda)*i(Vvdda)
let pc = -v(vccd)*i(Vvccd)
meas tran pavdda avg pa from=$&t0 to=$&t1
meas tran pavccd avg pc from=$&t0 to=$&t1
let vt = v(vdda)
let pref = vt[0]*50u
let pv = pavdda*1000
let pl = pavccd*1000
let pr = pref*1000
let ptot = pv + pl + pr
echo "p_vdda_mw = $&pv"
echo "p_vccd_mw = $&pl"
echo "p_ref_mw = $&pr"
echo "power_mw = $&ptot"
.endc
.end
