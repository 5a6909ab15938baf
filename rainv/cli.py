"""rainv command line: netlist, bench, size, lut, mc, compare, layout, signoff, unmet.

Every failure the user can cause or meet ends in one line on stderr and an exit code of its own
(rainv.errors: 1 spec not met, 2 usage error, 3 failed run, 128 + N stopped by signal N).
Arguments, the files named and the tools each command needs are checked before anything runs; a
command that publishes into a cell's folder holds that cell's lock (a second run refuses); results
are published only when a run completes, all together, so a failed, killed or stopped run leaves
the last good result as it was.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
from pathlib import Path

from . import __version__, cells, faults, pdk, procs, runs, spec as specmod
from .errors import EXIT_FAILED, EXIT_OK, EXIT_UNMET, EXIT_USAGE, RainvError, UsageError

# Options whose values may start with '-' (a temperature of -40): glued to their value before
# argparse sees them, so `--temp -40,27` works as users type it.
SIGNED_OPTIONS = ("--temp", "--vdd")

# What the benches accept in temperature and VDD is the kit's (rainv.pdk: TEMP_RANGE_C,
# VDD_RANGE_V); the spec's own values are held to the same ranges when it loads.
# Limits by count: values of one option, and points of one bench run.
MAX_VALUES = 101
MAX_POINTS = 2000
MAX_JOBS = 64
# The range check of each option that takes a list of values.
RANGE_CHECKS = {"temperature": pdk.check_temps, "VDD": pdk.check_vdds}


def parse_floats(text: str, what: str) -> list[float]:
    """'27' -> [27]; '-40,27,125' -> list; 'a:b:s' -> a, a+s, ... b (inclusive). At most
    MAX_VALUES values, none twice."""
    bad = f"bad {what} '{text}': give a value, a list a,b,c or a range start:stop:step"
    try:
        if ":" in text:
            parts = [float(x) for x in text.split(":")]
            if len(parts) != 3 or not all(math.isfinite(x) for x in parts) \
                    or parts[2] <= 0 or parts[1] < parts[0]:
                raise ValueError
            start, stop, step = parts
            count = math.floor((stop - start) / step + 1e-9) + 1
            if count > MAX_VALUES:
                raise UsageError(f"{what} range '{text}' gives {count:.4g} values; "
                                 f"at most {MAX_VALUES}")
            values = [round(start + k * step, 6) for k in range(count)]
        else:
            values = [float(x) for x in text.split(",")]
    except ValueError:
        raise UsageError(bad) from None
    if not values or not all(math.isfinite(v) for v in values):
        raise UsageError(bad)
    if len(values) > MAX_VALUES:
        raise UsageError(f"{what} '{text}' gives {len(values)} values; at most {MAX_VALUES}")
    if len(set(values)) != len(values):
        raise UsageError(f"{what} '{text}' names a value twice")
    return values


def option_values(text: str | None, default: float, what: str) -> list[float]:
    """The values of --temp or --vdd as given, else the spec's one value; each inside the range
    the benches accept."""
    values = parse_floats(text, what) if text is not None else [float(default)]
    RANGE_CHECKS[what](values)
    return values


def check_points(fixed: list, tuned: list) -> None:
    """At most MAX_POINTS points, fixed and tuned, in one bench run."""
    count = len(fixed) + len(tuned)
    if count > MAX_POINTS:
        raise UsageError(f"{count} points asked for; at most {MAX_POINTS} a run")


def parse_corners(text: str) -> list[str]:
    names = [c.strip() for c in text.split(",")]
    if not any(names):
        raise UsageError("no corner given")
    if not all(names):
        raise UsageError(f"an empty corner in '{text}': give a comma list of {CORNERS}")
    for name in names:
        pdk.corner_section(name)
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise UsageError(f"corner '{twice[0]}' given twice")
    return names


def jobs_arg(text: str) -> int:
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if not 1 <= value <= MAX_JOBS:
        raise argparse.ArgumentTypeError(f"{value} is not in 1..{MAX_JOBS}")
    return value


def _glue_signed(argv: list[str]) -> list[str]:
    out, k = [], 0
    while k < len(argv):
        if argv[k] in SIGNED_OPTIONS and k + 1 < len(argv):
            out.append(f"{argv[k]}={argv[k + 1]}")
            k += 2
        else:
            out.append(argv[k])
            k += 1
    return out


def _once(action_class):
    """An argparse action that refuses to be given twice (the last would silently win)."""
    class Once(action_class):
        def __call__(self, parser, namespace, values, option_string=None):
            seen = namespace.__dict__.setdefault("_given", set())
            if self.dest in seen:
                parser.error(f"{'/'.join(self.option_strings)} given twice")
            seen.add(self.dest)
            super().__call__(parser, namespace, values, option_string)
    return Once


class Parser(argparse.ArgumentParser):
    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        for name in (None, "store", "store_true", "store_const"):
            self.register("action", name, _once(self._registry_get("action", name)))

    def error(self, message):  # one line, the usage exit code
        print(f"rainv: error: {message}", file=sys.stderr)
        sys.exit(EXIT_USAGE)


JOBS_HELP = "ngspice processes at once (default: the cores)"
CELLS = ", ".join(cells.TOPOLOGIES)
CORNERS = ", ".join(pdk.CORNERS)


def cell_argument(p: argparse.ArgumentParser, what: str = "the cell") -> None:
    p.add_argument("cell", help=f"{what}: {CELLS}")


def faults_of(command: str) -> str:
    return ", ".join(f"{name} ({check})" for name, (cmd, check) in faults.FAULTS.items()
                     if cmd == command)


def spec_option(p: argparse.ArgumentParser) -> None:
    p.add_argument("--spec", default=str(specmod.DEFAULT_SPEC),
                   help="the specification (default: %(default)s)")


def unmet_option(p: argparse.ArgumentParser) -> None:
    p.add_argument("--unmet", default=str(specmod.DEFAULT_UNMET),
                   help="the list of what is not yet met (default: %(default)s)")


def jobs_option(p: argparse.ArgumentParser, help: str = JOBS_HELP) -> None:
    p.add_argument("--jobs", type=jobs_arg, help=help)


def json_option(p: argparse.ArgumentParser, help: str) -> None:
    p.add_argument("--json", help=help)


def build_parser() -> argparse.ArgumentParser:
    p = Parser(prog="rainv", description="Size, bench, lay out and sign off supply-tuned Gm cells on SKY130.")
    p.add_argument("--version", action="version", version=f"rainv {__version__}")
    sub = p.add_subparsers(dest="command", required=True, parser_class=Parser)

    n = sub.add_parser("netlist", help="write the SPICE subckt of a cell")
    cell_argument(n)
    n.add_argument("-o", "--output", required=True, help="the SPICE file to write")

    b = sub.add_parser("bench", help="current-mode bench of a cell over corners, temperature and VDD")
    cell_argument(b)
    spec_option(b)
    b.add_argument("--corners", help=f"comma list of {CORNERS} (default: the spec's corner)")
    b.add_argument("--temp", help="degC: value, list or start:stop:step (default: the spec's)")
    b.add_argument("--vdd", help="V: value, list or start:stop:step (default: the spec's); fixed points")
    b.add_argument("--tune", action="store_true",
                   help="also read every corner and temperature with VDD tuned so that GMD "
                        "stays at its nominal value (the binding reading away from nominal)")
    b.add_argument("--view", choices=specmod.VIEWS, default="sch")
    b.add_argument("--netlist", help="bench this netlist instead of the view's")
    json_option(b, "write the results (JSON) here too")
    b.add_argument("--fault", help=f"plant a fault in the benched copy: {faults_of('bench')}")
    jobs_option(b, "ngspice processes at once (default: one a corner, up to the cores)")

    lay = sub.add_parser("layout", help="draw a cell's layout (GDS)")
    cell_argument(lay, "a cell with a layout")
    lay.add_argument("-o", "--output", help="GDS file (default build/<cell>/<cell>.gds)")
    lay.add_argument("--fault", help=argparse.SUPPRESS)

    s = sub.add_parser("signoff", help="layout, DRC, LVS, extraction and the post-layout bench")
    cell_argument(s, "a cell with a layout")
    spec_option(s)
    unmet_option(s)
    json_option(s, "write the sign-off summary here too")
    s.add_argument("--fault", help=f"plant a layout fault: {faults_of('signoff')}")
    jobs_option(s, "tool processes at once (default: the cores)")

    z = sub.add_parser("size", help="size cells by hand analysis on gm/ID tables, then verify by bench")
    spec_option(z)
    z.add_argument("--topo", nargs="+", default=["inv6"], help=f"cells to size: {CELLS}")
    z.add_argument("-o", "--output", help="folder for <cell>.sizing.toml and <cell>.sch "
                   "(default: the cell's own files in rainv/cells)")
    z.add_argument("--narrow", action="store_true",
                   help="search only the grid's neighbours of each value of the cell's committed "
                        "sizing (the tests' short form; without it, the whole grid)")
    jobs_option(z)

    m = sub.add_parser("mc", help="local-mismatch Monte Carlo of a cell's schematic")
    cell_argument(m)
    spec_option(m)
    many = m.add_mutually_exclusive_group()
    many.add_argument("--runs", type=int, help="runs (default: the spec's [montecarlo] runs)")
    many.add_argument("--full", action="store_true",
                      help="the long run (make mc-full): the spec's [montecarlo] runs_full at its "
                           "condition and runs_full_tuned at each tuned sign-off point")
    many.add_argument("--signoff", action="store_true",
                      help="the sign-off's points: the spec's runs at its condition and at each "
                           "tuned sign-off point")
    m.add_argument("--seed", type=int, help="seed (default: the spec's)")
    m.add_argument("--corner", help=f"process corner: {CORNERS} (default: the spec's)")
    m.add_argument("--temp", help="degC (default: the spec's)")
    vdd = m.add_mutually_exclusive_group()
    vdd.add_argument("--vdd", help="V (default: the spec's)")
    vdd.add_argument("--tune", action="store_true",
                     help="VDD as the cell's users' tuning loop sets it at this corner and "
                          "temperature (GMD at its nominal value)")
    jobs_option(m, "ngspice workers (default: the cores)")
    json_option(m, "write the results (JSON) here too")

    c = sub.add_parser("compare", help="bench every rival on the spec, print one table and the winner")
    spec_option(c)
    c.add_argument("--short", action="store_true",
                   help="the short form: tuned at the spec's sign-off points only, and the spec's "
                        "[montecarlo] runs_short a point (the tests' form; `make compare` is the "
                        "whole one)")
    json_option(c, "write the comparison (JSON) here too")
    jobs_option(c)

    t = sub.add_parser("lut", help="build the gm/ID tables the sizing reads (cached)")
    spec_option(t)
    jobs_option(t)

    u = sub.add_parser("unmet", help="print the figures not yet met (spec/unmet.toml)")
    spec_option(u)
    unmet_option(u)
    return p


# What each command needs on PATH, checked by name before anything runs (with the kit).
TOOLS = {"netlist": ("xschem",), "bench": ("ngspice", "xschem"), "layout": (),
         "signoff": ("ngspice", "xschem", "magic", "netgen", "klayout"),
         "size": ("ngspice", "xschem"), "mc": ("ngspice", "xschem"),
         "compare": ("ngspice", "xschem"), "lut": ("ngspice",), "unmet": ()}


def check_files(args) -> None:
    """Before anything runs: every output a regular file or a new path, none of them an input;
    the build root usable (every command but `unmet` works under it)."""
    inputs = {"spec": getattr(args, "spec", None), "unmet list": getattr(args, "unmet", None),
              "netlist": getattr(args, "netlist", None)}
    for name in ("json", "output"):
        target = getattr(args, name, None)
        if target is not None and not (args.command == "size" and name == "output"):
            runs.check_output(target, inputs)
    if args.command != "unmet":
        runs.check_build_root()


def cmd_netlist(args) -> int:
    cell = cells.get(args.cell)
    pdk.need_kit(*TOOLS["netlist"])
    out = runs.Publication()
    out.add(args.output, cell.netlist())
    out.commit()
    return EXIT_OK


def bench_report(bench, verdicts) -> str:
    """The human table: binding points, the fixed-VDD points as information, the spec table."""
    from .benches import gm

    binding = [r for r in bench.results if r["binding"]]
    info = [r for r in bench.results if not r["binding"]]
    parts = []
    if binding:
        parts.append("## Binding points (the nominal point and every tuned point)\n\n"
                     + gm.condition_table(binding))
        extra = gm.extras_table(binding)
        if extra:
            parts.append("## THD, noise, PSRR and output swing at the binding points\n\n" + extra)
        used = gm.filter_table(binding)
        if used:
            parts.append("## As the cell runs in a filter: outputs open, start-up, its "
                         "common-mode loop, THD at the filter's input\n\n" + used)
    if info:
        parts.append("## Information: fixed VDD away from nominal (not binding: a supply-tuned "
                     "cell runs with its tuning loop)\n\n" + gm.condition_table(info))
    cost = ", ".join(f"{c} {bench.processes[c]} load(s), {bench.solves.get(c, 0)} solves"
                     for c in bench.processes)
    parts.append(f"Model loads and VDD solves a corner: {cost}"
                 + (f"; tuning target GMD {bench.target_uS:.3f} uS" if bench.target_uS else ""))
    if binding:
        parts.append(specmod.table(verdicts))
    else:
        parts.append("No binding point in this run (no nominal point, no tuned point): the "
                     "table above is information only.")
    return "\n\n".join(parts) + "\n"


def source_netlist(cell, view: str, given: str | None) -> Path | None:
    """The netlist file to bench, found before anything runs: the one given, the extracted
    netlist of the last sign-off for the view pex, or None: the schematic's own netlist."""
    if given:
        return Path(given)
    if view == "pex":
        from .signoff import pex

        return pex.extracted_netlist(cell.NAME)
    return None


