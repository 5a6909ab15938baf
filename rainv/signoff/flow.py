"""`rainv signoff CELL`: layout, DRC (KLayout and Magic), LVS, extraction and the post-layout bench.

The schematic bench (the nominal point and the spec's tuned sign-off points) starts first, since it
does not wait on the layout; the layout is drawn meanwhile, then DRC, LVS and extraction run side by
side, each in a run folder of its own, at most `jobs` at once (the Monte Carlo's workers too).
Every step runs even when another fails, so the summary names all the steps that failed. The
post-layout figures (nominal point) are held against the spec beside the schematic's, under the
same unmet list. A failed step is a result: a DRC count over its limit, an LVS mismatch, a
netlist that fails its bench (rainv.errors.BenchFailed). A step that could not run (a tool that
is missing, crashed or left no report; a bug) is not: the sign-off then publishes nothing and
ends with that step named (exit 3). When every step ran, the summary, its pictures and, for a run
without a planted fault, the extracted netlist are published together.
"""
from __future__ import annotations

import json
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import layout, mc, procs, runs
from .. import spec as specmod
from ..benches import filter as fb
from ..benches import gm
from ..errors import BenchFailed, RainvError
from . import drc, lrc, lvs, pex

#: The steps that do not depend on the layout: a sign-off may take them from an earlier run of
#: the same cell and spec (`reuse`).
LAYOUT_FREE = ("bench_sch", "mc")


def _say(text: str) -> None:
    print(f"rainv: {text}", file=sys.stderr, flush=True)


def _guard(fn, *args):
    """Run a step. A netlist that fails its bench is the step's verdict (a failed step); any
    other error means the step could not run (`ran` False, see the module docstring)."""
    procs.check()
    try:
        return fn(*args)
    except procs.Interrupted:
        raise
    except BenchFailed as exc:
        return {"ok": False, "error": str(exc)}
    except RainvError as exc:
        return {"ok": False, "ran": False, "error": str(exc)}
    except Exception as exc:  # a bug in a step still leaves the others their say
        return {"ok": False, "ran": False, "error": f"{type(exc).__name__}: {exc}",
                "trace": traceback.format_exc(limit=3)}


def _drc_klayout(gds: Path, top: str, folder: Path) -> dict:
    count, report = drc.klayout_drc(gds, top, folder)
    return {"ok": drc.passes(count), "count": count, "limit": drc.DRC_LIMIT, "report": str(report)}


def _drc_magic(gds: Path, top: str, folder: Path) -> dict:
    count, whys = drc.magic_drc(gds, top, folder)
    return {"ok": drc.passes(count), "count": count, "limit": drc.DRC_LIMIT,
            "messages": list(whys)[:50]}


def _lvs(cell, gds: Path, folder: Path) -> dict:
    ok, reasons = lvs.lvs(gds, cell.NAME, folder)
    return {"ok": ok, "reasons": list(reasons)}


def _extract(gds: Path, top: str, folder: Path, rc: str, purpose: str) -> Path:
    """One extraction at the RC corner `rc`; an extraction that could not run names its RC corner
    and the points it serves (`purpose`) before its own reason."""
    try:
        return pex.extract(gds, top, folder, rc)
    except procs.Interrupted:
        raise
    except RainvError as exc:
        raise RainvError(f"extraction at RC corner {rc} ({purpose}): {exc}") from exc


