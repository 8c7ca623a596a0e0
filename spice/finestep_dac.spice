* finestep_dac: top level of the 8-bit current-steering DAC macro, with estimated wire loads
* Each C under "wire-load estimates" is a plain capacitor standing in for a route (about 0.2 fF/um on metal 2/3),
* kept out of the leaf cells and removed once its block is drawn and extracted.
.subckt finestep_dac vdda vccd vss iref en clk d7 d6 d5 d4 d3 d2 d1 d0 outp outn ready

* logic: sky130_fd_sc_hd cells on vccd; the wake-up sequencer (synthesised) feeds the register mid-code until ready
xseq vccd vss clk en d7 d6 d5 d4 d3 d2 d1 d0 c7 c6 c5 c4 c3 c2 c1 c0 ready fs_sequencer
xlogic vccd vss clk c7 c6 c5 c4 c3 c2 c1 c0 s_u1 s_u2 s_u3 s_u4 s_u5 s_u6 s_u7 sb_u1 sb_u2 sb_u3 sb_u4 sb_u5 sb_u6 sb_u7 s_b4 s_b3 s_b2 s_b1 s_b0 sb_b4 sb_b3 sb_b2 sb_b1 sb_b0 ckl fs_logic

* bias and the unit-source array
xbias vdda vss iref en vbn vcn vcs vbl vrb fs_bias
xsrc vss vbn vcn src_u1 src_u2 src_u3 src_u4 src_u5 src_u6 src_u7 src_b4 src_b3 src_b2 src_b1 src_b0 fs_src

* the twelve segments: latch -> switch cell, and the segment's own swing replica
xl_u1 vdda vss ckl s_u1 sb_u1 vbl q_u1 qb_u1 fs_latch
xs_u1 vdda vss q_u1 qb_u1 vsw_u1 vcs src_u1 outp outn vbn fs_sw_u
xr_u1 vdda vss en vbn vcn vcs vrb vsw_u1 fs_replica
xl_u2 vdda vss ckl s_u2 sb_u2 vbl q_u2 qb_u2 fs_latch
xs_u2 vdda vss q_u2 qb_u2 vsw_u2 vcs src_u2 outp outn vbn fs_sw_u
xr_u2 vdda vss en vbn vcn vcs vrb vsw_u2 fs_replica
xl_u3 vdda vss ckl s_u3 sb_u3 vbl q_u3 qb_u3 fs_latch
xs_u3 vdda vss q_u3 qb_u3 vsw_u3 vcs src_u3 outp outn vbn fs_sw_u
xr_u3 vdda vss en vbn vcn vcs vrb vsw_u3 fs_replica
xl_u4 vdda vss ckl s_u4 sb_u4 vbl q_u4 qb_u4 fs_latch
xs_u4 vdda vss q_u4 qb_u4 vsw_u4 vcs src_u4 outp outn vbn fs_sw_u
xr_u4 vdda vss en vbn vcn vcs vrb vsw_u4 fs_replica
xl_u5 vdda vss ckl s_u5 sb_u5 vbl q_u5 qb_u5 fs_latch
xs_u5 vdda vss q_u5 qb_u5 vsw_u5 vcs src_u5 outp outn vbn fs_sw_u
xr_u5 vdda vss en vbn vcn vcs vrb vsw_u5 fs_replica
xl_u6 vdda vss ckl s_u6 sb_u6 vbl q_u6 qb_u6 fs_latch
xs_u6 vdda vss q_u6 qb_u6 vsw_u6 vcs src_u6 outp outn vbn fs_sw_u
xr_u6 vdda vss en vbn vcn vcs vrb vsw_u6 fs_replica
xl_u7 vdda vss ckl s_u7 sb_u7 vbl q_u7 qb_u7 fs_latch
xs_u7 vdda vss q_u7 qb_u7 vsw_u7 vcs src_u7 outp outn vbn fs_sw_u
xr_u7 vdda vss en vbn vcn vcs vrb vsw_u7 fs_replica
xl_b4 vdda vss ckl s_b4 sb_b4 vbl q_b4 qb_b4 fs_latch
xs_b4 vdda vss q_b4 qb_b4 vsw_b4 vcs src_b4 outp outn vbn fs_sw_b4
xr_b4 vdda vss en vbn vcn vcs vrb vsw_b4 fs_replica
xl_b3 vdda vss ckl s_b3 sb_b3 vbl q_b3 qb_b3 fs_latch
xs_b3 vdda vss q_b3 qb_b3 vsw_b3 vcs src_b3 outp outn vbn fs_sw_b3
xr_b3 vdda vss en vbn vcn vcs vrb vsw_b3 fs_replica
xl_b2 vdda vss ckl s_b2 sb_b2 vbl q_b2 qb_b2 fs_latch
xs_b2 vdda vss q_b2 qb_b2 vsw_b2 vcs src_b2 outp outn vbn fs_sw_b2
xr_b2 vdda vss en vbn vcn vcs vrb vsw_b2 fs_replica
xl_b1 vdda vss ckl s_b1 sb_b1 vbl q_b1 qb_b1 fs_latch
xs_b1 vdda vss q_b1 qb_b1 vsw_b1 vcs src_b1 outp outn vbn fs_sw_b1
xr_b1 vdda vss en vbn vcn vcs vrb vsw_b1 fs_replica
xl_b0 vdda vss ckl s_b0 sb_b0 vbl q_b0 qb_b0 fs_latch
xs_b0 vdda vss q_b0 qb_b0 vsw_b0 vcs src_b0 outp outn vbn fs_sw_b0
xr_b0 vdda vss en vbn vcn vcs vrb vsw_b0 fs_replica

