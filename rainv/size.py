"""`rainv size`: inv6 sized by hand analysis on gm/ID tables.

The hand analysis of inv6 (../shared/references/000_a5246f904483c4ed.txt, Eq. 3 and 6), for one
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
margin). Among the sizings that meet every binding row with its margin at every point the spec
reads (the nominal point and the tuned sign-off points), it takes the one of least supply current.
Predictions are then checked by the real bench.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from pathlib import Path

from . import lut
from .errors import EXIT_OK, EXIT_UNMET, RainvError, UsageError

TAN1 = math.tan(math.radians(1.0))
GRID_UM = 0.005
W_MIN = 0.42
# A finger a device up to this width; a wider device is split into fingers.
W_FINGER_MAX = 8.0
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


@dataclass(frozen=True)
class Candidate:
    wn: float
    ln: float
    wp: float
    lp: float


class Point:
    """The tables of both devices at one (corner, temperature)."""

    def __init__(self, corner: str, temp: float, tables: dict):
        self.corner, self.temp = corner, temp
        self.n = tables[("nfet", corner, temp)]
        self.p = tables[("pfet", corner, temp)]

    def _q(self, table, q, length, vgs, width):
        vgs = np.asarray(vgs, dtype=float)
        flat = vgs.ravel()
        out = np.array([table.at(q, length, v, v, width) for v in flat]) if flat.size < 8 else \
            _vector(table, q, length, flat, width)
        return out.reshape(vgs.shape)

    def vcm(self, c: Candidate, vdd: np.ndarray) -> np.ndarray:
        """The trip point at each supply: IDn(v, v) = IDp(V - v, V - v)."""
        vdd = np.atleast_1d(vdd)
        frac = np.linspace(0.02, 0.98, CM_POINTS)
        v = vdd[:, None] * frac[None, :]
        idn = _vector(self.n, "id", c.ln, v.ravel(), c.wn).reshape(v.shape)
        idp = _vector(self.p, "id", c.lp, (vdd[:, None] - v).ravel(), c.wp).reshape(v.shape)
        f = np.log(idn) - np.log(idp)                     # rises with v
        out = np.empty(len(vdd))
        for k in range(len(vdd)):
            j = int(np.searchsorted(f[k], 0.0))
            if j == 0 or j == CM_POINTS:
                raise RainvError(f"no trip point at VDD {vdd[k]:g} V ({self.corner} {self.temp:g} C)")
            x0, x1, y0, y1 = v[k, j - 1], v[k, j], f[k, j - 1], f[k, j]
            out[k] = x0 - y0 * (x1 - x0) / (y1 - y0)
        return out

    def figures(self, c: Candidate, vdd) -> dict:
        """The hand analysis at each supply in `vdd` (an array)."""
        vdd = np.atleast_1d(np.asarray(vdd, dtype=float))
        v = self.vcm(c, vdd)
        n = {q: _vector(self.n, q, c.ln, v, c.wn) for q in ("id", "gm", "gds", "cgd")}
        p = {q: _vector(self.p, q, c.lp, vdd - v, c.wp) for q in ("id", "gm", "gds", "cgd")}
        gm, gd, cgd = n["gm"] + p["gm"], n["gds"] + p["gds"], n["cgd"] + p["cgd"]
        gmd = gm / 2
        return {"vdd_V": vdd, "vcm_V": v, "gmd_uS": gmd * 1e6, "gcm_uS": 2 * gd * 1e6,
                "cmrr_dB": 20 * np.log10(gm / (4 * gd)), "a0_dB": 20 * np.log10(gmd / (2 * gd)),
                "f1deg_MHz": TAN1 * gm / (2 * math.pi * cgd) / 1e6, "idd_uA": 8 * n["id"] * 1e6}


def _vector(table, q: str, length: float, vgs: np.ndarray, width: float) -> np.ndarray:
    """Table lookups at VGS = VDS = each of vgs (one interpolation call)."""
    table.at(q, length, 0.5, 0.5, width)            # builds the interpolator
    interp = table._interp[q]
    vgs = np.clip(np.asarray(vgs, dtype=float), 0.0, lut.V_MAX)
    wf = min(max(width, table.widths[0]), table.widths[-1])
    cols = [np.full(vgs.size, math.log(wf)), np.full(vgs.size, math.log(length)), vgs, vgs]
    axes = (table.widths, table.lengths, table.vds, table.vgs)
    pts = np.column_stack([c for c, a in zip(cols, axes) if len(a) > 1])
    values = interp(pts)
    values = np.exp(values) if q in lut.LOG else values
    return values * (width if q != "vth" else 1.0)


def tuned(point: Point, c: Candidate, target_uS: float, lo: float, hi: float) -> dict:
    """The figures at the supply that brings GMD to target, or at the range end it stops at."""
    grid = V_GRID[(V_GRID >= lo - 1e-9) & (V_GRID <= hi + 1e-9)]
    fig = point.figures(c, grid)
    g = fig["gmd_uS"]
    if target_uS > g[-1]:
        vdd, status = hi, "above"
    elif target_uS < g[0]:
        vdd, status = lo, "below"
    else:
        vdd, status = float(np.interp(target_uS, g, grid)), "ok"
    out = {k: float(v[0]) for k, v in point.figures(c, [vdd]).items()}
    out.update(status=status, corner=point.corner, temp_C=point.temp)
    return out


def size_for_gmd(nominal: Point, ln: float, lp: float, ratio: float, gmd_uS: float,
                 vdd: float) -> Candidate:
    """Widths that give this GMD at the nominal supply (GMD grows with W at fixed L and ratio)."""
    wn = 3.0
    for _ in range(4):
        c = Candidate(wn, ln, wn * ratio, lp)
        got = float(nominal.figures(c, [vdd])["gmd_uS"][0])
        wn *= gmd_uS / got
    wn = max(W_MIN, snap(wn))
    return Candidate(wn, ln, max(W_MIN, snap(wn * ratio)), lp)


def evaluate(points: list[Point], c: Candidate, spec) -> list[dict]:
    """The nominal point (fixed supply) and every tuned point of `points[1:]`."""
    cond, t = spec.conditions, spec.tuning
    nom = {k: float(v[0]) for k, v in points[0].figures(c, [float(cond["vdd_V"])]).items()}
    nom.update(status="nominal", corner=points[0].corner, temp_C=points[0].temp)
    rows = [nom]
    for p in points[1:]:
        rows.append(tuned(p, c, nom["gmd_uS"], t["min_V"], t["max_V"]))
    return rows


def margins_met(rows: list[dict], spec, with_margin: bool = True) -> dict:
    """Per row key: the worst margin over the points (positive = met), in the row's units."""
    out = {}
    for key in ("gmd_uS", "idd_uA", "cmrr_dB", "a0_dB", "f1deg_MHz"):
        row = spec.row(key)
        need = row.limit
        if with_margin:
            m = MARGINS[key]
            need = need + m if row.unit == "dB" else need * (1 + m if row.sense == "min" else 1 - m)
        values = [r[key] for r in rows]
        out[key] = min(v - need for v in values) if row.sense == "min" else \
            min(need - v for v in values)
    return out


