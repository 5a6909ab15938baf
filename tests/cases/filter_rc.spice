* A planted cell for the filter bench (tests/test_filter.py): an RC from the supply into each
* output (2 MOhm, 1 pF: RC = 2 us), nothing else moving. Its level is ref, half the supply
* through a divider. The inputs drive nothing and carry no element: an input's load would join
* the outputs' time constant where this cell is the next cell (X2). From the supply's linear
* ramp of Tr the outputs lag by dV = VDD (RC / Tr) (1 - exp(-Tr / RC)) at Tr, then settle as
* exp(-(t - Tr) / RC): within tol at Tr + RC ln(dV / tol).
.subckt filter_rc inp inm outp outm vdd vss
RP vdd outp 2meg
CP outp vss 1p
RM vdd outm 2meg
CM outm vss 1p
R1 vdd ref 100k
R2 ref vss 100k
.ends
