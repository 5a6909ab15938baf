"""Layout versus schematic: Magic extracts the layout, Netgen compares it with the cell's netlist.

Netgen's exit code is 0 whatever the result and a property mismatch still prints "Circuits match
uniquely.", so the verdict comes from its JSON report only, through the pure function `judge`.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk
from ..errors import RainvError
from ..runs import run_tool, write_atomic
from .magic import load_script, tcl_word

NO_PIN = "(no matching pin)"

#: At most this many mismatches of one kind (properties, groups of nets) are named in a reason.
PLACES_SHOWN = 5

_DONE_TAG = "RAINV_EXTRACT_DONE"


@dataclass
class LvsResult:
    """Verdict of one LVS run; `warnings` are Magic's extraction warnings (informative only)."""

    ok: bool
    reasons: list[str]
    report: Path
    json_report: Path
    layout_netlist: Path
    schematic_netlist: Path
    warnings: list[str] = field(default_factory=list)

    def __iter__(self):
        """Unpacks as (ok, reasons): `ok, reasons = lvs(...)`."""
        return iter((self.ok, self.reasons))


def _device_counts(entry) -> dict[str, int]:
    """Device class -> count from one side of a Netgen "devices" entry ([[class, count], ...])."""
    counts: dict[str, int] = {}
    for pair in entry or []:
        if isinstance(pair, (list, tuple)) and len(pair) == 2:
            counts[str(pair[0])] = counts.get(str(pair[0]), 0) + int(pair[1])
    return counts


def _property_place(pair) -> str:
    """One property mismatch as Netgen lists it ([[layout device, props], [schematic device,
    props]]): the schematic device, its layout match and the values that differ."""
    layout_dev, schem_dev = pair[0], pair[1]
    lname, lprops = layout_dev[0], dict((k.lower(), v) for k, v in layout_dev[1])
    sname, sprops = schem_dev[0], dict((k.lower(), v) for k, v in schem_dev[1])
    diffs = [f"{k} {lprops[k]} (layout) against {sprops[k]} (schematic)" for k in sprops
             if k in lprops and lprops[k] != sprops[k]]
    return f"schematic {sname.split(':')[-1]}, layout {lname.split(':')[-1]}, " + ", ".join(diffs)


def _net_place(group) -> str:
    """One group of mismatched nets as Netgen lists it ([layout nets, schematic nets], each net
    [name, [[device class, pins, fanout], ...]]): the nets on each side and, among the names
    on both, those whose connections differ."""
    layout_nets, schem_nets = group[0], group[1]

    def fanout(net):
        return sorted((str(c), str(p), int(n)) for c, p, n in net[1])

    lmap = {str(n[0]): fanout(n) for n in layout_nets}
    smap = {str(n[0]): fanout(n) for n in schem_nets}
    differ = [name for name in lmap if name in smap and lmap[name] != smap[name]]
    return (f"layout {', '.join(lmap)} against schematic {', '.join(smap)}"
            + (f", connections differ on {', '.join(differ)}" if differ else ""))


def _where(key: str, value) -> str:
    """The place of a mismatch as Netgen names it: for properties, each schematic device and
    the property values on both sides; for badnets, the nets of each group."""
    place = {"properties": _property_place, "badnets": _net_place}.get(key)
    if place is None:
        return ""
    try:
        shown = [place(entry) for entry in value[:PLACES_SHOWN]]
        more = len(value) - len(shown)
        return ": " + "; ".join(shown) + (f"; {more} more" if more > 0 else "")
    except (IndexError, TypeError, ValueError, KeyError):
        return ""


def judge(report, top: str | None = None) -> tuple[bool, list[str]]:
    """Judge a Netgen JSON report (the parsed list): (ok, reasons it fails).

    Only the last element (the top-level comparison) counts. It passes when badnets,
    badelements and properties are empty, net and device counts agree (per device class), both
    pin lists hold the same names and none is "(no matching pin)". With `top`, the compared
    circuits must be that cell on both sides. Anything missing is a failure, never a pass.
    """
    if not isinstance(report, list) or not report:
        return False, ["netgen JSON holds no comparison"]
    last = report[-1]
    if not isinstance(last, dict):
        return False, ["netgen JSON's last element is not a comparison"]
    reasons: list[str] = []
    names = last.get("name")
    if top is not None and (not isinstance(names, list) or any(n != top for n in names)):
        reasons.append(f"top comparison is {names}, not {top} against {top}")
    for key in ("badnets", "badelements", "properties"):
        value = last.get(key, [] if key == "properties" else None)
        if value is None:
            reasons.append(f"no '{key}' entry in the report")
        elif value:
            what = {"badnets": "nets", "badelements": "devices", "properties": "property"}[key]
            reasons.append(f"{len(value)} {what} mismatch(es) ({key})" + _where(key, value))
    nets = last.get("nets")
    if not (isinstance(nets, list) and len(nets) == 2):
        reasons.append("no net counts in the report")
    elif nets[0] != nets[1]:
        reasons.append(f"net count differs: layout {nets[0]}, schematic {nets[1]}")
    devices = last.get("devices")
    if not (isinstance(devices, list) and len(devices) == 2):
        reasons.append("no device counts in the report")
    else:
        layout_dev, schem_dev = _device_counts(devices[0]), _device_counts(devices[1])
        if layout_dev != schem_dev:
            differ = [c for c in {**layout_dev, **schem_dev}
                      if layout_dev.get(c, 0) != schem_dev.get(c, 0)]
            reasons.append("device counts differ: " + "; ".join(
                f"{c} layout {layout_dev.get(c, 0)}, schematic {schem_dev.get(c, 0)}"
                for c in differ))
    pins = last.get("pins")
    if not (isinstance(pins, list) and len(pins) == 2):
        reasons.append("no pin lists in the report")
    else:
        layout_pins, schem_pins = set(pins[0]), set(pins[1])
        if NO_PIN in layout_pins or NO_PIN in schem_pins:
            lone_layout = [a for a, b in zip(pins[0], pins[1]) if b == NO_PIN and a != NO_PIN]
            lone_schem = [b for a, b in zip(pins[0], pins[1]) if a == NO_PIN and b != NO_PIN]
            reasons.append(f"pin matching failed: layout pins without a match {lone_layout}, "
                           f"schematic pins without a match {lone_schem}")
        elif layout_pins != schem_pins:
            reasons.append(f"pin sets differ: layout {sorted(layout_pins)}, "
                           f"schematic {sorted(schem_pins)}")
    return not reasons, reasons