def bench_netlist(cell, view: str, given: str | None, fault: str | None, folder: Path) -> Path:
    """The netlist to bench (the text source_netlist's file holds, or the schematic's), copied
    into the run folder (with the fault, if any)."""
    text = given if given is not None else cell.netlist()
    if fault:
        text = faults.apply_netlist_fault(text, fault, cell)
    dut = folder / f"{cell.NAME}.{view}.spice"
    dut.write_text(text)
    return dut


def cmd_bench(args) -> int:
    from .benches import gm

    cell = cells.get(args.cell)
    spec = specmod.load(args.spec)
    faults.check_fault(args.fault, "bench")
    cond = spec.conditions
    corners = parse_corners(args.corners if args.corners is not None else cond["corner"])
    temps = option_values(args.temp, cond["temp_C"], "temperature")
    vdds = option_values(args.vdd, cond["vdd_V"], "VDD")
    if args.tune:
        spec.require("tuning", who="--tune")
    fixed, tuned = gm.grid(corners, temps, vdds)
    tuned = tuned if args.tune else []
    check_points(fixed, tuned)
    source = source_netlist(cell, args.view, args.netlist)
    given = runs.read_input(source, "netlist") if source else None
    pdk.need_kit(*(("ngspice",) if source else TOOLS["bench"]))

    tag = f"bench-{args.view}" + (f"-{args.fault}" if args.fault else "")
    with runs.lock(cell.NAME, command=f"rainv bench {cell.NAME}"):
        folder = runs.run_dir(cell.NAME, tag)
        dut = bench_netlist(cell, args.view, given, args.fault, folder)
        bench = gm.run(cell, dut, args.view, fixed, tuned, cond, folder, jobs=args.jobs,
                       tuning=spec.tuning, benches=spec.benches)
        verdicts = specmod.evaluate(spec, bench.results)    # evaluate reads the binding points
        report = bench_report(bench, verdicts)
        doc = {"cell": cell.NAME, "view": args.view, "fault": args.fault, "spec": str(args.spec),
               "target_gmd_uS": bench.target_uS, "model_loads": bench.processes,
               "solves": bench.solves, "gmd_vs_knob": bench.curve, "knob": bench.knob,
               "results": bench.results}
        text = json.dumps(doc, indent=1) + "\n"
        from .benches import plots

        pictures = plots.files(cell.NAME, args.view, bench.curve, bench.traces, bench.knob)
        published = runs.build_root() / cell.NAME / tag
        out = runs.Publication()
        for suffix, data in pictures.items():
            out.add(published.parent / f"{tag}.{suffix}", data)
        out.add(published.with_suffix(".json"), text)
        out.add(published.with_suffix(".md"), report)
        if args.json:
            out.add(args.json, text)
        print(report)
        out.commit()
    failed = specmod.failures(verdicts)
    if failed:
        names = ", ".join(f"{v.row.key}={v.value:.4g} ({v.at})" for v in failed)
        print(f"rainv: bench {cell.NAME}: spec not met: {names}", file=sys.stderr)
        return EXIT_UNMET
    return EXIT_OK


