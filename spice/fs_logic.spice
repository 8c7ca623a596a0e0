* fs_logic: clock buffer, register on a later clock leaf, thermometer decoder and complementary segment data
.subckt fs_logic vccd vss clk d7 d6 d5 d4 d3 d2 d1 d0
+ s_u1 s_u2 s_u3 s_u4 s_u5 s_u6 s_u7 sb_u1 sb_u2 sb_u3 sb_u4 sb_u5 sb_u6 sb_u7
+ s_b4 s_b3 s_b2 s_b1 s_b0 sb_b4 sb_b3 sb_b2 sb_b1 sb_b0 ckl

* --- clock tree ---
* ckl root: clkbuf_8 (two stages, non-inverting) for 12 latch clock inputs x ~15 fF + ~60 fF wire + the leaf's input
* (~250 fF); one net, so the 12 latch clocks differ only by their wires (equal wire loads at the top level)
Xckl clk vss vss vccd vccd ckl sky130_fd_sc_hd__clkbuf_8
* register leaf after ckl: a clock delay buffer, so the register launches after the latches close (hold budget DR2);
* it drives the 8 flop clock pins (~2 fF each)
Xckr ckl vss vss vccd vccd ckr sky130_fd_sc_hd__clkdlybuf4s25_1

* --- register: d captured on ckr's rising edge; Q only (both polarities are made from Q by inverters below) ---
* q7 drives 8 gate inputs (~20 fF), q6 6, q5 4, q4..q0 2; dfxtp_1 settles the last s/sb well inside the
* high half-period at slow
Xr7 ckr d7 vss vss vccd vccd q7 sky130_fd_sc_hd__dfxtp_1
Xr6 ckr d6 vss vss vccd vccd q6 sky130_fd_sc_hd__dfxtp_1
Xr5 ckr d5 vss vss vccd vccd q5 sky130_fd_sc_hd__dfxtp_1
Xr4 ckr d4 vss vss vccd vccd q4 sky130_fd_sc_hd__dfxtp_1
Xr3 ckr d3 vss vss vccd vccd q3 sky130_fd_sc_hd__dfxtp_1
Xr2 ckr d2 vss vss vccd vccd q2 sky130_fd_sc_hd__dfxtp_1
Xr1 ckr d1 vss vss vccd vccd q1 sky130_fd_sc_hd__dfxtp_1
Xr0 ckr d0 vss vss vccd vccd q0 sky130_fd_sc_hd__dfxtp_1

* --- thermometer decoder: x_k = not u_k, one inverting gate from Q (u_k = 1 iff d7d6d5 >= k) ---
* u1 = d7 | d6 | d5
Xx1 q7 q6 q5 vss vss vccd vccd x1 sky130_fd_sc_hd__nor3_1
* u2 = d7 | d6
Xx2 q7 q6 vss vss vccd vccd x2 sky130_fd_sc_hd__nor2_1
* u3 = d7 | (d6 & d5)
Xx3 q6 q5 q7 vss vss vccd vccd x3 sky130_fd_sc_hd__a21oi_1
* u4 = d7
Xx4 q7 vss vss vccd vccd x4 sky130_fd_sc_hd__clkinv_1
* u5 = d7 & (d6 | d5)
Xx5 q6 q5 q7 vss vss vccd vccd x5 sky130_fd_sc_hd__o21ai_1
* u6 = d7 & d6
Xx6 q7 q6 vss vss vccd vccd x6 sky130_fd_sc_hd__nand2_1
* u7 = d7 & d6 & d5
Xx7 q7 q6 q5 vss vss vccd vccd x7 sky130_fd_sc_hd__nand3_1
* binary: x_bj = not d_j
Xx_b4 q4 vss vss vccd vccd x_b4 sky130_fd_sc_hd__clkinv_1
Xx_b3 q3 vss vss vccd vccd x_b3 sky130_fd_sc_hd__clkinv_1
Xx_b2 q2 vss vss vccd vccd x_b2 sky130_fd_sc_hd__clkinv_1
Xx_b1 q1 vss vss vccd vccd x_b1 sky130_fd_sc_hd__clkinv_1
Xx_b0 q0 vss vss vccd vccd x_b0 sky130_fd_sc_hd__clkinv_1
* unary complements: w_k = u_k, a lightly loaded inverter (one input): sb trails s by one short inverter delay
Xw1 x1 vss vss vccd vccd w1 sky130_fd_sc_hd__clkinv_1
Xw2 x2 vss vss vccd vccd w2 sky130_fd_sc_hd__clkinv_1
Xw3 x3 vss vss vccd vccd w3 sky130_fd_sc_hd__clkinv_1
Xw5 x5 vss vss vccd vccd w5 sky130_fd_sc_hd__clkinv_1
Xw6 x6 vss vss vccd vccd w6 sky130_fd_sc_hd__clkinv_1
Xw7 x7 vss vss vccd vccd w7 sky130_fd_sc_hd__clkinv_1

