* latch_hold testbench: 48 latches on four logic blocks, each latch's state read at the end of its track and hold phases
Vvdda vdda 0 {vdda}
Vvccd vccd 0 {vdd}

* bias: en high through 50 ohm, iref 50 uA from vdda with 10 Mohm beside it
Ven en_s 0 {vdd}
Ren en_s en 50
Iiref vdda iref 50u
Riref vdda iref 10Meg
xbias vdda 0 iref en vbn vcn vcs vbl vrb fs_bias
* vbl: its route across the array, as at the top level (here it feeds 48 latches, four times the macro's gate load);
* the other lines feed nothing here
Cw_vbl vbl 0 120f
Cl_vbn vbn 0 20f
Cl_vcn vcn 0 20f
Cl_vcs vcs 0 20f
Cl_vrb vrb 0 20f

* clk through 50 ohm, 100 ps edges: rising (latches close) at 5, 15 .. 65 ns, then held high 40 ns to 105 ns,
* rising again at 110 .. 140 ns; falling (update, latches open) 5 ns after each rise
Vclk clk_s 0 PWL(0 0
+ 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0
+ 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0 34.95n 0 35.05n {vdd} 39.95n {vdd} 40.05n 0
+ 44.95n 0 45.05n {vdd} 49.95n {vdd} 50.05n 0 54.95n 0 55.05n {vdd} 59.95n {vdd} 60.05n 0
+ 64.95n 0 65.05n {vdd} 104.95n {vdd} 105.05n 0
+ 109.95n 0 110.05n {vdd} 114.95n {vdd} 115.05n 0 119.95n 0 120.05n {vdd} 124.95n {vdd} 125.05n 0
+ 129.95n 0 130.05n {vdd} 134.95n {vdd} 135.05n 0 139.95n 0 140.05n {vdd} 144.95n {vdd} 145.05n 0)
Rclk clk_s clk 50

* d7..d0 from one source through 50 ohm: codes 0 and 255 alternating, changed on each falling edge
Vd d_s 0 PWL(0 0
+ 9.95n 0 10.05n {vdd} 19.95n {vdd} 20.05n 0 29.95n 0 30.05n {vdd} 39.95n {vdd} 40.05n 0
+ 49.95n 0 50.05n {vdd} 59.95n {vdd} 60.05n 0 104.95n 0 105.05n {vdd} 114.95n {vdd} 115.05n 0
+ 124.95n 0 125.05n {vdd} 134.95n {vdd} 135.05n 0 144.95n 0 145.05n {vdd})
Rd d_s d 50

* one logic block and its twelve latches, with the top level's wire loads
.subckt lh_group vdda vccd vss clk d vbl

* logic block
xlogic vccd vss clk d d d d d d d d s_u1 s_u2 s_u3 s_u4 s_u5 s_u6 s_u7 sb_u1 sb_u2 sb_u3 sb_u4 sb_u5 sb_u6 sb_u7
+ s_b4 s_b3 s_b2 s_b1 s_b0 sb_b4 sb_b3 sb_b2 sb_b1 sb_b0 ckl fs_logic

* the twelve latches
xl_u1 vdda vss ckl s_u1 sb_u1 vbl q_u1 qb_u1 fs_latch
xl_u2 vdda vss ckl s_u2 sb_u2 vbl q_u2 qb_u2 fs_latch
xl_u3 vdda vss ckl s_u3 sb_u3 vbl q_u3 qb_u3 fs_latch
xl_u4 vdda vss ckl s_u4 sb_u4 vbl q_u4 qb_u4 fs_latch
xl_u5 vdda vss ckl s_u5 sb_u5 vbl q_u5 qb_u5 fs_latch
xl_u6 vdda vss ckl s_u6 sb_u6 vbl q_u6 qb_u6 fs_latch
xl_u7 vdda vss ckl s_u7 sb_u7 vbl q_u7 qb_u7 fs_latch
xl_b4 vdda vss ckl s_b4 sb_b4 vbl q_b4 qb_b4 fs_latch
xl_b3 vdda vss ckl s_b3 sb_b3 vbl q_b3 qb_b3 fs_latch
xl_b2 vdda vss ckl s_b2 sb_b2 vbl q_b2 qb_b2 fs_latch
xl_b1 vdda vss ckl s_b1 sb_b1 vbl q_b1 qb_b1 fs_latch
xl_b0 vdda vss ckl s_b0 sb_b0 vbl q_b0 qb_b0 fs_latch

* wire-load estimates, as at the top level
Cw_ckl ckl vss 60f
Cw_s_u1 s_u1 vss 3f
Cw_sb_u1 sb_u1 vss 3f
Cw_s_u2 s_u2 vss 3f
Cw_sb_u2 sb_u2 vss 3f
Cw_s_u3 s_u3 vss 3f
Cw_sb_u3 sb_u3 vss 3f
Cw_s_u4 s_u4 vss 3f
Cw_sb_u4 sb_u4 vss 3f
Cw_s_u5 s_u5 vss 3f
Cw_sb_u5 sb_u5 vss 3f
Cw_s_u6 s_u6 vss 3f
Cw_sb_u6 sb_u6 vss 3f
Cw_s_u7 s_u7 vss 3f
Cw_sb_u7 sb_u7 vss 3f
Cw_s_b4 s_b4 vss 3f
Cw_sb_b4 sb_b4 vss 3f
Cw_s_b3 s_b3 vss 3f
Cw_sb_b3 sb_b3 vss 3f
Cw_s_b2 s_b2 vss 3f
Cw_sb_b2 sb_b2 vss 3f
Cw_s_b1 s_b1 vss 3f
Cw_sb_b1 sb_b1 vss 3f
Cw_s_b0 s_b0 vss 3f
Cw_sb_b0 sb_b0 vss 3f

* the switch cell's driver input on each output, an estimate
Cin_q_u1 q_u1 vss 16f
Cin_qb_u1 qb_u1 vss 16f
Cin_q_u2 q_u2 vss 16f
Cin_qb_u2 qb_u2 vss 16f
Cin_q_u3 q_u3 vss 16f
Cin_qb_u3 qb_u3 vss 16f
Cin_q_u4 q_u4 vss 16f
Cin_qb_u4 qb_u4 vss 16f
Cin_q_u5 q_u5 vss 16f
Cin_qb_u5 qb_u5 vss 16f
Cin_q_u6 q_u6 vss 16f
Cin_qb_u6 qb_u6 vss 16f
Cin_q_u7 q_u7 vss 16f
Cin_qb_u7 qb_u7 vss 16f
Cin_q_b4 q_b4 vss 16f
Cin_qb_b4 qb_b4 vss 16f
Cin_q_b3 q_b3 vss 16f
Cin_qb_b3 qb_b3 vss 16f
Cin_q_b2 q_b2 vss 16f
Cin_qb_b2 qb_b2 vss 16f
Cin_q_b1 q_b1 vss 16f
Cin_qb_b1 qb_b1 vss 16f
Cin_q_b0 q_b0 vss 16f
Cin_qb_b0 qb_b0 vss 16f
.ends lh_group

* four groups: 48 latches a mismatch sample
xg1 vdda vccd 0 clk d vbl lh_group
xg2 vdda vccd 0 clk d vbl lh_group
xg3 vdda vccd 0 clk d vbl lh_group
xg4 vdda vccd 0 clk d vbl lh_group

.save v(xg1.q_u1) v(xg1.qb_u1) v(xg1.q_u2) v(xg1.qb_u2) v(xg1.q_u3) v(xg1.qb_u3) v(xg1.q_u4) v(xg1.qb_u4)
.save v(xg1.q_u5) v(xg1.qb_u5) v(xg1.q_u6) v(xg1.qb_u6) v(xg1.q_u7) v(xg1.qb_u7) v(xg1.q_b4) v(xg1.qb_b4)
.save v(xg1.q_b3) v(xg1.qb_b3) v(xg1.q_b2) v(xg1.qb_b2) v(xg1.q_b1) v(xg1.qb_b1) v(xg1.q_b0) v(xg1.qb_b0)
.save v(xg2.q_u1) v(xg2.qb_u1) v(xg2.q_u2) v(xg2.qb_u2) v(xg2.q_u3) v(xg2.qb_u3) v(xg2.q_u4) v(xg2.qb_u4)
.save v(xg2.q_u5) v(xg2.qb_u5) v(xg2.q_u6) v(xg2.qb_u6) v(xg2.q_u7) v(xg2.qb_u7) v(xg2.q_b4) v(xg2.qb_b4)
.save v(xg2.q_b3) v(xg2.qb_b3) v(xg2.q_b2) v(xg2.qb_b2) v(xg2.q_b1) v(xg2.qb_b1) v(xg2.q_b0) v(xg2.qb_b0)
.save v(xg3.q_u1) v(xg3.qb_u1) v(xg3.q_u2) v(xg3.qb_u2) v(xg3.q_u3) v(xg3.qb_u3) v(xg3.q_u4) v(xg3.qb_u4)
.save v(xg3.q_u5) v(xg3.qb_u5) v(xg3.q_u6) v(xg3.qb_u6) v(xg3.q_u7) v(xg3.qb_u7) v(xg3.q_b4) v(xg3.qb_b4)
.save v(xg3.q_b3) v(xg3.qb_b3) v(xg3.q_b2) v(xg3.qb_b2) v(xg3.q_b1) v(xg3.qb_b1) v(xg3.q_b0) v(xg3.qb_b0)
.save v(xg4.q_u1) v(xg4.qb_u1) v(xg4.q_u2) v(xg4.qb_u2) v(xg4.q_u3) v(xg4.qb_u3) v(xg4.q_u4) v(xg4.qb_u4)
.save v(xg4.q_u5) v(xg4.qb_u5) v(xg4.q_u6) v(xg4.qb_u6) v(xg4.q_u7) v(xg4.qb_u7) v(xg4.q_b4) v(xg4.qb_b4)
.save v(xg4.q_b3) v(xg4.qb_b3) v(xg4.q_b2) v(xg4.qb_b2) v(xg4.q_b1) v(xg4.qb_b1) v(xg4.q_b0) v(xg4.qb_b0)

* Each latch's q - qb 0.2 ns before a rising clk edge (the state it tracked) and 0.2 ns before the falling edge
* after it (the state it kept), for the hold phases from the third on: the first two start from the operating point.
.control
tran 50p 146n
compose closes values 25n 35n 45n 55n 65n 110n 120n 130n 140n
compose opens values 30n 40n 50n 60n 105n 115n 125n 135n 145n
echo "# group segment close_ns open_ns v_track v_hold, written by benches/latch_hold.sp" > latch_hold.txt
let lines = 0
foreach g 1 2 3 4
  foreach s u1 u2 u3 u4 u5 u6 u7 b4 b3 b2 b1 b0
    let i = 0
    while i < length(closes)
      let tt = closes[i] - 0.2n
      let th = opens[i] - 0.2n
      let ns = closes[i]*1e9
      let ns_open = opens[i]*1e9
      meas tran qt find v(xg{$g}.q_{$s}) at=$&tt
      meas tran qbt find v(xg{$g}.qb_{$s}) at=$&tt
      meas tran qh find v(xg{$g}.q_{$s}) at=$&th
      meas tran qbh find v(xg{$g}.qb_{$s}) at=$&th
      let vt = qt - qbt
      let vh = qh - qbh
      echo "$g $s $&ns $&ns_open $&vt $&vh" >> latch_hold.txt
      let lines = lines + 1
      let i = i + 1
    end
  end
end
echo "lines $&lines" >> latch_hold.txt
.endc
.end
