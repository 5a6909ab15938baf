"""`rainv compare`: every rival benched against one specification, in one table, and a winner.

Each cell of the registry is benched on its schematic at the nominal point and, tuned by its own
knob (the supply, or the reference current), at every corner and temperature (PVT: the 15 points
of `make pvt`), with every bench of the spec (rainv.benches.gm, rainv.benches.extras and, as it
runs in a filter, rainv.benches.filter), and over local mismatch at each of
the spec's Monte Carlo points (its [montecarlo] condition and each tuned sign-off point, `runs`
runs each, rainv.mc), all alike. The table has the spec's rows down and the cells across: each
cell's value at the nominal point, its worst over the tuned points and its worst Monte Carlo
reading over the points (the row's 3-sigma side, row `<key>@mc`; the matching rows read at the
[montecarlo] condition), each as the spec's checker reads it (rainv.spec.evaluate) and marked
pass or FAIL by it (n/a where the cell's circuit has no use for the row, with why), then the
supply current, the knob range the tuning used, whether the cell may win (eligible), the device
area (sum of W L), the binding rows met and the worst margin.

The short form (`rainv compare --short`, what the tests run): the nominal point and the spec's
tuned sign-off points alone (its [tuning] signoff_points: the slowest corner at its coldest, the
fastest at its hottest), and the Monte Carlo at the same three points with the spec's
runs_short runs each; its table says so and is published as compare-short.*. The 15 points with
the spec's `runs` (`make compare`) make the table the README carries.

The decision (decide): the gm-C filters built from the winner are tuned by their supply (VDD), so
only a cell tuned that way may win. A cell is eligible when its figure is tuned by its supply
(KNOB "vdd") and every bias is drawn from its own supply pins (no pin the bench must feed but its
supplies, see eligibility); a cell whose GMD follows a current the bench feeds cannot be tuned by
VDD in a filter, however many rows it meets. Among the eligible cells the winner meets the most
binding rows (a row is met when every reading of it passes: nominal, worst tuned, Monte Carlo),
ties broken by the worst margin over every binding reading, in units of 6 dB or of a factor of 2
(rainv.size.normalised); the cells not eligible follow, ranked the same way, each named with why.
With no eligible cell there is no winner. Written as Markdown, CSV and JSON, with every
point's figures beside them (compare-points.csv).
"""
from __future__ import annotations

import csv
import io
import json
import math
import sys

from . import cells, mc, runs
from . import spec as specmod
from .benches import gm, headroom
from .errors import RainvError

# The corners and temperatures every cell is read at, tuned (as `make pvt`); the spec's tuned
# sign-off points are among them.
PVT = tuple((c, t) for c in ("tt", "ss", "ff", "sf", "fs") for t in (-40.0, 27.0, 125.0))

# The pins of a cell that may win: its signal pins and its supply pins. Any other pin is one the
# bench must feed (a reference current, a bias voltage), and the cell's figure follows what it
# feeds there, not its supply alone.
SUPPLY_TUNED_PORTS = ("inp", "inm", "outp", "outm", "vdd", "vss")


def form(spec, short: bool = False) -> dict:
    """What a compare reads: the tuned points (all 15, or the short form's sign-off points), the
    Monte Carlo runs a point (the spec's runs, or its runs_short) and the name it publishes
    under."""
    m = spec.montecarlo
    if short:
        return {"short": True, "points": [(c, float(t)) for c, t in spec.tuning["signoff_points"]],
                "runs": int(m["runs_short"]), "name": "compare-short"}
    return {"short": False, "points": list(PVT), "runs": int(m["runs"]), "name": "compare"}


def bench_cell(cell, spec, jobs=None, points=PVT) -> dict:
    """The nominal point and the tuned points (the 15 of PVT, or those given) of one cell's
    schematic."""
    folder = runs.run_dir(cell.NAME, "compare")
    dut = folder / f"{cell.NAME}.sch.spice"
    dut.write_text(cell.netlist())
    cond = spec.conditions
    bench = gm.run(cell, dut, "sch", [gm.nominal_point(cond)], list(points),
                   cond, folder, jobs=jobs, tuning=spec.tuning, benches=spec.benches)
    return {"results": bench.results, "dut": dut}


