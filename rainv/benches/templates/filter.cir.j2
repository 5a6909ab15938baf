* rainv filter bench: cell {{ cell }}, view {{ view }}, corner {{ corner }}
* The cell as it runs in a filter (rainv/benches/filter.py): X1 with its outputs open, each loaded
* by an input of a copy X2, its inputs at the level; the open outputs' common mode over the
* supplies, the start-up from zero and the common-mode loop. One ngspice process a corner: the
* model library is loaded once and every point runs on it.
* ngspice 45 ends a `.lib` file name at its first space: the library comes named relative to the
* deck's folder, where ngspice runs.
.lib "{{ lib }}" {{ section }}
.include "{{ dut }}"
{%- if loop_file %}
* X1: the cell with its common-mode loop broken ({{ brk[0] }} drives, {{ brk[1] }} receives);
* VZ (0 V) closes it for every run but the loop's own
.include "{{ loop_file }}"
{%- endif %}

* Sources carry their final value (dc, for the operating points) and a ramp from 0 (pwl, for the
* start-up with uic); the deck sets both at every supply.
Vdd vdd 0 dc {{ vdd0 }} pwl(0 0 {{ ramp }} {{ vdd0 }})
Vss vss 0 0
* lev: the level; the inputs of X1 and the holds of X2's outputs sit on it
Vlev lev 0 dc 0 pwl(0 0 {{ ramp }} 0)
Vip inp lev 0
Vim inm lev 0
{%- if ibias %}
* the cell's bias: a reference current from the supply into its ibias port (X2 its own)
Ib vdd ibias dc {{ ib0 }} pwl(0 0 {{ ramp }} {{ ib0 }})
Ib2 vdd x2ib dc {{ ib0 }} pwl(0 0 {{ ramp }} {{ ib0 }})
{%- endif %}
X1 {{ x1_ports }} {{ x1_cell }}
* X1's output holds at the level, behind RHP/RHM: {{ r_on }} Ohm while the level is solved (the Gm
* bench's holds), {{ r_off }} Ohm otherwise (the outputs open)
RHP outp hp {{ r_off }}
RHM outm hm {{ r_off }}
VHP hp lev 0
VHM hm lev 0
* the next cell of the filter: X2's inputs on X1's outputs through RXP/RXM ({{ r_on }} Ohm;
* {{ r_off }} Ohm takes X2 off for the loop and step runs), its outputs held at the level
RXP outp x2ip {{ r_on }}
RXM outm x2im {{ r_on }}
X2 {{ x2_ports }} {{ cell }}
VOP x2op lev 0
VOM x2om lev 0
* the loop's and the step's load on each output (0 otherwise), and the step into each output
CLP outp 0 0
CLM outm 0 0
ISP 0 outp dc 0 pulse(0 0 1 1e-9 1e-9 1 2)
ISM 0 outm dc 0 pulse(0 0 1 1e-9 1e-9 1 2)
{%- if brk %}
* the break: v({{ brk[1] }}) - v({{ brk[0] }}) = vz; IZ pushes its current into {{ brk[1] }}
VZ {{ brk[1] }} {{ brk[0] }} dc 0 ac 0
IZ 0 {{ brk[1] }} dc 0 ac 0
{%- endif %}