def search(points: list[Point], spec, say=None) -> dict:
    """Every (Ln, Lp, Wp/Wn) with W set for GMD = limit x (1 + margin) at nominal; the feasible
    one of least nominal supply current, preferring those whose tuning range covers every point.

    CMRR, A0 and f1deg do not depend on W at fixed L and Wp/Wn (gm, gds and the capacitances
    scale together), so each shape is read at a trial width first; the shapes that pass are then
    sized exactly and read again."""
    say = say or (lambda text: None)
    vdd = float(spec.conditions["vdd_V"])
    gmd_aim = spec.row("gmd_uS").limit * (1 + MARGINS["gmd_uS"])
    shapes, tried = [], 0
    for ln in LENGTHS:
        for lp in LENGTHS:
            for ratio in RATIOS:
                tried += 1
                trial = Candidate(3.0, ln, snap(3.0 * ratio), lp)
                try:
                    rows = evaluate(points, trial, spec)
                except RainvError:
                    continue
                # W is set so that the point of least GMD (a tuned point the range does not
                # cover) still has the aimed GMD
                scale = gmd_aim / min(r["gmd_uS"] for r in rows)
                m = margins_met(rows, spec)
                m["idd_uA"] = margins_met([{**r, "idd_uA": r["idd_uA"] * scale} for r in rows],
                                          spec)["idd_uA"]
                m["gmd_uS"] = 0.0
                if min(m.values()) > -0.3:          # near enough to pass once sized exactly
                    shapes.append((rows[0]["idd_uA"] * scale, ln, lp, ratio,
                                   rows[0]["gmd_uS"] / min(r["gmd_uS"] for r in rows)))
        say(f"Ln {ln:.2f} um: {tried} shapes read, {len(shapes)} near every row's margin")
    best, feasible = None, 0
    for _, ln, lp, ratio, spread in sorted(shapes)[:40]:
        try:
            c = size_for_gmd(points[0], ln, lp, ratio, gmd_aim * spread * 1.002, vdd)
            rows = evaluate(points, c, spec)
        except RainvError:
            continue
        m = margins_met(rows, spec)
        if min(m.values()) < 0:
            continue
        feasible += 1
        covered = all(r["status"] in ("ok", "nominal") for r in rows)
        key = (not covered, rows[0]["idd_uA"])
        if best is None or key < best[0]:
            best = (key, c, rows, m)
    if best is None:
        raise RainvError(f"no sizing of {tried} shapes meets every binding row with its margin")
    _, c, rows, m = best
    return {"candidate": c, "rows": rows, "margins": m, "tried": tried, "feasible": feasible,
            "covered": not best[0][0]}


