* fs_ckrail: the latches' clock-level rail, set by a replica of their clocked device
.subckt fs_ckrail vdda vss vbl vrl

* replica: 10 copies of fs_bias's vbl diode (20 uA each) into 10 copies of the clocked device, so vrl is the
* clocked device's V_GS at 20 uA and each latch's current tracks iref at every corner
XMP vrl vbl vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
XMR vrl vrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10

* decoupling, 400 um2 (about 3.4 pF)
* The 12 latches draw their gate charge from vrl at every clock edge; 200 uA against 1/gm of about 0.8 kohm keeps
* the rail within about 40 mV of its level.
XCR vss vrl vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 mult=2
.ends fs_ckrail