* --- outputs: 24 identical clkinv_1, each driving one latch input (~5 fF + wire): equal drive on every s and sb ---
* s = inv(x) two stages after Q; sb = inv(w) three stages (unary), or inv(Q) one stage (u4 and binary): the pair
* differs by one lightly loaded inverter. clkinv_1 (p/n = 1.68/0.42) rises about as fast as it falls, which keeps
* the s-to-sb skew small (inv_1's slow rise more than doubled it at slow)
Xs_u1 x1 vss vss vccd vccd s_u1 sky130_fd_sc_hd__clkinv_1
Xsb_u1 w1 vss vss vccd vccd sb_u1 sky130_fd_sc_hd__clkinv_1
Xs_u2 x2 vss vss vccd vccd s_u2 sky130_fd_sc_hd__clkinv_1
Xsb_u2 w2 vss vss vccd vccd sb_u2 sky130_fd_sc_hd__clkinv_1
Xs_u3 x3 vss vss vccd vccd s_u3 sky130_fd_sc_hd__clkinv_1
Xsb_u3 w3 vss vss vccd vccd sb_u3 sky130_fd_sc_hd__clkinv_1
Xs_u4 x4 vss vss vccd vccd s_u4 sky130_fd_sc_hd__clkinv_1
Xsb_u4 q7 vss vss vccd vccd sb_u4 sky130_fd_sc_hd__clkinv_1
Xs_u5 x5 vss vss vccd vccd s_u5 sky130_fd_sc_hd__clkinv_1
Xsb_u5 w5 vss vss vccd vccd sb_u5 sky130_fd_sc_hd__clkinv_1
Xs_u6 x6 vss vss vccd vccd s_u6 sky130_fd_sc_hd__clkinv_1
Xsb_u6 w6 vss vss vccd vccd sb_u6 sky130_fd_sc_hd__clkinv_1
Xs_u7 x7 vss vss vccd vccd s_u7 sky130_fd_sc_hd__clkinv_1
Xsb_u7 w7 vss vss vccd vccd sb_u7 sky130_fd_sc_hd__clkinv_1
Xs_b4 x_b4 vss vss vccd vccd s_b4 sky130_fd_sc_hd__clkinv_1
Xsb_b4 q4 vss vss vccd vccd sb_b4 sky130_fd_sc_hd__clkinv_1
Xs_b3 x_b3 vss vss vccd vccd s_b3 sky130_fd_sc_hd__clkinv_1
Xsb_b3 q3 vss vss vccd vccd sb_b3 sky130_fd_sc_hd__clkinv_1
Xs_b2 x_b2 vss vss vccd vccd s_b2 sky130_fd_sc_hd__clkinv_1
Xsb_b2 q2 vss vss vccd vccd sb_b2 sky130_fd_sc_hd__clkinv_1
Xs_b1 x_b1 vss vss vccd vccd s_b1 sky130_fd_sc_hd__clkinv_1
Xsb_b1 q1 vss vss vccd vccd sb_b1 sky130_fd_sc_hd__clkinv_1
Xs_b0 x_b0 vss vss vccd vccd s_b0 sky130_fd_sc_hd__clkinv_1
Xsb_b0 q0 vss vss vccd vccd sb_b0 sky130_fd_sc_hd__clkinv_1
* --- capacitance estimates ---
* The kit's cell netlists carry no junction areas, so every C below is an ESTIMATE standing in for extraction: the
* driving cell's drain junctions (about 1 fF for a _1 cell, 6 fF for clkbuf_8) plus its wire in this block at
* 0.2 fF/um. The routes from s/sb and ckl to the latches are estimated at the top level.
Cj_ckl ckl vss 6f
* register clock: 8 flop clock pins along a 40 um route
Cw_ckr ckr vss 9f
* register outputs: q7 feeds 8 inputs over about 25 um, q6 6, q5 4, q4..q0 2
Cw_q7 q7 vss 6f
Cw_q6 q6 vss 5f
Cw_q5 q5 vss 4f
Cw_q4 q4 vss 3f
Cw_q3 q3 vss 3f
Cw_q2 q2 vss 3f
Cw_q1 q1 vss 3f
Cw_q0 q0 vss 3f
* decoder and complement nets: one or two inputs, about 10 um
Cw_x1 x1 vss 3f
Cw_x2 x2 vss 3f
Cw_x3 x3 vss 3f
Cw_x4 x4 vss 3f
Cw_x5 x5 vss 3f
Cw_x6 x6 vss 3f
Cw_x7 x7 vss 3f
Cw_x_b4 x_b4 vss 3f
Cw_x_b3 x_b3 vss 3f
Cw_x_b2 x_b2 vss 3f
Cw_x_b1 x_b1 vss 3f
Cw_x_b0 x_b0 vss 3f
Cw_w1 w1 vss 3f
Cw_w2 w2 vss 3f
Cw_w3 w3 vss 3f
Cw_w5 w5 vss 3f
Cw_w6 w6 vss 3f
Cw_w7 w7 vss 3f
* output inverters' drain junctions
Cj_s_u1 s_u1 vss 1f
Cj_sb_u1 sb_u1 vss 1f
Cj_s_u2 s_u2 vss 1f
Cj_sb_u2 sb_u2 vss 1f
Cj_s_u3 s_u3 vss 1f
Cj_sb_u3 sb_u3 vss 1f
Cj_s_u4 s_u4 vss 1f
Cj_sb_u4 sb_u4 vss 1f
Cj_s_u5 s_u5 vss 1f
Cj_sb_u5 sb_u5 vss 1f
Cj_s_u6 s_u6 vss 1f
Cj_sb_u6 sb_u6 vss 1f
Cj_s_u7 s_u7 vss 1f
Cj_sb_u7 sb_u7 vss 1f
Cj_s_b4 s_b4 vss 1f
Cj_sb_b4 sb_b4 vss 1f
Cj_s_b3 s_b3 vss 1f
Cj_sb_b3 sb_b3 vss 1f
Cj_s_b2 s_b2 vss 1f
Cj_sb_b2 sb_b2 vss 1f
Cj_s_b1 s_b1 vss 1f
Cj_sb_b1 sb_b1 vss 1f
Cj_s_b0 s_b0 vss 1f
Cj_sb_b0 sb_b0 vss 1f
.ends fs_logic
