v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv6: inverter-only fully differential OTA (Barthelemy et al. 2008, Fig. 5), 8 identical inverters.} 0 -560 0 0 0.4 0.4 {}
T {Written by rainv size from inv6.sizing.toml: nfet W=3.995 L=0.45 nf=1, pfet W=2.995 L=0.35 nf=1 (um).} 0 -520 0 0 0.3 0.3 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=inm}
C {opin.sym} -200 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -280 0 0 {name=p4 lab=outm}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
T {I1: inp -> a} 0 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.35 W=2.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=lp1s lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=lp1g lab=inp}
C {lab_pin.sym} 20 -170 0 0 {name=lp1d lab=a}
C {lab_pin.sym} 20 -200 0 0 {name=lp1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.45 W=3.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=ln1d lab=a}
C {lab_pin.sym} -20 0 0 0 {name=ln1g lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=ln1s lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=ln1b lab=vss}
T {I2: inm -> outp} 200 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=0.35 W=2.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=lp2s lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=lp2g lab=inm}
C {lab_pin.sym} 220 -170 0 0 {name=lp2d lab=outp}
C {lab_pin.sym} 220 -200 0 0 {name=lp2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2 L=0.45 W=3.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=ln2d lab=outp}
C {lab_pin.sym} 180 0 0 0 {name=ln2g lab=inm}
C {lab_pin.sym} 220 30 0 0 {name=ln2s lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=ln2b lab=vss}
T {I3: a -> a} 400 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP3 L=0.35 W=2.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=lp3s lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=lp3g lab=a}
C {lab_pin.sym} 420 -170 0 0 {name=lp3d lab=a}
C {lab_pin.sym} 420 -200 0 0 {name=lp3b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN3 L=0.45 W=3.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=ln3d lab=a}
C {lab_pin.sym} 380 0 0 0 {name=ln3g lab=a}
C {lab_pin.sym} 420 30 0 0 {name=ln3s lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=ln3b lab=vss}
T {I4: a -> outp} 600 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP4 L=0.35 W=2.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=lp4s lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=lp4g lab=a}
C {lab_pin.sym} 620 -170 0 0 {name=lp4d lab=outp}
C {lab_pin.sym} 620 -200 0 0 {name=lp4b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN4 L=0.45 W=3.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=ln4d lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=ln4g lab=a}
C {lab_pin.sym} 620 30 0 0 {name=ln4s lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=ln4b lab=vss}
T {I5: inm -> a} 800 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP5 L=0.35 W=2.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=lp5s lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=lp5g lab=inm}
C {lab_pin.sym} 820 -170 0 0 {name=lp5d lab=a}
C {lab_pin.sym} 820 -200 0 0 {name=lp5b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN5 L=0.45 W=3.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=ln5d lab=a}
C {lab_pin.sym} 780 0 0 0 {name=ln5g lab=inm}
C {lab_pin.sym} 820 30 0 0 {name=ln5s lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=ln5b lab=vss}
T {I6: inp -> outm} 1000 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MP6 L=0.35 W=2.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=lp6s lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=lp6g lab=inp}
C {lab_pin.sym} 1020 -170 0 0 {name=lp6d lab=outm}
C {lab_pin.sym} 1020 -200 0 0 {name=lp6b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN6 L=0.45 W=3.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=ln6d lab=outm}
C {lab_pin.sym} 980 0 0 0 {name=ln6g lab=inp}
C {lab_pin.sym} 1020 30 0 0 {name=ln6s lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=ln6b lab=vss}
T {I7: a -> a} 1200 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MP7 L=0.35 W=2.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=lp7s lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=lp7g lab=a}
C {lab_pin.sym} 1220 -170 0 0 {name=lp7d lab=a}
C {lab_pin.sym} 1220 -200 0 0 {name=lp7b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN7 L=0.45 W=3.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=ln7d lab=a}
C {lab_pin.sym} 1180 0 0 0 {name=ln7g lab=a}
C {lab_pin.sym} 1220 30 0 0 {name=ln7s lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=ln7b lab=vss}
T {I8: a -> outm} 1400 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MP8 L=0.35 W=2.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=lp8s lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=lp8g lab=a}
C {lab_pin.sym} 1420 -170 0 0 {name=lp8d lab=outm}
C {lab_pin.sym} 1420 -200 0 0 {name=lp8b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN8 L=0.45 W=3.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=ln8d lab=outm}
C {lab_pin.sym} 1380 0 0 0 {name=ln8g lab=a}
C {lab_pin.sym} 1420 30 0 0 {name=ln8s lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=ln8b lab=vss}
T {dummy DN1: every terminal on vss} 1600 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MDN1 L=0.45 W=3.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=lDN1d lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=lDN1g lab=vss}
C {lab_pin.sym} 1620 30 0 0 {name=lDN1s lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=lDN1b lab=vss}
T {dummy DP1: every terminal on vdd} 1800 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MDP1 L=0.35 W=2.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=lDP1s lab=vdd}
C {lab_pin.sym} 1780 -200 0 0 {name=lDP1g lab=vdd}
C {lab_pin.sym} 1820 -170 0 0 {name=lDP1d lab=vdd}
C {lab_pin.sym} 1820 -200 0 0 {name=lDP1b lab=vdd}
T {dummy DN2: every terminal on vss} 2000 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MDN2 L=0.45 W=3.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=lDN2d lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=lDN2g lab=vss}
C {lab_pin.sym} 2020 30 0 0 {name=lDN2s lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=lDN2b lab=vss}
T {dummy DP2: every terminal on vdd} 2200 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MDP2 L=0.35 W=2.995 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=lDP2s lab=vdd}
C {lab_pin.sym} 2180 -200 0 0 {name=lDP2g lab=vdd}
C {lab_pin.sym} 2220 -170 0 0 {name=lDP2d lab=vdd}
C {lab_pin.sym} 2220 -200 0 0 {name=lDP2b lab=vdd}
