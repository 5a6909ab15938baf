"""rainv command line: netlist, bench, layout, signoff, unmet.

Every failure the user can cause or meet (bad input, a missing tool or kit, a failed simulation or
step) ends in one line on stderr and a non-zero exit; results are written only when complete.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

from . import cells, faults, runs, spec as specmod
from .errors import RainvError

# Options whose values may start with '-' (a temperature of -40): glued to their value before
# argparse sees them, so `--temp -40,27` works as users type it.
SIGNED_OPTIONS = ("--temp", "--vdd")


def parse_floats(text: str, what: str) -> list[float]:
    """'27' -> [27]; '-40,27,125' -> list; 'a:b:s' -> a, a+s, ... b (inclusive)."""
    try:
        if ":" in text:
            parts = [float(x) for x in text.split(":")]
            if len(parts) != 3 or parts[2] <= 0 or parts[1] < parts[0]:
                raise ValueError
            start, stop, step = parts
            count = int(math.floor((stop - start) / step + 1e-9)) + 1
            return [round(start + k * step, 6) for k in range(count)]
        values = [float(x) for x in text.split(",")]
    except ValueError:
        raise RainvError(f"bad {what} '{text}': give a value, a list a,b,c or a range start:stop:step") from None
    if not values or not all(math.isfinite(v) for v in values):
        raise RainvError(f"bad {what} '{text}'")
    return values


def parse_corners(text: str) -> list[str]:
    from . import pdk

    names = [c.strip() for c in text.split(",") if c.strip()]
    if not names:
        raise RainvError("no corner given")
    for name in names:
        pdk.corner_section(name)
    return names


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
    def error(self, message):  # one line, exit 2
        raise SystemExit(f"rainv: error: {message}")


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
    b.add_argument("--vdd", help="V: value, list or start:stop:step (default: the spec's)")
    b.add_argument("--view", choices=("sch", "pex"), default="sch")
    b.add_argument("--netlist", help="bench this netlist instead of the view's")
    b.add_argument("--json", help="write the results (a JSON list) here")
    b.add_argument("--fault", help="plant a fault in the benched copy (pmos_half)")
    b.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (default 2)")

    lay = sub.add_parser("layout", help="draw a cell's layout (GDS)")
    lay.add_argument("cell")
    lay.add_argument("-o", "--output", help="GDS file (default build/<cell>/<cell>.gds)")
    lay.add_argument("--fault", help=argparse.SUPPRESS)

    s = sub.add_parser("signoff", help="layout, DRC, LVS, extraction and the post-layout bench")
    s.add_argument("cell")
    s.add_argument("--spec", default=str(specmod.DEFAULT_SPEC))
    s.add_argument("--json", help="write the sign-off summary here")
    s.add_argument("--fault", help="plant a layout fault (short_outp_vdd, nwell_spacing)")
    s.add_argument("--jobs", type=int, default=2, help="tool processes at once (default 2)")

    u = sub.add_parser("unmet", help="print the figures not yet met (spec/unmet.toml)")
    u.add_argument("--spec", default=str(specmod.DEFAULT_SPEC))
    u.add_argument("--unmet", default=str(specmod.DEFAULT_UNMET))
    return p


def cmd_netlist(args) -> int:
    cell = cells.get(args.cell)
    runs.write_atomic(args.output, cell.netlist())
    print(f"rainv: wrote {args.output}")
    return 0


def condition_table(results: list[dict]) -> str:
    head = ("| corner | T (C) | VDD (V) | view | vcm (V) | VDD/2 (V) | IDD (uA) | GMD (uS) | "
            "GCM (uS) | CMRR (dB) | A0 (dB) | f1deg (MHz) | GMD op (uS) |")
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    for r in results:
        lines.append(
            f"| {r['corner']} | {r['temp_C']:g} | {r['vdd_V']:g} | {r['view']} | {r['vcm_V']:.4f} | "
            f"{r['vdd_V'] / 2:.3f} | {r['idd_uA']:.2f} | {r['gmd_uS']:.2f} | {r['gcm_uS']:.3f} | "
            f"{r['cmrr_dB']:.2f} | {r['a0_dB']:.2f} | {r['f1deg_MHz']:.1f} | {r['gmd_op_uS']:.2f} |")
    return "\n".join(lines)


def bench_netlist(cell, view: str, given: str | None, fault: str | None, folder: Path) -> Path:
    """The netlist to bench, copied into the run folder (with the fault, if any)."""
    if given:
        path = Path(given)
        if not path.is_file():
            raise RainvError(f"netlist not found: {given}")
        text = path.read_text()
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
    from .benches import gm

    cell = cells.get(args.cell)
    spec = specmod.load(args.spec)
    faults.check_fault(args.fault, "bench")
    cond = spec.conditions
    corners = parse_corners(args.corners or cond["corner"])
    temps = parse_floats(args.temp, "temperature") if args.temp else [float(cond["temp_C"])]
    vdds = parse_floats(args.vdd, "VDD") if args.vdd else [float(cond["vdd_V"])]
    if any(v <= 0 or v > 2.0 for v in vdds):
        raise RainvError("VDD must lie in (0, 2.0] V: the 1.8 V devices are rated to 1.95 V and "
                         "the brief sweeps to 2.0 V")
    tag = f"bench-{args.view}" + (f"-{args.fault}" if args.fault else "")
    folder = runs.run_dir(cell.NAME, tag)
    dut = bench_netlist(cell, args.view, args.netlist, args.fault, folder)
    results = gm.run(cell, dut, args.view, corners, temps, vdds, cond, folder, jobs=args.jobs)
    verdicts = specmod.evaluate(spec, results)
    report = condition_table(results) + "\n\n" + specmod.table(verdicts) + "\n"
    runs.write_atomic(folder / "results.json", json.dumps(results, indent=1) + "\n")
    runs.write_atomic(folder / "results.md", report)
    if args.json:
        runs.write_atomic(args.json, json.dumps(results, indent=1) + "\n")
    print(report)
    failed = [v for v in verdicts if v.value is not None and not v.ok and v.row.kind == "binding"]
    if failed:
        names = ", ".join(f"{v.row.key}={v.value:.4g}" for v in failed)
        print(f"rainv: bench {cell.NAME}: spec not met: {names}", file=sys.stderr)
        return 1
    return 0


def cmd_layout(args) -> int:
    cell = cells.get(args.cell)
    from .layout import draw

    out = Path(args.output) if args.output else runs.build_root() / cell.NAME / f"{cell.NAME}.gds"
    draw(cell.NAME, out, fault=args.fault)
    print(f"rainv: wrote {out}")
    return 0


def cmd_signoff(args) -> int:
    cell = cells.get(args.cell)
    spec = specmod.load(args.spec)
    faults.check_fault(args.fault, "signoff")
    from .signoff import flow

    summary = flow.signoff(cell, spec, fault=args.fault, jobs=args.jobs)
    if args.json:
        runs.write_atomic(args.json, json.dumps(summary, indent=1) + "\n")
    if summary["failed"]:
        print(f"rainv: signoff {cell.NAME} failed at: {', '.join(summary['failed'])}", file=sys.stderr)
        return 1
    print(f"rainv: signoff {cell.NAME} passed")
    return 0


def cmd_unmet(args) -> int:
    spec = specmod.load(args.spec)
    entries = specmod.load_unmet(args.unmet, spec)
    print(f"spec/unmet.toml: {len(entries)} figure(s) not yet met")
    for e in entries:
        row = spec.row(e.key)
        print(f"  {e.key} [{row.kind}, {e.view}] {row.brief}: {e.reason}")
    return 0


COMMANDS = {"netlist": cmd_netlist, "bench": cmd_bench, "layout": cmd_layout,
            "signoff": cmd_signoff, "unmet": cmd_unmet}


def main(argv: list[str] | None = None) -> int:
    argv = _glue_signed(list(sys.argv[1:] if argv is None else argv))
    args = build_parser().parse_args(argv)
    try:
        return COMMANDS[args.command](args)
    except RainvError as exc:
        print(f"rainv: error: {exc}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("rainv: interrupted", file=sys.stderr)
        return 130
