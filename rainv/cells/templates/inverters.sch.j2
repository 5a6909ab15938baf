v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {{ '{' }}{{ name }}: {{ title }}, {{ inverters|length }} identical inverters.{{ '}' }} 0 -560 0 0 0.4 0.4 {}
T {{ '{' }}Written by rainv size from {{ sizing_file }}: nfet W={{ s.wn }} L={{ s.ln }} nf={{ s.nfn }}, pfet W={{ s.wp }} L={{ s.lp }} nf={{ s.nfp }} (um).{{ '}' }} 0 -520 0 0 0.3 0.3 {}
{%- for port in ports %}
C {{ '{' }}{{ pin_symbol[port] }}{{ '}' }} -200 {{ -400 + 40 * loop.index0 }} 0 0 {name=p{{ loop.index }} lab={{ port }}}
{%- endfor %}
{%- for inv in inverters %}
{%- set x = 200 * loop.index0 %}
T {{ '{' }}I{{ inv.index }}: {{ inv.inp }} -> {{ inv.out }}{{ '}' }} {{ x }} -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} {{ x }} -200 0 0 {name=MP{{ inv.index }} L={{ s.lp }} W={{ s.wp }} nf={{ s.nfp }} mult=1 {{ fet_props }} model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} {{ x + 20 }} -230 0 0 {name=lp{{ inv.index }}s lab=vdd}
C {lab_pin.sym} {{ x - 20 }} -200 0 0 {name=lp{{ inv.index }}g lab={{ inv.inp }}}
C {lab_pin.sym} {{ x + 20 }} -170 0 0 {name=lp{{ inv.index }}d lab={{ inv.out }}}
C {lab_pin.sym} {{ x + 20 }} -200 0 0 {name=lp{{ inv.index }}b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} {{ x }} 0 0 0 {name=MN{{ inv.index }} L={{ s.ln }} W={{ s.wn }} nf={{ s.nfn }} mult=1 {{ fet_props }} model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} {{ x + 20 }} -30 0 0 {name=ln{{ inv.index }}d lab={{ inv.out }}}
C {lab_pin.sym} {{ x - 20 }} 0 0 0 {name=ln{{ inv.index }}g lab={{ inv.inp }}}
C {lab_pin.sym} {{ x + 20 }} 30 0 0 {name=ln{{ inv.index }}s lab=vss}
C {lab_pin.sym} {{ x + 20 }} 0 0 0 {name=ln{{ inv.index }}b lab=vss}
{%- endfor %}
{%- for d in dummies %}
{%- set x = 200 * (inverters|length + loop.index0) %}
T {{ '{' }}dummy {{ d.name }}: every terminal on {{ d.net }}{{ '}' }} {{ x }} -300 0 0 0.25 0.25 {}
{%- if d.kind == 'p' %}
C {sky130_fd_pr/pfet_01v8.sym} {{ x }} -200 0 0 {name=M{{ d.name }} L={{ s.lp }} W={{ s.wp }} nf={{ s.nfp }} mult=1 {{ fet_props }} model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} {{ x + 20 }} -230 0 0 {name=l{{ d.name }}s lab={{ d.net }}}
C {lab_pin.sym} {{ x - 20 }} -200 0 0 {name=l{{ d.name }}g lab={{ d.net }}}
C {lab_pin.sym} {{ x + 20 }} -170 0 0 {name=l{{ d.name }}d lab={{ d.net }}}
C {lab_pin.sym} {{ x + 20 }} -200 0 0 {name=l{{ d.name }}b lab={{ d.net }}}
{%- else %}
C {sky130_fd_pr/nfet_01v8.sym} {{ x }} 0 0 0 {name=M{{ d.name }} L={{ s.ln }} W={{ s.wn }} nf={{ s.nfn }} mult=1 {{ fet_props }} model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} {{ x + 20 }} -30 0 0 {name=l{{ d.name }}d lab={{ d.net }}}
C {lab_pin.sym} {{ x - 20 }} 0 0 0 {name=l{{ d.name }}g lab={{ d.net }}}
C {lab_pin.sym} {{ x + 20 }} 30 0 0 {name=l{{ d.name }}s lab={{ d.net }}}
C {lab_pin.sym} {{ x + 20 }} 0 0 0 {name=l{{ d.name }}b lab={{ d.net }}}
{%- endif %}
{%- endfor %}
