* Independent check of one Monte Carlo run (tests/test_mc.py): the same die (the same seed and
* the same instance of the cell, X1, so the same draw), read by other analyses than the bench's.
* vcm: a DC sweep of inputs = outputs = v, where node A crosses the inputs' level (meas); IDD
* from the operating point there.
* A0 = GMD R0 from two DC transfer slopes at vcm: i(outp hold) against a differential input, and
* against a differential output voltage (R0 = 1 / (Y11 - Y12) at OUT+).
* f1deg: an AC sweep at 200 points a decade, the phase's distance from its first value (meas).
.lib {{ lib }} {{ section }}
.include {{ dut }}
Vdd vdd 0 {{ vdd }}
Vc c 0 0.7
* inputs: c -+ di/2, outputs: c -+ do/2, each behind a 0 V source that reads its current
Vdi di 0 0 ac 1
Eip inp c di 0 0.5
Eim inm c di 0 -0.5
Vdo do 0 0
Ehp hp c do 0 0.5
Ehm hm c do 0 -0.5
Vhp outp hp 0
Vhm outm hm 0
X1 {{ ports }} {{ cell }}
.control
set num_threads=1
setseed {{ seed }}
reset
save all {{ vth_n }} {{ vth_p }}
option temp={{ temp }}
dc vc 0.2 1.4 0.0005
let fa = v(x1.a) - v(c)
meas dc vcm when fa=0
echo INDEP vcm $&vcm
alter vc dc = $&vcm
op
let iddv = -i(vdd)
echo INDEP idd $&iddv
echo INDEP vth_n $&{{ vth_n }}
echo INDEP vth_p $&{{ vth_p }}
dc vdi -0.002 0.002 0.0005
let gi = deriv(i(vhp))
meas dc gin find gi at=0
echo INDEP gin $&gin
dc vdo -0.002 0.002 0.0005
let go = deriv(i(vhp))
meas dc gout find go at=0
echo INDEP gout $&gout
ac dec 200 1e3 1e10
let ph = cph(i(vhp)) * 180 / pi
let dev = abs(ph - ph[0])
meas ac f1 when dev=1 cross=1
echo INDEP f1 $&f1
quit 0
.endc
.end
