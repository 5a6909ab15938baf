v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diffpair: wide-swing fully differential OTA: nmos pair on a long tail, pmos loads set by a two-pair common-mode feedback.} 0 -560 0 0 0.4 0.4 {}
T {Written by rainv size from diffpair.sizing.toml (um).} 0 -520 0 0 0.3 0.3 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=inm}
C {opin.sym} -200 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -280 0 0 {name=p4 lab=outm}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p7 lab=ibias}
T {A: bias nmos diode: the bench's reference current} 0 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA L=2.0 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lAd lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=lAs lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=lAg lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=lAb lab=vss}
T {N: mirror of MA into MP} 200 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN L=2.0 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=lNd lab=pb}
C {lab_pin.sym} 220 30 0 0 {name=lNs lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=lNg lab=ibias}
C {lab_pin.sym} 220 0 0 0 {name=lNb lab=vss}
T {P: bias pmos diode} 400 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP L=2.0 W=7.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=lPd lab=pb}
C {lab_pin.sym} 420 -30 0 0 {name=lPs lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=lPg lab=pb}
C {lab_pin.sym} 420 0 0 0 {name=lPb lab=vdd}
T {Q: reference current, q x MP} 600 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MQ L=2.0 W=7.0 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=lQd lab=ref}
C {lab_pin.sym} 620 -30 0 0 {name=lQs lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=lQg lab=pb}
C {lab_pin.sym} 620 0 0 0 {name=lQb lab=vdd}
T {R: reference nmos diode, ref to y} 800 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MR L=2.0 W=1.875 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=lRd lab=ref}
C {lab_pin.sym} 820 30 0 0 {name=lRs lab=y}
C {lab_pin.sym} 780 0 0 0 {name=lRg lab=ref}
C {lab_pin.sym} 820 0 0 0 {name=lRb lab=vss}
T {Y: reference pmos diode, vdd to y} 1000 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MY L=2.0 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=lYd lab=y}
C {lab_pin.sym} 1020 -30 0 0 {name=lYs lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=lYg lab=y}
C {lab_pin.sym} 1020 0 0 0 {name=lYb lab=vdd}
T {K: sink of y, kk x MA} 0 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MK L=2.0 W=6.0 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=lKd lab=y}
C {lab_pin.sym} 20 330 0 0 {name=lKs lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=lKg lab=ibias}
C {lab_pin.sym} 20 300 0 0 {name=lKb lab=vss}
T {B: tail of the pair, k x MA} 200 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MB L=2.0 W=8.0 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=lBd lab=tn}
C {lab_pin.sym} 220 330 0 0 {name=lBs lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=lBg lab=ibias}
C {lab_pin.sym} 220 300 0 0 {name=lBb lab=vss}
T {1: pair} 400 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M1 L=0.5 W=5.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l1d lab=outm}
C {lab_pin.sym} 420 330 0 0 {name=l1s lab=tn}
C {lab_pin.sym} 380 300 0 0 {name=l1g lab=inp}
C {lab_pin.sym} 420 300 0 0 {name=l1b lab=vss}
T {2: pair} 600 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M2 L=0.5 W=5.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l2d lab=outp}
C {lab_pin.sym} 620 330 0 0 {name=l2s lab=tn}
C {lab_pin.sym} 580 300 0 0 {name=l2g lab=inm}
C {lab_pin.sym} 620 300 0 0 {name=l2b lab=vss}
T {3: load} 800 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M3 L=2.0 W=7.5556 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l3d lab=outm}
C {lab_pin.sym} 820 270 0 0 {name=l3s lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l3g lab=pg}
C {lab_pin.sym} 820 300 0 0 {name=l3b lab=vdd}
T {4: load} 1000 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M4 L=2.0 W=7.5556 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l4d lab=outp}
C {lab_pin.sym} 1020 270 0 0 {name=l4s lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l4g lab=pg}
C {lab_pin.sym} 1020 300 0 0 {name=l4b lab=vdd}
T {T: tail of the common-mode feedback, kc x MA} 0 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MT L=2.0 W=8.0 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=lTd lab=tc}
C {lab_pin.sym} 20 630 0 0 {name=lTs lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=lTg lab=ibias}
C {lab_pin.sym} 20 600 0 0 {name=lTb lab=vss}
T {S1: common-mode sense} 200 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MS1 L=8.0 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=lS1d lab=vdd}
C {lab_pin.sym} 220 630 0 0 {name=lS1s lab=tc}
C {lab_pin.sym} 180 600 0 0 {name=lS1g lab=outp}
C {lab_pin.sym} 220 600 0 0 {name=lS1b lab=vss}
T {S2: common-mode sense} 400 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MS2 L=8.0 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=lS2d lab=vdd}
C {lab_pin.sym} 420 630 0 0 {name=lS2s lab=tc}
C {lab_pin.sym} 380 600 0 0 {name=lS2g lab=outm}
C {lab_pin.sym} 420 600 0 0 {name=lS2b lab=vss}
T {F: common-mode reference side} 600 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MF L=8.0 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=lFd lab=pg}
C {lab_pin.sym} 620 630 0 0 {name=lFs lab=tc}
C {lab_pin.sym} 580 600 0 0 {name=lFg lab=ref}
C {lab_pin.sym} 620 600 0 0 {name=lFb lab=vss}
T {G: pmos diode the loads mirror} 800 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MG L=2.0 W=6.8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=lGd lab=pg}
C {lab_pin.sym} 820 570 0 0 {name=lGs lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=lGg lab=pg}
C {lab_pin.sym} 820 600 0 0 {name=lGb lab=vdd}
