* fs_load: the two 400 ohm output loads from vdda
.subckt fs_load vdda outp outn
* w = 2.85 um, a standard width: 1 mA is 0.35 mA/um, and the heads (345.8 ohm*um / (w + 0.16)) stay near 115 ohm
* l = 2.25 um trims the sum to 400 ohm at tt
* Body over the n-well at vdda, so the resistors' parasitic capacitance goes to a quiet node.
XRP vdda outp vdda sky130_fd_pr__res_high_po w=2.85 l=2.25
XRN vdda outn vdda sky130_fd_pr__res_high_po w=2.85 l=2.25
.ends fs_load
