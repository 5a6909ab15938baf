"""vpair: a fourth Gm cell of rainv's own, aimed at the row inv6 fails, CMRR at 3 sigma over
mismatch, while keeping f1deg >= 100 MHz, GMD 100 uS and tuning by the supply.

Hand analysis, written before it was sized (the figures are inv6's, rainv/cells/inv6.py pelgrom
and mismatch_bounds, at tt 27 C). With the outputs held an inverter cell rejects the common mode by
the balance of its inverters' gm: GCM = 2 gd + gm (e4 - e2 + (e1 + e5)/2 - (e3 + e7)/2), each e an
inverter's relative gm error (sigma 2.6 %), so GCM at 3 sigma is gm / 13 against the gm / 35.6
that 25 dB allows. What removes the common-mode current must not be a match of two devices:
  1. Larger node-A inverters (I1, I3, I5, I7 k times wider; they do not set f1deg) take their
     terms out, but e4 - e2 stays: GCM_3s >= 2 gd + 3 sqrt(2) gm e = 0.11 gm + 2 gd, so CMRR at
     3 sigma <= 13 dB for any k. The I2/I4 balance is the limit, not area.
  2. A tail under the inverters (nfets of I2 and I6 on one tail, pfets on another) makes the
     common path high-impedance, but stacks two tails with an inverter: VDD >= VDSAT + VGSn +
     VSGp + VDSAT, about 1.75 V at tt and 2.0 V at ss -40 C, past the 1.95 V rating. A tail under
     the nfets alone leaves the pfets' common-mode current, balanced by matching again (about
     20 dB at 3 sigma with gmP / gm = 1/3).
  3. Kept: drop the pfets from the signal path. One nmos pair on a long-L tail, with pmos loads
     set by a common-mode feedback, takes its GMD = gm/2 from the nfet alone; with the outputs
     held a common-mode input moves the tail node with it, and only the tail's output conductance
     passes current: GCM = gds_B/2 + gds (e1 - e2)/2, with gds << gm, so CMRR rests on the tail,
     about 30 dB, and mismatch moves it by tenths of a dB. f1deg = tan(1 deg) gm / (2 pi Cgd) of
     the nfet alone, faster than an inverter's nfet and pfet together.
Supply tuning: the tail mirrors a bias branch drawn from the supply, a pmos diode over an nmos
diode (an inverter with its input on its output, long devices): its current at VDD sets I0, so
VDD tunes GMD as in the inverter cells. Why it tunes within 1.60-1.95 V (1.63 to 1.93 V over the
15 corner and temperature points) where inv6 needs 1.956 V: the pair sits near strong inversion
(gm/ID about 6 /V), where the current that holds its gm grows with temperature (about as T^1.5,
the mobility) nearly as fast as the bias stack's current at a fixed supply, so the supply moves
less; an inverter in moderate inversion needs its current to follow T alone.
Sizing (vpair.sizing.toml, written by `rainv size`): as diffpair's, the THD row setting a tail
of about 100 uA and so GMD near 290 uS; the bias stack MP 14/2 um over MA 6/2 um draws about
4.4 uA at 1.8 V.

The circuit, its hand equations and its search are shared with diffpair (rainv/cells/pairs.py);
vpair differs only in its bias branch (MP over MA, no ibias port).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from . import pairs
from .inverters import PORTS  # noqa: F401
from .pairs import CM_LOOP, CM_REF, GMD_KINDS, OP_DEVICES, SIZE_POINTS, SIZED_ROWS, Sizing  # noqa: F401

NAME = "vpair"
TITLE = ("supply-tuned nmos pair on a long tail, pmos loads set by a two-pair common-mode "
         "feedback, bias drawn from the supply")
KNOB = "vdd"
HAS_LAYOUT = False
SIZING_FILE = Path(__file__).with_name("vpair.sizing.toml")
SCHEMATIC_FILE = Path(__file__).with_name("vpair.sch")


# The sizing file, its writer, the devices drawn from it, the schematic (xschem's, from the
# devices), the netlist xschem writes of it and the gate area (rainv/cells/pairs.py).
load_sizing, sizing_toml, devices, schematic, netlist, area_um2 = pairs.cell_functions(
    NAME, TITLE, PORTS, True, SIZING_FILE, SCHEMATIC_FILE)


def hand_at(n, p, s: Sizing, vdd: float) -> dict:
    """vpair's figures at one supply: the bias stack's current there, then pairs.hand_at."""
    return pairs.hand_at(n, p, s, vdd, pairs.stack_current(n, p, s, vdd), supply=True)


def size_search(tabs: dict, points: list[tuple[str, float]], spec, say) -> dict:
    """pairs.search around the committed sizing, VDD tuned at each point over the spec's
    [tuning] range (15 steps)."""
    base = load_sizing()
    t = spec.tuning

    def knob_of(s):
        return float(spec.conditions["vdd_V"]), list(np.linspace(t["min_V"], t["max_V"], 15))

    return pairs.search(NAME, tabs, points, spec, say, True, base, knob_of)