def needs_layout(cell) -> None:
    if not getattr(cell, "HAS_LAYOUT", False):
        have = [c.NAME for c in cells.registry() if getattr(c, "HAS_LAYOUT", False)]
        raise UsageError(f"{cell.NAME} has no layout yet: only {', '.join(have)} is drawn and signed off")


def cmd_layout(args) -> int:
    cell = cells.get(args.cell)
    needs_layout(cell)
    from .layout import draw

    out = Path(args.output) if args.output else runs.build_root() / cell.NAME / f"{cell.NAME}.gds"
    runs.check_output(out)
    with runs.lock(cell.NAME, command=f"rainv layout {cell.NAME}"):
        folder = runs.run_dir(cell.NAME, "layout")
        gds = draw(cell.NAME, folder / out.name, fault=args.fault)
        done = runs.Publication()
        done.add(out, gds.read_bytes())
        done.commit()
    return EXIT_OK


def cmd_signoff(args) -> int:
    cell = cells.get(args.cell)
    needs_layout(cell)
    spec = specmod.load(args.spec)
    unmet = specmod.load_unmet(args.unmet, spec)
    faults.check_fault(args.fault, "signoff")
    spec.require("tuning", who="signoff")
    from .signoff import flow

    pdk.need_kit(*TOOLS["signoff"])
    with runs.lock(cell.NAME, command=f"rainv signoff {cell.NAME}"):
        summary = flow.signoff(cell, spec, fault=args.fault, jobs=args.jobs, unmet=unmet,
                               json_path=args.json)
    for line in signoff_end(cell, args.unmet, summary, args.json):
        print(f"rainv: signoff {cell.NAME}: {line}")
    sys.stdout.flush()
    if summary["failed"]:
        print(f"rainv: signoff {cell.NAME} failed at: {', '.join(summary['failed'])}", file=sys.stderr)
        return EXIT_UNMET
    held = [r for r in summary["steps"]["spec"]["not_met"] if r["binding"]]
    print(f"rainv: signoff {cell.NAME} passed: every step passed; "
          + (f"{len(held)} binding row(s) not met, each held in the unmet list (named above)"
             if held else "every binding row met"))
    return EXIT_OK


