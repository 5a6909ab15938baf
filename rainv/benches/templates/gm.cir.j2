* rainv current-mode Gm bench: cell {{ cell }}, view {{ view }}, corner {{ corner }}
* One process a corner: the model library is loaded once, then every (temperature, VDD) runs.
.lib {{ lib }} {{ section }}
.include {{ dut }}

Vdd vdd 0 {{ conditions[0].vdd_V }}
Vss vss 0 0

* X0, a replica with every port tied to one node, settles where inputs = outputs = v draw no
* DC current: the cell's own common-mode voltage vcm. Ecm copies it (bench-only ideal source).
Vs0 vdd vdd0 0
X0 {{ ports(inp='trip', inm='trip', outp='trip', outm='trip', vdd='vdd0', vss='vss') }} {{ cell }}
Ecm cm 0 trip 0 1

* X1: current mode, differential drive (Vin+ - Vin- = 1), outputs held at vcm by 0 V sources.
Vs1 vdd vdd1 0
Vip1 inp1 cm dc 0 ac 0.5
Vim1 inm1 cm dc 0 ac 0.5 180
Vhp1 outp1 cm 0
Vhm1 outm1 cm 0
X1 {{ ports(inp='inp1', inm='inm1', outp='outp1', outm='outm1', vdd='vdd1', vss='vss') }} {{ cell }}

* X2: current mode, common-mode drive (Vcm = 1), outputs held at vcm.
Vs2 vdd vdd2 0
Vic2 in2 cm dc 0 ac 1
Vhp2 outp2 cm 0
Vhm2 outm2 cm 0
X2 {{ ports(inp='in2', inm='in2', outp='outp2', outm='outm2', vdd='vdd2', vss='vss') }} {{ cell }}

* X3: voltage mode, differential drive, outputs unloaded (open-loop gain).
Vs3 vdd vdd3 0
Vip3 inp3 cm dc 0 ac 0.5
Vim3 inm3 cm dc 0 ac 0.5 180
X3 {{ ports(inp='inp3', inm='inm3', outp='outp3', outm='outm3', vdd='vdd3', vss='vss') }} {{ cell }}

.control
set num_threads=1
set filetype=binary
save v(trip) i(vs1) i(vhp1) i(vhm1) i(vhp2) i(vhm2) v(outp3) v(outm3){% for vec in op_vectors %} {{ vec }}{% endfor %}
{%- for c in conditions %}
echo rainv: condition {{ loop.index }}/{{ conditions|length }} T={{ c.temp_C }} VDD={{ c.vdd_V }}
option temp={{ c.temp_C }}
alter vdd dc={{ c.vdd_V }}
op
write op{{ loop.index0 }}.raw
ac dec {{ ac.points }} {{ ac.start }} {{ ac.stop }}
write ac{{ loop.index0 }}.raw
destroy all
{%- endfor %}
echo rainv: done
quit 0
.endc
.end