def _pex(cell, gds: Path, folder: Path, spec, lvs_step=None) -> dict:
    """Extraction and the extracted bench: the nominal point on the nominal RC extraction, each
    tuned sign-off point on the extraction of its RC corner (the spec's [pex] pairs), tuned to
    the nominal extraction's GMD. It follows LVS (`lvs_step`: that step's result, or its
    future): a layout that is not the cell's schematic is not extracted, as in any flow (its
    netlist would not be the cell's; a short can even crash Magic's resistance extraction).
    Each result carries the RC corner of the netlist it was benched on ("rc"); the step names
    each RC corner's netlist ("netlists"). An extraction that could not run, or a netlist that
    fails its bench, is named with its RC corner."""
    step = lvs_step.result() if hasattr(lvs_step, "result") else lvs_step
    if step is not None and not step.get("ok"):
        return {"ok": False, "error": "not extracted: the layout does not match its schematic "
                                      "(LVS)"}
    cond = spec.conditions
    nominal = gm.nominal_point(cond)
    netlist = _extract(gds, cell.NAME, folder, "nominal",
                       f"for the nominal point {nominal[0]} {nominal[1]:g} C")
    try:
        bench = gm.run(cell, netlist, "pex", [nominal], [], cond, folder.parent / "bench_pex",
                       jobs=1, tuning=spec.tuning, benches=spec.benches)
    except BenchFailed as exc:
        raise BenchFailed(f"the nominal point on the RC corner nominal: {exc}") from exc
    results = [{**r, "rc": "nominal"} for r in bench.results]
    target = results[0]["gmd_uS"]
    pairs = (spec.pex or {}).get("rc_corners", {})
    points = (spec.tuning or {}).get("signoff_points", [])
    netlists = {"nominal": netlist}
    for corner, temp in points:
        rc = pairs.get(corner, "nominal")
        if rc not in netlists:
            served = ", ".join(f"{c} {t:g} C" for c, t in points if pairs.get(c, "nominal") == rc)
            netlists[rc] = _extract(gds, cell.NAME, folder.parent / f"pex_{rc}", rc,
                                    f"for {served}")
        # a folder a point: two sign-off points of one corner must not share one
        try:
            tuned = gm.run(cell, netlists[rc], "pex", [], [(corner, temp)], cond,
                           folder.parent / f"bench_pex_{corner}_{temp:g}C", jobs=1,
                           tuning=spec.tuning, benches=spec.benches, target_uS=target)
        except BenchFailed as exc:
            raise BenchFailed(f"{corner} {temp:g} C on the RC corner {rc}: {exc}") from exc
        results += [{**r, "rc": rc} for r in tuned.results]
    return {"ok": True, "netlist": str(netlist), "parasitics": pex.parasitics(netlist),
            "results": results, "bench": bench,
            "netlists": {rc: str(path) for rc, path in netlists.items()},
            "rc_corners": {c: pairs.get(c, "nominal") for c, _ in points}}


def _lrc(gds: Path, top: str) -> dict:
    found = lrc.check(gds, top)
    return {"ok": drc.passes(len(found), lrc.LRC_LIMIT), "count": len(found),
            "limit": lrc.LRC_LIMIT, "messages": found}


def _bench_sch(cell, folder: Path, spec) -> dict:
    """The schematic at the nominal point and at the spec's tuned sign-off points."""
    folder.mkdir(parents=True, exist_ok=True)
    dut = folder / f"{cell.NAME}.sch.spice"
    dut.write_text(cell.netlist())
    cond = spec.conditions
    bench = gm.run(cell, dut, "sch", [gm.nominal_point(cond)], spec.tuning["signoff_points"],
                   cond, folder, tuning=spec.tuning, benches=spec.benches)
    return {"ok": True, "results": bench.results, "target_gmd_uS": bench.target_uS,
            "model_loads": bench.processes, "solves": bench.solves,
            "gmd_vs_knob": bench.curve, "knob": bench.knob, "bench": bench}


def _mc(cell, folder: Path, spec, jobs: int, bench=None) -> dict:
    """The spec's Monte Carlo on the schematic, on up to `jobs` workers: its `runs` at the
    [montecarlo] condition and at each tuned sign-off point, at the VDD the schematic bench tuned
    there (`bench`: that step's result, or its future; the Monte Carlo waits for it). Every binding
    row the spec's [montecarlo] names is read over the runs (rows `<key>@mc`), beside the
    matching rows (GMD spread, output common-mode offset)."""
    m = spec.montecarlo
    folder.mkdir(parents=True, exist_ok=True)
    step = bench.result() if hasattr(bench, "result") else bench
    results = (step or {}).get("results", [])
    done = mc.run_points(cell, spec, mc.spec_points(spec, int(m["runs"])), int(m["seed"]), jobs,
                         folder, mc.tuned_knobs(results), levels=mc.levels_of(results))
    return {"ok": True, "runs": int(m["runs"]), "seed": int(m["seed"]),
            "loads": sum(d["loads"] for d in done),
            "processes": sum(d["processes"] for d in done),
            "points": [{"label": d["point"].label(d["vdd_V"]), "corner": d["point"].corner,
                        "temp_C": d["point"].temp_C, "vdd_V": d["vdd_V"],
                        "vdd_tuned": d["point"].tuned, "runs": d["point"].runs,
                        "readings": d["readings"], "matching": d["matching"],
                        "figures": d["figures"], "summary": d["summary"]} for d in done],
            "results": [d["result"] for d in done],
            "table": "\n\n".join(f"{d['point'].label(d['vdd_V'])}, {d['point'].runs} runs:\n\n"
                                  + mc.readings_table(spec, d["readings"], mc.na_of(d))
                                  for d in done)}