#: The sign-off's steps (rainv.signoff.flow's summary) as its last lines name them.
SIGNOFF_STEPS = {"layout": "layout", "lrc": "guard rings", "drc": "DRC", "lvs": "LVS",
                 "pex": "extraction and its bench", "bench_sch": "schematic bench",
                 "mc": "Monte Carlo", "spec": "spec"}


def signoff_end(cell, unmet_path, summary: dict, json_path) -> list[str]:
    """The last lines of `rainv signoff`: the steps that passed and failed, the binding rows not
    met (by name, each said held in the unmet list or not) and the stretch rows short of their
    figure, and the files published."""
    steps = summary["steps"]

    def step(name: str) -> str:
        s = steps[name]
        text = SIGNOFF_STEPS.get(name, name)
        if name == "drc":
            text += (f" (KLayout {s.get('klayout', {}).get('count', '-')}, "
                     f"Magic {s.get('magic', {}).get('count', '-')})")
        elif name == "lrc":
            text += f" ({s.get('count', '-')})"
        return text + (" (reused)" if s.get("reused") else "")

    def row(r: dict) -> str:
        at = f" at {r['at']}" if r["at"] else ""
        return f"{r['key']} ({r['view']}, {r['value']:.4g} {r['unit']}{at})"

    where = Path(unmet_path)
    if where.resolve().is_relative_to(specmod.PROJECT):
        where = where.resolve().relative_to(specmod.PROJECT)
    rows = steps["spec"]["not_met"]
    held = [r for r in rows if r["binding"] and r["listed"]]
    loose = [r for r in rows if r["binding"] and not r["listed"]]
    stretch = [r for r in rows if not r["binding"]]
    tag = "signoff" + (f"-{summary.get('fault')}" if summary.get("fault") else "")
    base = runs.build_root() / cell.NAME / tag
    files = [str(base.with_suffix(".json")), str(base.with_suffix(".md"))]
    if json_path:
        files.append(str(json_path))
    if not summary.get("fault") and steps["pex"].get("ok"):
        from .signoff import pex

        files.append(f"extracted netlist {pex.published_netlist(cell.NAME)}")
    lines = [
        "steps passed: " + (", ".join(step(n) for n, s in steps.items() if s["ok"]) or "none"),
        "steps failed: " + (", ".join(step(n) for n, s in steps.items() if not s["ok"]) or "none"),
        f"binding rows not met, held in {where}: " + (", ".join(map(row, held)) or "none")]
    if loose:
        lines.append(f"binding rows not met and NOT in {where}: " + ", ".join(map(row, loose)))
    if stretch:
        lines.append("stretch rows short of their figure (not binding): "
                     + ", ".join(map(row, stretch)))
    lines.append("results: " + ", ".join(files))
    return lines


