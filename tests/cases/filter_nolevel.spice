* A planted cell for the filter bench (tests/test_filter.py) whose level cannot be found: its
* outputs are pulled through 10 kOhm to ref, 20 % above the supply, so that holds at any input =
* output voltage between 0 and VDD carry a current out of the cell.
.subckt filter_nolevel inp inm outp outm vdd vss
EREF ref vss vdd vss 1.2
RP outp ref 10k
RM outm ref 10k
RIP inp vss 1g
RIM inm vss 1g
.ends
