* noise testbench: output noise at code 128 from .noise, the latches held transparent (an estimate)
* The blocks are wired as in spice/finestep_dac.spice, less the logic: s/sb come from static sources (code 128,
* u1..u4 on) and ckl sits low, so each latch follows its input and the operating point has no bistable loop.
* ngspice's devices are silent in transient, so this small-signal figure stands in for the clocked circuit's noise.

* supplies and reference
Vvdda vdda 0 {vdda}
Vsd sd 0 {vdd}
Iiref vdda iref dc 50u ac 1
Riref vdda iref 10Meg
Ren sd en 50
Cloadp outp 0 1p
Cloadn outn 0 1p

* latch clock held low (transparent) and the code's s/sb levels
Vckl ckl 0 0
Rson sd son 50
Rsoff 0 soff 50

* bias and sources
xbias vdda 0 iref en vbn vcn vcs vbl vrb fs_bias
xsrc 0 vbn vcn src_u1 src_u2 src_u3 src_u4 src_u5 src_u6 src_u7 src_b4 src_b3 src_b2 src_b1 src_b0 fs_src

* segments: on ones take s = son, off ones s = soff
xl_u1 vdda 0 ckl son soff vbl q_u1 qb_u1 fs_latch
xs_u1 vdda 0 q_u1 qb_u1 vsw_u1 vcs src_u1 outp outn vbn fs_sw_u
xr_u1 vdda 0 en vbn vcn vcs vrb vsw_u1 fs_replica
xl_u2 vdda 0 ckl son soff vbl q_u2 qb_u2 fs_latch
xs_u2 vdda 0 q_u2 qb_u2 vsw_u2 vcs src_u2 outp outn vbn fs_sw_u
xr_u2 vdda 0 en vbn vcn vcs vrb vsw_u2 fs_replica
xl_u3 vdda 0 ckl son soff vbl q_u3 qb_u3 fs_latch
xs_u3 vdda 0 q_u3 qb_u3 vsw_u3 vcs src_u3 outp outn vbn fs_sw_u
xr_u3 vdda 0 en vbn vcn vcs vrb vsw_u3 fs_replica
xl_u4 vdda 0 ckl son soff vbl q_u4 qb_u4 fs_latch
xs_u4 vdda 0 q_u4 qb_u4 vsw_u4 vcs src_u4 outp outn vbn fs_sw_u
xr_u4 vdda 0 en vbn vcn vcs vrb vsw_u4 fs_replica
xl_u5 vdda 0 ckl soff son vbl q_u5 qb_u5 fs_latch
xs_u5 vdda 0 q_u5 qb_u5 vsw_u5 vcs src_u5 outp outn vbn fs_sw_u
xr_u5 vdda 0 en vbn vcn vcs vrb vsw_u5 fs_replica
xl_u6 vdda 0 ckl soff son vbl q_u6 qb_u6 fs_latch
xs_u6 vdda 0 q_u6 qb_u6 vsw_u6 vcs src_u6 outp outn vbn fs_sw_u
xr_u6 vdda 0 en vbn vcn vcs vrb vsw_u6 fs_replica
xl_u7 vdda 0 ckl soff son vbl q_u7 qb_u7 fs_latch
xs_u7 vdda 0 q_u7 qb_u7 vsw_u7 vcs src_u7 outp outn vbn fs_sw_u
xr_u7 vdda 0 en vbn vcn vcs vrb vsw_u7 fs_replica
xl_b4 vdda 0 ckl soff son vbl q_b4 qb_b4 fs_latch
xs_b4 vdda 0 q_b4 qb_b4 vsw_b4 vcs src_b4 outp outn vbn fs_sw_b4
xr_b4 vdda 0 en vbn vcn vcs vrb vsw_b4 fs_replica
xl_b3 vdda 0 ckl soff son vbl q_b3 qb_b3 fs_latch
xs_b3 vdda 0 q_b3 qb_b3 vsw_b3 vcs src_b3 outp outn vbn fs_sw_b3
xr_b3 vdda 0 en vbn vcn vcs vrb vsw_b3 fs_replica
xl_b2 vdda 0 ckl soff son vbl q_b2 qb_b2 fs_latch
xs_b2 vdda 0 q_b2 qb_b2 vsw_b2 vcs src_b2 outp outn vbn fs_sw_b2
xr_b2 vdda 0 en vbn vcn vcs vrb vsw_b2 fs_replica
xl_b1 vdda 0 ckl soff son vbl q_b1 qb_b1 fs_latch
xs_b1 vdda 0 q_b1 qb_b1 vsw_b1 vcs src_b1 outp outn vbn fs_sw_b1
xr_b1 vdda 0 en vbn vcn vcs vrb vsw_b1 fs_replica
xl_b0 vdda 0 ckl soff son vbl q_b0 qb_b0 fs_latch
xs_b0 vdda 0 q_b0 qb_b0 vsw_b0 vcs src_b0 outp outn vbn fs_sw_b0
xr_b0 vdda 0 en vbn vcn vcs vrb vsw_b0 fs_replica
xload vdda outp outn fs_load

* wire-load estimates as at the top level
Cw_outp outp 0 60f
Cw_outn outn 0 60f
Cw_vbn vbn 0 120f
Cw_vcn vcn 0 120f
Cw_vcs vcs 0 120f
Cw_vbl vbl 0 120f
Cw_vrb vrb 0 120f

* .noise solves its own operating point: allow it the iterations that the op's gmin stepping takes
.option itl1=1000 gminsteps=50

.control
op
let vd = v(outp) - v(outn)
echo "noise_code_v = $&vd"
noise v(outp, outn) Iiref dec 20 1k 50meg
setplot noise1
let f1 = frequency[60]
let f10 = frequency[80]
let sd1 = onoise_spectrum[60]
let sd10 = onoise_spectrum[80]
echo "noise_f1_hz = $&f1"
echo "noise_1mhz_v_rthz = $&sd1"
echo "noise_f10_hz = $&f10"
echo "noise_10mhz_v_rthz = $&sd10"
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
echo "noise_total_v = $&onoise_total"
.endc
.end
