* rainv current-mode Gm bench: cell {{ cell }}, view {{ view }}, corner {{ corner }}
* One ngspice process a corner: the model library is loaded once, then every point (temperature,
* VDD) and every VDD tuning search runs on it. One instance X1 is benched: its common-mode point,
* its transconductances and its output admittance all come from the same copy of the cell.
* Paths in double quotes: `.include` takes a quoted path whole, but ngspice 45 ends a `.lib` file
* name at its first space, quoted or not, so the library comes named relative to the deck's folder
* (ngspice reads a relative name from there) wherever the build root's path may hold a space.
.lib "{{ lib }}" {{ section }}
.include "{{ dut }}"

Vdd vdd 0 {{ vdd0 }}
Vss vss 0 0
* cm: the inputs and the output holds sit on it. Its value, vcm, is solved on X1 itself: the
* voltage at which the two hold currents sum to zero (inputs = outputs = vcm).
Vcm cm 0 0
Vip inp cm dc 0 ac 0.5 sin(0 0 {{ b.thd_freq_Hz if b else 1e6 }})
Vim inm cm dc 0 ac 0.5 180 sin(0 0 {{ b.thd_freq_Hz if b else 1e6 }})
* The holds sit behind RLP/RLM: 1 mOhm in current mode (against an output resistance of hundreds of
* kOhm), the THD load when that bench runs; the hold source is then the load's source at vcm.
RLP outp hp {{ r_hold }}
RLM outm hm {{ r_hold }}
Vhp hp cm dc 0 ac 0
Vhm hm cm dc 0 ac 0
* Hn turns the outp hold current into a voltage (1 V/A) for the noise analysis.
Hn nout 0 Vhp 1
{%- if knob.name == 'ibias' %}
* The cell's bias: a reference current from the supply into its ibias port (a bench source into a
* diode-connected device of the cell; the tuning knob of this cell).
Ib vdd ibias dc {{ knob.nominal }}
{%- endif %}
X1 {{ ports(**port_nets) }} {{ cell }}

