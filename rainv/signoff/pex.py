"""Parasitic extraction with Magic: device netlist with parasitic capacitance and resistance.

The extracted netlist keeps the cell's subckt name and port names, so the benches take it in place
of the schematic (view "pex").
"""
from __future__ import annotations

from pathlib import Path

from .. import pdk
from ..errors import RainvError, UsageError
from ..runs import build_root, run_tool
# Magic's RC extraction variants of style ngspice in the sky130A tech (nominal, high or low
# resistance hr/lr with high or low capacitance hc/lc): the spec's [pex] pairs name them too.
from ..spec import RC_VARIANTS
from .magic import load_script, tcl_word

TCL = """\
{style}
extract do local
extract do capacitance
extract do coupling
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {out}
quit -noprompt
"""


def published_netlist(cell: str) -> Path:
    """Where sign-off publishes the extracted netlist of `cell` (the view "pex")."""
    return build_root() / cell / f"{cell}.pex.spice"


def extracted_netlist(cell: str) -> Path:
    """The extracted netlist of the last completed sign-off of `cell` without a planted fault."""
    path = published_netlist(cell)
    if not path.is_file():
        raise UsageError(f"no extracted netlist for {cell}: run `rainv signoff {cell}` first")
    return path


def extract(gds: Path, top: str, rundir: Path, rc: str = "nominal") -> Path:
    """Extract R and C of `top` from `gds` in `rundir` with the RC variant `rc`; returns the
    netlist path."""
    if rc not in RC_VARIANTS:
        raise RainvError(f"unknown RC corner '{rc}': choose from {', '.join(RC_VARIANTS)}")
    rundir.mkdir(parents=True, exist_ok=True)
    out = f"{top}.pex.spice"
    style = "extract style ngspice" + ("" if rc == "nominal" else f"({rc})")
    script = load_script(Path(gds).resolve(), top, "RAINV_PEX_ERROR") + TCL.format(
        out=tcl_word(out), style=style)
    (rundir / "pex.tcl").write_text(script)
    run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()), "pex.tcl"],
             cwd=rundir, log="magic_pex.log", what="Magic extraction")
    log = (rundir / "magic_pex.log").read_text(errors="replace")
    for line in log.splitlines():
        if line.startswith("RAINV_PEX_ERROR"):
            raise RainvError(f"Magic extraction: {line.split(' ', 1)[-1]}")
    path = rundir / out
    if not path.is_file() or f".subckt {top}" not in path.read_text().lower():
        raise RainvError(f"Magic extraction wrote no subckt {top}, see {rundir / 'magic_pex.log'}")
    return path


def parasitics(path: Path) -> dict:
    """Count of parasitic R and C elements and their totals (ohm, fF) in an extracted netlist."""
    count = {"r": 0, "c": 0, "r_ohm": 0.0, "c_fF": 0.0}
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    for line in Path(path).read_text().splitlines():
        toks = line.split()
        if len(toks) < 4 or toks[0][0].upper() not in "RC":
            continue
        raw = toks[3].lower()
        scale = 1.0
        for suffix, mult in sorted(units.items(), key=lambda kv: -len(kv[0])):
            if raw.endswith(suffix):
                raw, scale = raw[: -len(suffix)], mult
                break
        try:
            value = float(raw) * scale
        except ValueError:
            continue
        kind = toks[0][0].lower()
        count[kind] += 1
        if kind == "r":
            count["r_ohm"] += value
        else:
            count["c_fF"] += value / 1e-15
    return count
