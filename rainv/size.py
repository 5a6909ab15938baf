"""`rainv size`: inv6 sized by hand analysis on gm/ID tables.

The hand analysis of inv6 (Barthelemy et al. 2008, Sect. 3.2, Eq. 3 and Sect. 3.5, Eq. 6), for one
inverter of nfet (Wn, Ln) and pfet (Wp, Lp) at supply V:

  vcm     where IDn(VGS = VDS = v) = IDp(VSG = VSD = V - v): inputs = outputs = vcm
  GMD     (gmN + gmP) / 2                       GCM = 2 (gdsN + gdsP)
  CMRR    GMD / GCM = gm / (4 gd)               A0 = GMD R0, R0 = 1 / (2 gd) at OUT+ (Eq. 6)
  f1deg   tan(1 deg) gm / (2 pi Cgd): the drain-gate transcapacitance of the inverter driving
          the output (I2) feeds the input forward; node A sits at the inputs' common mode and
          carries no differential signal, so its pole (2gm / C_A) does not enter GMD's phase
  IDD     8 ID

Away from nominal the cell is read as it is used: V is tuned so that GMD equals its nominal value.
The search runs over Ln, Lp and Wp/Wn; W follows from the GMD aimed at (the row's limit with its
margin) at the point of least GMD, read at its 3-sigma side over local mismatch where the cell has
a hand Pelgrom estimate (inv6: pelgrom; mismatch_factor). Among the sizings that meet every binding
row with its margin at every point the spec reads (the nominal point and the tuned sign-off
points), it takes the one of least supply current.
Predictions are then checked by the real bench.
"""
from __future__ import annotations

import math
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import cells, lut
from . import spec as specmod
from .cells.inverters import Sizing, inverter
from .errors import EXIT_OK, EXIT_UNMET, RainvError, UsageError

GRID_UM = 0.005
W_MIN = 0.42
# Margins the sizing aims at: GMD and f1deg 10 % above their limits, IDD 10 % below, CMRR and A0
# 0.5 dB above.
MARGINS = {"gmd_uS": 0.10, "f1deg_MHz": 0.10, "idd_uA": 0.10, "cmrr_dB": 0.5, "a0_dB": 0.5}
# Lengths searched (um): f1deg falls below 100 MHz near L = 0.42 um for both devices (see
# f1deg_vs_length), so the search stops at 0.60 um.
LENGTHS = tuple(round(0.30 + 0.05 * k, 2) for k in range(7))           # 0.30 .. 0.60 um
RATIOS = (0.5, 0.6, 0.75, 0.9, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0)       # Wp / Wn
V_GRID = np.round(np.arange(1.40, 2.101, 0.01), 4)                   # supplies the search reads
CM_POINTS = 120                                                      # vcm grid a supply


def snap(x: float) -> float:
    return round(round(x / GRID_UM) * GRID_UM, 4)


class Point:
    """The tables of both devices at one (corner, temperature)."""

    def __init__(self, corner: str, temp: float, tables: dict, cell=None):
        from .cells import inv6

        self.corner, self.temp = corner, temp
        self.n = tables[("nfet", corner, temp)]
        self.p = tables[("pfet", corner, temp)]
        self.cell = cell or inv6

    def vcm(self, c: Sizing, vdd: np.ndarray) -> np.ndarray:
        """The trip point at each supply: IDn(v, v) = IDp(V - v, V - v)."""
        vdd = np.atleast_1d(vdd)
        frac = np.linspace(0.02, 0.98, CM_POINTS)
        v = vdd[:, None] * frac[None, :]
        idn = self.n.at_many("id", c.ln, v, width=c.wn).reshape(v.shape)
        idp = self.p.at_many("id", c.lp, vdd[:, None] - v, width=c.wp).reshape(v.shape)
        f = np.log(idn) - np.log(idp)                     # rises with v
        out = np.empty(len(vdd))
        for k in range(len(vdd)):
            j = int(np.searchsorted(f[k], 0.0))
            if j == 0 or j == CM_POINTS:
                raise RainvError(f"no trip point at VDD {vdd[k]:g} V ({self.corner} {self.temp:g} C)")
            x0, x1, y0, y1 = v[k, j - 1], v[k, j], f[k, j - 1], f[k, j]
            out[k] = x0 - y0 * (x1 - x0) / (y1 - y0)
        return out

    def figures(self, c: Sizing, vdd) -> dict:
        """The cell's hand analysis (cell.hand of one inverter) at each supply in `vdd`."""
        vdd = np.atleast_1d(np.asarray(vdd, dtype=float))
        v = self.vcm(c, vdd)
        x = inverter(self.n, self.p, c, vdd, v)
        return {"vdd_V": vdd, "vcm_V": v, **self.cell.hand(x)}


