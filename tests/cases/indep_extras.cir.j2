* Independent checks of the extra benches (tests/test_extras.py): other circuits, other analyses.
* (a) noise: ONE inverter of the cell, input at vcm, output held at vcm: its output current noise,
*     at noise_freq_Hz and integrated over the band by ngspice itself (the cell's outp noise is a
*     hand sum of such inverters, see the test)
* (b) PSRR: the cell in voltage mode, outputs open but for the load capacitors, DC finite
*     differences of Vout+ under a VDD step and of Vout+ - Vout- under an input step
* (c) swing: GMD by AC, and the outp hold current by an operating point, at the outp hold voltages
*     the bench reported as the swing ends (inputs at vcm, no differential step)
* (d) THD: the cell in voltage mode, each output loaded by thd_load to a source at vcm, the inputs
*     driven in antiphase at the amplitude the bench found; a transient on a finer time grid than
*     the bench's, settled longer, and ngspice's fourier over its last period on a finer grid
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
* (d)
Vcd cd 0 {{ vcm }}
Vipd ipd cd dc 0 sin(0 {{ thd_amp }} {{ thd_freq }})
Vimd imd cd dc 0 sin(0 {{ -thd_amp }} {{ thd_freq }})
RLPd opd cd {{ thd_load }}
RLMd omd cd {{ thd_load }}
XD {{ ports_d }} {{ cell }}
.control
set num_threads=1
set nfreqs={{ thd_harmonics + 1 }}
set fourgridsize={{ thd_grid }}
option temp={{ temp }}
* vectors made before the first analysis live in the const plot and survive `destroy all`
let gma = 0
let s_f0 = 0
let up = 0
let dn = 0
let dp = 0
let dm = 0
let g = 0
let io = 0
let s_int = 0
op
let gma = @m.xn.m{{ nfet }}[gm] + @m.xp.m{{ pfet }}[gm]
echo INDEP gm_inv $&gma
noise v(nout) vin dec {{ ppd }} {{ f_lo }} {{ f_hi }}
let s_int = onoise_total
echo INDEP s_inv_int $&s_int
setplot previous
let s_f0 = onoise_spectrum[{{ k_f0 }}]
echo INDEP s_inv_f0 $&s_f0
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
let io = i(vhpc)
echo INDEP iout_{{ name }} $&io
ac lin 1 {{ freq }} {{ freq }}
let g = mag(i(vhpc))
echo INDEP gmd_{{ name }} $&g
destroy all
{%- endfor %}
tran {{ thd_tmax }} {{ thd_stop }} 0 {{ thd_tmax }}
let vd = v(opd) - v(omd)
echo INDEP fourier
fourier {{ thd_freq }} vd
quit 0
.endc
.end
