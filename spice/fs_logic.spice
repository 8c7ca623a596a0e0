* fs_logic: clock buffer to the latches, 8-bit register on a later clock leaf, 3->7 thermometer decoder, complementary segment data.
* Ports: clk (bench clock, 0..vccd; the update edge is its falling edge); d7..d0 (code, 0..vccd, changes on clk's falling
*   edge); s_u1..s_u7, sb_u1..sb_u7 (unary segment k on iff d7d6d5 >= k, true and complement); s_b4..s_b0, sb_b4..sb_b0
*   (binary segments, b4..b0 = d4..d0, true and complement); ckl (clock to the 12 latches, in phase with clk); vccd, vss.
* Budget: clk -> ckl insertion <= 0.7 ns at slow (settle row); s/sb settled <= 3 ns after ckl rises at slow (function);
*   hold: (ckr lag behind ckl) + t_cq,min + t_path,min - t_hold(latch) >= 0.1 ns at fast (DR2), aimed at ckl rise to the
*   first s/sb change >= 0.35 ns at fast; power-down leakage <= 1.5 uA at fast (powerdown row).
* Scratch bench (clk, d through 50 ohm, 100 ps edges; 240 fF on ckl, 10 fF on each s/sb; 27 codes at 100 MS/s), tt/slow/fast:
*   clk -> ckl rise 0.32/0.54/0.27 ns; ckl -> ckr lag 0.29/0.55/0.22 ns; ckl rise -> first s/sb change 0.56/1.03/0.43 ns,
*   -> last 0.90/1.64/0.68 ns; worst s-to-sb skew 39/53/33 ps; no code errors. Leakage at fast, clock stopped high or
*   low, 5 held codes: 0.061 to 0.068 uA from vccd (the kit's Liberty at ff 100 C 1.95 V sums to 0.30 uA for these cells).
* sky130_fd_sc_hd cells only, 52 instances; VNB on vss, VPB on vccd. The kit's cell netlists carry no junction areas and
* this file holds no wire loads (they belong to the level above), so the delays simulated from it run short.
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
* q7 drives 8 gate inputs (~20 fF), q6 6, q5 4, q4..q0 2; dfxtp_1: the last s/sb settles 1.64 ns after ckl rises at
* slow (scratch bench, 10 fF on each output)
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
* differs by one lightly loaded inverter. clkinv_1 (p/n = 1.68/0.42) rises about as fast as it falls; with inv_1
* (1.0/0.65) the slow rise added to that stage and s-to-sb skew was 128 ps at slow, with clkinv_1 (all 36 inverters)
* 53 ps at slow, 39 ps at tt (scratch bench)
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
.ends fs_logic
