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
VDD tunes GMD as in the inverter cells. Why it tunes within 1.60-1.95 V (1.62 to 1.94 V over the
15 corner and temperature points) where inv6 needs 1.956 V: the pair sits in moderate inversion
(gm/ID about 13 /V at tt 27 C), where the current that holds its gm grows with temperature nearly
as fast as the bias stack's current at a fixed supply, so the supply moves less. The tuning is
steep: GMD moves 4.5 % per 10 mV of supply at 1.8 V (275.5 to 301.6 uS over 1.79 to 1.81 V, tt
27 C) and 80.8 to 544.8 uS over 1.6 to 2.0 V (a ratio of 6.75), the supply current 28.6 to 380 uA
(`rainv bench vpair --vdd 1.6,1.7,1.79,1.8,1.81,1.9,2.0`): a tuning loop holds it to the 0.5 %
gate with a few mV of supply.

The cell as a filter uses it (the redesign; analysis first, then `rainv size`). Every device
must stay saturated with its outputs held at ref at every tuned point, and the feedback must
hold open outputs there over the whole tuning range. Read as a stack at one point, ref must lie
in a window:
  from below  ref >= VGS(pair at I0/2) + VDSAT(MB) + 50 mV         (the tail MB)
              ref >= VGS(sense device at Ic/4) + VDSAT(MT) + 50 mV (the feedback's tails)
  from above  ref <= pg + VGS(MF) - VDSAT(MF) - 50 mV, pg = VDD - VSG(load)  (MF)
              ref <= VDD - VSDAT(load) - 0.2 V - 50 mV             (the loads at the THD swing)
VGS(MF) - VDSAT(MF) is about MF's threshold (0.6 V with its body effect) whatever its size, so
the room MF keeps is pg + Vth(MF) - ref: the earlier form, with ref = VDD - VSG(MY) + VGS(MR) at
1.19 V and loads 68/2 um (pg 0.59 V at tt 27 C), left MF 6 to 31 mV; its ref also fell with the
tuned supply at the hot corners below the lower bounds, MT's and MB's (their triode: CMRR 14.5
and 20.4 dB at sf and ff 125 C). Read from the operating points of the 15 tuned points, the
window (its 50 mV margins included) is 0.27 to 0.43 V wide at -40 C but only 0.02 to 0.05 V at
125 C with loads 68/2 um, 0.13 to 0.17 V with 68/1 um: the hot end, where the tuned supply is
lowest (1.62 to 1.69 V), binds, and where ref sits there. Four changes follow from it:
  1. Loads 68/1 um instead of 68/2: a shorter pfet has a lower threshold, pg rises about 85 mV (0.67
     V at tt 27 C) and the window with it; the load's gds doubles but stays a fifth of the
     pair's (A0 32.9 dB at tt 27 C, 30.0 dB at the worst tuned point).
  2. ref from ground, not from VDD: an nmos diode MR (0.84/1 um) fed by q Ib (MQ, q = 2) and by
     MU, a pfet with its gate on vss. MQ's share rises with temperature (the tuned current) and
     MU's follows the supply (high at the cold end, where the tuned VDD is 1.94 V): the level
     sits at 0.98 to 1.10 V at every tuned point (ref by hand 1.00 to 1.12 V) instead of 0.91
     to 1.38 V, and the least headroom over the 15 points is 91.8 mV (MF1, sf 125 C); where MB
     is the least device it keeps at least 106 mV (ff 125 C).
  3. Each output its own sense pair (two-pair sensing) and each pair degenerated (a res_high_po
     of 45 um, about 50 kOhm, between the sources of MS and MF on split tails). With the outputs
     open, a die's input offset (sigma 2 mV) times the differential gain (about 39 dB) puts the
     outputs 0.2 to 0.4 V apart: a single sense pair reads that swing as a common-mode rise of
     v^2 / (2 Vov) (the square law: 224 mV over mismatch before), and a pair that runs out of range
     stops holding. Two pairs cancel the even term, the degeneration widens each one's range by
     its tail current times R: the open outputs' common mode over mismatch (seed 7, 40 runs)
     went from 224 to 49 mV at tt 27 C and from 105 to 41 mV at ff 125 C. The resistor carries
     no current at balance, so it costs no headroom; it costs an offset where the two tails of
     a pair mismatch (their difference times R): at 1.95 V, where the tails carry most, the
     offset grows with R (21 to 50 mV for R of 15 to 60 um at ff 125 C, on the shapes tried), so R is the balance
     of the two ends of the tuning range. At ss -40 C and 1.60 V the cell runs on 6.7 uA (GMD
     10.5 uS, the bias stack below its thresholds): its sense pairs' range is a few thermal
     voltages and the open outputs over mismatch leave by 135 mV (spec/unmet.toml).
  4. Compensation: a cap_mim_m3_1 of 100 fF (6.92 um a side) from each output to pg. The loop's two
     poles, pg (MG's 1/gm with the loads' gates) and the outputs (0.5 pF a side against their
     resistance), sit close under 37 dB of loop gain (41.8 to 43.5 degrees of margin with 2.7 fF,
     the least MIM, in the capacitors' place); the capacitors feed each output forward to pg, a
     zero in the left half plane below the crossing, and the margin is 86.9 degrees at least over
     the 15 tuned points (88.6 at tt 27 C, crossing 24.8 MHz). The cost: 100 fF more on each output
     in differential mode (pg is the common-mode node), a 1 % shift of a filter's f0 on a 10 pF
     integrating capacitor, and 2 x 48 um2 of MIM; the settling is faster, not slower: a common-
     mode step settles to 1 % in 0.05 cycles of its 1.5 MHz residue (33 ns) against 1.9 cycles of a
     24.6 MHz ring (77 ns) with 2.7 fF (filter bench, tt 27 C).
What the reference does not do: far above the tuned supply the window closes from above. At ff
125 C the supply current grows 3.7 times from the tuned 1.624 V to 1.95 V; ref (MR's VGS at that
current, and MU's share) rises faster than pg, and MF1/MF2 keep 102, 101, 72, 40 and 5 mV at
1.60 to 1.80 V and leave saturation above (-106 mV at 1.95 V). The open outputs still sit at
their level there (the cm_open_mV row, over the whole sweep), and no binding row reads those
fixed supplies, but the feedback's reference devices are not held saturated over the whole
range at the hot fast corner: that takes a reference whose VGS grows with the current as the
loads' VSG does, which this one, sized for the tuned points, does not.
The input's linearity (the stretch row thd_in_pct, 0.4 Vpp): the pair's VGS sits at the window's
lower edge. THD at 0.4 Vpp falls as the pair's overdrive grows, but each step of VGS comes out of
MB's room at the hot end: a pair of W 3 um instead of 10 reads THD 2.2 % at tt 27 C (5.8 % at
worst) but MB at -1.9 mV and CMRR 8.5 dB at ff 125 C; W 1.2 um reads 0.44 % at tt 27 C but 1.9 % at
ff -40 C, GMD 88 uS and MB at -78 mV at ss 125 C (the tuned bench of each shape). Reaching 1 % at
every point takes an overdrive near 0.35 V (x^2 / 32 of a square-law pair at 0.2 V peak), 0.25 V
more VGS than the window has at 125 C, or source degeneration, which compresses the supply tuning
(GMD tends to 1/(2R)). The cell keeps its pair and reads 9.2 % at tt 27 C (14 % at worst): the
filters' input stage needs a cell of its own for it.
Sizing (vpair.sizing.toml, written by `rainv size`): as diffpair's, the THD row setting a tail
of about 90 uA and so GMD near 290 uS; the bias stack MP 14/2 um over MA 6/2 um draws about
4.4 uA at 1.8 V.

The circuit, its hand equations and its search are shared with diffpair (rainv/cells/pairs.py);
vpair differs only in its bias branch (MP over MA, no ibias port).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from . import pairs
from .inverters import PORTS  # noqa: F401
from .pairs import (CM_LOOP, CM_REF, GMD_KINDS, OP_DEVICES, SIZE_POINTS, SIZED_ROWS,  # noqa: F401
                    UNSATURATED, Sizing)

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


def size_search(tabs: dict, points: list[tuple[str, float]], spec, say,
                narrow: bool = False) -> dict:
    """pairs.search around the committed sizing, VDD tuned at each point over the spec's
    [tuning] range (15 steps)."""
    base = load_sizing()
    t = spec.tuning

    def knob_of(s):
        return float(spec.conditions["vdd_V"]), list(np.linspace(t["min_V"], t["max_V"], 15))

    return pairs.search(NAME, tabs, points, spec, say, True, base, knob_of, narrow)