def f1deg_vs_length(point: Point, spec, ratio: float = 1.3) -> list[tuple[float, float, float]]:
    """(L, f1deg MHz, CMRR dB) with Ln = Lp = L at this point's nominal supply: how long L may
    get before the 100 MHz row binds."""
    out = []
    vdd = float(spec.conditions["vdd_V"])
    for length in LENGTHS:
        c = size_for_gmd(point, length, length, ratio, 110.0, vdd)
        f = point.figures(c, [vdd])
        out.append((length, float(f["f1deg_MHz"][0]), float(f["cmrr_dB"][0])))
    return out


def fingers(width: float) -> int:
    return max(1, math.ceil(width / W_FINGER_MAX - 1e-9))


# Topologies the brief names that have no cell yet.
NOT_YET = ("nauta", "diffpair")
KEYS = ("vdd_V", "vcm_V", "gmd_uS", "idd_uA", "cmrr_dB", "a0_dB", "f1deg_MHz")


def reasoning_table(rows: list[dict], spec) -> str:
    """Predicted figure, limit and margin of every row at every point."""
    head = "| point | VDD (V) | row | predicted | limit | margin |"
    lines = [head, "|---|---|---|---|---|---|"]
    for r in rows:
        where = f"{r['corner']} {r['temp_C']:g} C ({r['status']})"
        for key in ("gmd_uS", "idd_uA", "cmrr_dB", "a0_dB", "f1deg_MHz"):
            row = spec.row(key)
            op = ">=" if row.sense == "min" else "<="
            margin = r[key] - row.limit if row.sense == "min" else row.limit - r[key]
            unit = row.unit
            pct = "" if unit == "dB" else f" ({margin / row.limit * 100:+.0f} %)"
            lines.append(f"| {where} | {r['vdd_V']:.3f} | {key} | {r[key]:.4g} | {op} {row.limit:g} "
                         f"{unit} | {margin:+.3g} {unit}{pct} |")
    return "\n".join(lines)


def compare_table(pred: list[dict], sim: list[dict]) -> str:
    """Predicted beside simulated, point by point."""
    lines = ["| point | figure | predicted | simulated | sim/pred - 1 |", "|---|---|---|---|---|"]
    for p, s in zip(pred, sim):
        where = f"{p['corner']} {p['temp_C']:g} C"
        for key in KEYS:
            change = (s[key] / p[key] - 1) * 100 if p[key] else float("nan")
            lines.append(f"| {where} | {key} | {p[key]:.4g} | {s[key]:.4g} | {change:+.1f} % |")
    return "\n".join(lines)


