"""rainv command line: netlist, bench, size, lut, layout, signoff, unmet.

Every failure the user can cause or meet ends in one line on stderr and an exit code of its own
(rainv.errors: 1 spec not met, 2 usage error, 3 failed run). Arguments are checked before any
simulation starts; results are published only when a run completes, so a failed run leaves the
last good result as it was.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

from . import cells, faults, runs, spec as specmod
from .errors import EXIT_OK, EXIT_UNMET, EXIT_USAGE, RainvError, UsageError

# Options whose values may start with '-' (a temperature of -40): glued to their value before
# argparse sees them, so `--temp -40,27` works as users type it.
SIGNED_OPTIONS = ("--temp", "--vdd")

# What the benches accept. Temperatures: the military range and 25 C beyond its top (the
# models are fitted inside it; beyond, figures are extrapolations and ngspice stops converging
# long before 1000 C). VDD: from where the inverters of 1.8 V devices still conduct to the top of
# the brief's sweep (the devices are rated to 1.95 V).
TEMP_RANGE_C = (-55.0, 150.0)
VDD_RANGE_V = (1.0, 2.0)
# Limits by count: values of one option, and points of one bench run.
MAX_VALUES = 101
MAX_POINTS = 2000
MAX_JOBS = 64


def parse_floats(text: str, what: str, limit: int = MAX_VALUES) -> list[float]:
    """'27' -> [27]; '-40,27,125' -> list; 'a:b:s' -> a, a+s, ... b (inclusive). At most `limit`
    values, none twice."""
    bad = f"bad {what} '{text}': give a value, a list a,b,c or a range start:stop:step"
    try:
        if ":" in text:
            parts = [float(x) for x in text.split(":")]
            if len(parts) != 3 or not all(math.isfinite(x) for x in parts) \
                    or parts[2] <= 0 or parts[1] < parts[0]:
                raise ValueError
            start, stop, step = parts
            count = math.floor((stop - start) / step + 1e-9) + 1
            if count > limit:
                raise UsageError(f"{what} range '{text}' gives {count:.4g} values; at most {limit}")
            values = [round(start + k * step, 6) for k in range(count)]
        else:
            values = [float(x) for x in text.split(",")]
    except ValueError:
        raise UsageError(bad) from None
    if not values or not all(math.isfinite(v) for v in values):
        raise UsageError(bad)
    if len(values) > limit:
        raise UsageError(f"{what} '{text}' gives {len(values)} values; at most {limit}")
    if len(set(values)) != len(values):
        raise UsageError(f"{what} '{text}' names a value twice")
    return values


def within(values: list[float], span: tuple[float, float], what: str, unit: str, why: str) -> list[float]:
    lo, hi = span
    out = [v for v in values if not lo <= v <= hi]
    if out:
        raise UsageError(f"{what} {out[0]:g} {unit} lies outside {lo:g}..{hi:g} {unit} ({why})")
    return values


def parse_corners(text: str) -> list[str]:
    from . import pdk

    names = [c.strip() for c in text.split(",") if c.strip()]
    if not names:
        raise UsageError("no corner given")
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


class Parser(argparse.ArgumentParser):
    def error(self, message):  # one line, the usage exit code
        print(f"rainv: error: {message}", file=sys.stderr)
        sys.exit(EXIT_USAGE)


def build_parser() -> argparse.ArgumentParser:
    p = Parser(prog="rainv", description="Size, bench, lay out and sign off supply-tuned Gm cells on SKY130.")
    sub = p.add_subparsers(dest="command", required=True, parser_class=Parser)

    n = sub.add_parser("netlist", help="write the SPICE subckt of a cell")
    n.add_argument("cell")
    n.add_argument("-o", "--output", required=True)

    b = sub.add_parser("bench", help="current-mode bench of a cell over corners, temperature and VDD")
    b.add_argument("cell")
    b.add_argument("--spec", default=str(specmod.DEFAULT_SPEC))
    b.add_argument("--corners", help="comma list (default: the spec's corner)")
    b.add_argument("--temp", help="degC: value, list or start:stop:step (default: the spec's)")
    b.add_argument("--vdd", help="V: value, list or start:stop:step (default: the spec's); fixed points")
    b.add_argument("--tune", action="store_true",
                   help="also read every corner and temperature with VDD tuned so that GMD "
                        "stays at its nominal value (the binding reading away from nominal)")
    b.add_argument("--view", choices=("sch", "pex"), default="sch")
    b.add_argument("--netlist", help="bench this netlist instead of the view's")
    b.add_argument("--json", help="write the results (JSON) here too")
    b.add_argument("--fault", help="plant a fault in the benched copy (pmos_half)")
    b.add_argument("--jobs", type=jobs_arg, help="ngspice processes at once "
                   "(default: one a corner, up to the cores)")

    lay = sub.add_parser("layout", help="draw a cell's layout (GDS)")
    lay.add_argument("cell")
    lay.add_argument("-o", "--output", help="GDS file (default build/<cell>/<cell>.gds)")
    lay.add_argument("--fault", help=argparse.SUPPRESS)

    s = sub.add_parser("signoff", help="layout, DRC, LVS, extraction and the post-layout bench")
    s.add_argument("cell")
    s.add_argument("--spec", default=str(specmod.DEFAULT_SPEC))
    s.add_argument("--unmet", default=str(specmod.DEFAULT_UNMET))
    s.add_argument("--json", help="write the sign-off summary here too")
    s.add_argument("--fault", help="plant a layout fault (short_outp_vdd, nwell_spacing)")
    s.add_argument("--jobs", type=jobs_arg, help="tool processes at once (default: the cores)")

    z = sub.add_parser("size", help="size cells by hand analysis on gm/ID tables, then verify by bench")
    z.add_argument("--spec", default=str(specmod.DEFAULT_SPEC))
    z.add_argument("--topo", nargs="+", default=["inv6"], help="topologies to size (inv6)")
    z.add_argument("-o", "--output", help="folder for <cell>.sizing.toml and <cell>.sch "
                   "(default: the cell's own files in rainv/cells)")
    z.add_argument("--jobs", type=jobs_arg, help="ngspice processes at once (default: the cores)")

    m = sub.add_parser("mc", help="local-mismatch Monte Carlo of a cell's schematic")
    m.add_argument("cell")
    m.add_argument("--spec", default=str(specmod.DEFAULT_SPEC))
    m.add_argument("--runs", type=int, help="runs (default: the spec's [montecarlo] runs)")
    m.add_argument("--seed", type=int, help="seed (default: the spec's)")
    m.add_argument("--corner", help="process corner (default: the spec's)")
    m.add_argument("--temp", help="degC (default: the spec's)")
    m.add_argument("--jobs", type=jobs_arg, help="ngspice workers (default: the cores)")
    m.add_argument("--json", help="write the results (JSON) here too")

    c = sub.add_parser("compare", help="bench the three rivals on the spec and print one table")
    c.add_argument("--spec", default=str(specmod.DEFAULT_SPEC))
    c.add_argument("--json", help="write the comparison (JSON) here too")
    c.add_argument("--jobs", type=jobs_arg, help="ngspice processes at once (default: the cores)")

    t = sub.add_parser("lut", help="build the gm/ID tables the sizing reads (cached)")
    t.add_argument("--spec", default=str(specmod.DEFAULT_SPEC))
    t.add_argument("--jobs", type=jobs_arg, help="ngspice processes at once (default: the cores)")

    u = sub.add_parser("unmet", help="print the figures not yet met (spec/unmet.toml)")
    u.add_argument("--spec", default=str(specmod.DEFAULT_SPEC))
    u.add_argument("--unmet", default=str(specmod.DEFAULT_UNMET))
    return p


def cmd_netlist(args) -> int:
    cell = cells.get(args.cell)
    runs.check_writable(args.output)
    runs.write_atomic(args.output, cell.netlist())
    print(f"rainv: wrote {args.output}")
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


def bench_netlist(cell, view: str, given: str | None, fault: str | None, folder: Path) -> Path:
    """The netlist to bench, copied into the run folder (with the fault, if any)."""
    if given:
        text = Path(given).read_text()
    elif view == "sch":
        text = cell.netlist()
    else:
        from .signoff import pex

        text = pex.extracted_netlist(cell.NAME).read_text()
    if fault:
        text = faults.apply_netlist_fault(text, fault, cell)
    dut = folder / f"{cell.NAME}.{view}.spice"
    dut.write_text(text)
    return dut


def cmd_bench(args) -> int:
    from . import pdk
    from .benches import gm

    cell = cells.get(args.cell)
    spec = specmod.load(args.spec)
    faults.check_fault(args.fault, "bench")
    cond = spec.conditions
    corners = parse_corners(args.corners or cond["corner"])
    temps = parse_floats(args.temp, "temperature") if args.temp else [float(cond["temp_C"])]
    within(temps, TEMP_RANGE_C, "temperature", "C", "the range the benches accept")
    vdds = parse_floats(args.vdd, "VDD") if args.vdd else [float(cond["vdd_V"])]
    within(vdds, VDD_RANGE_V, "VDD", "V", "1.8 V devices, rated to 1.95 V; the brief sweeps to 2.0 V")
    if args.tune and not spec.tuning:
        raise UsageError(f"--tune needs a [tuning] table in {args.spec}")
    fixed, tuned = gm.grid(corners, temps, vdds)
    tuned = tuned if args.tune else []
    if len(fixed) + len(tuned) > MAX_POINTS:
        raise UsageError(f"{len(fixed) + len(tuned)} points asked for; at most {MAX_POINTS} a run")
    if args.netlist and not Path(args.netlist).is_file():
        raise UsageError(f"netlist not found: {args.netlist}")
    if args.json:
        runs.check_writable(args.json)
    if args.view == "pex" and not args.netlist:
        from .signoff import pex

        pex.extracted_netlist(cell.NAME)
    pdk.pdk_root()
    pdk.need_tool("ngspice")

    tag = f"bench-{args.view}" + (f"-{args.fault}" if args.fault else "")
    folder = runs.run_dir(cell.NAME, tag)
    dut = bench_netlist(cell, args.view, args.netlist, args.fault, folder)
    bench = gm.run(cell, dut, args.view, fixed, tuned, cond, folder, jobs=args.jobs,
                   tuning=spec.tuning, benches=spec.benches)
    verdicts = specmod.evaluate(spec, [r for r in bench.results if r["binding"]])
    report = bench_report(bench, verdicts)
    doc = {"cell": cell.NAME, "view": args.view, "fault": args.fault, "spec": str(args.spec),
           "target_gmd_uS": bench.target_uS, "model_loads": bench.processes,
           "solves": bench.solves, "gmd_vs_knob": bench.curve, "knob": bench.knob, "results": bench.results}
    text = json.dumps(doc, indent=1) + "\n"
    from .benches import plots

    pictures = plots.files(cell.NAME, args.view, bench.curve, bench.traces, bench.knob)
    published = runs.build_root() / cell.NAME / tag
    for suffix, data in pictures.items():
        runs.write_atomic(published.parent / f"{tag}.{suffix}", data)
    runs.write_atomic(published.with_suffix(".json"), text)
    runs.write_atomic(published.with_suffix(".md"), report)
    if args.json:
        runs.write_atomic(args.json, text)
    print(report)
    failed = [v for v in verdicts if v.value is not None and not v.ok and v.row.kind == "binding"]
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
    runs.check_writable(out)
    draw(cell.NAME, out, fault=args.fault)
    print(f"rainv: wrote {out}")
    return EXIT_OK


def cmd_signoff(args) -> int:
    cell = cells.get(args.cell)
    needs_layout(cell)
    spec = specmod.load(args.spec)
    specmod.load_unmet(args.unmet, spec)
    faults.check_fault(args.fault, "signoff")
    if not spec.tuning:
        raise UsageError(f"signoff needs a [tuning] table in {args.spec}")
    if args.json:
        runs.check_writable(args.json)
    from . import pdk
    from .signoff import flow

    pdk.pdk_root()
    for point in spec.tuning["signoff_points"]:
        pdk.corner_section(point[0])
    summary = flow.signoff(cell, spec, fault=args.fault, jobs=args.jobs, unmet_path=args.unmet)
    if args.json:
        runs.write_atomic(args.json, json.dumps(summary, indent=1) + "\n")
    if summary["failed"]:
        print(f"rainv: signoff {cell.NAME} failed at: {', '.join(summary['failed'])}", file=sys.stderr)
        return EXIT_UNMET
    print(f"rainv: signoff {cell.NAME} passed")
    return EXIT_OK


def lut_points(spec) -> list[tuple[str, float]]:
    """The (corner, temperature) points the sizing reads: nominal and the tuned sign-off points."""
    c = spec.conditions
    points = [(c["corner"], float(c["temp_C"]))]
    for corner, temp in (spec.tuning or {}).get("signoff_points", []):
        if (corner, temp) not in points:
            points.append((corner, temp))
    return points


def cmd_lut(args) -> int:
    from . import lut, pdk

    spec = specmod.load(args.spec)
    pdk.pdk_root()
    done = lut.build(lut_points(spec), jobs=args.jobs)
    print(f"rainv: gm/ID tables: {done['processes']} ngspice processes, {done['points']} points "
          f"built, {done['cached']} table(s) cached")
    for (device, corner, temp), path in done["tables"].items():
        print(f"  {device} {corner} {temp:g} C: {path}")
    return EXIT_OK


def cmd_size(args) -> int:
    from . import size

    spec = specmod.load(args.spec)
    return size.run(spec, args.topo, args.output, args.jobs)


def cmd_mc(args) -> int:
    from . import mc

    cell = cells.get(args.cell)
    spec = specmod.load(args.spec)
    m = spec.montecarlo or {}
    runs_ = args.runs if args.runs is not None else int(m.get("runs", 40))
    seed = args.seed if args.seed is not None else int(m.get("seed", 7))
    corner = args.corner or m.get("corner", spec.conditions["corner"])
    temp = parse_floats(args.temp, "temperature") if args.temp else [float(m.get("temp_C", spec.conditions["temp_C"]))]
    if len(temp) != 1:
        raise UsageError("--temp takes one temperature for a Monte Carlo run")
    within(temp, TEMP_RANGE_C, "temperature", "C", "the range the benches accept")
    return mc.run(cell, spec, runs_, seed, corner, temp[0], args.jobs, args.json)


def cmd_compare(args) -> int:
    from . import compare, pdk

    spec = specmod.load(args.spec)
    if not spec.tuning or not spec.benches:
        raise UsageError(f"rainv compare needs [tuning] and [benches] tables in {args.spec}")
    pdk.pdk_root()
    for tool in ("ngspice", "xschem"):
        pdk.need_tool(tool)
    return compare.run(spec, args.json, args.jobs)


def cmd_unmet(args) -> int:
    spec = specmod.load(args.spec)
    entries = specmod.load_unmet(args.unmet, spec)
    print(f"spec/unmet.toml: {len(entries)} binding figure(s) not yet met")
    for e in entries:
        row = spec.row(e.key)
        print(f"  {e.key} [{e.view}] {row.brief}: worst {e.worst}; {e.reason}")
    return EXIT_OK


COMMANDS = {"netlist": cmd_netlist, "bench": cmd_bench, "layout": cmd_layout,
            "signoff": cmd_signoff, "size": cmd_size, "lut": cmd_lut, "compare": cmd_compare, "mc": cmd_mc,
            "unmet": cmd_unmet}


def main(argv: list[str] | None = None) -> int:
    argv = _glue_signed(list(sys.argv[1:] if argv is None else argv))
    try:
        args = build_parser().parse_args(argv)
    except SystemExit as exc:   # --help, or a usage error already printed
        return exc.code if isinstance(exc.code, int) else EXIT_USAGE
    try:
        return COMMANDS[args.command](args)
    except RainvError as exc:
        print(f"rainv: error: {exc}", file=sys.stderr)
        return exc.exit_code
    except KeyboardInterrupt:
        print("rainv: interrupted", file=sys.stderr)
        return 130