def knob_for(target: float, knobs: np.ndarray, gmd: np.ndarray, lo: float, hi: float,
             log: bool = False) -> tuple[float, str]:
    """The knob setting that brings GMD to `target`, from GMD (rising) at the settings `knobs`
    between lo and hi: interpolated (in log of the knob with `log`), with status "ok"; or the end
    of the range it stops at, "above" (the target lies above the range's GMD) or "below"."""
    if target > gmd[-1]:
        return hi, "above"
    if target < gmd[0]:
        return lo, "below"
    if log:
        return float(np.exp(np.interp(target, gmd, np.log(knobs)))), "ok"
    return float(np.interp(target, gmd, knobs)), "ok"


def tuned(point: Point, c: Sizing, target_uS: float, lo: float, hi: float) -> dict:
    """The figures at the supply that brings GMD to target, or at the range end it stops at."""
    grid = V_GRID[(V_GRID >= lo - 1e-9) & (V_GRID <= hi + 1e-9)]
    vdd, status = knob_for(target_uS, grid, point.figures(c, grid)["gmd_uS"], lo, hi)
    out = {k: float(v[0]) for k, v in point.figures(c, [vdd]).items()}
    out.update(status=status, corner=point.corner, temp_C=point.temp)
    return out


def size_for_gmd(nominal: Point, ln: float, lp: float, ratio: float, gmd_uS: float,
                 vdd: float) -> Sizing:
    """Widths that give this GMD at the nominal supply (GMD grows with W at fixed L and ratio)."""
    wn = 3.0
    for _ in range(4):
        c = Sizing(wn, ln, wn * ratio, lp)
        got = float(nominal.figures(c, [vdd])["gmd_uS"][0])
        wn *= gmd_uS / got
    wn = max(W_MIN, snap(wn))
    return Sizing(wn, ln, max(W_MIN, snap(wn * ratio)), lp)


def evaluate(points: list[Point], c: Sizing, spec) -> list[dict]:
    """The nominal point (fixed supply) and every tuned point of `points[1:]`."""
    cond, t = spec.conditions, spec.tuning
    nom = {k: float(v[0]) for k, v in points[0].figures(c, [float(cond["vdd_V"])]).items()}
    nom.update(status="nominal", corner=points[0].corner, temp_C=points[0].temp)
    rows = [nom]
    for p in points[1:]:
        rows.append(tuned(p, c, nom["gmd_uS"], t["min_V"], t["max_V"]))
    return rows


# The rows every cell's hand analysis predicts (the report shows them all); a cell sizes for its
# SIZED_ROWS of them, those its topology can meet.
ROWS = ("gmd_uS", "idd_uA", "cmrr_dB", "a0_dB", "f1deg_MHz")


def margins_met(rows: list[dict], spec, with_margin: bool = True, keys=ROWS) -> dict:
    """Per row key: the margin of the worst value over the points (specmod.worst; positive =
    met), in the row's units. A value that is not a number makes the margin NaN: see failed()."""
    out = {}
    for key in keys:
        row = spec.row(key)
        need = row.limit
        if with_margin:
            m = MARGINS[key]
            need = need + m if row.unit == "dB" else need * (1 + m if row.sense == "min" else 1 - m)
        worst = specmod.worst(row, [r[key] for r in rows])
        out[key] = worst - need if row.sense == "min" else need - worst
    return out


def failed(margins: dict) -> list[str]:
    """The keys whose margin is not met: below 0, or not a number."""
    return [key for key, m in margins.items() if not m >= 0]


def met(margins: dict) -> bool:
    return not failed(margins)


