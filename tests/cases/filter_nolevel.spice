* A planted cell for the filter bench (tests/test_filter.py) whose level cannot be found: ref, the
* level its outputs are held against, sits 20 % above the supply, where no input can reach it.
.subckt filter_nolevel inp inm outp outm vdd vss
EREF ref vss vdd vss 1.2
RP outp ref 10k
RM outm ref 10k
RIP inp vss 1g
RIM inm vss 1g
.ends
