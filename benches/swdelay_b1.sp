* fs_sw_b1 switch delay testbench
.param weight = 2
.include benches/swdelay.inc
Xdut vdda 0 q qb vsw vcs src outp outn vbn fs_sw_b1

.control
tran 2p 12n
wrdata swdelay_wave.txt v(q) v(qb) i(vip) i(vin)
.endc
.end
