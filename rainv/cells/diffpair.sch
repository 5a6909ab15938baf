v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diffpair: wide-swing fully differential OTA, nmos and pmos pairs with a common-mode feedback (Fig. 6 of 000_a5246f904483c4ed.txt).} 0 -560 0 0 0.4 0.4 {}
T {Written by rainv size from diffpair.sizing.toml (um).} 0 -520 0 0 0.3 0.3 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=inm}
C {opin.sym} -200 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -280 0 0 {name=p4 lab=outm}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p7 lab=ibias}
T {A: reference diode} 0 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA L=1.0 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lAd lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=lAs lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=lAg lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=lAb lab=vss}
T {B: nmos tail} 200 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=lBd lab=tn}
C {lab_pin.sym} 220 30 0 0 {name=lBs lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=lBg lab=ibias}
C {lab_pin.sym} 220 0 0 0 {name=lBb lab=vss}
T {1: nmos pair} 400 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=0.15 W=8.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l1d lab=outm}
C {lab_pin.sym} 420 30 0 0 {name=l1s lab=tn}
C {lab_pin.sym} 380 0 0 0 {name=l1g lab=inp}
C {lab_pin.sym} 420 0 0 0 {name=l1b lab=vss}
T {2: nmos pair} 600 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=0.15 W=8.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l2d lab=outp}
C {lab_pin.sym} 620 30 0 0 {name=l2s lab=tn}
C {lab_pin.sym} 580 0 0 0 {name=l2g lab=inm}
C {lab_pin.sym} 620 0 0 0 {name=l2b lab=vss}
T {3: pmos pair} 800 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=8.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l3d lab=outm}
C {lab_pin.sym} 820 -30 0 0 {name=l3s lab=tp}
C {lab_pin.sym} 780 0 0 0 {name=l3g lab=inp}
C {lab_pin.sym} 820 0 0 0 {name=l3b lab=tp}
T {4: pmos pair} 1000 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M4 L=0.15 W=8.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l4d lab=outp}
C {lab_pin.sym} 1020 -30 0 0 {name=l4s lab=tp}
C {lab_pin.sym} 980 0 0 0 {name=l4g lab=inm}
C {lab_pin.sym} 1020 0 0 0 {name=l4b lab=tp}
T {E1: pmos tail, CMFB from outp} 0 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=ME1 L=0.5 W=8.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=lE1d lab=tp}
C {lab_pin.sym} 20 270 0 0 {name=lE1s lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=lE1g lab=outp}
C {lab_pin.sym} 20 300 0 0 {name=lE1b lab=vdd}
T {E2: pmos tail, CMFB from outm} 200 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=ME2 L=0.5 W=8.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=lE2d lab=tp}
C {lab_pin.sym} 220 270 0 0 {name=lE2s lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=lE2g lab=outm}
C {lab_pin.sym} 220 300 0 0 {name=lE2b lab=vdd}