def not_met(verdicts: list, unmet: list, cell: str | None = None) -> list[dict]:
    """Every row measured and not met, binding or stretch, where it was read, and for a binding
    row whether the unmet list holds it (for `cell`, where given)."""
    return [{"key": v.row.key, "view": v.view, "value": v.value, "unit": v.row.unit, "at": v.at,
             "binding": v.row.kind == "binding",
             "listed": specmod.listed(unmet, v.row.key, v.view, cell)}
            for v in verdicts if v.value is not None and not v.ok]


def side_by_side(sch: list[dict], post: list[dict]) -> str:
    """Schematic and extracted figures of the nominal point, with the change in percent."""
    lines = ["| figure | sch | pex | change |", "|---|---|---|---|"]
    a = next((r for r in sch if r["reading"] == "nominal"), None)
    b = next((r for r in post if r["reading"] == "nominal"), None)
    if a is None or b is None:
        return "\n".join(lines)
    for key in gm.FIGURES + fb.FIGURES:
        if a.get(key) is None or b.get(key) is None:
            continue
        change = (b[key] - a[key]) / abs(a[key]) * 100 if a[key] else float("nan")
        lines.append(f"| {key} | {a[key]:.4g} | {b[key]:.4g} | {change:+.1f} % |")
    return "\n".join(lines)


