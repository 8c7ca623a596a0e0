* settle: full-scale step 0 -> 255 and 255 -> 0 (benches/stim/settle.inc), each code held four periods.
* settle_ns: from the update edge at the clk pin (50% of its fall) to the last moment that v(outp)-v(outn) lies
*   more than 0.5 differential LSB from its final level, the worse of the two steps. The final level of each step
*   is the mean over the 1 ns before the fourth update edge after it; the LSB is (level at 255 - level at 0)/255.
.include benches/common.inc
.include benches/awake.inc
.include benches/stim/settle.inc
.save v(outp) v(outn) v(clk)
.control
let n = length(codes)
let tstop = (n + 1)*10n + 0.5n
tran 10p $&tstop 0 20p
let vd = v(outp) - v(outn)
* step up: code 255 from index 4, reaches the outputs at the update edge of 50 ns; down: index 8, edge 90 ns
let half = vecmax(v(clk))/2
meas tran tup when v(clk)=$&half fall=5
meas tran tdn when v(clk)=$&half fall=9
let tupend = tup + 40n
let tdnend = tdn + 40n
let tup1 = tupend - 1n
let tdn1 = tdnend - 1n
meas tran vhi avg vd from=$&tup1 to=$&tupend
meas tran vlo avg vd from=$&tdn1 to=$&tdnend
let band = 0.5*(vhi - vlo)/255
let outup = (time gt tup)*(time lt tupend)*(abs(vd - vhi) gt band)
let outdn = (time gt tdn)*(time lt tdnend)*(abs(vd - vlo) gt band)
let lastup = vecmax(outup*time)
let lastdn = vecmax(outdn*time)
let sup = (lastup - tup)*1e9
let sdn = (lastdn - tdn)*1e9
let worst = sup
if sdn gt sup
  let worst = sdn
end
echo "settle_up_ns = $&sup"
echo "settle_down_ns = $&sdn"
echo "settle_ns = $&worst"
.endc
.end