def cmd_lut(args) -> int:
    from . import lut

    spec = specmod.load(args.spec)
    pdk.need_kit(*TOOLS["lut"])
    done = lut.build(specmod.lut_points(spec), jobs=args.jobs)
    print(f"rainv: gm/ID tables: {done['processes']} ngspice processes, {done['points']} points "
          f"built, {done['cached']} table(s) cached")
    for (device, corner, temp), path in done["tables"].items():
        print(f"  {device} {corner} {temp:g} C: {path}")
    return EXIT_OK


def cmd_size(args) -> int:
    from . import size

    spec = specmod.load(args.spec)
    mods = [cells.get(t) for t in args.topo]
    pdk.need_kit(*TOOLS["size"])
    with runs.lock(*(c.NAME for c in mods), command=f"rainv size --topo {' '.join(args.topo)}"):
        return size.run(spec, args.topo, args.output, args.jobs, narrow=args.narrow)


def cmd_mc(args) -> int:
    from . import mc

    cell = cells.get(args.cell)
    spec = specmod.load(args.spec)
    spec.require("montecarlo", who="rainv mc")
    m = spec.montecarlo
    seed = args.seed if args.seed is not None else int(m["seed"])
    sets = args.full or args.signoff
    if sets:
        given = [name for name in ("corner", "temp", "vdd") if getattr(args, name) is not None]
        if given or args.tune:
            flag = "--full" if args.full else "--signoff"
            raise UsageError(f"{flag} runs the spec's points; it takes no "
                             f"--{(given or ['tune'])[0]}")
        spec.require("tuning", who="--full" if args.full else "--signoff")
        points = (mc.spec_points(spec, int(m["runs_full"]), int(m["runs_full_tuned"]))
                  if args.full else mc.spec_points(spec, int(m["runs"])))
        name = "mc-full" if args.full else "mc-signoff"
    else:
        runs_ = args.runs if args.runs is not None else int(m["runs"])
        corner = args.corner if args.corner is not None else m["corner"]
        pdk.corner_section(corner)
        temp = option_values(args.temp, m["temp_C"], "temperature")
        if len(temp) != 1:
            raise UsageError("--temp takes one temperature for a Monte Carlo run")
        if args.tune:
            spec.require("tuning", who="--tune")
            vdd = None
        else:
            vdds = option_values(args.vdd, spec.conditions["vdd_V"], "VDD")
            if len(vdds) != 1:
                raise UsageError("--vdd takes one supply for a Monte Carlo run")
            vdd = vdds[0]
        points, name = [mc.McPoint(corner, temp[0], vdd, runs_)], None
    mc.check(points, seed)
    pdk.need_kit(*TOOLS["mc"])
    with runs.lock(cell.NAME, command=f"rainv mc {cell.NAME}"):
        return mc.run(cell, spec, points, seed, args.jobs, args.json, name=name)