def mc_cell(cell, spec, got: dict, jobs=None, runs_: int | None = None) -> list[dict]:
    """The Monte Carlo of one cell's schematic netlist (bench_cell's `got`) at each of the spec's
    Monte Carlo points (mc.spec_points: the [montecarlo] condition and each tuned sign-off point,
    at the knob the bench tuned there), `runs_` runs each (default the spec's `runs`): the result
    rows."""
    m = spec.montecarlo
    folder = runs.run_dir(cell.NAME, "compare-mc")
    points = mc.spec_points(spec, int(m["runs"]) if runs_ is None else runs_)
    done = mc.run_points(cell, spec, points, int(m["seed"]), jobs, folder,
                         tuned=mc.tuned_knobs(got["results"]), dut=got["dut"],
                         levels=mc.levels_of(got["results"]))
    return [d["result"] for d in done]


def eligibility(cell) -> tuple[bool, str | None]:
    """Whether the cell may win, and why not in words: the filters built from the winner are tuned
    by VDD, so its figure must be tuned by its supply (KNOB "vdd") and every bias drawn from its
    own supply pins (no pin but SUPPLY_TUNED_PORTS)."""
    extra = [p for p in cell.PORTS if p not in SUPPLY_TUNED_PORTS]
    why = []
    if cell.KNOB != "vdd":
        what = " (a reference current the bench feeds)" if cell.KNOB == "ibias" else ""
        why.append(f"tuned by its knob '{cell.KNOB}'{what}, not by its supply")
    if extra:
        why.append(f"the bench must feed its pin{'s' if len(extra) > 1 else ''} "
                   f"{', '.join(extra)}, beside its supplies")
    return (not why), ("; ".join(why) or None)


def verdicts(spec, results: list[dict]) -> dict:
    """{row key: (value, ok, at)} as the spec's checker reads these results: the worst value,
    whether it passes and where it was read; (None, None, "") for a row they do not measure and
    (None, True, "n/a: why") for a row the cell's circuit has no use for."""
    out = {row.key: (None, None, "") for row in spec.gates}
    for v in specmod.evaluate(spec, results):
        if v.na:
            out[v.row.key] = (None, True, f"n/a: {v.na}")
            continue
        value = None if v.value is None else float(v.value)
        out[v.row.key] = (value, None if value is None else bool(v.ok), v.at)
    return out


def table_rows(spec) -> tuple:
    """The rows the table has down: the spec's rows and its tuning gate (a row's Monte Carlo
    reading, row `<key>@mc`, is a column of its own)."""
    return tuple(r for r in spec.gates if not r.key.endswith(specmod.MC_SUFFIX))


def margin(row, value) -> float:
    """A reading's margin to its row's limit (positive = met) in units of 6 dB or of a factor of
    2 (rainv.size.normalised); a reading that is not a number has the worst margin there is."""
    from .size import normalised

    if value is None or not math.isfinite(value):
        return -math.inf
    return normalised(row, value - row.limit if row.sense == "min" else row.limit - value)