def mismatch_factor(points: list[Point], c: Sizing, rows: list[dict], spec) -> float:
    """How much more GMD the point of least GMD needs so that its 3-sigma side over local
    mismatch (the spec's gmd_uS@mc) still has the aimed GMD: 1 / (1 - 3 sigma) with sigma the
    cell's hand Pelgrom estimate there (its `pelgrom`); 1 for a cell without one, or a spec that
    does not read GMD over mismatch."""
    cell = points[0].cell
    if not hasattr(cell, "pelgrom") or "gmd_uS" not in (spec.montecarlo or {}).get("rows", ()):
        return 1.0
    k = min(range(len(rows)), key=lambda j: rows[j]["gmd_uS"])
    point, r = points[k], rows[k]
    tables = {("nfet", point.corner, point.temp): point.n, ("pfet", point.corner, point.temp): point.p}
    sigma = cell.pelgrom(c, tables, corner=point.corner, temp=point.temp,
                         vdd=r["vdd_V"])["gmd_sigma_pct"] / 100
    return 1.0 / (1.0 - 3.0 * sigma)


def neighbours(grid, value: float) -> tuple:
    """The grid's value nearest `value` and the grid's values on each side of it (two at an
    end of the grid): what a search narrowed around a sizing reads of that grid."""
    k = min(range(len(grid)), key=lambda j: abs(grid[j] - value))
    return tuple(grid[max(0, k - 1): k + 2])


def search(points: list[Point], spec, say=None, around: Sizing | None = None) -> dict:
    """Every (Ln, Lp, Wp/Wn) with W set for GMD = limit x (1 + margin) at the point of least GMD,
    at its 3-sigma side over mismatch where the cell has a hand Pelgrom estimate
    (mismatch_factor); the feasible one of least nominal supply current, preferring those whose
    tuning range covers every point.

    CMRR, A0 and f1deg do not depend on W at fixed L and Wp/Wn (gm, gds and the capacitances
    scale together), so each shape is read at a trial width first; the shapes that pass are then
    sized exactly and read again. With `around` (a sizing), the search is narrowed to the grid's
    neighbours of its Ln, Lp and Wp/Wn (neighbours): 27 shapes of the 490 at most (fewer where a
    value is at the grid's end), among them the one the whole search would choose when `around`
    is what it chose."""
    say = say or (lambda text: None)
    vdd = float(spec.conditions["vdd_V"])
    gmd_aim = spec.row("gmd_uS").limit * (1 + MARGINS["gmd_uS"])
    keys = points[0].cell.SIZED_ROWS
    lns, lps, ratios = ((LENGTHS, LENGTHS, RATIOS) if around is None else
                        (neighbours(LENGTHS, around.ln), neighbours(LENGTHS, around.lp),
                         neighbours(RATIOS, around.wp / around.wn)))
    shapes, tried, fallback = [], 0, None
    for ln in lns:
        for lp in lps:
            for ratio in ratios:
                tried += 1
                trial = Sizing(3.0, ln, snap(3.0 * ratio), lp)
                try:
                    rows = evaluate(points, trial, spec)
                except RainvError:
                    continue
                # W is set so that the point of least GMD (a tuned point the range does not
                # cover) still has the aimed GMD
                scale = gmd_aim / min(r["gmd_uS"] for r in rows)
                m = margins_met(rows, spec, keys=keys)
                m["idd_uA"] = margins_met([{**r, "idd_uA": r["idd_uA"] * scale} for r in rows],
                                          spec, keys=("idd_uA",))["idd_uA"]
                m["gmd_uS"] = 0.0
                spread = rows[0]["gmd_uS"] / min(r["gmd_uS"] for r in rows)
                if all(v > -0.3 for v in m.values()):   # near enough to pass once sized exactly
                    shapes.append((rows[0]["idd_uA"] * scale, ln, lp, ratio, spread))
                # the least bad shape, should none pass: the best worst margin, counted in
                # units of 6 dB or a factor of 2 (a scale for margins of unlike rows)
                plain = margins_met(rows, spec, with_margin=False, keys=keys)
                plain.pop("gmd_uS", None)
                plain.pop("idd_uA", None)
                norm = worst_normalised(spec, plain)
                if fallback is None or norm > fallback[0]:
                    fallback = (norm, ln, lp, ratio, spread)
        say(f"Ln {ln:.2f} um: {tried} shapes read, {len(shapes)} near every row's margin")
    best, feasible = None, 0
    for _, ln, lp, ratio, spread in sorted(shapes)[:40]:
        try:
            c = size_for_gmd(points[0], ln, lp, ratio, gmd_aim * spread * 1.002, vdd)
            rows = evaluate(points, c, spec)
            mm = mismatch_factor(points, c, rows, spec)
            if mm > 1.0:     # sized again for the 3-sigma side (its sigma read on the narrower c)
                c = size_for_gmd(points[0], ln, lp, ratio, gmd_aim * spread * 1.002 * mm, vdd)
                rows = evaluate(points, c, spec)
        except RainvError:
            continue
        m = margins_met(rows, spec, keys=keys)
        if not met(m):
            continue
        feasible += 1
        covered = all(r["status"] in ("ok", "nominal") for r in rows)
        key = (not covered, rows[0]["idd_uA"])
        if best is None or key < best[0]:
            best = (key, c, rows, m)
    least_bad = False
    if best is None:
        if fallback is None:
            raise RainvError(f"no sizing of {tried} shapes gives a trip point at every point")
        _, ln, lp, ratio, spread = fallback
        c = size_for_gmd(points[0], ln, lp, ratio, gmd_aim * spread * 1.002, vdd)
        rows = evaluate(points, c, spec)
        best = ((not all(r["status"] in ("ok", "nominal") for r in rows), 0.0), c, rows, None)
        least_bad = True
        say(f"no shape meets every row it is sized for with its margin: taking the least bad "
            f"(Ln {ln}, Lp {lp}, Wp/Wn {ratio})")
    _, c, rows, m = best
    return {"candidate": c, "rows": rows, "margins": margins_met(rows, spec), "tried": tried,
            "feasible": feasible, "covered": not best[0][0], "sized_rows": keys,
            "least_bad": least_bad}