def signoff(cell, spec, fault: str | None = None, jobs: int | None = None,
            unmet: list | None = None, reuse: dict | None = None,
            json_path: str | None = None) -> dict:
    """Sign `cell` off against `spec`; returns the summary (also published as JSON, and to
    `json_path` where given). A step that could not run raises RainvError and publishes nothing.

    `unmet` is the unmet list's entries (specmod.load_unmet), the default list where None.

    `reuse` maps steps of LAYOUT_FREE to their results in an earlier sign-off summary of the same
    cell and spec (its "steps"): those steps are taken from there, marked "reused", and not run
    again (the planted-fault tests change the layout alone)."""
    tag = "signoff" + (f"-{fault}" if fault else "")
    base = runs.run_dir(cell.NAME, tag)
    jobs = jobs or gm.default_jobs(5)
    reuse = reuse or {}
    unknown = set(reuse) - set(LAYOUT_FREE)
    if unknown:
        raise RainvError(f"signoff can reuse {', '.join(LAYOUT_FREE)} only, not "
                         f"{', '.join(sorted(unknown))}")
    steps: dict[str, dict] = {}
    reused = {name: {**step, "reused": True} for name, step in reuse.items()}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {}
        if reused:
            _say(f"signoff {cell.NAME}: {', '.join(reused)} taken from an earlier run")
        if "bench_sch" not in reused:
            _say(f"signoff {cell.NAME}: schematic bench (nominal and tuned sign-off points)")
            futures["bench_sch"] = pool.submit(_guard, _bench_sch, cell, base / "bench_sch", spec)
        if spec.montecarlo and "mc" not in reused:
            bench = futures.get("bench_sch") or reused.get("bench_sch")
            futures["mc"] = pool.submit(_guard, _mc, cell, base / "mc", spec, jobs, bench)
        _say(f"signoff {cell.NAME}: layout")
        gds = base / "layout" / f"{cell.NAME}.gds"
        steps["layout"] = _guard(lambda: {"ok": True, "gds": str(layout.draw(cell.NAME, gds, fault))})
        work = {
            "lrc": (_lrc, gds, cell.NAME),
            "drc_klayout": (_drc_klayout, gds, cell.NAME, base / "drc_klayout"),
            "drc_magic": (_drc_magic, gds, cell.NAME, base / "drc_magic"),
            "lvs": (_lvs, cell, gds, base / "lvs"),
            "pex": (_pex, cell, gds, base / "pex", spec),
        }
        if steps["layout"]["ok"]:
            _say(f"signoff {cell.NAME}: DRC (KLayout, Magic), LVS, extraction, {jobs} at once")
            for name, item in work.items():
                after = (futures["lvs"],) if name == "pex" else ()
                futures[name] = pool.submit(_guard, item[0], *item[1:], *after)
        done = {name: {"ok": False, "error": "no layout"} for name in work}
        done.update(reused)
        for name, future in futures.items():
            done[name] = future.result()
            _say(f"signoff {cell.NAME}: {name} {'ok' if done[name]['ok'] else 'FAILED'}")
    stuck = [(name, step) for name, step in {**steps, **done}.items()
              if step.get("ran") is False]
    if stuck:
        name, step = stuck[0]
        more = f" (and {', '.join(n for n, _ in stuck[1:])})" if stuck[1:] else ""
        raise RainvError(f"signoff {cell.NAME}: step {name}{more} could not run: {step['error']}; "
                         "nothing published")
    steps["lrc"] = done["lrc"]
    steps["drc"] = {"ok": done["drc_klayout"]["ok"] and done["drc_magic"]["ok"],
                    "klayout": done["drc_klayout"], "magic": done["drc_magic"]}
    steps["lvs"] = done["lvs"]
    steps["pex"] = done["pex"]
    steps["bench_sch"] = done["bench_sch"]
    sch_rows = done["bench_sch"].get("results", [])
    pex_rows = done["pex"].get("results", [])
    mc_rows = []
    if "mc" in done:
        steps["mc"] = done["mc"]
        mc_rows = list(done["mc"]["results"]) if done["mc"]["ok"] else []
    verdicts = specmod.evaluate(spec, sch_rows + mc_rows + pex_rows)
    if unmet is None:
        unmet = specmod.load_unmet(specmod.DEFAULT_UNMET, spec)
    problems = specmod.reconcile(verdicts, unmet, cell.NAME)
    if not done["bench_sch"]["ok"]:
        problems.append(f"schematic bench failed: {done['bench_sch'].get('error')}")
    if not done["pex"]["ok"]:
        problems.append(f"extraction or its bench failed: {done['pex'].get('error')}")
    if "mc" in done and not done["mc"]["ok"]:
        problems.append(f"Monte Carlo failed: {done['mc'].get('error')}")
    steps["spec"] = {
        "ok": not problems and bool(sch_rows) and bool(pex_rows),
        "problems": problems,
        "table": specmod.table(verdicts),
        "side_by_side": side_by_side(sch_rows, pex_rows),
        "not_met": not_met(verdicts, unmet, cell.NAME),
    }
    report = (f"# signoff {cell.NAME}{' (fault ' + fault + ')' if fault else ''}\n\n"
              + drc.report_line(done["drc_klayout"], done["drc_magic"]) + "\n\n"
              f"LVS: {'match' if steps['lvs']['ok'] else 'FAIL'}"
              + "".join(f"; {r}" for r in steps["lvs"].get("reasons", [])) + "\n\n"
              f"Guard rule check: {done['lrc'].get('count', 'error')} (limit {lrc.LRC_LIMIT})"
              + "".join(f"; {m}" for m in done["lrc"].get("messages", [])) + "\n\n"
              + (gm.condition_table(sch_rows + pex_rows) + "\n\n" if sch_rows or pex_rows else "")
              + (gm.extras_table(sch_rows + pex_rows) + "\n\n" if sch_rows or pex_rows else "")
              + (gm.filter_table(sch_rows + pex_rows) + "\n\n"
                 if gm.filter_table(sch_rows + pex_rows) else "")
              + (f"Monte Carlo (schematic, local mismatch):\n\n{done['mc']['table']}\n\n"
                 if done.get("mc", {}).get("ok") else "")
              + f"{steps['spec']['side_by_side']}\n\n{steps['spec']['table']}\n"
              + "".join(f"\nproblem: {p}" for p in problems) + "\n")
    print(report)
    failed = [name for name, step in steps.items() if not step["ok"]]
    from ..benches import plots

    pictures = {}
    for view, step in (("sch", done["bench_sch"]), ("pex", done["pex"])):
        bench = step.pop("bench", None)
        if bench is not None:
            for suffix, data in plots.files(cell.NAME, view, bench.curve, bench.traces, bench.knob).items():
                pictures[f"{view}.{suffix}"] = data
    summary = {"cell": cell.NAME, "fault": fault, "ok": not failed, "failed": failed,
               "steps": steps}
    if steps["layout"]["ok"]:
        from ..layout import picture

        try:
            pictures["layout.png"] = picture.png(steps["layout"]["gds"], cell.NAME)
        except Exception as exc:          # a picture must not fail the sign-off
            _say(f"signoff {cell.NAME}: no layout picture ({exc})")
    published = runs.build_root() / cell.NAME / tag
    out = runs.Publication()
    for suffix, data in pictures.items():
        out.add(published.parent / f"{tag}.{suffix}", data)
    if not fault and done["pex"]["ok"]:
        netlist = Path(done["pex"]["netlist"])
        out.add(pex.published_netlist(cell.NAME), netlist.read_text())
    text = json.dumps(summary, indent=1) + "\n"
    out.add(published.with_suffix(".md"), report)
    out.add(published.with_suffix(".json"), text)
    if json_path:
        out.add(json_path, text)
    out.commit()
    return summary
