{#- The cell's own level, one search for every deck that reads a cell at it (the Gm deck, the
filter deck): the voltage of inputs = outputs at which the output holds' common-mode DC current,
i(vhp) + i(vhm), vanishes (both currents do, in a symmetric cell), or, for a cell with a
common-mode node of its own (CM_NODE), the input level at which that node sits at the inputs'
level. A DC sweep of the level's source on a coarse grid finds the grid point of least |f|, its
neighbours bracket the crossing, Illinois refines it. Where no crossing lies between 0 and VDD
the level is not reached: the grid's least |f| is taken and the deck says so (`rainv: level
unreached VDD <V> V at <V> V`); the reader decides what that point's figures are worth. The
deck declares the vectors used here (fcm fmin vc va vz ya yz yc vprev side it reached nop) in
its const plot before its first analysis.

src: the level's voltage source; node: the vector of the level in a DC sweep; f: the function
whose zero is the level; top_text, top_vec: VDD as the dc command takes it and as a vector
expression; label: the point, in a failure line; solver: rainv.benches.gm.SOLVER. `report`
prints the level a bench runs at (the deck declares the vector lvl too). -#}
{%- macro report(src, tag) %}
* the level this bench runs at: the level source's value now, printed to 12 digits (rainv reads
* it as levels_V: rainv.benches.gm.printed_levels)
let lvl = @{{ src }}[dc]
echo rainv: level {{ tag }}
set numdgt=12
print lvl
unset numdgt
{%- endmacro %}
{%- macro f_at(src, var, out, f) %}
alter {{ src }} dc = {{ var }}
op
let {{ out }} = {{ f }}
destroy all
let nop = nop + 1
{%- endmacro %}
{%- macro solve(src, node, f, top_text, top_vec, label, solver) %}
dc {{ src }} 0 {{ top_text }} {{ solver.vcm_grid_V }}
let fcm = {{ f }}
let fmin = vecmin(abs(fcm))
let vc = vecmax((abs(fcm) <= fmin) * {{ node }})
destroy all
let va = vc - {{ solver.vcm_grid_V }}
if va < 0
  let va = 0
end
let vz = vc + {{ solver.vcm_grid_V }}
if vz > {{ top_vec }}
  let vz = {{ top_vec }}
end
{{- f_at(src, "va", "ya", f) }}
{{- f_at(src, "vz", "yz", f) }}
let reached = 1
if ya * yz > 0
  let reached = 0
  echo rainv: level unreached VDD {{ top_text }} V at $&vc V
end
if reached = 1
  let vprev = -1
  let side = 0
  let it = 0
  while it < {{ solver.vcm_max_iter }}
    let vprev = vc
    let vc = (va * yz - vz * ya) / (yz - ya)
{{- f_at(src, "vc", "yc", f) | indent(4) }}
    let it = it + 1
    if abs(vc - vprev) < {{ solver.vcm_tol_V }}
      break
    end
    if yc * yz > 0
      let vz = vc
      let yz = yc
      if side = -1
        let ya = ya / 2
      end
      let side = -1
    else
      let va = vc
      let ya = yc
      if side = 1
        let yz = yz / 2
      end
      let side = 1
    end
  end
  if abs(vc - vprev) >= {{ solver.vcm_tol_V }}
    echo rainv: fail {{ label }} VDD {{ top_text }} V: the level did not converge in {{ solver.vcm_max_iter }} steps
    quit 1
  end
end
alter {{ src }} dc = vc
{%- endmacro %}
