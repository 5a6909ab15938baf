"""inv6: the inverter-only fully differential OTA of Barthelemy et al. 2008.

Reference: ../shared/references/000_a5246f904483c4ed.txt, Sect. 3.2, Fig. 5, Eq. 3.

How many inverters. Eq. 3 takes the node-A resistance as RA = 1/(2 gm): two diode-connected
inverters (I3, I7) load the single shared node A. A settles at -(Vin+ + Vin-)/2 only if the current
into it is -gm (Vin+ + Vin-), i.e. two inverters drive it, I1 from Vin+ and I5 from Vin-. Each
output is the sum of two inverters, Iout+ = I2(Vin-) + I4(A) and Iout- = I6(Vin+) + I8(A), which
gives Iout+ = (gm/2)(Vin+ - Vin-) with gm = gmN + gmP of one inverter. That is I1..I8: eight
identical inverters. The command name stays `inv6` as users type it. The paper's power figure
agrees: 8 x 40 uA x 2.5 V = 800 uW (Table 2).

Sizing. The sizes are data, inv6.sizing.toml, written by `rainv size` (rainv/size.py): a hand
analysis on gm/ID tables of the kit's devices (GMD = gm/2, CMRR = A0 = gm/4gd, f1deg = tan(1 deg)
gm / (2 pi Cgd), IDD = 8 ID) read at the nominal point and at the spec's tuned sign-off points,
checked by the bench. What it found: CMRR and f1deg trade through L (f1deg falls below 100 MHz near
L = 0.42 um for both devices, CMRR needs about 0.4 um for 25 dB), a longer nfet buys CMRR cheaper
than a longer pfet, and a pfet narrower than the nfet (Wp/Wn = 0.75) lifts CMRR at the hot corner;
W alone sets GMD, aimed at 110 uS at the point of least GMD. The schematic inv6.sch is drawn from
the sizing by a Jinja2 template with the kit's xschem symbols, and xschem netlists it.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from .. import pdk

NAME = "inv6"
PORTS = ("inp", "inm", "outp", "outm", "vdd", "vss")


@dataclass(frozen=True)
class Inverter:
    """One inverter In: its index (as in the paper's Fig. 5), input net and output net."""

    index: int
    inp: str
    out: str


# Fig. 5 of the reference, derived in the module docstring.
INVERTERS = (
    Inverter(1, "inp", "a"),
    Inverter(2, "inm", "outp"),
    Inverter(3, "a", "a"),
    Inverter(4, "a", "outp"),
    Inverter(5, "inm", "a"),
    Inverter(6, "inp", "outm"),
    Inverter(7, "a", "a"),
    Inverter(8, "a", "outm"),
)

# The inverter that drives outp from inm (I2): (gmN + gmP)/2 of its devices is GMD from the
# operating point. Given as (gate net, drain net) so that extracted netlists are searched alike.
GMD_NETS = ("inm", "outp")


@dataclass(frozen=True)
class Sizing:
    """Device sizes in um and fingers: every inverter has the same nfet and pfet."""

    wn: float
    ln: float
    wp: float
    lp: float
    nfn: int = 1
    nfp: int = 1


SIZING_FILE = Path(__file__).with_name("inv6.sizing.toml")
SCHEMATIC_FILE = Path(__file__).with_name("inv6.sch")
# xschem symbols of the ports, in port order (the order of the .subckt line)
PIN_SYMBOL = {"inp": "ipin.sym", "inm": "ipin.sym", "outp": "opin.sym", "outm": "opin.sym",
              "vdd": "iopin.sym", "vss": "iopin.sym"}
# The kit symbols' own source/drain area and perimeter expressions (SD_EXT = 0.29 um, see pdk)
FET_PROPS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


def load_sizing(path: Path | str = SIZING_FILE) -> Sizing:
    """The sizing file: [nfet] and [pfet] with w, l (um) and nf."""
    import tomllib

    from ..errors import UsageError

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


def _device(width: float, length: float, nf: int = 1) -> dict:
    """W, L and the source/drain geometry the kit's symbols compute, for a single device."""
    ext = pdk.SD_EXT
    fw = width / nf
    return {"w": width, "l": length, "nf": nf,
            "ad": round((nf + 1) // 2 * fw * ext, 6), "as": round((nf + 2) // 2 * fw * ext, 6),
            "pd": round(2 * ((nf + 1) // 2) * (fw + ext), 6),
            "ps": round(2 * ((nf + 2) // 2) * (fw + ext), 6)}


def schematic(sizing: Sizing | None = None) -> str:
    """The xschem schematic of inv6 with the kit's nfet_01v8/pfet_01v8 symbols."""
    sizing = sizing or load_sizing()
    env = Environment(loader=FileSystemLoader(Path(__file__).with_name("templates")),
                      undefined=StrictUndefined, keep_trailing_newline=True)
    return env.get_template("inv6.sch.j2").render(
        name=NAME, ports=PORTS, inverters=INVERTERS, s=sizing, pin_symbol=PIN_SYMBOL,
        fet_props=FET_PROPS, sizing_file=SIZING_FILE.name)


def netlist(sizing: Sizing | None = None, lvs: bool = False) -> str:
    """The SPICE subckt inv6 as xschem netlists the schematic: the committed inv6.sch (the
    signed-off view) by default, or one drawn from `sizing`."""
    from ..xschem import netlist as xschem_netlist

    text = SCHEMATIC_FILE.read_text() if sizing is None else schematic(sizing)
    return xschem_netlist(NAME, text, lvs=lvs)
