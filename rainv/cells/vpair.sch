v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vpair: supply-tuned nmos pair on a long tail, pmos loads set by a two-pair common-mode feedback, bias drawn from the supply.} 0 -560 0 0 0.4 0.4 {}
T {Written by rainv size from vpair.sizing.toml (um).} 0 -520 0 0 0.3 0.3 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=inm}
C {opin.sym} -200 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -280 0 0 {name=p4 lab=outm}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
T {P: bias pmos diode over MA: Ib from the supply} 0 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP L=2.0 W=7.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=lPd lab=nb}
C {lab_pin.sym} 20 -30 0 0 {name=lPs lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lPg lab=nb}
C {lab_pin.sym} 20 0 0 0 {name=lPb lab=vdd}
T {A: bias nmos diode} 200 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MA L=2.0 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=lAd lab=nb}
C {lab_pin.sym} 220 30 0 0 {name=lAs lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=lAg lab=nb}
C {lab_pin.sym} 220 0 0 0 {name=lAb lab=vss}
T {Q: reference current, q x MP} 400 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MQ L=2.0 W=7.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=lQd lab=ref}
C {lab_pin.sym} 420 -30 0 0 {name=lQs lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=lQg lab=nb}
C {lab_pin.sym} 420 0 0 0 {name=lQb lab=vdd}
T {U: pull-up of ref, gate on vss: its current follows the supply} 600 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MU L=2.0 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=lUd lab=ref}
C {lab_pin.sym} 620 -30 0 0 {name=lUs lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=lUg lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=lUb lab=vdd}
T {R: reference nmos diode, ref to vss} 800 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MR L=1.0 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=lRd lab=ref}
C {lab_pin.sym} 820 30 0 0 {name=lRs lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=lRg lab=ref}
C {lab_pin.sym} 820 0 0 0 {name=lRb lab=vss}
T {B: tail of the pair, k x MA} 1000 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MB L=2.0 W=8.0 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=lBd lab=tn}
C {lab_pin.sym} 1020 30 0 0 {name=lBs lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=lBg lab=nb}
C {lab_pin.sym} 1020 0 0 0 {name=lBb lab=vss}
T {1: pair} 0 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=0.5 W=5.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1d lab=outm}
C {lab_pin.sym} 20 330 0 0 {name=l1s lab=tn}
C {lab_pin.sym} -20 300 0 0 {name=l1g lab=inp}
C {lab_pin.sym} 20 300 0 0 {name=l1b lab=vss}
T {2: pair} 200 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M2 L=0.5 W=5.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l2d lab=outp}
C {lab_pin.sym} 220 330 0 0 {name=l2s lab=tn}
C {lab_pin.sym} 180 300 0 0 {name=l2g lab=inm}
C {lab_pin.sym} 220 300 0 0 {name=l2b lab=vss}
T {3: load} 400 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M3 L=1.0 W=7.5556 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l3d lab=outm}
C {lab_pin.sym} 420 270 0 0 {name=l3s lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l3g lab=pg}
C {lab_pin.sym} 420 300 0 0 {name=l3b lab=vdd}
T {4: load} 600 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M4 L=1.0 W=7.5556 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l4d lab=outp}
C {lab_pin.sym} 620 270 0 0 {name=l4s lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l4g lab=pg}
C {lab_pin.sym} 620 300 0 0 {name=l4b lab=vdd}
T {T1a: tail of MS1, kc/4 x MA} 800 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MT1a L=2.0 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=lT1ad lab=tc1a}
C {lab_pin.sym} 820 330 0 0 {name=lT1as lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=lT1ag lab=nb}
C {lab_pin.sym} 820 300 0 0 {name=lT1ab lab=vss}
T {T1b: tail of MF1, kc/4 x MA} 1000 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MT1b L=2.0 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=lT1bd lab=tc1b}
C {lab_pin.sym} 1020 330 0 0 {name=lT1bs lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=lT1bg lab=nb}
C {lab_pin.sym} 1020 300 0 0 {name=lT1bb lab=vss}
T {S1: common-mode sense of outp} 0 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MS1 L=2.0 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=lS1d lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=lS1s lab=tc1a}
C {lab_pin.sym} -20 600 0 0 {name=lS1g lab=outp}
C {lab_pin.sym} 20 600 0 0 {name=lS1b lab=vss}
T {F1: reference side of the outp pair} 200 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MF1 L=2.0 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=lF1d lab=pg}
C {lab_pin.sym} 220 630 0 0 {name=lF1s lab=tc1b}
C {lab_pin.sym} 180 600 0 0 {name=lF1g lab=ref}
C {lab_pin.sym} 220 600 0 0 {name=lF1b lab=vss}
T {T2a: tail of MS2, kc/4 x MA} 400 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MT2a L=2.0 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=lT2ad lab=tc2a}
C {lab_pin.sym} 420 630 0 0 {name=lT2as lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=lT2ag lab=nb}
C {lab_pin.sym} 420 600 0 0 {name=lT2ab lab=vss}
T {T2b: tail of MF2, kc/4 x MA} 600 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MT2b L=2.0 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=lT2bd lab=tc2b}
C {lab_pin.sym} 620 630 0 0 {name=lT2bs lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=lT2bg lab=nb}
C {lab_pin.sym} 620 600 0 0 {name=lT2bb lab=vss}
T {S2: common-mode sense of outm} 800 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MS2 L=2.0 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=lS2d lab=vdd}
C {lab_pin.sym} 820 630 0 0 {name=lS2s lab=tc2a}
C {lab_pin.sym} 780 600 0 0 {name=lS2g lab=outm}
C {lab_pin.sym} 820 600 0 0 {name=lS2b lab=vss}
T {F2: reference side of the outm pair} 1000 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MF2 L=2.0 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=lF2d lab=pg}
C {lab_pin.sym} 1020 630 0 0 {name=lF2s lab=tc2b}
C {lab_pin.sym} 980 600 0 0 {name=lF2g lab=ref}
C {lab_pin.sym} 1020 600 0 0 {name=lF2b lab=vss}
T {G: pmos diode the loads mirror} 0 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MG L=1.0 W=6.8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=lGd lab=pg}
C {lab_pin.sym} 20 870 0 0 {name=lGs lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=lGg lab=pg}
C {lab_pin.sym} 20 900 0 0 {name=lGb lab=vdd}
T {C1: compensation, outp to pg} 200 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=C1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=lC1t lab=outp}
C {lab_pin.sym} 200 930 0 0 {name=lC1b lab=pg}
T {C2: compensation, outm to pg} 400 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=C2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=lC2t lab=outm}
C {lab_pin.sym} 400 930 0 0 {name=lC2b lab=pg}
T {R1: degeneration of the outp sense pair} 600 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 900 0 0 {name=R1 L=45.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 870 0 0 {name=lR1p lab=tc1a}
C {lab_pin.sym} 600 930 0 0 {name=lR1m lab=tc1b}
C {lab_pin.sym} 580 900 0 0 {name=lR1b lab=vss}
T {R2: degeneration of the outm sense pair} 800 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 900 0 0 {name=R2 L=45.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 870 0 0 {name=lR2p lab=tc2a}
C {lab_pin.sym} 800 930 0 0 {name=lR2m lab=tc2b}
C {lab_pin.sym} 780 900 0 0 {name=lR2b lab=vss}
