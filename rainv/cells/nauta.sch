v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nauta: Nauta's transconductor (Fig. 7 of Barthelemy et al. 2008), 6 identical inverters.} 0 -560 0 0 0.4 0.4 {}
T {Written by rainv size from nauta.sizing.toml: nfet W=5.62 L=0.45 nf=1, pfet W=2.81 L=0.45 nf=1 (um).} 0 -520 0 0 0.3 0.3 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=inm}
C {opin.sym} -200 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -280 0 0 {name=p4 lab=outm}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
T {I1: inp -> outm} 0 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.45 W=2.81 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=lp1s lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=lp1g lab=inp}
C {lab_pin.sym} 20 -170 0 0 {name=lp1d lab=outm}
C {lab_pin.sym} 20 -200 0 0 {name=lp1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.45 W=5.62 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=ln1d lab=outm}
C {lab_pin.sym} -20 0 0 0 {name=ln1g lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=ln1s lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=ln1b lab=vss}
T {I2: inm -> outp} 200 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=0.45 W=2.81 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=lp2s lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=lp2g lab=inm}
C {lab_pin.sym} 220 -170 0 0 {name=lp2d lab=outp}
C {lab_pin.sym} 220 -200 0 0 {name=lp2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2 L=0.45 W=5.62 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=ln2d lab=outp}
C {lab_pin.sym} 180 0 0 0 {name=ln2g lab=inm}
C {lab_pin.sym} 220 30 0 0 {name=ln2s lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=ln2b lab=vss}
T {I3: outp -> outm} 400 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP3 L=0.45 W=2.81 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=lp3s lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=lp3g lab=outp}
C {lab_pin.sym} 420 -170 0 0 {name=lp3d lab=outm}
C {lab_pin.sym} 420 -200 0 0 {name=lp3b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN3 L=0.45 W=5.62 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=ln3d lab=outm}
C {lab_pin.sym} 380 0 0 0 {name=ln3g lab=outp}
C {lab_pin.sym} 420 30 0 0 {name=ln3s lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=ln3b lab=vss}
T {I4: outm -> outp} 600 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP4 L=0.45 W=2.81 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=lp4s lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=lp4g lab=outm}
C {lab_pin.sym} 620 -170 0 0 {name=lp4d lab=outp}
C {lab_pin.sym} 620 -200 0 0 {name=lp4b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN4 L=0.45 W=5.62 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=ln4d lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=ln4g lab=outm}
C {lab_pin.sym} 620 30 0 0 {name=ln4s lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=ln4b lab=vss}
T {I5: outp -> outp} 800 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP5 L=0.45 W=2.81 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=lp5s lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=lp5g lab=outp}
C {lab_pin.sym} 820 -170 0 0 {name=lp5d lab=outp}
C {lab_pin.sym} 820 -200 0 0 {name=lp5b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN5 L=0.45 W=5.62 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=ln5d lab=outp}
C {lab_pin.sym} 780 0 0 0 {name=ln5g lab=outp}
C {lab_pin.sym} 820 30 0 0 {name=ln5s lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=ln5b lab=vss}
T {I6: outm -> outm} 1000 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MP6 L=0.45 W=2.81 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=lp6s lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=lp6g lab=outm}
C {lab_pin.sym} 1020 -170 0 0 {name=lp6d lab=outm}
C {lab_pin.sym} 1020 -200 0 0 {name=lp6b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN6 L=0.45 W=5.62 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=ln6d lab=outm}
C {lab_pin.sym} 980 0 0 0 {name=ln6g lab=outm}
C {lab_pin.sym} 1020 30 0 0 {name=ln6s lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=ln6b lab=vss}