{%- import "level.j2" as level %}
.control
set num_threads=1
set filetype=binary
set appendwrite
* Newton's absolute current tolerance: {{ tol.abstol }} A, not 1 pA. At 1 pA the open outputs of
* an inverter cell at 1.95 V miss convergence at every fifth time point of a start-up (the step
* cut eightfold and retried, 20 iterations a point); 10 pA into the open outputs' hundreds of kOhm
* is microvolts, far below the 1 mV the start-up is read to.
{%- set settings %}
option abstol={{ tol.abstol }}
save {{ saves | join(' ') }}
{%- endset %}
{{- settings }}
* Vectors made before the first analysis live in the const plot and survive `destroy all`.
let vc = 0
let va = 0
let vz = 0
let vprev = 0
let ya = 0
let yz = 0
let yc = 0
let side = 0
let fcm = 0
let fmin = 0
let it = 0
let reached = 1
let nop = 0
let lvl = 0
let pw = vector(4) * 0
let pw[2] = {{ ramp }}
let nbad = 0
{%- for g in groups %}{% for s in g.supplies %}
let lv{{ s.index }} = 0
{%- if s.keep_op %}
let opv{{ s.index }} = vector({{ nodes | length }}) * 0
{%- endif %}
{%- endfor %}{% endfor %}
{#- ---------------------------------------------------------------------------------------- #}
{%- macro solve_level(s) %}
* the level at VDD {{ s.vdd }} V, as the Gm bench solves it (rainv/benches/templates/level.j2):
* X1's outputs held at the level for the search, open again after it
echo rainv: vdd {{ s.vdd }}
alter vdd dc = {{ s.vdd }}
alter rhp = {{ r_on }}
alter rhm = {{ r_on }}
{{- level.solve("vlev", "v(lev)", level_f, s.vdd, s.vdd, "the level", solver) }}
alter rhp = {{ r_off }}
alter rhm = {{ r_off }}
let lv{{ s.index }} = vc
{%- endmacro %}
{#- ---------------------------------------------------------------------------------------- #}
{%- macro at_supply(s) %}
echo rainv: vdd {{ s.vdd }}
alter vdd dc = {{ s.vdd }}
alter vlev dc = lv{{ s.index }}
{%- endmacro %}
{#- ---------------------------------------------------------------------------------------- #}
{%- macro injection(name) %}
alter @vz[acmag] = 1
ac dec {{ ac.points }} {{ ac.start_Hz }} {{ ac.stop_Hz }}
write {{ name }}.raw
destroy all
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec {{ ac.points }} {{ ac.start_Hz }} {{ ac.stop_Hz }}
write {{ name }}.raw
destroy all
alter @iz[acmag] = 0
{%- endmacro %}
{%- for g in groups %}
{%- if g.seed is not none %}
* --- Monte Carlo run: this group's mismatch draw depends on its seed alone (setseed, then reset
* draws it). `reset` reads the circuit anew: every `alter` undone (the netlist's values are the
* deck's resting state), the options and the saved vectors as the netlist sets them: set again.
echo rainv: temp {{ g.temp }} seed {{ g.seed }}
setseed {{ g.seed }}
reset
{{- settings }}
{%- else %}
echo rainv: temp {{ g.temp }}
{%- endif %}
option temp={{ g.temp }}
{%- if ibias %}
alter ib dc = {{ g.ibias }}
alter ib2 dc = {{ g.ibias }}
let pw[3] = {{ g.ibias }}
alter @ib[pwl] = pw
alter @ib2[pwl] = pw
{%- endif %}
* --- open outputs: the level and the operating point at each supply (open{{ g.index }}.raw,
* one plot a supply)
{%- for s in g.supplies %}
{%- if s.fixed is not none %}
* the level given: the Gm bench's at this supply (or, in a Monte Carlo run, the design's, read
* without mismatch)
echo rainv: vdd {{ s.vdd }}
alter vdd dc = {{ s.vdd }}
let lv{{ s.index }} = {{ s.fixed }}
alter vlev dc = lv{{ s.index }}
{%- else %}
{{- solve_level(s) }}
{%- endif %}
op
{%- if s.keep_op %}
{%- for n in nodes %}
let opv{{ s.index }}[{{ loop.index0 }}] = {{ n }}
{%- endfor %}
{%- endif %}
write open{{ g.index }}.raw
destroy all
{%- endfor %}
* --- start-up from zero: every node at 0 V (uic), the sources ramped to their final values.
* Read to 1 mV, the start-up's solution must be good to well below it: reltol {{ tol.reltol }},
* trtol {{ tol.trtol }}. At the defaults (1e-3 and 7, about 1 mV on a node near 1 V) the time-step
* control, its charge tolerance relative to the loads' large gate charges, leaves the step at its
* largest through the outputs' rise and ringing: vpair's start-up came out 3 % late, its ringing
* overdamped. At these the step shrinks where the circuit moves, and the figure agrees with a run
* at a tenth of the step. Not for the operating points: their Newton fails more often so tight.
* Every start-up runs a first, shorter window (su<n>f.raw); only where some node still lies
* beyond {{ settle_tol }} V of its operating point (opv<supply>, kept at the open outputs' op) in
* that window's second half does the window of the row run (su<n>.raw), and at the tuning range's
* ends, where that one has not settled by its middle either, the long window (sul<n>.raw).
{%- macro settled(r, stop) %}
let late = time ge {{ stop / 2 }}
let nbad = 0
{%- for n in nodes %}
{%- set dev = "abs(" ~ n ~ " - opv" ~ r.supply.index ~ "[" ~ loop.index0 ~ "])" %}
let nbad = nbad + (vecmax({{ dev }} * late) gt {{ settle_tol }})
{%- endfor %}
{%- endmacro %}
{%- macro window(r, stop, name) %}
option reltol={{ tol.reltol }} trtol={{ tol.trtol }}
tran {{ tmax }} {{ stop }} 0 {{ tmax }} uic
option reltol={{ tol.reltol_default }} trtol={{ tol.trtol_default }}
write {{ name }}.raw
{%- endmacro %}
{%- for r in g.startups %}
{{- at_supply(r.supply) }}
let pw[3] = {{ r.vdd }}
alter @vdd[pwl] = pw
let pw[3] = lv{{ r.supply.index }}
alter @vlev[pwl] = pw
let nbad = 1
{%- if r.first %}
{{- window(r, r.first, "su" ~ r.index ~ "f") }}
{{- settled(r, r.first) }}
destroy all
{%- endif %}
if nbad > 0
{%- if r.first %}
  echo rainv: start-up at VDD {{ r.vdd }} V not settled by {{ r.first / 2 }} s: {{ r.stop }} s
{%- endif %}
{{- window(r, r.stop, "su" ~ r.index) | indent(2) }}
{%- if r.long %}
{{- settled(r, r.stop) | indent(2) }}
{%- endif %}
  destroy all
{%- if r.long %}
  if nbad > 0
    echo rainv: start-up at VDD {{ r.vdd }} V not settled by {{ r.stop / 2 }} s: {{ r.long }} s
{{- window(r, r.long, "sul" ~ r.index) | indent(4) }}
    destroy all
  end
{%- endif %}
end
{%- endfor %}
{%- if brk %}
* --- the common-mode loop: X2 off, the load on each output; double injection at the break,
{%- if checks %}
* then the step into each output with the loop closed
{%- else %}
* (the step check is off: no step)
{%- endif %}
alter rxp = {{ r_off }}
alter rxm = {{ r_off }}
alter clp = {{ cl }}
alter clm = {{ cl }}
{%- for s in g.loops %}
{{- at_supply(s) }}
* the step's transient starts from the operating point: the sources hold their final values
let pw[1] = {{ s.vdd }}
let pw[3] = {{ s.vdd }}
alter @vdd[pwl] = pw
let pw[1] = lv{{ s.index }}
let pw[3] = lv{{ s.index }}
alter @vlev[pwl] = pw
{%- if ibias %}
let pw[1] = {{ g.ibias }}
let pw[3] = {{ g.ibias }}
alter @ib[pwl] = pw
alter @ib2[pwl] = pw
{%- endif %}
let pw[1] = 0
{{- level.report("vlev", "s" ~ s.index ~ " loop") }}
{{- injection("loop" ~ s.index) }}
{%- if checks %}
* the margin at the gyrator's integrating capacitor (information), then the row's load again
alter clp = {{ cl_int }}
alter clm = {{ cl_int }}
{{- injection("loopi" ~ s.index) }}
alter clp = {{ cl }}
alter clm = {{ cl }}
alter @isp[pulse] = [ {{ pulse }} ]
alter @ism[pulse] = [ {{ pulse }} ]
tran {{ step.max_step_s }} {{ step_stop }} 0 {{ step.max_step_s }}
write step{{ s.index }}.raw
destroy all
alter @isp[pulse] = [ 0 0 1 1e-9 1e-9 1 2 ]
alter @ism[pulse] = [ 0 0 1 1e-9 1e-9 1 2 ]
{%- endif %}
{%- endfor %}
alter rxp = {{ r_on }}
alter rxm = {{ r_on }}
alter clp = 0
alter clm = 0
{%- if ibias %}
let pw[3] = {{ g.ibias }}
alter @ib[pwl] = pw
alter @ib2[pwl] = pw
{%- endif %}
{%- endif %}
{%- endfor %}
echo rainv: done
quit 0
.endc
.end