def run(spec, topos: list[str], output: str | None, jobs: int | None) -> int:
    """`rainv size`: tables, search, the sizing written as data and schematic, then the bench."""
    import json
    import sys

    from . import cells, pdk, runs
    from .benches import gm
    from .cells import inv6

    unknown = [t for t in topos if t not in cells.TOPOLOGIES and t not in NOT_YET]
    if unknown:
        raise UsageError(f"unknown topology '{unknown[0]}': choose from "
                         f"{', '.join(cells.TOPOLOGIES + NOT_YET)}")
    not_yet = [t for t in topos if t in NOT_YET]
    if not_yet:
        raise UsageError(f"{' and '.join(not_yet)} cannot be sized yet: only inv6 has a cell "
                         "today (the rivals come in a later issue)")
    if not spec.tuning:
        raise UsageError(f"rainv size needs a [tuning] table in {spec.path}")
    out = Path(output) if output else inv6.SIZING_FILE.parent
    targets = (out / inv6.SIZING_FILE.name, out / inv6.SCHEMATIC_FILE.name)
    for target in targets:
        runs.check_writable(target)
    pdk.pdk_root()
    for tool in ("ngspice", "xschem"):
        pdk.need_tool(tool)

    def say(text: str) -> None:
        print(f"rainv: size inv6: {text}", file=sys.stderr, flush=True)

    from .cli import lut_points

    points = lut_points(spec)
    built = lut.build(points, jobs=jobs)
    tabs = lut.tables(points)
    model = [Point(c, t, tabs) for c, t in points]
    found = search(model, spec, say)
    c = found["candidate"]
    sizing = inv6.Sizing(wn=c.wn, ln=c.ln, wp=c.wp, lp=c.lp, nfn=fingers(c.wn), nfp=fingers(c.wp))
    pred = found["rows"]
    worst = {k: v for k, v in found["margins"].items()}
    header = ("# inv6 sizing: every inverter I1..I8 has this nfet and this pfet (um). Written by\n"
              "# `rainv size` from gm/ID tables; the schematic (inv6.sch), the netlist, the benches,\n"
              "# the layout and sign-off all read it. Predicted at the nominal point: "
              f"GMD {pred[0]['gmd_uS']:.1f} uS,\n# IDD {pred[0]['idd_uA']:.1f} uA, "
              f"CMRR {pred[0]['cmrr_dB']:.2f} dB, f1deg {pred[0]['f1deg_MHz']:.1f} MHz.\n")
    say(f"chosen Wn {c.wn} Ln {c.ln} Wp {c.wp} Lp {c.lp} um of {found['tried']} shapes "
        f"({found['feasible']} sized exactly and feasible); verifying with the bench")

    folder = runs.run_dir("inv6", "size")
    dut = folder / "inv6.sch.spice"
    dut.write_text(inv6.netlist(sizing))
    cond = spec.conditions
    bench = gm.run(inv6, dut, "sch", [gm.nominal_point(cond)], spec.tuning["signoff_points"],
                   cond, folder / "bench", jobs=jobs, tuning=spec.tuning)
    sim = bench.results
    lengths = f1deg_vs_length(model[0], spec)
    report = "\n\n".join([
        f"# rainv size inv6 ({spec.path})",
        f"Chosen: nfet W = {c.wn} um, L = {c.ln} um, nf = {sizing.nfn}; pfet W = {c.wp} um, "
        f"L = {c.lp} um, nf = {sizing.nfp}. {found['tried']} shapes (Ln, Lp, Wp/Wn) read, "
        f"{found['feasible']} sized exactly and meeting every row with its margin "
        f"({', '.join(f'{k} {v:g}' for k, v in MARGINS.items())}); the least supply current "
        f"wins. The tuning range covers every point: {'yes' if found['covered'] else 'no'}.",
        "## Hand analysis: predicted figure, limit, margin\n\n" + reasoning_table(pred, spec),
        "## Predicted beside simulated (the bench on the new schematic)\n\n"
        + compare_table(pred, sim),
        "## How long L may get: f1deg and CMRR with Ln = Lp = L, tt 27 C 1.8 V, GMD 110 uS\n\n"
        + "| L (um) | f1deg (MHz) | CMRR (dB) |\n|---|---|---|\n"
        + "\n".join(f"| {length:.2f} | {f:.1f} | {cm:.2f} |" for length, f, cm in lengths),
        f"gm/ID tables: {built['processes']} ngspice processes, {built['points']} points built, "
        f"{built['cached']} cached."])
    doc = {"sizing": sizing.__dict__, "predicted": pred, "simulated": sim, "margins": worst,
           "tried": found["tried"], "feasible": found["feasible"], "covered": found["covered"],
           "f1deg_vs_length": lengths, "lut": {k: v for k, v in built.items() if k != "tables"}}
    runs.write_atomic(targets[0], inv6.sizing_toml(sizing, header))
    runs.write_atomic(targets[1], inv6.schematic(sizing))
    published = runs.build_root() / "inv6" / "size"
    runs.write_atomic(published.with_suffix(".json"), json.dumps(doc, indent=1, default=float) + "\n")
    runs.write_atomic(published.with_suffix(".md"), report + "\n")
    print(report)
    failed = [k for k in ("gmd_uS", "idd_uA", "cmrr_dB", "a0_dB", "f1deg_MHz")
              if margins_met(sim, spec, with_margin=False)[k] < 0]
    if failed:
        print(f"rainv: size inv6: the bench misses {', '.join(failed)}", file=sys.stderr)
        return EXIT_UNMET
    return EXIT_OK
