* swdelay.inc: drive and loads of one switch cell; the deck sets weight and places the cell
.param vsw_ua = 6.25
.param unit_ua = 3.92

* supply
Vvdda vdda 0 {vdd}

* q/qb as the latch's outputs: vdda to vdda - 0.4 V, 60 ps edges, through 2 kohm
Vq qs 0 pwl(0 {vdd} 2n {vdd} 2.06n {vdd-0.4} 7n {vdd-0.4} 7.06n {vdd})
Vqb qbs 0 pwl(0 {vdd-0.4} 2n {vdd-0.4} 2.06n {vdd} 7n {vdd} 7.06n {vdd-0.4})
Rq qs q 2k
Rqb qbs qb 2k

* tail gate from a mirror diode at one driver copy's current
Ivsw vdda vsw {vsw_ua*1u}
XMB vsw vsw 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cvsw vsw 0 1p

* keep-alive sinks' gate: a unit source's diode at one unit's current, as vbn
Ivbn vdda vbn {unit_ua*1u}
XMN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cvbn vbn 0 1p

* cascode gates at vdda through 1 kohm
Rvcs vdda vcs 1k

* src: the segment's current from a cascoded copy of the unit source
Isrc vdda sb {weight*unit_ua*1u}
XMS1 sb sb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={weight} mult={weight}
XMS2 src vcn xs 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={weight} mult={weight}
XMS3 xs sb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={weight} mult={weight}
Ivcn vdda vcn 10u
XMV vcn vcn vcx 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMW vcx vcx 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* outputs: 400 ohm and 1 pF each, current read at the cell's pins
Vip outp loadp 0
Vin outn loadn 0
Rlp vdda loadp 400
Rln vdda loadn 400
Clp loadp 0 1p
Cln loadn 0 1p

