"""diffpair: the conventional wide-swing fully differential OTA a designer draws for 1.8 V: one
nmos pair on a long-L tail, pmos current-source loads whose gates a common-mode feedback of two
pairs sets, the outputs at the pair's drains. Its knob is the bias current: the bench supplies a
reference current into the diode MA (port ibias), and the tails mirror it.

The circuit, its hand equations (GMD = gm/2, GCM = gds_B/2 from the tail's output conductance,
A0 = GMD R0, f1deg from the pair's Cgd, IDD, output swing, the THD rule) and its `rainv size`
search are shared with vpair: rainv/cells/pairs.py. The traditional OTA of
Barthelemy et al. 2008, Sect. 3.3, Fig. 6 (nmos and pmos pairs stacked between two tails) was this
cell before: squeezed into 1.8 V it collapsed at ss -40 C (GMD 85 uS, CMRR 4.9 dB) with A0 near
15 dB, and it is not kept: it adds nothing to the table but a weakened rival.

Sizing (diffpair.sizing.toml, written by `rainv size`): the THD row sets the current. Each output
carries 10 uA at the THD bench's swing, so the pair's currents swing 20 uA: a tail of 100 uA
(k = 20 at Iref 5 uA) keeps the pair's third harmonic near x^2 / 12 = 0.3 %. At that current the
pair in moderate inversion (W/L 10/0.5 um) gives GMD about 315 uS, three times the row: GMD is
not what binds. L 0.5 um keeps its Cgd small (f1deg about 160 MHz); the tails are long (L 2 um)
for CMRR; the loads, the feedback, its reference and its compensation are vpair's (rainv/cells/
vpair.py gives their analysis). Device area about 730 um2 with the MIM capacitors and the
resistors, most of it the loads and the tail.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from . import pairs
from .pairs import (CM_LOOP, CM_REF, GMD_KINDS, OP_DEVICES, SIZE_POINTS, SIZED_ROWS,  # noqa: F401
                    UNSATURATED, Sizing)

NAME = "diffpair"
TITLE = ("wide-swing fully differential OTA: nmos pair on a long tail, pmos loads set by a "
         "two-pair common-mode feedback")
PORTS = ("inp", "inm", "outp", "outm", "vdd", "vss", "ibias")
KNOB = "ibias"
HAS_LAYOUT = False
SIZING_FILE = Path(__file__).with_name("diffpair.sizing.toml")
SCHEMATIC_FILE = Path(__file__).with_name("diffpair.sch")
# The knob's range around its nominal value, and the steps of its sweep (a factor of 4 in all).
KNOB_RANGE = (0.5, 2.0)
KNOB_SWEEP = 5


# The sizing file, its writer, the devices drawn from it, the schematic (xschem's, from the
# devices), the netlist xschem writes of it and the gate area (rainv/cells/pairs.py).
load_sizing, sizing_toml, devices, schematic, netlist, area_um2 = pairs.cell_functions(
    NAME, TITLE, PORTS, False, SIZING_FILE, SCHEMATIC_FILE)


def knob(sizing: Sizing | None = None) -> dict:
    """The reference current: nominal, range and sweep (A)."""
    s = sizing or load_sizing()
    nominal = s.iref_uA * 1e-6
    lo, hi = nominal * KNOB_RANGE[0], nominal * KNOB_RANGE[1]
    sweep = [float(v) for v in np.geomspace(lo, hi, KNOB_SWEEP)]
    return {"nominal": nominal, "min": lo, "max": hi, "sweep": sweep}


def hand_at(n, p, s: Sizing, vdd: float, iref: float) -> dict:
    """diffpair's figures at one supply and reference current (pairs.hand_at)."""
    return pairs.hand_at(n, p, s, vdd, iref, supply=False)


def size_search(tabs: dict, points: list[tuple[str, float]], spec, say,
                narrow: bool = False) -> dict:
    """pairs.search around the committed sizing, the reference current tuned at each point in
    KNOB_RANGE (9 steps)."""
    base = load_sizing()

    def knob_of(s):
        k = knob(s)
        return k["nominal"], list(np.geomspace(k["min"], k["max"], 9))

    return pairs.search(NAME, tabs, points, spec, say, False, base, knob_of, narrow)
