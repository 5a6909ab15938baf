"""`rainv compare`: the three rivals benched against one specification, in one table.

Each cell of the registry is benched on its schematic at the nominal point and, tuned by its own
knob (the supply, or the reference current), at the spec's tuned sign-off points, with every
bench of the spec (rainv.benches.gm and rainv.benches.extras). The table has the spec's rows down
and the cells across: each cell's value at the nominal point, its worst over the tuned points and
whether the row passes there, then the supply current, the knob range the tuning used and the
device area (sum of W L). Written as Markdown, CSV and JSON.
"""
from __future__ import annotations

import csv
import io
import json
import math
import sys

from . import cells, runs
from . import spec as specmod
from .benches import gm


def bench_cell(cell, spec, jobs=None) -> dict:
    """The nominal point and the tuned sign-off points of one cell's schematic."""
    folder = runs.run_dir(cell.NAME, "compare")
    dut = folder / f"{cell.NAME}.sch.spice"
    dut.write_text(cell.netlist())
    cond = spec.conditions
    bench = gm.run(cell, dut, "sch", [gm.nominal_point(cond)], spec.tuning["signoff_points"],
                   cond, folder, jobs=jobs, tuning=spec.tuning, benches=spec.benches)
    return {"results": bench.results, "knob": bench.knob}


def summary(cell, spec, got: dict) -> dict:
    results = got["results"]
    nominal = next(r for r in results if r["reading"] == "nominal")
    tuned = [r for r in results if r["tuned"]]
    verdicts = {v.row.key: v for v in specmod.evaluate(spec, results)}
    rows = {}
    for row in spec.gates:
        values = [r.get(row.key) for r in tuned if r.get(row.key) is not None]
        worst = specmod.worst(row, values) if values else None
        v = verdicts.get(row.key)
        rows[row.key] = {"nominal": nominal.get(row.key), "worst_tuned": worst,
                         "at": v.at if v else "", "ok": None if v is None or v.value is None
                         else v.ok}
    if cell.KNOB == "vdd":
        used = [r["vdd_V"] for r in tuned]
        knob = f"VDD {min(used):.3f}-{max(used):.3f} V"
    else:
        used = [r["ibias_uA"] for r in tuned]
        knob = f"Iref {min(used):.3g}-{max(used):.3g} uA (nominal {nominal['ibias_uA']:.3g})"
    failed = [k for k, r in rows.items() if r["ok"] is False and spec.row(k).kind == "binding"]
    return {"cell": cell.NAME, "rows": rows, "idd_nominal_uA": nominal["idd_uA"],
            "knob_used": knob, "area_um2": cell.area_um2(), "binding_failed": failed,
            "results": results}


def fmt(value) -> str:
    if value is None:
        return "-"
    if isinstance(value, float) and not math.isfinite(value):
        return "nan"
    return f"{value:.4g}"


def table(spec, sums: list[dict]) -> str:
    head = "| row | limit | " + " | ".join(f"{s['cell']} nominal | {s['cell']} worst tuned"
                                            for s in sums) + " |"
    lines = [head, "|" + "---|" * (2 + 2 * len(sums))]
    for row in spec.gates:
        op = ">=" if row.sense == "min" else "<="
        cells_ = []
        for s in sums:
            r = s["rows"][row.key]
            mark = "" if r["ok"] is None else (" pass" if r["ok"] else " FAIL")
            cells_ += [fmt(r["nominal"]), fmt(r["worst_tuned"]) + mark]
        lines.append(f"| {row.key} ({row.kind}) | {op} {row.limit:g} {row.unit} | "
                     + " | ".join(cells_) + " |")
    lines.append("| supply current, nominal (uA) | | " + " | ".join(
        f"{s['idd_nominal_uA']:.4g} | " for s in sums) + " |")
    lines.append("| knob range used | | " + " | ".join(f"{s['knob_used']} | " for s in sums) + " |")
    lines.append("| device area, sum of W L (um2) | | " + " | ".join(
        f"{s['area_um2']:.4g} | " for s in sums) + " |")
    lines.append("| binding rows failed | | " + " | ".join(
        f"{', '.join(s['binding_failed']) or 'none'} | " for s in sums) + " |")
    return "\n".join(lines)


def as_csv(spec, sums: list[dict]) -> str:
    out = io.StringIO()
    w = csv.writer(out)
    w.writerow(["row", "kind", "sense", "limit", "unit"] +
               [f"{s['cell']}_{what}" for s in sums for what in ("nominal", "worst_tuned", "ok")])
    for row in spec.gates:
        values = []
        for s in sums:
            r = s["rows"][row.key]
            values += [r["nominal"], r["worst_tuned"], r["ok"]]
        w.writerow([row.key, row.kind, row.sense, row.limit, row.unit] + values)
    for label, key in (("idd_nominal_uA", "idd_nominal_uA"), ("knob_used", "knob_used"),
                       ("area_um2", "area_um2")):
        w.writerow([label, "", "", "", ""] + [v for s in sums for v in (s[key], "", "")])
    return out.getvalue()


def run(spec, json_path: str | None, jobs=None) -> int:
    if json_path:
        runs.check_writable(json_path)
    sums = []
    for cell in cells.registry():
        print(f"rainv: compare: benching {cell.NAME}", file=sys.stderr, flush=True)
        sums.append(summary(cell, spec, bench_cell(cell, spec, jobs)))
    text = table(spec, sums)
    report = (f"# rainv compare ({spec.path}): schematics at the nominal point and tuned at "
              f"{', '.join(f'{c} {t:g} C' for c, t in spec.tuning['signoff_points'])}\n\n"
              f"{text}\n")
    doc = json.dumps({"spec": str(spec.path), "cells": sums}, indent=1, default=float) + "\n"
    base = runs.build_root() / "compare"
    runs.write_atomic(base.with_suffix(".md"), report)
    runs.write_atomic(base.with_suffix(".csv"), as_csv(spec, sums))
    runs.write_atomic(base.with_suffix(".json"), doc)
    if json_path:
        runs.write_atomic(json_path, doc)
    print(report)
    return 0
