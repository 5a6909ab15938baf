* A planted cell for the filter bench (tests/test_filter.py): the common-mode loop of a pair cell
* built from ideal elements, with a known loop gain. Its level is ref (half the supply, stiff).
* XM3, XM4  the loads (the loop's receivers, gates at pg): gml = 200 uS each, 0.1 pF gate to vdd
* outputs   I0 = 40 uA down, R0 = 100 kOhm to ref, 0.1 pF each (plus the bench's load)
* GF        the sense: gmf = 200 uS times (ref - (outp + outm) / 2) drawn from pg, 20 uA more by IF
* RG, CGD   the diode at pg (the loop's driver side): 1 / gmg = 10 kOhm from vdd, 0.1 pF
* At the operating point every output sits at ref (VDD - v(pg) = 0.2 V), and the loop gain is
*   T(s) = gml R0 gmf / ((1 + s R0 Co) (gmg + s (Cgd + 2 Cg)))
* with Co the output's 0.1 pF plus the bench's load: two real poles, a margin set by both.
.subckt filter_gload d g s b
G1 s d s g 200u
CG g s 0.1p
.ends
.subckt filter_loop inp inm outp outm vdd vss
EREF ref vss vdd vss 0.5
XM3 outm pg vdd vdd filter_gload
XM4 outp pg vdd vdd filter_gload
I0P outp vss 40u
I0M outm vss 40u
R0P outp ref 100k
R0M outm ref 100k
COP outp vss 0.1p
COM outm vss 0.1p
BCM cm vss v=(v(outp)+v(outm))/2
GF pg vss ref cm 200u
IF pg vss 20u
RG vdd pg 10k
CGD pg vss 0.1p
RIP inp vss 1g
RIM inm vss 1g
.ends
