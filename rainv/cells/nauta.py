"""nauta: Nauta's transconductor as Barthelemy et al. 2008 draws it (Sect. 3.4, Fig. 7, Eq. 5).

Reference: Barthelemy et al. 2008, Sect. 3.4, Fig. 7, Eq. 5. Arya 2013 treats the same cell at
length (Sect. 3.2, Fig. 3.1) and sets it beside inv6 (Sect. 3.3.4, Fig. 3.3, Eq. 3.5 and 3.6).

Six identical inverters. I1 (from Vin+) drives OUT- and I2 (from Vin-) drives OUT+: they carry the
signal. The other four set the output common mode and cancel the output conductance: I5 and I6
are diode-connected at OUT+ and OUT-, I3 and I4 are cross-coupled (OUT+ drives OUT-, OUT- drives
OUT+). For a differential output the cross-coupled pair's -gm cancels the diodes' +gm and the
output sees only 3 gd (R0 = 1/(3gd), high); for a common-mode output both add, 2gm, and hold the
common mode in voltage mode. With the outputs held (current mode, Z -> 0) nothing cancels the
signal inverters' common-mode current: GCM = gm / (1 + 2 gm Z') tends to gm while GMD = gm/2, so
CMRR is near -6 dB whatever the sizing. Tuned by its supply, like inv6.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

from . import inverters as inv
from .inverters import Inverter, Sizing, device_name, sizing_toml  # noqa: F401

NAME = "nauta"
TITLE = "Nauta's transconductor (Fig. 7 of Barthelemy et al. 2008)"
PORTS = inv.PORTS
KNOB = "vdd"
HAS_LAYOUT = False

INVERTERS = (
    Inverter(1, "inp", "outm"),
    Inverter(2, "inm", "outp"),
    Inverter(3, "outp", "outm"),
    Inverter(4, "outm", "outp"),
    Inverter(5, "outp", "outp"),
    Inverter(6, "outm", "outm"),
)
GMD_NETS = ("inm", "outp")
# No common-mode loop beyond a node: the diode-connected I5 and I6 hold each output's common mode
# at the node itself (a diode, not a loop through other nodes), so there is no loop to break.
CM_LOOP = None
CM_LOOP_ABSENT = "no common-mode loop: diode-connected inverters hold the outputs at their node"
SIZING_FILE = Path(__file__).with_name("nauta.sizing.toml")
SCHEMATIC_FILE = Path(__file__).with_name("nauta.sch")
# CMRR cannot be met by this topology in current mode (about -6 dB): the sizing designs for the rest.
SIZED_ROWS = ("gmd_uS", "idd_uA", "a0_dB", "f1deg_MHz")


def hand(x: dict) -> dict:
    """Nauta's figures from one inverter: GMD = gm/2, GCM = gm (outputs held), CMRR = -6 dB,
    A0 = GMD R0 with R0 = 1/(3gd) (I2, I4 and I5 at OUT+ in differential mode), f1deg from the
    Cgd of the inverter driving the output, IDD = 6 ID."""
    gm, gd = x["gm"], x["gd"]
    return {"gmd_uS": gm / 2 * 1e6, "gcm_uS": gm * 1e6,
            "cmrr_dB": 20 * np.log10(np.asarray(gm / 2) / gm),
            "a0_dB": 20 * np.log10(gm / 2 / (3 * gd)),
            "f1deg_MHz": inv.TAN1 * gm / (2 * math.pi * x["cgd"]) / 1e6,
            "idd_uA": len(INVERTERS) * x["id"] * 1e6}


# The sizing file, the schematic drawn from it, the netlist xschem writes of it (the committed
# nauta.sch by default) and the device area.
load_sizing, schematic, netlist, area_um2 = inv.cell_functions(
    NAME, TITLE, INVERTERS, SIZING_FILE, SCHEMATIC_FILE)


def size_search(tabs: dict, points: list[tuple[str, float]], spec, say,
                narrow: bool = False) -> dict:
    """`rainv size`: the search of rainv.size over Ln, Lp and Wp/Wn on hand()."""
    from .. import size

    return size.size_inverter_cell(sys.modules[__name__], tabs, points, spec, say, narrow)
