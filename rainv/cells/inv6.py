"""inv6: the inverter-only fully differential OTA of Barthelemy et al. 2008, Sect. 3.2, Fig. 5.

Reference: Barthelemy et al. 2008, Sect. 3.2, Fig. 5, Eq. 3.

How many inverters. Eq. 3 takes the node-A resistance as RA = 1/(2 gm): two diode-connected
inverters (I3, I7) load the single shared node A. A settles at -(Vin+ + Vin-)/2 only if the current
into it is -gm (Vin+ + Vin-), i.e. two inverters drive it, I1 from Vin+ and I5 from Vin-. Each
output is the sum of two inverters, Iout+ = I2(Vin-) + I4(A) and Iout- = I6(Vin+) + I8(A), which
gives Iout+ = (gm/2)(Vin+ - Vin-) with gm = gmN + gmP of one inverter. That is I1..I8: eight
identical inverters. The command name stays `inv6` as users type it. The power figure of
Barthelemy et al. 2008 (Sect. 3.5, Table 2) agrees: 8 x 40 uA x 2.5 V = 800 uW.

Sizing. The sizes are data, inv6.sizing.toml, written by `rainv size` (rainv/size.py): a hand
analysis on gm/ID tables of the kit's devices (GMD = gm/2, CMRR = A0 = gm/4gd, f1deg = tan(1 deg)
gm / (2 pi Cgd), IDD = 8 ID) read at the nominal point and at the spec's tuned sign-off points,
checked by the bench. What it found: CMRR and f1deg trade through L (f1deg falls below 100 MHz near
L = 0.42 um for both devices, CMRR needs about 0.4 um for 25 dB), a longer nfet buys CMRR cheaper
than a longer pfet, and a pfet narrower than the nfet (Wp/Wn = 0.75) lifts CMRR at the hot corner;
W alone sets GMD, aimed at 110 uS at the point of least GMD, read at its 3-sigma side over
local mismatch (the hand Pelgrom spread there). The schematic inv6.sch is drawn from
the sizing by a Jinja2 template with the kit's xschem symbols, and xschem netlists it.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

from ..benches.headroom import Unsaturated
from . import inverters as inv
from .inverters import (FET_PROPS, PIN_SYMBOL, PORTS, Dummy, Inverter, Sizing,  # noqa: F401
                        device as _device, device_name, sizing_toml)

NAME = "inv6"
TITLE = "inverter-only fully differential OTA (Barthelemy et al. 2008, Fig. 5)"
KNOB = "vdd"
HAS_LAYOUT = True

# Barthelemy et al. 2008, Sect. 3.2, Fig. 5, derived in the module docstring.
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

# The layout's dummy columns, one at each end of the row: an nfet tied to vss and a pfet tied to
# vdd each (rainv/layout/inv6.py draws them, the schematic carries them for LVS).
DUMMIES = (Dummy("DN1", "n", "vss"), Dummy("DP1", "p", "vdd"),
           Dummy("DN2", "n", "vss"), Dummy("DP2", "p", "vdd"))
# The devices not meant to be saturated (rainv.benches.headroom): the dummies alone. Gate, drain
# and source on one rail, each is off with no VDS at all; its job, to give the end columns the
# neighbours the active ones see, holds in any state. Every inverter, the diodes of node A too, is
# meant to be saturated: an inverter at its trip point with VDS = vcm (nfet) and VDD - vcm (pfet)
# far above its VDSAT of about 0.1 V in moderate inversion.
UNSATURATED = tuple(Unsaturated(f"XM{d.name}", d.net, d.net, d.net,
                                "dummies: gate, drain and source on their rail, off")
                    for d in DUMMIES)

# The inverter that drives outp from inm (I2): (gmN + gmP)/2 of its devices is GMD from the
# operating point. Given as (gate net, drain net) so that extracted netlists are searched alike.
GMD_NETS = ("inm", "outp")
# The cell's own common-mode node: I1 and I5 drive A from the inputs, I3 and I7 load it, so A
# sits at the inputs' level exactly when those four are at their trip point. The benches take
# that input level as vcm: the hold currents' own zero is ill-conditioned (their common-mode
# slope is only 2 gd, the cell's rejection), and under mismatch it wanders by hundreds of mV.
CM_NODE = "a"
# No common-mode loop: the outputs drive no node of the cell (their common mode with the outputs
# open is set by I2, I4, I6 and I8 at their trip point), so there is no loop to break.
CM_LOOP = None
CM_LOOP_ABSENT = "no common-mode loop: the outputs drive no node of the cell"
SIZING_FILE = Path(__file__).with_name("inv6.sizing.toml")
SCHEMATIC_FILE = Path(__file__).with_name("inv6.sch")
# The rows the sizing designs for (all of the specified binding rows that a hand figure gives).
SIZED_ROWS = ("gmd_uS", "idd_uA", "cmrr_dB", "a0_dB", "f1deg_MHz")


def hand(x: dict) -> dict:
    """inv6's figures from one inverter's gm, gd, Cgd and ID (Barthelemy et al. 2008,
    Sect. 3.2, Eq. 3 and Sect. 3.5, Eq. 6): GMD = gm/2, GCM = 2gd, CMRR = A0 = gm/(4gd)
    (R0 = 1/(2gd) at OUT+), f1deg from the Cgd of the inverter driving the output (node A is quiet
    under a differential drive), IDD = 8 ID."""
    gm, gd = x["gm"], x["gd"]
    return {"gmd_uS": gm / 2 * 1e6, "gcm_uS": 2 * gd * 1e6,
            "cmrr_dB": 20 * np.log10(gm / (4 * gd)), "a0_dB": 20 * np.log10(gm / 2 / (2 * gd)),
            "f1deg_MHz": inv.TAN1 * gm / (2 * math.pi * x["cgd"]) / 1e6,
            "idd_uA": len(INVERTERS) * x["id"] * 1e6}


# The sizing file, the schematic drawn from it (with the dummies, for LVS), the netlist xschem
# writes of it (the committed inv6.sch, the signed-off view, by default) and the device area.
load_sizing, schematic, netlist, area_um2 = inv.cell_functions(
    NAME, TITLE, INVERTERS, SIZING_FILE, SCHEMATIC_FILE, DUMMIES)


def size_search(tabs: dict, points: list[tuple[str, float]], spec, say,
                narrow: bool = False) -> dict:
    """`rainv size`: the search of rainv.size over Ln, Lp and Wp/Wn on hand(), and how long L may
    get before the f1deg row binds (f1deg and CMRR with Ln = Lp = L at the nominal point)."""
    from .. import size

    me = sys.modules[__name__]
    found = size.size_inverter_cell(me, tabs, points, spec, say, narrow)
    found["lengths"] = size.f1deg_vs_length(size.Point(*points[0], tabs, me), spec)
    return found


def pelgrom(sizing: Sizing | None = None, tables: dict | None = None, load_ohm: float = 20e3,
            corner: str = "tt", temp: float = 27.0, vdd: float = 1.8) -> dict:
    """Hand Pelgrom estimate of inv6's matching at the nominal point (the spec's Monte Carlo
    limits come from it).

    sigma(Vth) of a device = A * f(W, L) / sqrt(W L), A the kit's sw_mm_vth0 (3.356 mV um for the
    nfet, 5.856 for the pfet) and f the nfet model's geometry factor (1 for the pfet). One
    inverter's trip point moves by sigma_t = sqrt((gmN sN)^2 + (gmP sP)^2) / gm. vcm is node A's
    level, the mean trip of I1, I3, I5 and I7; GMD is I2's (gmN + gmP)/2, moved by its own
    thresholds (d ln gm / dV from the tables) and by vcm. An output hold carries its two
    inverters' trips against vcm: sqrt(3) gm sigma_t. The output common mode with a load R to vcm
    on each output: the four output inverters' trips against vcm, i_cm = sqrt(2) gm sigma_t,
    over 1/R + 2 gd. CMRR at 3 sigma: GMD = gm/2 over GCM at 3 sigma (below).

    f1deg's spread. Under a differential drive node A is quiet only while I1 and I5 match: their
    gm difference leaks delta = (gm1 - gm5) / (gm3 + gm7) of the input into A (sigma e / sqrt(2),
    e one inverter's relative gm error), and I4 passes it to OUT+ through node A's pole
    fA = (gm3 + gm7) / (2 pi C_A). That adds a phase of delta f / fA radians, either sign, beside
    the 1 degree at f1deg the gate-drain zero gives: f1deg = 1 / (1 / f1 + delta (180/pi) / fA),
    a relative sigma of (e / sqrt(2)) (180/pi) f1 / fA. C_A: the gates of I3, I4, I7 and I8
    (Cgg) and the drain junctions of I1, I3, I5 and I7 (pdk.drain_junction at vcm)."""
    from .. import lut, pdk
    from ..size import Point

    s = sizing or load_sizing()
    if tables is None:
        lut.build([(corner, temp)], say=lambda text: None)
        tables = lut.tables([(corner, temp)])
    point = Point(corner, temp, tables)
    v = float(point.vcm(s, [vdd])[0])

    def q(table, name, length, width, vgs):
        return float(table.at_many(name, length, [vgs], width=width)[0])

    fn = ((0.008 * 8 / s.ln + 0.992) * (0.035 * 7 / s.wn + 0.965)
          * (0.001 * 56 / (s.wn * s.ln) + 0.999))
    sn = pdk.MM_VTH0[pdk.NFET] * fn / math.sqrt(s.wn * s.ln)
    sp = pdk.MM_VTH0[pdk.PFET] / math.sqrt(s.wp * s.lp)
    gmn = q(point.n, "gm", s.ln, s.wn, v)
    gmp = q(point.p, "gm", s.lp, s.wp, vdd - v)
    gd = q(point.n, "gds", s.ln, s.wn, v) + q(point.p, "gds", s.lp, s.wp, vdd - v)
    gm = gmn + gmp
    cgd = q(point.n, "cgd", s.ln, s.wn, v) + q(point.p, "cgd", s.lp, s.wp, vdd - v)
    cgg = q(point.n, "cgg", s.ln, s.wn, v) + q(point.p, "cgg", s.lp, s.wp, vdd - v)
    c_drain = pdk.drain_junction(pdk.NFET, s.wn, v) + pdk.drain_junction(pdk.PFET, s.wp, vdd - v)
    dv = 1e-3
    kn = math.log(q(point.n, "gm", s.ln, s.wn, v + dv) / q(point.n, "gm", s.ln, s.wn, v - dv)) / (2 * dv)
    kp = math.log(q(point.p, "gm", s.lp, s.wp, vdd - v + dv)
                  / q(point.p, "gm", s.lp, s.wp, vdd - v - dv)) / (2 * dv)
    sigma_t = math.hypot(gmn * sn, gmp * sp) / gm
    sigma_vcm = sigma_t / 2                      # mean of four trips
    # GMD: I2's own thresholds, and vcm moving both devices (nfet up, pfet down)
    own = math.hypot(gmn * kn * sn, gmp * kp * sp) / gm
    common = abs(gmn * kn - gmp * kp) / gm * sigma_vcm
    gmd_sigma = math.hypot(own, common)
    # the common-mode hold current (mean of the two outputs): four output trips against vcm, itself
    # the mean of four: var = gm^2 (4 + 16/4) sigma_t^2 / 4
    i_cm = math.sqrt(2) * gm * sigma_t
    vocm = i_cm / (1 / load_ohm + 2 * gd)
    # GCM (outp's current over the input common mode): I2 from the input and I4 from A, with A
    # at -(gm1 + gm5)/(gm3 + gm7) of the input; each gm off by its own relative error e_k:
    # GCM = 2 gd + gm (e4 - e2 + (e1 + e5)/2 - (e3 + e7)/2), sigma sqrt(3) gm e
    gcm_3s = 2 * gd + 3 * math.sqrt(3) * gm * own
    # f1deg: the gate-drain zero of I2, and node A's pole under I1/I5's mismatch
    f1 = inv.TAN1 * gm / (2 * math.pi * cgd)
    c_a = 4 * cgg + 4 * c_drain
    f_a = 2 * gm / (2 * math.pi * c_a)
    f1_sigma = own / math.sqrt(2) * math.degrees(1.0) * f1 / f_a
    return {"sigma_vth_n_V": sn, "sigma_vth_p_V": sp, "sigma_trip_V": sigma_t,
            "gm_sigma_pct": own * 100, "gm_uS": gm * 1e6, "gd_uS": gd * 1e6,
            "cmrr_dB": 20 * math.log10(gm / (4 * gd)),
            "f1deg_MHz": f1 / 1e6, "c_a_fF": c_a * 1e15, "f_a_MHz": f_a / 1e6,
            "f1deg_sigma_pct": f1_sigma * 100,
            "sigma_vcm_V": sigma_vcm, "gmd_sigma_pct": gmd_sigma * 100,
            "vocm_3s_mV": 3 * vocm * 1e3, "i_hold_sigma_uA": math.sqrt(3) * gm * sigma_t * 1e6,
            "gcm_3s_uS": gcm_3s * 1e6, "cmrr_3s_dB": 20 * math.log10(gm / 2 / gcm_3s)}


SCALES = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0)


# Where a member of the scaled family must still hold its nominal rows: the nominal point and the
# hot end of the tuning, where the CMRR is lowest (ff 125 C, the tuning's 1.60 V floor).
HOT_END = ("ff", 125.0, 1.60)


def mismatch_bounds(sizing: Sizing | None = None, tables: dict | None = None,
                    target_db: float = 25.0, f1deg_min_MHz: float = 100.0,
                    margin_db: float = 0.5) -> dict:
    """What area CMRR >= target_db at 3 sigma needs and what f1deg is left there; the best CMRR
    at 3 sigma while f1deg holds; and the best f1deg at 3 sigma any area gives. The hand analysis
    behind spec/unmet.toml's entries on cmrr_dB@mc and f1deg_MHz@mc.

    The family: W and L of every device scaled by s (area s^2), at the same W/L, so that ID, gm
    and gm/ID nearly hold (GMD within 10 % over the family). pelgrom() reads each member on the
    gm/ID tables: sigma(Vth) and e fall as 1/s (Pelgrom), gd as about 1/s (channel-length
    modulation), so GCM at 3 sigma, 2 gd + 3 sqrt(3) gm e, falls as about 1/s and the linear CMRR
    at 3 sigma rises as s (20 dB a decade). f1deg = tan(1 deg) gm / (2 pi Cgd) falls as about
    1/s^2: I2's Cgd in moderate inversion is mostly its intrinsic part, which grows with W L (the
    overlap, with W alone, is the smaller part). So CMRR_3s^2 x f1deg, not CMRR_3s x f1deg, is
    what the process and the inversion level fix. Beyond the tables' longest L the power laws
    fitted to the members from s = 1 on carry the figures on. The best CMRR at 3 sigma is read
    among the members that keep f1deg and the nominal CMRR (gm / 4 gd) at their limits; f1deg at
    3 sigma, f1 (1 - 3 sigma_rel) with pelgrom's sigma_rel (node A's leak), among the members
    that keep the nominal CMRR: shrinking raises f1 as 1/s^2 faster than the spread grows, but
    the nominal CMRR falls with L. "Keep" is with `margin_db` (rainv size's) at the nominal point
    and at HOT_END."""
    from .. import lut

    s0 = sizing or load_sizing()
    points = [("tt", 27.0), HOT_END[:2]]
    if tables is None:
        lut.build(points, say=lambda text: None)
        tables = lut.tables(points)
    longest = max(tables[("nfet", "tt", 27.0)].lengths)
    rows = []
    for s in SCALES:
        if max(s0.ln, s0.lp) * s > longest:
            break
        member = Sizing(s0.wn * s, s0.ln * s, s0.wp * s, s0.lp * s)
        h = pelgrom(member, tables)
        hot = pelgrom(member, tables, corner=HOT_END[0], temp=HOT_END[1], vdd=HOT_END[2])
        rows.append({"s": s, "area_um2": area_um2(s0) * s * s, "gmd_uS": h["gm_uS"] / 2,
                     "cmrr_dB": min(h["cmrr_dB"], hot["cmrr_dB"]), "cmrr_3s_dB": h["cmrr_3s_dB"],
                     "f1deg_MHz": h["f1deg_MHz"],
                     "f1deg_3s_MHz": h["f1deg_MHz"] * (1 - 3 * h["f1deg_sigma_pct"] / 100)})
    big = [r for r in rows if r["s"] >= 1.0]
    ls = np.log([r["s"] for r in big])
    slope_cmrr = float(np.polyfit(ls, [r["cmrr_3s_dB"] / 20 * math.log(10) for r in big], 1)[0])
    slope_f1 = float(np.polyfit(ls, np.log([r["f1deg_MHz"] for r in big]), 1)[0])
    b = big[-1]
    reached = [r for r in rows if r["cmrr_3s_dB"] >= target_db]
    if reached:
        s_cmrr, f1_at = reached[0]["s"], reached[0]["f1deg_MHz"]
    else:
        s_cmrr = b["s"] * 10 ** ((target_db - b["cmrr_3s_dB"]) / 20 / slope_cmrr)
        f1_at = b["f1deg_MHz"] * (s_cmrr / b["s"]) ** slope_f1
    nominal_ok = [r for r in rows if r["cmrr_dB"] >= target_db + margin_db]
    fast = [r for r in nominal_ok if r["f1deg_MHz"] >= f1deg_min_MHz]
    best_cmrr = max(fast, key=lambda r: r["cmrr_3s_dB"]) if fast else None
    best_f1 = max(nominal_ok, key=lambda r: r["f1deg_3s_MHz"])
    return {"table": rows, "slope_cmrr": slope_cmrr, "slope_f1deg": slope_f1,
            "s_for_cmrr": s_cmrr, "area_um2_for_cmrr": area_um2(s0) * s_cmrr ** 2,
            "f1deg_at_cmrr_MHz": f1_at,
            "cmrr_3s_best_dB": best_cmrr["cmrr_3s_dB"] if best_cmrr else float("nan"),
            "s_best_cmrr": best_cmrr["s"] if best_cmrr else float("nan"),
            "f1deg_3s_best_MHz": best_f1["f1deg_3s_MHz"], "s_best_f1deg": best_f1["s"],
            "cmrr_reachable": bool(best_cmrr) and best_cmrr["cmrr_3s_dB"] >= target_db,
            "f1deg_3s_reachable": best_f1["f1deg_3s_MHz"] >= f1deg_min_MHz}
