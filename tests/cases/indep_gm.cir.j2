* Independent check of the Gm bench (tests/test_bench.py): other analyses, other arithmetic.
* vcm by a DC sweep of inputs = outputs = v; currents, gm, gds and capacitances of the devices
* from the operating point; open-loop gain from a DC transfer slope.
.lib {{ lib }} {{ section }}
.include {{ dut }}
Vdd vdd 0 {{ vdd }}
Vv v 0 0.7
* inputs and outputs tied to v: the sum of the hold currents is zero at vcm
Vhp outp v 0
Vhm outm v 0
X1 v v outp outm vdd 0 {{ cell }}
* open loop: a differential DC input dv around vcm, outputs free
Vcm2 c2 0 0.7
Edp ip2 c2 dv 0 0.5
Edm im2 c2 dv 0 -0.5
Vdv dv 0 0
X2 ip2 im2 op2 om2 vdd 0 {{ cell }}
.control
set num_threads=1
option temp={{ temp }}
save i(vhp) i(vhm) v(op2) v(om2) {{ saves }}
dc vv 0.3 1.2 0.0005
let isum = i(vhp) + i(vhm)
meas dc vcm when isum=0
echo INDEP vcm $&vcm
alter vv dc = $&vcm
alter vcm2 dc = $&vcm
op
{%- for q in quantities %}
echo INDEP {{ q.name }} $&{{ q.vec }}
{%- endfor %}
dc vdv -0.002 0.002 0.0005
let vod = v(op2) - v(om2)
let slope = deriv(vod)
meas dc a0 find slope at=0
echo INDEP a0 $&a0
quit 0
.endc
.end