def summary(cell, spec, got: dict) -> dict:
    """One cell's column: per row its nominal value, its worst tuned value and its Monte Carlo
    reading (`got["mc"]`, the result rows of rainv.mc, where given: the worst over its points),
    each with the verdict of the spec's checker on it; the binding rows failed at any of them,
    the binding rows met, the worst margin over every binding reading (and where), and whether
    the cell may win (eligibility)."""
    results = got["results"]
    nominal = next(r for r in results if r["reading"] == "nominal")
    tuned = [r for r in results if r["tuned"]]
    at_nominal, at_tuned = verdicts(spec, [nominal]), verdicts(spec, tuned)
    mc_results = got.get("mc") or []
    at_mc = verdicts(spec, mc_results) if mc_results else {}
    rows = {}
    for row in table_rows(spec):
        (nom, nom_ok, _), (worst, ok, at) = at_nominal[row.key], at_tuned[row.key]
        own = row.view == "sch" and any(row.key in r for r in mc_results)   # a matching row
        mc_value, mc_ok, mc_at = at_mc.get(row.key if own else row.key + specmod.MC_SUFFIX,
                                           (None, None, ""))
        if own:                  # read at the Monte Carlo point only: not a nominal figure
            nom, nom_ok = None, None
        rows[row.key] = {"nominal": nom, "nominal_ok": nom_ok, "worst_tuned": worst, "at": at,
                         "ok": ok, "mc": mc_value, "mc_ok": mc_ok, "mc_at": mc_at}
        if row.key in mc.DEVICE_OF:      # the figure names its device in each column
            dev = mc.DEVICE_OF[row.key][0]
            gave = [r for r in tuned if r.get(row.key) == worst]
            mc_gave = [r for r in mc_results if r.get(row.key + specmod.MC_SUFFIX) == mc_value]
            rows[row.key]["devices"] = {
                "nominal": nominal.get(dev),
                "worst_tuned": gave[0].get(dev) if gave else None,
                "mc": (mc_gave[0].get("devices") or {}).get(row.key + specmod.MC_SUFFIX)
                if mc_gave else None}
    # the knob as the bench reports it: a bias-tuned cell's reference current, else the supply
    iref = [r["ibias_uA"] for r in tuned if r.get("ibias_uA") is not None]
    if iref:
        knob = f"Iref {min(iref):.3g}-{max(iref):.3g} uA (nominal {nominal['ibias_uA']:.3g})"
    else:
        used = [r["vdd_V"] for r in tuned]
        knob = f"VDD {min(used):.3f}-{max(used):.3f} V"
    # the devices the cell does not hold to the headroom row, with why
    unheld = {key: headroom.unheld(nominal[exempt]) for key, (_, exempt) in mc.DEVICE_OF.items()
              if nominal.get(exempt)}
    binding = [k for k in rows if spec.row(k).kind == "binding"]
    failed = [k for k in binding if False in (rows[k]["nominal_ok"], rows[k]["ok"],
                                              rows[k]["mc_ok"])]
    # a row the circuit has no use for counts as met: nothing of it can fail
    read = [k for k in binding if any(rows[k][c] is not None for c, _, _ in COLUMNS)
            or rows[k]["at"].startswith("n/a")]
    worst = (math.inf, "")
    for k in binding:
        for value_key, _, title in COLUMNS:
            value = rows[k][value_key]
            if value is not None:            # a row not read anywhere is not met (not counted)
                got_margin = margin(spec.row(k), value)
                if got_margin < worst[0]:
                    worst = (got_margin, f"{k} {title}")
    eligible, not_eligible_why = eligibility(cell)
    return {"cell": cell.NAME, "eligible": eligible, "not_eligible_why": not_eligible_why,
            "rows": rows, "idd_nominal_uA": nominal["idd_uA"],
            "knob_used": knob, "area_um2": cell.area_um2(), "binding_failed": failed,
            "unheld": unheld,
            "binding_met": len([k for k in read if k not in failed]),
            "binding_rows": len(binding),
            "worst_margin": worst[0], "worst_at": worst[1], "results": results,
            "mc_results": mc_results}


def decide(sums: list[dict]) -> dict:
    """The winner: the eligible cells first (eligibility), then the most binding rows met, ties
    broken by the worst margin (the larger wins); the first eligible cell wins, with the reason in
    words, each cell not eligible named with why. No eligible cell is an error: no winner."""
    eligible = [s for s in sums if s["eligible"]]
    if not eligible:
        raise RainvError("no cell is tuned by its supply, so none may win ("
                         + "; ".join(f"{s['cell']}: {s['not_eligible_why']}" for s in sums)
                         + ")")
    ranked = sorted(sums, key=lambda s: (not s["eligible"], -s["binding_met"],
                                         -s["worst_margin"]))
    win = ranked[0]
    others = ", ".join(f"{s['cell']} {s['binding_met']}" for s in ranked[1:])
    tied = [s for s in eligible if s is not win and s["binding_met"] == win["binding_met"]]
    why = (f"{win['cell']} meets {win['binding_met']} of {win['binding_rows']} binding rows "
           f"(the others: {others or 'none'})")
    if tied:
        why += (f"; tied with {', '.join(s['cell'] for s in tied)}, it has the larger worst "
                f"margin ({fmt_margin(win)} against "
                + ", ".join(fmt_margin(s) for s in tied) + ")")
    else:
        why += f"; its worst margin {fmt_margin(win)}"
    why += "".join(f". {s['cell']} not eligible: {s['not_eligible_why']}" for s in ranked
                   if not s["eligible"])
    return {"winner": win["cell"], "why": why, "order": [s["cell"] for s in ranked]}


