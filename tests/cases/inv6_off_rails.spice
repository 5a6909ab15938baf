* Test case: inv6 with a 1 uA current source into a node held only by 1 TOhm: ngspice converges
* with that node at 1e6 V, far outside the rails: a result without physical sense.
* inv6: inverter-only fully differential OTA, 8 identical inverters
* (Barthelemy et al. 2008, Fig. 5). Written by rainv; sizes in um (the kit sets scale=1u).
.subckt inv6 inp inm outp outm vdd vss
* I1: inp -> a
XMN1 a inp vss vss sky130_fd_pr__nfet_01v8 L=0.4 W=3.4 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 m=1
XMP1 a inp vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=1
* I2: inm -> outp
XMN2 outp inm vss vss sky130_fd_pr__nfet_01v8 L=0.4 W=3.4 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 m=1
XMP2 outp inm vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=1
* I3: a -> a
XMN3 a a vss vss sky130_fd_pr__nfet_01v8 L=0.4 W=3.4 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 m=1
XMP3 a a vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=1
* I4: a -> outp
XMN4 outp a vss vss sky130_fd_pr__nfet_01v8 L=0.4 W=3.4 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 m=1
XMP4 outp a vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=1
* I5: inm -> a
XMN5 a inm vss vss sky130_fd_pr__nfet_01v8 L=0.4 W=3.4 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 m=1
XMP5 a inm vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=1
* I6: inp -> outm
XMN6 outm inp vss vss sky130_fd_pr__nfet_01v8 L=0.4 W=3.4 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 m=1
XMP6 outm inp vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=1
* I7: a -> a
XMN7 a a vss vss sky130_fd_pr__nfet_01v8 L=0.4 W=3.4 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 m=1
XMP7 a a vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=1
* I8: a -> outm
XMN8 outm a vss vss sky130_fd_pr__nfet_01v8 L=0.4 W=3.4 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 m=1
XMP8 outm a vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=1
Ix vss x 1u
Rx x vss 1e12
.ends inv6
