* A planted cell for the filter bench (tests/test_filter.py): an RC from ref into each output
* (2 MOhm, 1 pF: RC = 2 us), nothing else moving. ref is half the supply through a divider of
* 1 kOhm a side (its 500 Ohm add 0.025 % to the RC); the outputs rest at ref, so its level (no
* common-mode current into holds at inputs = outputs) is ref. The inputs drive nothing and carry
* no element: an input's load would join the outputs' time constant where this cell is the next
* cell (X2). From ref's linear ramp to VDD / 2 in Tr the outputs lag by
* dV = (VDD / 2) (RC / Tr) (1 - exp(-Tr / RC)) at Tr, then settle as exp(-(t - Tr) / RC):
* within tol at Tr + RC ln(dV / tol).
.subckt filter_rc inp inm outp outm vdd vss
RP ref outp 2meg
CP outp vss 1p
RM ref outm 2meg
CM outm vss 1p
R1 vdd ref 1k
R2 ref vss 1k
.ends