def cmd_compare(args) -> int:
    from . import compare

    spec = specmod.load(args.spec)
    spec.require("tuning", "benches", "montecarlo", who="rainv compare")
    pdk.need_kit(*TOOLS["compare"])
    with runs.lock("compare", command="rainv compare"):
        return compare.run(spec, args.json, args.jobs, short=args.short)


def cmd_unmet(args) -> int:
    from . import unbuilt

    spec = specmod.load(args.spec)
    entries = specmod.load_unmet(args.unmet, spec)
    missing = specmod.load_unbuilt(args.unmet)
    print(f"{args.unmet}: {len(entries)} binding figure(s) not yet met, "
          f"{len(missing)} thing(s) named not yet built")
    for e in entries:
        row = spec.row(e.key)
        cell = "" if e.cell == specmod.ANY_CELL else f", {e.cell}"
        print(f"  {e.key} [{e.view}{cell}] {row.required}: worst {e.worst}; {e.reason}"
              + (f" ({len(e.attempts)} attempt(s) recorded)" if e.attempts else
                 " (no attempt recorded yet)"))
        for k, attempt in enumerate(e.attempts, 1):
            print(f"    attempt {k}: {attempt}")
    for u in missing:
        print(f"  not built: {u.kind} {u.name}: {u.what}; closes: {u.closes}")
    problems = unbuilt.problems(missing)
    for problem in problems:
        print(f"rainv: unmet: {problem}", file=sys.stderr)
    if entries or missing:
        print("No release while this list holds an entry.")
    return EXIT_UNMET if problems else EXIT_OK