def fmt_margin(s: dict) -> str:
    m = s["worst_margin"]
    value = "nan" if not math.isfinite(m) else f"{m:+.3f}"
    return f"{value} at {s['worst_at']}" if s["worst_at"] else value


def fmt(value, at: str = "") -> str:
    if value is None:
        return "n/a" if at.startswith("n/a") else "-"
    if isinstance(value, float) and not math.isfinite(value):
        return "nan"
    return f"{value:.4g}"


def fmt_eligible(s: dict) -> str:
    return "yes" if s["eligible"] else f"no: {s['not_eligible_why']}"


def mark(ok: bool | None) -> str:
    return "" if ok is None else (" pass" if ok else " FAIL")


COLUMNS = (("nominal", "nominal_ok", "nominal"), ("worst_tuned", "ok", "worst tuned"),
           ("mc", "mc_ok", "MC 3 sigma"))
ELIGIBLE_ROW = "eligible (tuned by its supply, bias from its own pins)"


def table(spec, sums: list[dict]) -> str:
    head = "| row | limit | " + " | ".join(f"{s['cell']} {title}" for s in sums
                                            for _, _, title in COLUMNS) + " |"
    lines = [head, "|" + "---|" * (2 + len(COLUMNS) * len(sums))]
    gap = " | " * (len(COLUMNS) - 1)
    for row in table_rows(spec):
        op = ">=" if row.sense == "min" else "<="
        cells_ = []
        for s in sums:
            r = s["rows"][row.key]
            devices = r.get("devices") or {}
            cells_ += [fmt(r[value], r["at"])
                       + (f" ({devices[value]})" if r[value] is not None and devices.get(value)
                          else "")
                       + ("" if r[value] is None else mark(r[ok]))
                       for value, ok, _ in COLUMNS]
        lines.append(f"| {row.key} ({row.kind}) | {op} {row.limit:g} {row.unit} | "
                     + " | ".join(cells_) + " |")
    for key in mc.DEVICE_OF:
        lines.append(f"| devices not held to {key} | | " + " | ".join(
            f"{s['unheld'].get(key, 'none')}{gap}" for s in sums) + " |")
    lines.append("| supply current, nominal (uA) | | " + " | ".join(
        f"{s['idd_nominal_uA']:.4g}{gap}" for s in sums) + " |")
    lines.append("| knob range used | | " + " | ".join(f"{s['knob_used']}{gap}" for s in sums)
                 + " |")
    lines.append(f"| {ELIGIBLE_ROW} | | " + " | ".join(f"{fmt_eligible(s)}{gap}" for s in sums)
                 + " |")
    lines.append("| device area, sum of W L (um2: gates, MIM plates, resistors) | | " + " | ".join(
        f"{s['area_um2']:.4g}{gap}" for s in sums) + " |")
    lines.append("| binding rows failed | | " + " | ".join(
        f"{', '.join(s['binding_failed']) or 'none'}{gap}" for s in sums) + " |")
    lines.append("| binding rows met | | " + " | ".join(
        f"{s['binding_met']} of {s['binding_rows']}{gap}" for s in sums) + " |")
    lines.append("| worst margin (6 dB or x2 units) | | " + " | ".join(
        f"{fmt_margin(s)}{gap}" for s in sums) + " |")
    return "\n".join(lines)


