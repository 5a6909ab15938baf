* A planted cell for the filter bench (tests/test_filter.py) that ngspice cannot load: its device
* has a width with a unit (the kit's library scales sizes in um: "could not find a valid
* modelname").
.subckt filter_nomodel inp inm outp outm vdd vss
XN1 outp inp vss vss sky130_fd_pr__nfet_01v8 L=0.45 W=2u nf=1 mult=1 m=1
R1 vdd outp 10k
R2 vdd outm 10k
R3 vdd ref 100k
R4 ref vss 100k
RIM inm vss 1g
.ends
