* common.inc: supplies, outputs' bench loads and the DUT, shared by the benches that drive the pins directly.
* vdda and vccd at the corner's supply; vss is the bench's ground. Each output carries the 1 pF that the
* specification sets. The DUT is the whole macro, spice/finestep_dac.spice, through its pins only.
.include spice/finestep_dac.spice
Vvdda vdda 0 {vdda}
Vvccd vccd 0 {vdd}
Cloadp outp 0 1p
Cloadn outn 0 1p
Xdut vdda vccd 0 iref en clk d7 d6 d5 d4 d3 d2 d1 d0 outp outn ready finestep_dac
* ready drives the system's logic: a gate input and its route
Cready ready 0 10f