COMMANDS = {"netlist": cmd_netlist, "bench": cmd_bench, "layout": cmd_layout,
            "signoff": cmd_signoff, "size": cmd_size, "lut": cmd_lut, "compare": cmd_compare, "mc": cmd_mc,
            "unmet": cmd_unmet}


def main(argv: list[str] | None = None) -> int:
    argv = _glue_signed(list(sys.argv[1:] if argv is None else argv))
    try:
        args = build_parser().parse_args(argv)
    except SystemExit as exc:   # --help, or a usage error already printed
        return exc.code if isinstance(exc.code, int) else EXIT_USAGE
    with procs.signals_handled():
        try:
            check_files(args)
            return COMMANDS[args.command](args)
        except procs.Interrupted as exc:
            print(f"rainv: {exc}", file=sys.stderr)
            return exc.exit_code
        except RainvError as exc:
            print(f"rainv: error: {exc}", file=sys.stderr)
            return exc.exit_code
        except OSError as exc:
            where = f" {exc.filename}" if exc.filename else ""
            print(f"rainv: error: cannot use{where}: {exc.strerror or exc}", file=sys.stderr)
            return EXIT_FAILED
        except Exception as exc:
            if os.environ.get("RAINV_TRACE"):
                raise
            print(f"rainv: error: internal error, a bug in rainv: {type(exc).__name__}: "
                  f"{str(exc).splitlines()[0] if str(exc) else ''} (RAINV_TRACE=1 shows where)",
                  file=sys.stderr)
            return EXIT_FAILED
