* fs_load: the two output loads, 400 ohm each from vdda to outp and to outn.
* Ports: vdda (analog supply), outp, outn (the DAC's outputs, vdda - 0.4 V .. vdda at tt).
* Budget: R_L = 400 ohm at tt (0.8 Vpp differential at 1 mA full scale); the kit's res_high_po
*   sheet moves about +14% at slow (res high) and -15% at fast (res low), which the rows see as it is.
.subckt fs_load vdda outp outn
* w = 2.85 um (a standard res_high_po width): 1 mA is 0.35 mA/um of width, and the head resistance
*   (345.8 ohm*um / (w + 0.16)) stays about 115 ohm; l = 2.25 um trims the sum to 400 ohm at tt
*   (ngspice .op with 1 mA through it: 404 ohm at l = 2.29). Body over the n-well at vdda, so the
*   resistors' parasitic capacitance goes to vdda (a quiet node for the output) and needs no vss pin.
XRP vdda outp vdda sky130_fd_pr__res_high_po w=2.85 l=2.25
XRN vdda outn vdda sky130_fd_pr__res_high_po w=2.85 l=2.25
.ends fs_load
