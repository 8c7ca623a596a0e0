* powerdown: en low, the reference off (its 10 Mohm output resistance stays), the clock stopped, from a transient
* (a failed operating point would silently become a transient one; tools.md). Two runs: clk stopped low, then
* stopped high (alterparam clkhi). idd_ua: the worse of the two, current from vdda and vccd together averaged over
* the last 100 ns of a 300 ns run; the data pins rest at mid-code.
.param clkhi=0
.include benches/common.inc
Vclk clk_s 0 {vdd*clkhi}
Rclk clk_s clk 50
Ven en_s 0 0
Ren en_s en 50
Iiref vdda iref 0
Riref vdda iref 10Meg
Vd7 d7_s 0 {vdd}
Rd7 d7_s d7 50
Vdlow dlow_s 0 0
Rd6 dlow_s d6 50
Rd5 dlow_s d5 50
Rd4 dlow_s d4 50
Rd3 dlow_s d3 50
Rd2 dlow_s d2 50
Rd1 dlow_s d1 50
Rd0 dlow_s d0 50
.save i(Vvdda) i(Vvccd)
.control
tran 1n 300n
let itot = -(i(Vvdda) + i(Vvccd))
meas tran ilow avg itot from=200n to=300n
let il = ilow*1e6
* kept as a string: the next run makes a new plot
set il_s = "$&il"
alterparam clkhi=1
reset
tran 1n 300n
let itot = -(i(Vvdda) + i(Vvccd))
meas tran ihigh avg itot from=200n to=300n
let il = $il_s
let ih = ihigh*1e6
let worst = il
if ih gt il
  let worst = ih
end
echo "idd_clk_low_ua = $&il"
echo "idd_clk_high_ua = $&ih"
echo "idd_ua = $&worst"
.endc
.end