def normalised(row, margin: float) -> float:
    """A margin in units of 6 dB, or of a factor of 2 (a common scale for unlike rows)."""
    return margin / 6.0 if row.unit == "dB" else margin / row.limit


def worst_normalised(spec, margins: dict) -> float:
    """The worst of these margins (margins_met) normalised; one that is not a number is the
    worst there is."""
    return min(-math.inf if math.isnan(v) else normalised(spec.row(k), v)
               for k, v in margins.items())


def f1deg_vs_length(point: Point, spec, ratio: float = 1.3) -> list[tuple[float, float, float]]:
    """(L, f1deg MHz, CMRR dB) with Ln = Lp = L at this point's nominal supply: how long L may
    get before the 100 MHz row binds (the inverter of inv6)."""
    out = []
    vdd = float(spec.conditions["vdd_V"])
    for length in LENGTHS:
        c = size_for_gmd(point, length, length, ratio, 110.0, vdd)
        f = point.figures(c, [vdd])
        out.append((length, float(f["f1deg_MHz"][0]), float(f["cmrr_dB"][0])))
    return out


KEYS = ("vdd_V", "ibias_uA", "vcm_V", "gmd_uS", "idd_uA", "cmrr_dB", "a0_dB", "f1deg_MHz")


def reasoning_table(rows: list[dict], spec, sized) -> str:
    """Predicted figure, limit and margin of every row at every point; rows the sizing does not
    design for (the topology cannot meet them) are marked."""
    head = "| point | knob | row | predicted | limit | margin |"
    lines = [head, "|---|---|---|---|---|---|"]
    for r in rows:
        where = f"{r['corner']} {r['temp_C']:g} C ({r['status']})"
        knob = (f"{r['ibias_uA']:.3g} uA" if r.get("ibias_uA") is not None
                else f"{r['vdd_V']:.3f} V")
        for key in ROWS:
            row = spec.row(key)
            op = ">=" if row.sense == "min" else "<="
            margin = r[key] - row.limit if row.sense == "min" else row.limit - r[key]
            unit = row.unit
            pct = "" if unit == "dB" else f" ({margin / row.limit * 100:+.0f} %)"
            note = "" if key in sized else " (not sized for: the topology)"
            lines.append(f"| {where} | {knob} | {key} | {r[key]:.4g} | {op} {row.limit:g} {unit} | "
                         f"{margin:+.3g} {unit}{pct}{note} |")
    return "\n".join(lines)