def extract_script(gds: Path, top: str, out: str) -> str:
    """Magic Tcl script: read the GDS, extract `top` for LVS and write the SPICE netlist `out`."""
    return load_script(gds, top, "RAINV_EXTRACT_ERROR") + f"""\
extract do local
extract all
ext2spice lvs
ext2spice -o {tcl_word(out)}
puts "{_DONE_TAG}"
quit -noprompt
"""


def extract(gds: str | Path, top: str, rundir: str | Path) -> tuple[Path, list[str]]:
    """Extract `top` from `gds` with Magic inside `rundir` (its .ext files land there).

    Returns (layout netlist, Magic warnings). Raises RainvError when no subckt comes out.
    """
    gds, rundir = Path(gds).resolve(), Path(rundir).resolve()
    if not gds.is_file():
        raise RainvError(f"GDS file not found: {gds}")
    out = rundir / "layout.spice"
    out.unlink(missing_ok=True)
    script = write_atomic(rundir / "extract.tcl", extract_script(gds, top, out.name))
    log = "magic_extract.log"
    run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()), script.name],
             cwd=rundir, log=log, what="Magic extraction")
    text = (rundir / log).read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith("RAINV_EXTRACT_ERROR"):
            raise RainvError(f"Magic extraction: {line.split(' ', 1)[-1]}")
    if _DONE_TAG not in text or not out.is_file():
        raise RainvError(f"Magic extraction did not finish, see {rundir / log}")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(top)}\s", out.read_text(errors="replace"),
                     re.IGNORECASE | re.MULTILINE):
        raise RainvError(f"extracted netlist {out} has no .subckt {top}")
    warnings = sorted({line.strip() for line in text.splitlines()
                       if line.strip().startswith("Warning:") and "Calma reading" not in line})
    return out, warnings


def lvs(gds: str | Path, top: str, rundir: str | Path, schematic: str | None = None) -> LvsResult:
    """LVS of `top` in `gds` against `schematic` (SPICE text; the cell's own netlist() if None).

    Magic extracts in rundir/extract, Netgen compares in rundir; the schematic netlist is written
    to rundir/schem.spice. The verdict is judge() of Netgen's JSON report.
    """
    rundir = Path(rundir).resolve()
    if schematic is None:
        from .. import cells
        schematic = cells.get(top).netlist(lvs=True)
    ext_dir = rundir / "extract"
    ext_dir.mkdir(parents=True, exist_ok=True)
    layout_net, warnings = extract(gds, top, ext_dir)
    schem = write_atomic(rundir / "schem.spice", schematic)
    report = rundir / "report.txt"
    json_report = report.with_suffix(".json")
    for stale in (report, json_report):
        stale.unlink(missing_ok=True)
    # Netgen reads each side as the Tcl list {file cell}: the file is one braced word, named
    # relative to the run folder it runs in, so a build root whose path holds a space stays
    # one file name.
    def side(path: Path) -> str:
        return f"{tcl_word(path.relative_to(rundir))} {top}"

    args = ["netgen", "-batch", "lvs", side(layout_net), side(schem),
            str(pdk.netgen_setup()), report.name, "-json"]
    run_tool(args, cwd=rundir, log="netgen.log", what="Netgen LVS")
    if not json_report.is_file():
        raise RainvError(f"Netgen wrote no JSON report {json_report}, see {rundir / 'netgen.log'}")
    try:
        data = json.loads(json_report.read_text(errors="replace"))
    except json.JSONDecodeError as err:
        raise RainvError(f"Netgen JSON report {json_report} is unreadable: {err}") from None
    ok, reasons = judge(data, top)
    return LvsResult(ok, reasons, report, json_report, layout_net, schem, warnings)