def as_csv(spec, sums: list[dict]) -> str:
    out = io.StringIO()
    w = csv.writer(out)
    what = ("nominal", "nominal_ok", "worst_tuned", "ok", "mc", "mc_ok")
    w.writerow(["row", "kind", "sense", "limit", "unit"] +
               [f"{s['cell']}_{k}" for s in sums for k in what])
    for row in table_rows(spec):
        values = []
        for s in sums:
            r = s["rows"][row.key]
            values += [r[k] for k in what]
        w.writerow([row.key, row.kind, row.sense, row.limit, row.unit] + values)
    for label, key in (("idd_nominal_uA", "idd_nominal_uA"), ("knob_used", "knob_used"),
                       ("area_um2", "area_um2"), ("binding_met", "binding_met"),
                       ("worst_margin", "worst_margin")):
        w.writerow([label, "", "", "", ""] + [v for s in sums
                                              for v in (s[key],) + ("",) * (len(what) - 1)])
    w.writerow([ELIGIBLE_ROW, "", "", "", ""] + [
        v for s in sums for v in (fmt_eligible(s),) + ("",) * (len(what) - 1)])
    return out.getvalue()


def points_csv(spec, sums: list[dict]) -> str:
    """Every point each cell was read at, one line a point: the nominal and each tuned point
    (its figure of each of the spec's rows), then each Monte Carlo point (its reading of each row
    over mismatch: `<key>@mc`, and the matching rows read there alone). The figures the table's
    worst values are taken from, point by point."""
    keys = [row.key for row in spec.gates]
    out = io.StringIO()
    w = csv.writer(out)
    w.writerow(["cell", "reading", "corner", "temp_C", "vdd_V", "runs"] + keys)
    for s in sums:
        for r in s["results"] + s["mc_results"]:
            w.writerow([s["cell"], r["reading"], r["corner"], r["temp_C"], r["vdd_V"],
                        r.get("runs", "")] + ["" if r.get(k) is None else r[k] for k in keys])
    return out.getvalue()


def run(spec, json_path: str | None, jobs=None, short: bool = False) -> int:
    sums = []
    m = spec.montecarlo
    f = form(spec, short)
    points = mc.spec_points(spec, f["runs"])
    for cell in cells.registry():
        print(f"rainv: compare: benching {cell.NAME}", file=sys.stderr, flush=True)
        got = bench_cell(cell, spec, jobs, f["points"])
        print(f"rainv: compare: Monte Carlo of {cell.NAME} at {len(points)} points",
              file=sys.stderr, flush=True)
        got["mc"] = mc_cell(cell, spec, got, jobs, f["runs"])
        sums.append(summary(cell, spec, got))
    text = table(spec, sums)
    decision = decide(sums)
    where_mc = ", ".join(p.label() for p in points)
    where = (f"tuned at every corner and temperature ({len(PVT)} points)" if not short else
             "tuned at the spec's sign-off points alone ("
             + ", ".join(f"{c} {t:g} C" for c, t in f["points"]) + "; the short form: "
             "`make compare` reads all 15)")
    report = (f"# rainv compare ({spec.path}): schematics at the nominal point, {where}, and over "
              f"local mismatch ({f['runs']} runs a point, seed {m['seed']}: {where_mc})\n\n"
              f"{text}\n\n**Winner: {decision['winner']}.** {decision['why'][0].upper()}"
              f"{decision['why'][1:]}.\n")
    doc = json.dumps({"spec": str(spec.path), "short": short,
                      "tuned_points": [list(p) for p in f["points"]], "mc_runs": f["runs"],
                      "winner": decision, "cells": sums}, indent=1, default=float) + "\n"
    base = runs.build_root() / f["name"]
    out = runs.Publication()
    out.add(base.with_suffix(".md"), report)
    out.add(base.with_suffix(".csv"), as_csv(spec, sums))
    out.add(base.with_name(base.name + "-points.csv"), points_csv(spec, sums))
    out.add(base.with_suffix(".json"), doc)
    if json_path:
        out.add(json_path, doc)
    print(report)
    out.commit()
    return 0
