* A planted cell for the filter bench (tests/test_filter.py) that latches: outp and outm are a
* cross-coupled pair of inverters, two stable states. At power-up CU couples outp up with the
* supply and CD holds outm at vss, so the pair wakes with outp high; RB pulls outp towards vss,
* and the DC solver settles in the other state. Its level is ref, half the supply.
.subckt filter_latch inp inm outp outm vdd vss
XP1 outp outm vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XN1 outp outm vss vss sky130_fd_pr__nfet_01v8 L=0.45 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XP2 outm outp vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XN2 outm outp vss vss sky130_fd_pr__nfet_01v8 L=0.45 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
CU outp vdd 0.2p
CD outm vss 0.2p
RB outp vss 200k
R1 vdd ref 100k
R2 ref vss 100k
RIP inp vss 1g
RIM inm vss 1g
.ends
