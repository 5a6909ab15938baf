* Independent checks of the extra benches (tests/test_extras.py): other circuits, other analyses.
* (a) noise: ONE inverter of the cell, input at vcm, output held at vcm: its output current noise
*     (the cell's outp noise is a hand sum of such inverters, see the test)
* (b) PSRR: the cell in voltage mode, outputs open but for the load capacitors, DC finite
*     differences of Vout+ under a VDD step and of Vout+ - Vout- under an input step
* (c) swing: GMD by AC at the outp hold voltages the bench reported as the swing ends
.lib {{ lib }} {{ section }}
.include {{ dut }}
Vdd vdd 0 {{ vdd }}
Vdi vddi 0 {{ vdd }}
* (a)
Vin ina 0 dc {{ vcm }} ac 1
Vho outa ha 0
Vha ha 0 {{ vcm }}
Hn nout 0 Vho 1
XN outa ina 0 0 {{ nfet }} L={{ n.l }} W={{ n.w }} nf=1 ad={{ n.ad }} as={{ n.as }} pd={{ n.pd }} ps={{ n.ps }}
XP outa ina vddi vddi {{ pfet }} L={{ p.l }} W={{ p.w }} nf=1 ad={{ p.ad }} as={{ p.as }} pd={{ p.pd }} ps={{ p.ps }}
* (b)
Vdb vddb 0 {{ vdd }}
Vcb cb 0 {{ vcm }}
Vipb ipb cb 0
Vimb imb cb 0
Clp opb 0 {{ cload }}
Clm omb 0 {{ cload }}
XB {{ ports_b }} {{ cell }}
* (c)
Vcc cc 0 {{ vcm }}
Vipc ipc cc dc 0 ac 0.5
Vimc imc cc dc 0 ac 0.5 180
Vhpc opc cc 0
Vhmc omc cc 0
XC {{ ports_c }} {{ cell }}
.control
set num_threads=1
option temp={{ temp }}
* vectors made before the first analysis live in the const plot and survive `destroy all`
let gma = 0
let s_f0 = 0
let s_top = 0
let up = 0
let dn = 0
let dp = 0
let dm = 0
let g = 0
op
let gma = @m.xn.m{{ nfet }}[gm] + @m.xp.m{{ pfet }}[gm]
echo INDEP gm_inv $&gma
noise v(nout) vin dec {{ ppd }} {{ f_lo }} {{ f_hi }}
setplot previous
let s_f0 = onoise_spectrum[{{ k_f0 }}]
let s_top = onoise_spectrum[{{ k_hi }}]
echo INDEP s_inv_f0 $&s_f0
echo INDEP s_inv_top $&s_top
destroy all
alter vdb dc = {{ vdd + dvdd }}
op
let up = v(opb)
destroy all
alter vdb dc = {{ vdd - dvdd }}
op
let dn = v(opb)
let avdd = (up - dn) / {{ 2 * dvdd }}
echo INDEP avdd $&avdd
destroy all
alter vdb dc = {{ vdd }}
alter vipb dc = {{ dvin / 2 }}
alter vimb dc = {{ -dvin / 2 }}
op
let dp = v(opb) - v(omb)
destroy all
alter vipb dc = {{ -dvin / 2 }}
alter vimb dc = {{ dvin / 2 }}
op
let dm = v(opb) - v(omb)
let adm = (dp - dm) / {{ 2 * dvin }}
echo INDEP adm $&adm
destroy all
{%- for name, v in holds %}
alter vhpc dc = {{ v - vcm }}
op
ac lin 1 {{ freq }} {{ freq }}
let g = mag(i(vhpc))
echo INDEP gmd_{{ name }} $&g
destroy all
{%- endfor %}
quit 0
.endc
.end
