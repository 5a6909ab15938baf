"""inv6: the inverter-only fully differential OTA of Barthelemy et al. 2008.

Reference: ../shared/references/000_a5246f904483c4ed.txt, Sect. 3.2, Fig. 5, Eq. 3.

How many inverters. Eq. 3 takes the node-A resistance as RA = 1/(2 gm): two diode-connected
inverters (I3, I7) load the single shared node A. A settles at -(Vin+ + Vin-)/2 only if the current
into it is -gm (Vin+ + Vin-), i.e. two inverters drive it, I1 from Vin+ and I5 from Vin-. Each
output is the sum of two inverters, Iout+ = I2(Vin-) + I4(A) and Iout- = I6(Vin+) + I8(A), which
gives Iout+ = (gm/2)(Vin+ - Vin-) with gm = gmN + gmP of one inverter. That is I1..I8: eight
identical inverters. The command name stays `inv6` as users type it. The paper's power figure
agrees: 8 x 40 uA x 2.5 V = 800 uW (Table 2).

Hand sizing (tt, 27 C, VDD = 1.8 V; figures from ngspice sweeps of one inverter and of the cell):
  * Vthn + |Vthp| is about 1.58 V, so at 1.8 V both devices sit in weak/moderate inversion and one
    inverter reaches gm/ID of about 26 /V: the current budget (400 uA / 8 = 50 uA) is not binding.
  * CMRR = GMD / GCM = (gm/2) / (2 gd) = gm / (4 gd): 25 dB needs gm/gd >= 71 (one inverter gave
    68 at L = 0.30, 79 at 0.35, 92 at 0.40). A0 came out about 6 dB above CMRR in the cell.
  * The 1-degree phase of GMD comes from the drain-gate transcapacitance of I2/I6, which scales with
    L, not W: f1deg was 200 MHz at L = 0.30, 148 MHz at 0.35, 115 MHz at 0.40 (limit 100 MHz).
  * CMRR and f1deg trade against each other through L. A longer nfet buys more CMRR for less
    f1deg than a longer pfet: Ln = 0.40, Lp = 0.35 gave CMRR 26.4 dB and f1deg 138 MHz, where
    0.35/0.35 gave 26.1 dB / 148 MHz and 0.40/0.40 gave 27.3 dB / 115 MHz.
  * Held over corners and temperature as the cell is used (VDD tuned so that GMD stays at its
    nominal value, see spec/gm100u.toml [tuning]), CMRR is lowest hot: 0.40/0.35 gave 24.75 dB at
    ff 125 C, below the 25 dB row. Ln = 0.45 lifts the worst tuned point to 25.2 dB and costs f1deg
    (worst 117 MHz, ss -40 C) and some GMD (144 uS nominal, still 44 % above the row); 0.42/0.36
    gave 25.1 dB / 118 MHz, 0.40/0.38 25.3 dB / 114 MHz.
  * W sets GMD alone (at fixed L, gm and the capacitances scale together): Wn = 3.4, Wp = 4.5 give
    GMD of about 144 uS (44 % above the limit) at about 90 uA in all.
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
