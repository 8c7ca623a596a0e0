* replica_loop: loop gain of the swing replica's servo, the design's only feedback loop, loaded by its driver.
* Two replica copies, one loaded by the unary driver (fs_sw_u, the largest tail load on vsw) and one by b0's
* (fs_sw_b0), each with its loop broken at fs_replica_core's chain-tail gate vtg: vtg is fed from vsw through
* 1 GH (the loop is closed at DC) and driven by 1 V AC through 1 F; the loop gain is T = -v(vsw)/v(vtg). A dummy
* nfet w=1 l=1 keeps the chain tail's gate capacitance on vsw.
* Everything around the replicas is the macro's own blocks: fs_bias from a 50 uA reference (10 Mohm beside it),
* en high (at vccd = vdd) through 50 ohm, fs_src feeding the two switch pairs (its other segment outputs returned to vdda), the
* latches transparent (ckl low) holding s = 1 (q high), fs_load with 1 pF on each output.
.include spice/finestep_dac.spice
Vvdda vdda 0 {vdda}
Ven en_s 0 {vdd}
Ren en_s en 50
Iiref vdda iref 50u
Riref vdda iref 10Meg
Xbias vdda 0 iref en vbn vcn vcs vbl vrb fs_bias
Xsrc 0 vbn vcn srcu vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda srcb0 fs_src
* latches: transparent, s = 1, so q is high and qb low in both segments; the logic levels come through 50 ohm,
* as from the clock tree and decoder (an ac bench has no edges to give them)
Vckl ckl_s 0 0
Rckl ckl_s ckl 50
Vs s_s 0 {vdd}
Rs s_s s 50
Vsb sb_s 0 0
Rsb sb_s sb 50
Xlu vdda 0 ckl s sb vbl qu qbu fs_latch
Xlb vdda 0 ckl s sb vbl qb0 qbb0 fs_latch
Xload vdda outp outn fs_load
Cloadp outp 0 1p
Cloadn outn 0 1p
* ---- copy 1: unary driver load
Xr1 vdda 0 en vbn vcn vcs vrb vsw1 vtg1 fs_replica_core
Lb1 vsw1 vtg1 1G
Cb1 vtg1 inj1 1
Vi1 inj1 0 DC 0 AC 1
XMD1 vdda vsw1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs1 vdda 0 qu qbu vsw1 vcs srcu outp outn vbn fs_sw_u
* ---- copy 2: b0 driver load
Xr2 vdda 0 en vbn vcn vcs vrb vsw2 vtg2 fs_replica_core
Lb2 vsw2 vtg2 1G
Cb2 vtg2 inj2 1
Vi2 inj2 0 DC 0 AC 1
XMD2 vdda vsw2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2 vdda 0 qb0 qbb0 vsw2 vcs srcb0 outp outn vbn fs_sw_b0
.control
op
ac dec 40 1k 10G
let t1 = -v(vsw1)/v(vtg1)
let t2 = -v(vsw2)/v(vtg2)
let m1 = mag(t1)
let m2 = mag(t2)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
meas ac dc1 find m1 at=1k
meas ac dc2 find m2 at=1k
meas ac ugf1 when m1=1 fall=1
meas ac ugf2 when m2=1 fall=1
meas ac ph1 find p1 when m1=1 fall=1
meas ac ph2 find p2 when m2=1 fall=1
meas ac f180u when p1=-180 fall=1
meas ac f180b when p2=-180 fall=1
meas ac g180u find m1 at=f180u
meas ac g180b find m2 at=f180b
* the picks for meas/replica_loop.tcl; print leaves out a pick that meas could not make
set numdgt=15
echo "# loop-gain picks, written by benches/replica_loop.sp: name = value" > replica_loop.txt
foreach pick dc1 dc2 ugf1 ugf2 ph1 ph2 f180u f180b g180u g180b
  print $pick >> replica_loop.txt
end
.endc
.include benches/cpu.inc
.end