def compare_table(pred: list[dict], sim: list[dict]) -> str:
    """Predicted beside simulated, point by point."""
    lines = ["| point | figure | predicted | simulated | sim/pred - 1 |", "|---|---|---|---|---|"]
    for p, s in zip(pred, sim):
        where = f"{p['corner']} {p['temp_C']:g} C"
        for key in KEYS:
            if p.get(key) is None or s.get(key) is None:
                continue
            change = (s[key] / p[key] - 1) * 100 if p[key] else float("nan")
            lines.append(f"| {where} | {key} | {p[key]:.4g} | {s[key]:.4g} | {change:+.1f} % |")
    return "\n".join(lines)


def size_inverter_cell(cell, tabs: dict, points: list[tuple[str, float]], spec, say,
                       narrow: bool = False) -> dict:
    """The search over Ln, Lp and Wp/Wn for an inverter cell, on its own hand equations (the
    inverter cells' size_search); with `narrow`, around the cell's committed sizing."""
    model = [Point(c, t, tabs, cell) for c, t in points]
    found = search(model, spec, say, around=cell.load_sizing() if narrow else None)
    c = found["candidate"]
    sizing = replace(c, nfn=cells.parts(c.wn), nfp=cells.parts(c.wp))
    found["sizing"] = sizing
    found["describe"] = (f"every inverter: nfet W = {c.wn} um, L = {c.ln} um, nf = {sizing.nfn}; "
                         f"pfet W = {c.wp} um, L = {c.lp} um, nf = {sizing.nfp}")
    readers = ("the schematic, the netlist, the benches,\n# the layout and sign-off all read it"
               if cell.HAS_LAYOUT else "the schematic, the netlist and the\n# benches read it")
    found["header"] = (f"# {cell.NAME} sizing: every inverter has this nfet and this pfet (um). "
                       f"Written by\n# `rainv size` from gm/ID tables; {readers}. Predicted at the "
                       f"nominal point: GMD {found['rows'][0]['gmd_uS']:.1f} uS,\n# IDD "
                       f"{found['rows'][0]['idd_uA']:.1f} uA, CMRR {found['rows'][0]['cmrr_dB']:.2f} dB, "
                       f"f1deg {found['rows'][0]['f1deg_MHz']:.1f} MHz.\n")
    return found


def run(spec, topos: list[str], output: str | None, jobs: int | None,
        narrow: bool = False) -> int:
    """`rainv size`: tables, then for each cell the search (with `narrow`, only the grid's
    neighbours of each value of its committed sizing), its sizing written as data and
    schematic, and the bench on the new schematic."""
    import sys

    from . import runs

    mods = [cells.get(t) for t in topos]
    if len(set(topos)) != len(topos):
        raise UsageError("a topology is named twice")
    spec.require("tuning", who="rainv size")
    for cell in mods:
        out = Path(output) if output else cell.SIZING_FILE.parent
        if out.exists() and not out.is_dir():
            raise UsageError(f"cannot write into {out}: not a folder")
        for target in (out / cell.SIZING_FILE.name, out / cell.SCHEMATIC_FILE.name):
            runs.check_output(target, {"spec": spec.path})
    points = specmod.lut_points(spec)
    # a cell may read more points than the spec's (SIZE_POINTS: the pair cells' headroom binds at
    # the skewed corners); the tables are built once for all
    every = list(dict.fromkeys(points + [pt for cell in mods
                                         for pt in getattr(cell, "SIZE_POINTS", ())]))
    built = lut.build(every, jobs=jobs)
    tabs = lut.tables(every)
    worst = EXIT_OK
    for cell in mods:
        def say(text: str, name=cell.NAME) -> None:
            print(f"rainv: size {name}: {text}", file=sys.stderr, flush=True)

        own = list(dict.fromkeys(points + list(getattr(cell, "SIZE_POINTS", ()))))
        code = size_one(cell, spec, tabs, own, built, output, jobs, say, narrow)
        worst = max(worst, code)
    return worst


