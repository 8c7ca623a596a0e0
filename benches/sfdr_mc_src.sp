* sfdr-mc source testbench: fs_bias and fs_src alone, each segment's current with its source node at its level in the macro
Vvdda vdda 0 {vdda}
Ven en 0 {vdd}
Iiref vdda iref 50u
Riref vdda iref 10Meg
xbias vdda 0 iref en vbn vcn vcs vbl vrb fs_bias
xsrc 0 vbn vcn s_u1 s_u2 s_u3 s_u4 s_u5 s_u6 s_u7 s_b4 s_b3 s_b2 s_b1 s_b0 fs_src
* source nodes held at the headroom bench's levels at the corner (vsrc: u1..b2; vsrc_small: the b1 and b0 cells)
Vu1 vs s_u1 0
Vu2 vs s_u2 0
Vu3 vs s_u3 0
Vu4 vs s_u4 0
Vu5 vs s_u5 0
Vu6 vs s_u6 0
Vu7 vs s_u7 0
Vb4 vs s_b4 0
Vb3 vs s_b3 0
Vb2 vs s_b2 0
Vb1 vs_small s_b1 0
Vb0 vs_small s_b0 0
Vs vs 0 {vsrc}
Vs_small vs_small 0 {vsrc_small}
.control
op
echo "# segment currents, written by benches/sfdr_mc_src.sp: units amperes" > segments.txt
echo "32 $&i(Vu1)" >> segments.txt
echo "32 $&i(Vu2)" >> segments.txt
echo "32 $&i(Vu3)" >> segments.txt
echo "32 $&i(Vu4)" >> segments.txt
echo "32 $&i(Vu5)" >> segments.txt
echo "32 $&i(Vu6)" >> segments.txt
echo "32 $&i(Vu7)" >> segments.txt
echo "16 $&i(Vb4)" >> segments.txt
echo "8 $&i(Vb3)" >> segments.txt
echo "4 $&i(Vb2)" >> segments.txt
echo "2 $&i(Vb1)" >> segments.txt
echo "1 $&i(Vb0)" >> segments.txt
.endc
.end
