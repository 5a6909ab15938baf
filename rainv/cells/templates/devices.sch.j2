v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {{ '{' }}{{ name }}: {{ title }}.{{ '}' }} 0 -560 0 0 0.4 0.4 {}
T {{ '{' }}Written by rainv size from {{ sizing_file }} (um).{{ '}' }} 0 -520 0 0 0.3 0.3 {}
{%- for port in ports %}
C {{ '{' }}{{ pin_symbol[port] }}{{ '}' }} -200 {{ -400 + 40 * loop.index0 }} 0 0 {name=p{{ loop.index }} lab={{ port }}}
{%- endfor %}
{%- for d in devices %}
{%- set x = 200 * (loop.index0 % 6) %}
{%- set y = 300 * (loop.index0 // 6) %}
T {{ '{' }}{{ d.name }}: {{ d.role }}{{ '}' }} {{ x }} {{ y - 100 }} 0 0 0.25 0.25 {}
C {sky130_fd_pr/{{ d.kind }}_01v8.sym} {{ x }} {{ y }} 0 0 {name=M{{ d.name }} L={{ d.l }} W={{ d.w }} nf=1 mult={{ d.m }} {{ fet_props }} model={{ d.kind }}_01v8 spiceprefix=X}
{%- if d.kind == 'nfet' %}
C {lab_pin.sym} {{ x + 20 }} {{ y - 30 }} 0 0 {name=l{{ d.name }}d lab={{ d.d }}}
C {lab_pin.sym} {{ x + 20 }} {{ y + 30 }} 0 0 {name=l{{ d.name }}s lab={{ d.s }}}
{%- else %}
C {lab_pin.sym} {{ x + 20 }} {{ y + 30 }} 0 0 {name=l{{ d.name }}d lab={{ d.d }}}
C {lab_pin.sym} {{ x + 20 }} {{ y - 30 }} 0 0 {name=l{{ d.name }}s lab={{ d.s }}}
{%- endif %}
C {lab_pin.sym} {{ x - 20 }} {{ y }} 0 0 {name=l{{ d.name }}g lab={{ d.g }}}
C {lab_pin.sym} {{ x + 20 }} {{ y }} 0 0 {name=l{{ d.name }}b lab={{ d.b }}}
{%- endfor %}
{%- for c in caps | default([]) %}
{%- set x = 200 * ((devices | length + loop.index0) % 6) %}
{%- set y = 300 * ((devices | length + loop.index0) // 6) %}
T {{ '{' }}{{ c.name }}: {{ c.role }}{{ '}' }} {{ x }} {{ y - 100 }} 0 0 0.25 0.25 {}
C {sky130_fd_pr/{{ c.model }}.sym} {{ x }} {{ y }} 0 0 {name={{ c.name }} model={{ c.model }} W={{ c.w }} L={{ c.l }} MF=1 spiceprefix=X}
C {lab_pin.sym} {{ x }} {{ y - 30 }} 0 0 {name=l{{ c.name }}t lab={{ c.c0 }}}
C {lab_pin.sym} {{ x }} {{ y + 30 }} 0 0 {name=l{{ c.name }}b lab={{ c.c1 }}}
{%- endfor %}
{%- for r in resistors | default([]) %}
{%- set x = 200 * ((devices | length + 2 + loop.index0) % 6) %}
{%- set y = 300 * ((devices | length + 2 + loop.index0) // 6) %}
T {{ '{' }}{{ r.name }}: {{ r.role }}{{ '}' }} {{ x }} {{ y - 100 }} 0 0 0.25 0.25 {}
C {sky130_fd_pr/{{ r.model }}.sym} {{ x }} {{ y }} 0 0 {name={{ r.name }} L={{ r.l }} model={{ r.model }} spiceprefix=X mult=1}
C {lab_pin.sym} {{ x }} {{ y - 30 }} 0 0 {name=l{{ r.name }}p lab={{ r.p }}}
C {lab_pin.sym} {{ x }} {{ y + 30 }} 0 0 {name=l{{ r.name }}m lab={{ r.m }}}
C {lab_pin.sym} {{ x - 20 }} {{ y }} 0 0 {name=l{{ r.name }}b lab={{ r.b }}}
{%- endfor %}
