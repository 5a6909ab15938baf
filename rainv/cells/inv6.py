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
    """Device sizes in um: every inverter has the same nfet and pfet (one finger each)."""

    wn: float = 3.4
    ln: float = 0.45
    wp: float = 4.5
    lp: float = 0.35


SIZING = Sizing()


def device_name(kind: str, index: int) -> str:
    """Instance name of the nfet ('n') or pfet ('p') of inverter `index`."""
    return f"XM{kind.upper()}{index}"


def _device(width: float, length: float) -> dict:
    ext = pdk.SD_EXT
    area = round(width * ext, 6)
    perim = round(2 * (width + ext), 6)
    return {"w": width, "l": length, "ad": area, "as": area, "pd": perim, "ps": perim}


def netlist(sizing: Sizing = SIZING) -> str:
    """The SPICE subckt inv6, ad/as/pd/ps on every device."""
    env = Environment(
        loader=FileSystemLoader(Path(__file__).with_name("templates")),
        undefined=StrictUndefined,
        keep_trailing_newline=True,
    )
    return env.get_template("inv6.spice.j2").render(
        name=NAME,
        ports=PORTS,
        inverters=INVERTERS,
        nfet=pdk.NFET,
        pfet=pdk.PFET,
        n=_device(sizing.wn, sizing.ln),
        p=_device(sizing.wp, sizing.lp),
        device_name=device_name,
    )