def size_one(cell, spec, tabs, points, built, output, jobs, say, narrow=False) -> int:
    import json
    import sys

    from . import runs
    from .benches import gm

    found = cell.size_search(tabs, points, spec, say, narrow=narrow)
    sizing, pred = found["sizing"], found["rows"]
    say(f"chosen: {found['describe']} ({found['tried']} shapes read, {found['feasible']} "
        "feasible); verifying with the bench")
    folder = runs.run_dir(cell.NAME, "size")
    dut = folder / f"{cell.NAME}.sch.spice"
    # the bench reads the new sizing (its netlist, and a bias-tuned cell's reference current),
    # not the committed sizing file: that is written only after, and never with -o
    dut.write_text(cell.netlist(sizing))
    cond = spec.conditions
    bench = gm.run(cell, dut, "sch", [gm.nominal_point(cond)], spec.tuning["signoff_points"],
                   cond, folder / "bench", jobs=jobs, tuning=spec.tuning, sizing=sizing)
    sim = bench.results
    sized = found["sized_rows"]
    parts = [f"# rainv size {cell.NAME} ({spec.path})",
             f"Chosen: {found['describe']}. {found['tried']} shapes read, {found['feasible']} "
             f"sized exactly and meeting every row it designs for ({', '.join(sized)}) with its "
             f"margin ({', '.join(f'{k} {v:g}' for k, v in MARGINS.items() if k in sized)}); the "
             + ("least supply current wins." if not found.get("least_bad") else
                "none does, so the least bad is taken: the best worst margin, counted in units "
                "of 6 dB or a factor of 2.")
             + f" The tuning range covers every point: {'yes' if found['covered'] else 'no'}."
             + (" The search was narrowed to the grid's neighbours of each value of the "
                "committed sizing (--narrow); `make size` reads the whole grid." if narrow
                else ""),
             "## Hand analysis: predicted figure, limit, margin\n\n"
             + reasoning_table(pred, spec, sized),
             "## Predicted beside simulated (the bench on the new schematic)\n\n"
             + compare_table(pred, sim)]
    if found.get("lengths"):
        parts.append("## How long L may get: f1deg and CMRR with Ln = Lp = L, tt 27 C 1.8 V, "
                     "GMD 110 uS\n\n| L (um) | f1deg (MHz) | CMRR (dB) |\n|---|---|---|\n"
                     + "\n".join(f"| {length:.2f} | {f:.1f} | {cm:.2f} |"
                                 for length, f, cm in found["lengths"]))
    parts.append(f"gm/ID tables: {built['processes']} ngspice processes, {built['points']} points "
                 f"built, {built['cached']} cached.")
    report = "\n\n".join(parts)
    doc = {"cell": cell.NAME, "sizing": dict(sizing.__dict__), "predicted": pred, "simulated": sim,
           "margins": found["margins"], "sized_rows": list(sized), "tried": found["tried"],
           "feasible": found["feasible"], "covered": found["covered"], "narrow": narrow,
           "least_bad": bool(found.get("least_bad")),
           "f1deg_vs_length": found.get("lengths"),
           "lut": {k: v for k, v in built.items() if k != "tables"}}
    out = Path(output) if output else cell.SIZING_FILE.parent
    published = runs.build_root() / cell.NAME / "size"
    files = runs.Publication()
    files.add(out / cell.SIZING_FILE.name, cell.sizing_toml(sizing, found["header"]))
    files.add(out / cell.SCHEMATIC_FILE.name, cell.schematic(sizing))
    files.add(published.with_suffix(".json"), json.dumps(doc, indent=1, default=float) + "\n")
    files.add(published.with_suffix(".md"), report + "\n")
    print(report)
    files.commit()
    missed = failed(margins_met(sim, spec, with_margin=False, keys=sized))
    if missed:
        print(f"rainv: size {cell.NAME}: the bench misses {', '.join(missed)}", file=sys.stderr)
        return EXIT_UNMET
    return EXIT_OK
