"""`rainv signoff CELL`: layout, DRC (KLayout and Magic), LVS, extraction and the post-layout bench.

The layout is drawn once into the sign-off folder; DRC, LVS and extraction then run side by side,
each in a run folder of its own, at most `jobs` tools at once. Every step runs even when another
fails, so the summary names all the steps that failed. The post-layout figures are held against
the spec beside the schematic's, under the same unmet list.
"""
from __future__ import annotations

import json
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import layout, runs
from .. import spec as specmod
from ..benches import gm
from ..errors import RainvError
from . import drc, lvs, pex

STEPS = ("layout", "drc", "lvs", "pex")


def _say(text: str) -> None:
    print(f"rainv: {text}", file=sys.stderr, flush=True)


def _guard(fn, *args):
    """Run a step; a RainvError becomes a failed step with its message."""
    try:
        return fn(*args)
    except RainvError as exc:
        return {"ok": False, "error": str(exc)}
    except Exception as exc:  # a bug in a step still leaves the others their say
        return {"ok": False, "error": f"{type(exc).__name__}: {exc}",
                "trace": traceback.format_exc(limit=3)}


def _drc_klayout(gds: Path, top: str, folder: Path) -> dict:
    count, report = drc.klayout_drc(gds, top, folder)
    return {"ok": count == 0, "count": count, "report": str(report)}


def _drc_magic(gds: Path, top: str, folder: Path) -> dict:
    count, whys = drc.magic_drc(gds, top, folder)
    return {"ok": count == 0, "count": count, "messages": list(whys)[:50]}


def _lvs(cell, gds: Path, folder: Path) -> dict:
    ok, reasons = lvs.lvs(gds, cell.NAME, folder)
    return {"ok": ok, "reasons": list(reasons)}


def _pex(cell, gds: Path, folder: Path, spec) -> dict:
    netlist = pex.extract(gds, cell.NAME, folder)
    cond = spec.conditions
    args = ([cond["corner"]], [float(cond["temp_C"])], [float(cond["vdd_V"])], cond)
    pex_rows = gm.run(cell, netlist, "pex", *args, folder.parent / "bench_pex", jobs=1)
    return {"ok": True, "netlist": str(netlist), "parasitics": pex.parasitics(netlist),
            "results": pex_rows}


def _bench_sch(cell, folder: Path, spec) -> list[dict]:
    folder.mkdir(parents=True, exist_ok=True)
    dut = folder / f"{cell.NAME}.sch.spice"
    dut.write_text(cell.netlist())
    cond = spec.conditions
    return gm.run(cell, dut, "sch", [cond["corner"]], [float(cond["temp_C"])],
                  [float(cond["vdd_V"])], cond, folder, jobs=1)


def side_by_side(sch: list[dict], post: list[dict]) -> str:
    """Schematic and extracted figures of the nominal condition, with the change in percent."""
    lines = ["| figure | sch | pex | change |", "|---|---|---|---|"]
    if not sch or not post:
        return "\n".join(lines)
    a, b = sch[0], post[0]
    for key in gm.FIGURES:
        change = (b[key] - a[key]) / abs(a[key]) * 100 if a[key] else float("nan")
        lines.append(f"| {key} | {a[key]:.4g} | {b[key]:.4g} | {change:+.1f} % |")
    return "\n".join(lines)


def signoff(cell, spec, fault: str | None = None, jobs: int = 2,
            unmet_path: Path | str = specmod.DEFAULT_UNMET) -> dict:
    tag = "signoff" + (f"-{fault}" if fault else "")
    base = runs.run_dir(cell.NAME, tag)
    steps: dict[str, dict] = {}

    _say(f"signoff {cell.NAME}: layout")
    gds = base / "layout" / f"{cell.NAME}.gds"
    steps["layout"] = _guard(lambda: {"ok": True, "gds": str(layout.draw(cell.NAME, gds, fault))})
    if not steps["layout"]["ok"]:
        for step in STEPS[1:]:
            steps[step] = {"ok": False, "error": "no layout"}
    else:
        _say(f"signoff {cell.NAME}: DRC (KLayout, Magic), LVS, extraction, {jobs} at once")
        work = {
            "drc_klayout": (_drc_klayout, gds, cell.NAME, base / "drc_klayout"),
            "drc_magic": (_drc_magic, gds, cell.NAME, base / "drc_magic"),
            "lvs": (_lvs, cell, gds, base / "lvs"),
            "pex": (_pex, cell, gds, base / "pex", spec),
            "bench_sch": (lambda c, f, s: {"ok": True, "results": _bench_sch(c, f, s)},
                          cell, base / "bench_sch", spec),
        }
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            futures = {name: pool.submit(_guard, item[0], *item[1:])
                       for name, item in work.items()}
            done = {}
            for name, future in futures.items():
                done[name] = future.result()
                _say(f"signoff {cell.NAME}: {name} {'ok' if done[name]['ok'] else 'FAILED'}")
        steps["drc"] = {"ok": done["drc_klayout"]["ok"] and done["drc_magic"]["ok"],
                        "klayout": done["drc_klayout"], "magic": done["drc_magic"]}
        steps["lvs"] = done["lvs"]
        steps["pex"] = done["pex"]
        sch_rows = done["bench_sch"].get("results", [])
        pex_rows = done["pex"].get("results", [])
        results = sch_rows + pex_rows
        verdicts = specmod.evaluate(spec, results)
        unmet = specmod.load_unmet(unmet_path, spec)
        problems = specmod.reconcile(verdicts, unmet)
        if not done["bench_sch"]["ok"]:
            problems.append(f"schematic bench failed: {done['bench_sch'].get('error')}")
        steps["spec"] = {
            "ok": not problems and bool(sch_rows) and bool(pex_rows),
            "problems": problems,
            "table": specmod.table(verdicts),
            "side_by_side": side_by_side(sch_rows, pex_rows),
        }
        report = (f"# signoff {cell.NAME}{' (fault ' + fault + ')' if fault else ''}\n\n"
                  f"DRC: KLayout {done['drc_klayout'].get('count', 'error')}, "
                  f"Magic {done['drc_magic'].get('count', 'error')}\n\n"
                  f"LVS: {'match' if steps['lvs']['ok'] else 'FAIL'}\n\n"
                  f"{steps['spec']['side_by_side']}\n\n{steps['spec']['table']}\n")
        runs.write_atomic(base / "signoff.md", report)
        print(report)
    failed = [name for name, step in steps.items() if not step["ok"]]
    summary = {"cell": cell.NAME, "fault": fault, "ok": not failed, "failed": failed,
               "steps": steps}
    runs.write_atomic(base / "signoff.json", json.dumps(summary, indent=1) + "\n")
    return summary
