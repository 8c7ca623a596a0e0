* fs_src: 255 cascoded NMOS unit current sources of I_LSB = 3.922 uA, one output node per segment.
* Ports: vss; vbn (unit gate, 0.83 to 0.89 V, from fs_bias); vcn (cascode gate, 1.08 to 1.24 V, from fs_bias);
*   src_u1..src_u7 (32 units each), src_b4..src_b0 (16, 8, 4, 2, 1 units): sinks to the switch sources, which
*   sit at 0.40 V slow, 0.66 tt, 0.91 fast (whole DAC, code 255; runs /tmp/work_a2/sim/op_*).
* Budget: full scale 1.000 mA (255 units, ratio set by geometry against the 34-unit reference in fs_bias);
*   sigma(I_unit)/I_unit <= 1.5 % at slow (dnl, inl rows); unit V_ds >= 0.35 V and cascode V_ds >= 0.15 V at
*   slow in the plan (function row; not met at slow: 0.35 V and 0.05 V, see below); 351 unit gates (255 here, 96 in the replicas) on vbn and vcn (wake row).
*
* Unit source sizing (review item DR6), evaluated for w=1.5 l=4 against the kit's own expression
* (models_fet.spice, subckt sky130_fd_pr__nfet_01v8: delvto = swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)
*  *(0.001*56/(w*l)+0.999), swx_vth = sw_mm_vth0/sqrt(l*w*mult); sw_mm_vth0 = 3.356e-3 in models_global.spice):
*   sigma(Vth) = 3.356 mV/sqrt(6) * 1.0080 * 1.1283 * 1.0083 = 1.370 mV * 1.1468 = 1.571 mV
*   gm/I at 3.922 uA, V_ds = 0.4 V (run /tmp/work_a/dev_*.sp, DC sweep):
*     tt   V_gs 0.855 V, V_th 0.545 V (V_ov 0.31 V), gm/I 6.18 /V -> sigma(I)/I = 0.97 %
*     slow V_gs 0.886 V, V_th 0.629 V (V_ov 0.26 V), gm/I 7.24 /V -> sigma(I)/I = 1.14 %  (limit 1.5 %)
*     fast V_gs 0.823 V, V_th 0.428 V (V_ov 0.40 V), gm/I 5.10 /V -> sigma(I)/I = 0.80 %
*   The kit models V_th mismatch only (no beta term), so this is the whole of the kit's unit sigma.
*   V_dsat at 3.922 uA: 0.27 V tt, 0.22 V slow, 0.33 V fast; C_gg 35 fF a unit.
* Cascode: w=1.5 l=0.5 at 3.922 uA runs in weak to moderate inversion (V_dsat 0.106 V slow, 0.108 tt, 0.135
*   fast); L = 0.5 for its own r_o. Its gate vcn puts the unit drain at 0.381 V slow, 0.368 tt, 0.352 fast
*   (fs_bias's cascode replica). The switch source nodes sit at 0.40 V slow, 0.66 tt, 0.91 fast (whole DAC,
*   code 255, run /tmp/work_a2/sim/op_base_slow and op_new_<corner>), so at slow the cascode has 0.05 V and is
*   in triode (unit drain pulled to 0.35 V): each segment's current follows its own src node at about 12 %/V.
*   Without mismatch all twelve src nodes agree within 4 mV and the binary segments carry 31.001 units against
*   the unary ones (run seg_nom); with mismatch a segment's src moves by up to 48 mV between codes 0 and 255
*   (switch V_th, run seg_s1), a state-dependent current of up to 0.3 % of that segment. The cascode needs
*   src >= ~0.48 V at slow, or a lower vcn (see fs_bias, vcn).
* Each segment is its own instance pair with m=N and mult=N (review item DR7), so each segment draws its own
*   mismatch with the kit's 1/sqrt(l*w*mult) scaling. Junction areas: 0.29 um per side on 1.5 um.
* Source-node capacitance added by this cell (review item DR10): cascode drain junction plus C_gd, per unit,
*   from the op point at src = 0.8 V (run /tmp/work_a/src_cap.sp); table below, scaled by units.
*   per unit 1.17 fF (cascode drain junction 0.72 fF, the rest C_gd and overlap), ac run at 1 MHz:
*   src_u1..u7 37.6 fF each | src_b4 18.8 | src_b3 9.4 | src_b2 4.7 | src_b1 2.35 | src_b0 1.17 fF: exactly
*   proportional to weight (m copies); wire from this cell to the switches is not included.
.subckt fs_src vss vbn vcn src_u1 src_u2 src_u3 src_u4 src_u5 src_u6 src_u7 src_b4 src_b3 src_b2 src_b1 src_b0
* unary segments u1..u7: 32 units each
XU1 x_u1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC1 src_u1 vcn x_u1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU2 x_u2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC2 src_u2 vcn x_u2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU3 x_u3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC3 src_u3 vcn x_u3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU4 x_u4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC4 src_u4 vcn x_u4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU5 x_u5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC5 src_u5 vcn x_u5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU6 x_u6 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC6 src_u6 vcn x_u6 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU7 x_u7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC7 src_u7 vcn x_u7 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=32 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58
* binary segments b4..b0: 16, 8, 4, 2, 1 units
XB4 x_b4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=16 mult=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD4 src_b4 vcn x_b4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=16 mult=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB3 x_b3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=8 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD3 src_b3 vcn x_b3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=8 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB2 x_b2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=4 mult=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD2 src_b2 vcn x_b2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=4 mult=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB1 x_b1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD1 src_b1 vcn x_b1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB0 x_b0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 m=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD0 src_b0 vcn x_b0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends fs_src