xload vdda outp outn fs_load

* --- wire-load estimates ---
* sequencer: the code bus to the register, 20 um each; ready to its pin, 100 um
Cw_c7 c7 vss 4f
Cw_c6 c6 vss 4f
Cw_c5 c5 vss 4f
Cw_c4 c4 vss 4f
Cw_c3 c3 vss 4f
Cw_c2 c2 vss 4f
Cw_c1 c1 vss 4f
Cw_c0 c0 vss 4f
Cw_ready ready vss 20f
* clock: ckl to the 12 latches by a balanced tree, equal length to each: 12 x 25 um
Cw_ckl ckl vss 60f
* s/sb: 24 equal routes from the decoder's output buffers to the latches, 15 um each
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
* q/qb: the latch abuts its switch cell, whose extraction holds the route to the driver
* vsw: replica to its own driver, 20 um
Cw_vsw_u1 vsw_u1 vss 4f
Cw_vsw_u2 vsw_u2 vss 4f
Cw_vsw_u3 vsw_u3 vss 4f
Cw_vsw_u4 vsw_u4 vss 4f
Cw_vsw_u5 vsw_u5 vss 4f
Cw_vsw_u6 vsw_u6 vss 4f
Cw_vsw_u7 vsw_u7 vss 4f
Cw_vsw_b4 vsw_b4 vss 4f
Cw_vsw_b3 vsw_b3 vss 4f
Cw_vsw_b2 vsw_b2 vss 4f
Cw_vsw_b1 vsw_b1 vss 4f
Cw_vsw_b0 vsw_b0 vss 4f
* src: a matched bundle from fs_src to the switch pairs, 15 um each, the same for every segment
* Each switch cell pads its src node with a MIM capacitor, so the node's capacitance, this wire included, scales
* with the segment's weight.
Cw_src_u1 src_u1 vss 3f
Cw_src_u2 src_u2 vss 3f
Cw_src_u3 src_u3 vss 3f
Cw_src_u4 src_u4 vss 3f
Cw_src_u5 src_u5 vss 3f
Cw_src_u6 src_u6 vss 3f
Cw_src_u7 src_u7 vss 3f
Cw_src_b4 src_b4 vss 3f
Cw_src_b3 src_b3 vss 3f
Cw_src_b2 src_b2 vss 3f
Cw_src_b1 src_b1 vss 3f
Cw_src_b0 src_b0 vss 3f
* outputs: the two output buses across the 12 switch cells and on to the pins, 300 um each
Cw_outp outp vss 60f
Cw_outn outn vss 60f
* bias lines across the array and the 12 replicas, 600 um each
Cw_vbn vbn vss 120f
Cw_vcn vcn vss 120f
Cw_vcs vcs vss 120f
Cw_vbl vbl vss 120f
Cw_vrb vrb vss 120f
.ends finestep_dac
