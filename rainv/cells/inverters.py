"""What the inverter-only cells (inv6, nauta) share: identical inverters of one nfet and one pfet,
tuned by their supply; their sizing as data, their xschem schematic from one Jinja2 template, the
netlist xschem writes of it, their device area (cell_functions), and the hand analysis of one
inverter that `rainv size` reads.

A cell module names its inverters (index, input net, output net), its files and its hand
equations (`hand`: the cell's figures from one inverter's gm, gd, Cgd and ID).
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from .. import pdk
from ..errors import UsageError
from . import netlister

PORTS = ("inp", "inm", "outp", "outm", "vdd", "vss")
TAN1 = math.tan(math.radians(1.0))
# xschem symbols of the ports, in port order (the order of the .subckt line)
PIN_SYMBOL = {"inp": "ipin.sym", "inm": "ipin.sym", "outp": "opin.sym", "outm": "opin.sym",
              "vdd": "iopin.sym", "vss": "iopin.sym", "ibias": "ipin.sym"}
# The kit symbols' own source/drain area and perimeter expressions (SD_EXT = 0.29 um, see pdk)
FET_PROPS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


@dataclass(frozen=True)
class Inverter:
    """One inverter In: its index (as in the cell's figure), input net and output net."""

    index: int
    inp: str
    out: str


@dataclass(frozen=True)
class Sizing:
    """Device sizes in um and fingers: every inverter has the same nfet and pfet."""

    wn: float
    ln: float
    wp: float
    lp: float
    nfn: int = 1
    nfp: int = 1


def load_sizing(path: Path | str) -> Sizing:
    """A sizing file: [nfet] and [pfet] with w, l (um) and nf."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise UsageError(f"sizing {path}: {exc}") from None
    try:
        n, p = data["nfet"], data["pfet"]
        sizing = Sizing(wn=float(n["w"]), ln=float(n["l"]), wp=float(p["w"]), lp=float(p["l"]),
                        nfn=int(n.get("nf", 1)), nfp=int(p.get("nf", 1)))
    except (KeyError, TypeError, ValueError) as exc:
        raise UsageError(f"sizing {path}: needs [nfet] and [pfet] with w, l and nf ({exc})") from None
    if min(sizing.wn, sizing.ln, sizing.wp, sizing.lp) <= 0 or min(sizing.nfn, sizing.nfp) < 1:
        raise UsageError(f"sizing {path}: sizes must be positive and fingers at least 1")
    return sizing


def sizing_toml(s: Sizing, header: str = "") -> str:
    lines = [header.rstrip()] if header else []
    lines += ["[nfet]", f"w = {s.wn:g}", f"l = {s.ln:g}", f"nf = {s.nfn}", "",
              "[pfet]", f"w = {s.wp:g}", f"l = {s.lp:g}", f"nf = {s.nfp}"]
    return "\n".join(lines) + "\n"


def device_name(kind: str, index: int) -> str:
    """Instance name (as netlisted) of the nfet ('n') or pfet ('p') of inverter `index`."""
    return f"XM{kind.upper()}{index}"


def device(width: float, length: float, nf: int = 1) -> dict:
    """W, L and the source/drain geometry the kit's symbols compute, for a single device."""
    ext = pdk.SD_EXT
    fw = width / nf
    return {"w": width, "l": length, "nf": nf,
            "ad": round((nf + 1) // 2 * fw * ext, 6), "as": round((nf + 2) // 2 * fw * ext, 6),
            "pd": round(2 * ((nf + 1) // 2) * (fw + ext), 6),
            "ps": round(2 * ((nf + 2) // 2) * (fw + ext), 6)}


@dataclass(frozen=True)
class Dummy:
    """A tied-off device of the layout's row ends: every terminal on one supply."""

    name: str
    kind: str       # "n" or "p"
    net: str


def schematic(name: str, title: str, inverters, sizing: Sizing, sizing_file: str,
              dummies=()) -> str:
    """The xschem schematic of an inverter cell with the kit's nfet_01v8/pfet_01v8 symbols."""
    env = Environment(loader=FileSystemLoader(Path(__file__).with_name("templates")),
                      undefined=StrictUndefined, keep_trailing_newline=True)
    return env.get_template("inverters.sch.j2").render(
        name=name, title=title, ports=PORTS, inverters=inverters, s=sizing, pin_symbol=PIN_SYMBOL,
        fet_props=FET_PROPS, sizing_file=sizing_file, dummies=dummies)


def cell_functions(name: str, title: str, inverters, sizing_file: Path, schematic_file: Path,
                   dummies=()) -> tuple:
    """An inverter cell's load_sizing(path), schematic(sizing), netlist(sizing, lvs) and
    area_um2(sizing): its committed sizing file when no sizing is given."""
    def load(path: Path | str = sizing_file) -> Sizing:
        return load_sizing(path)

    def draw(sizing: Sizing | None = None) -> str:
        """The cell's xschem schematic with the kit's nfet_01v8/pfet_01v8 symbols."""
        return schematic(name, title, inverters, sizing or load(), sizing_file.name, dummies)

    def area(sizing: Sizing | None = None) -> float:
        """Gate area of the inverters' devices, sum of W L (the tied-off dummies left out)."""
        s = sizing or load()
        return len(inverters) * (s.wn * s.ln + s.wp * s.lp)

    return load, draw, netlister(name, schematic_file, draw), area


def inverter(table_n, table_p, s: Sizing, vdd, vcm) -> dict:
    """One inverter's gm, gd, Cgd (the drain-gate transcapacitance) and ID at inputs = output
    = vcm, from the gm/ID tables (arrays of supplies and trip points)."""
    n = {q: table_n.at_many(q, s.ln, vcm, width=s.wn) for q in ("id", "gm", "gds", "cgd")}
    p = {q: table_p.at_many(q, s.lp, vdd - vcm, width=s.wp) for q in ("id", "gm", "gds", "cgd")}
    return {"gm": n["gm"] + p["gm"], "gd": n["gds"] + p["gds"], "cgd": n["cgd"] + p["cgd"],
            "id": n["id"]}