{%- import "level.j2" as level %}
.control
set num_threads=1
set filetype=binary
set appendwrite
{%- set save_line %}save all{% for vec in op_vectors %} {{ vec }}{% endfor %}{% endset %}
{{ save_line }}
* Vectors made before the first analysis live in the const plot and survive `destroy all`.
let vddv = {{ vdd0 }}
let kbv = {{ knob.nominal if knob.name == 'ibias' else 0 }}
let vc = 0
let vh = 0
let va = 0
let vz = 0
let vprev = 0
let ya = 0
let yz = 0
let yc = 0
let side = 0
let fa = 0
let fb = 0
let fcm = 0
let fmin = 0
let reached = 1
let ga = 0
let gb = 0
let it = 0
let nop = 0
let gg = 0
let target = {{ target if target is not none else 0 }}
let ta = 0
let tb = 0
let tc = 0
let gc = 0
let tside = 0
let nsolve = 0
let lo = 0
let hi = 0
let gthd = 0
let ampin = 0
let nampin = 0
let amp1 = 0
let a1 = 0
let b1 = 0
let lvl = 0
{#- ---------------------------------------------------------------------------------------- #}
{%- macro solve_vcm(label) %}
* The level at VDD = vddv (rainv/benches/templates/level.j2, the search the filter deck runs too):
{%- if cm_node %}
* the input level at which this cell's own common-mode node x1.{{ cm_node }} sits at the inputs'
* level, where its sensing inverters are at their trip point and the holds carry no current: the
* same level as the holds' own zero, better conditioned (their common-mode slope is only 2 gd).
{%- else %}
* the voltage of inputs = outputs at which the output holds' common-mode DC current vanishes.
{%- endif %}
* Where no crossing lies between 0 and VDD the point is read at the grid's least magnitude and
* says so; the hold-current gate then fails it.
echo rainv: vdd $&vddv
alter vdd dc = vddv
{%- if knob.name == 'ibias' %}
echo rainv: ibias $&kbv
alter ib dc = kbv
{%- endif %}
{{- level.solve("vcm", "v(cm)", level_f, "$&vddv", "vddv", label, solver) }}
{%- endmacro %}
{#- ---------------------------------------------------------------------------------------- #}
{%- macro gmd_at(label) %}
{{- solve_vcm(label) }}
ac lin 1 {{ freq }} {{ freq }}
let gg = mag(i(vhp))
destroy all
let nsolve = nsolve + 1
{%- endmacro %}
{#- ---------------------------------------------------------------------------------------- #}
{%- macro measure(p, k, solved=false) %}
{%- if not solved %}
{{- solve_vcm(p.label) }}
{%- endif %}
{%- if knob.name == 'ibias' %}
echo rainv: knob {{ k }} $&kbv
{%- endif %}
op
write p{{ k }}.raw
destroy all
* differential drive (Vin+ - Vin- = 1): the sweep for the phase of GMD, then fdc and freq.
* (`ac lin 3 a b` gives a, (a+b)/2, b; ngspice 45's `ac lin 2 a b` gives a alone.)
ac dec {{ ac.points }} {{ ac.start }} {{ ac.stop }}
write p{{ k }}.raw
destroy all
ac lin 3 {{ fdc }} {{ freq }}
write p{{ k }}.raw
{%- if p.is_target %}
* the target of the tuning searches: GMD of this point at freq, the last point of this sweep (rainv
* reads the same point from p{{ k }}.raw)
let target = mag(i(vhp)[2])
{%- endif %}
destroy all
* common-mode drive (Vcm = 1)
alter @vip[acmag] = 1
alter @vim[acmag] = 1
alter @vim[acphase] = 0
ac lin 3 {{ fdc }} {{ freq }}
write p{{ k }}.raw
destroy all
* output admittance: 1 V on the outp hold, then on the outm hold, inputs quiet
alter @vip[acmag] = 0
alter @vim[acmag] = 0
alter @vhp[acmag] = 1
ac lin 3 {{ fdc }} {{ freq }}
write p{{ k }}.raw
destroy all
alter @vhp[acmag] = 0
alter @vhm[acmag] = 1
ac lin 3 {{ fdc }} {{ freq }}
write p{{ k }}.raw
destroy all
alter @vhm[acmag] = 0
alter @vip[acmag] = 0.5
alter @vim[acmag] = 0.5
alter @vim[acphase] = 180
{%- endmacro %}
{#- ---------------------------------------------------------------------------------------- #}
{%- macro thd_run() %}
let nampin = -ampin
alter @vip[sin] = [ 0 $&ampin {{ b.thd_freq_Hz }} ]
alter @vim[sin] = [ 0 $&nampin {{ b.thd_freq_Hz }} ]
tran {{ thd.step }} {{ thd.stop }} {{ thd.start }} {{ thd.step }}
linearize v(outp) v(outm)
let vd = v(outp) - v(outm)
let wt = 2 * pi * {{ b.thd_freq_Hz }} * (time - {{ thd.start }})
let a1 = 2 * mean(vd * cos(wt))
let b1 = 2 * mean(vd * sin(wt))
let amp1 = sqrt(a1 * a1 + b1 * b1)
{%- endmacro %}
{%- macro level_line(k, bench) %}
{{- level.report("vcm", k ~ " " ~ bench) }}
{%- endmacro %}
{%- macro psrr_noise(k) %}
{{- level_line(k, "psrr") }}
* --- PSRR at psrr_freq_Hz: transconductances, output admittance and the VDD drive of the same
* instance; rainv adds the load and solves for the open outputs.
{%- if psrr_shared %}
* (psrr_freq_Hz is dc_freq_Hz: the first points of the Gm bench's diff, yp and ym sweeps in
* p{{ k }}.raw are those transconductances and that admittance; only the VDD drive runs here)
alter @vip[acmag] = 0
alter @vim[acmag] = 0
{%- else %}
ac lin 1 {{ b.psrr_freq_Hz }} {{ b.psrr_freq_Hz }}
write x{{ k }}.raw
destroy all
alter @vip[acmag] = 0
alter @vim[acmag] = 0
alter @vhp[acmag] = 1
ac lin 1 {{ b.psrr_freq_Hz }} {{ b.psrr_freq_Hz }}
write x{{ k }}.raw
destroy all
alter @vhp[acmag] = 0
alter @vhm[acmag] = 1
ac lin 1 {{ b.psrr_freq_Hz }} {{ b.psrr_freq_Hz }}
write x{{ k }}.raw
destroy all
alter @vhm[acmag] = 0
{%- endif %}
alter @vdd[acmag] = 1
ac lin 1 {{ b.psrr_freq_Hz }} {{ b.psrr_freq_Hz }}
write x{{ k }}.raw
destroy all
alter @vdd[acmag] = 0
alter @vip[acmag] = 0.5
alter @vim[acmag] = 0.5
{{- level_line(k, "noise") }}
* --- noise of the outp hold current (current mode), written as its spectrum
noise v(nout) vip dec {{ b.noise_points_per_decade }} {{ noise_start }} {{ noise_stop }}
setplot previous
write x{{ k }}.raw
destroy all
{%- endmacro %}
{%- macro thd_bench(k) %}
{{- level_line(k, "thd") }}
* --- THD: the load from each output to its hold source, the input amplitude from the
* small-signal gain, corrected once if the fundamental misses the target
alter rlp = {{ b.thd_load_ohm }}
alter rlm = {{ b.thd_load_ohm }}
ac lin 1 {{ b.thd_freq_Hz }} {{ b.thd_freq_Hz }}
let gthd = mag(v(outp) - v(outm))
destroy all
let ampin = {{ thd.peak }} / (2 * gthd)
{{- thd_run() }}
if abs(amp1 / {{ thd.peak }} - 1) > {{ b.thd_amp_tol_pct / 100 }}
  destroy all
  let ampin = ampin * {{ thd.peak }} / amp1
  echo rainv: thd {{ k }} corrected
{{- thd_run() | indent(2) }}
end
echo rainv: thd {{ k }} input $&ampin fundamental $&amp1
echo rainv: fourier {{ k }}
fourier {{ b.thd_freq_Hz }} vd
write x{{ k }}.raw
destroy all
alter rlp = {{ r_hold }}
alter rlm = {{ r_hold }}
alter @vip[sin] = [ 0 0 {{ b.thd_freq_Hz }} ]
alter @vim[sin] = [ 0 0 {{ b.thd_freq_Hz }} ]
{%- endmacro %}
{%- macro thd_in_bench(k) %}
{{- level_line(k, "thd_in") }}
* --- THD at the filter's input: outputs held (current mode), a differential sine of
* {{ b.thd_input_vpp }} Vpp about the level at the inputs; the differential hold current
alter @vip[sin] = [ 0 {{ b.thd_input_vpp / 4 }} {{ b.thd_freq_Hz }} ]
alter @vim[sin] = [ 0 {{ -b.thd_input_vpp / 4 }} {{ b.thd_freq_Hz }} ]
tran {{ thd.step }} {{ thd.stop }} {{ thd.start }} {{ thd.step }}
linearize vhp#branch vhm#branch
let idiff = vhp#branch - vhm#branch
echo rainv: fourier_in {{ k }}
fourier {{ b.thd_freq_Hz }} idiff
write x{{ k }}.raw
destroy all
alter @vip[sin] = [ 0 0 {{ b.thd_freq_Hz }} ]
alter @vim[sin] = [ 0 0 {{ b.thd_freq_Hz }} ]
{%- endmacro %}
{%- macro swing_bench(k) %}
{{- level_line(k, "swing") }}
* --- output swing: DC sweeps of the outp hold over the rails at Vin+ - Vin- = +d and -d
let lo = -vc
let hi = vddv - vc
alter vip dc = {{ b.swing_dvin_V / 2 }}
alter vim dc = {{ -b.swing_dvin_V / 2 }}
dc vhp $&lo $&hi {{ b.swing_step_V }}
write x{{ k }}.raw
destroy all
alter vip dc = {{ -b.swing_dvin_V / 2 }}
alter vim dc = {{ b.swing_dvin_V / 2 }}
dc vhp $&lo $&hi {{ b.swing_step_V }}
write x{{ k }}.raw
destroy all
alter vip dc = 0
alter vim dc = 0
{%- endmacro %}
{#- ---------------------------------------------------------------------------------------- #}
{%- for p in points %}
echo rainv: point {{ loop.index0 }} {{ p.label }}
{%- if p.seed is not none %}
* Monte Carlo run: the local-mismatch draw of this run depends on its seed alone
setseed {{ p.seed }}
reset
{{ save_line }}
{%- endif %}
option temp={{ p.temp_C }}
{%- if p.tuned %}
{%- if knob.name == 'ibias' %}
let vddv = {{ vdd0 }}
{%- endif %}
* tune the knob ({{ knob.name }}) in [{{ knob.min }}, {{ knob.max }}] so that GMD = target (Illinois on GMD - target)
let nsolve = 0
let ta = {{ knob.min }}
let {{ knob.var }} = ta
{{- gmd_at(p.label) }}
let ga = gg - target
let tb = {{ knob.max }}
let {{ knob.var }} = tb
{{- gmd_at(p.label) }}
let gb = gg - target
if gb < 0
  let {{ knob.var }} = tb
  echo rainv: tuned {{ loop.index0 }} above $&nsolve
else
  if ga > 0
    let {{ knob.var }} = ta
    echo rainv: tuned {{ loop.index0 }} below $&nsolve
* the last solve ran at tb: vcm again at ta (every other outcome ends on the knob value it solved)
{{- solve_vcm(p.label) | indent(4) }}
  else
    let tside = 0
    let gc = gb
    let tc = tb
    while nsolve < {{ tuning.max_solves }}
      let tc = (ta * gb - tb * ga) / (gb - ga)
      let {{ knob.var }} = tc
{{- gmd_at(p.label) | indent(6) }}
      let gc = gg - target
      if abs(gc) < {{ tuning.solver_tol }} * target
        break
      end
      if gc * gb > 0
        let tb = tc
        let gb = gc
        if tside = -1
          let ga = ga / 2
        end
        let tside = -1
      else
        let ta = tc
        let ga = gc
        if tside = 1
          let gb = gb / 2
        end
        let tside = 1
      end
    end
    let {{ knob.var }} = tc
    if abs(gc) < {{ tuning.solver_tol }} * target
      echo rainv: tuned {{ loop.index0 }} ok $&nsolve
    else
      echo rainv: tuned {{ loop.index0 }} unconverged $&nsolve
    end
  end
end
{%- else %}
let vddv = {{ p.vdd_V }}
{%- if knob.name == 'ibias' %}
let kbv = {{ p.ibias if p.ibias is not none else knob.nominal }}
{%- endif %}
{%- endif %}
{{- measure(p, loop.index0, solved=p.tuned) }}
{%- if p.is_target %}
* p{{ loop.index0 }}.raw is complete: rainv may read the target
echo $&target > target.ready
{%- endif %}
{%- if p.extras and b %}
{{- psrr_noise(loop.index0) }}
{{- thd_bench(loop.index0) }}
{{- swing_bench(loop.index0) }}
{{- thd_in_bench(loop.index0) }}
{%- elif p.thd and b %}
* (a Monte Carlo run: the THD bench alone, the binding row among the extra benches)
{{- thd_bench(loop.index0) }}
{%- endif %}
{%- if p.curve and b %}
* GMD across the knob's sweep at this point's temperature (one AC point a step, into curve.raw)
{%- for v in curve %}
let {{ knob.var }} = {{ v }}
{{- solve_vcm(p.label) }}
ac lin 1 {{ freq }} {{ freq }}
write curve.raw
destroy all
{%- endfor %}
{%- endif %}
{%- endfor %}
echo rainv: done
quit 0
.endc
.end
