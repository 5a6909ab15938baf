"""What the differential-pair cells (diffpair, vpair) share: one nmos pair on a long-L tail, pmos
current-source loads whose gates a common-mode feedback sets, a reference for that feedback, and
a bias branch that sets the tail. The two cells differ in the bias branch only: diffpair takes a
reference current from the bench into a diode (its knob), vpair draws it from its own supply
through a pmos diode over an nmos diode (an inverter with its input on its output), so that the
supply tunes it like the inverter cells. Why the circuit has the form it has (its headroom over
the tuning range, the feedback's range and loop) is vpair's analysis: rainv/cells/vpair.py.

The circuit (drawn here, not copied; the textbook fully differential pair with a two-pair
common-mode feedback, Johns and Martin's form, each sense pair degenerated; fitted to 1.8 V and
to the tuning):
  MA      nmos diode at node nb carrying the bias current Ib
  MB      nmos tail of the pair, k times MA: I0 = k Ib; its drain tn
  M1, M2  nmos pair, gates inp / inm, drains outm / outp: the outputs
  M3, M4  pmos loads from vdd, gates at pg
  MS1,MF1 the outp sense pair: MS1 (gate outp, drain vdd, source tc1a) against MF1 (gate ref,
          drain pg, source tc1b), each on its own tail (MT1a, MT1b, kc/4 times MA) with the
          resistor R1 (res_high_po, lres long) between the two sources
  MS2,MF2 the outm sense pair alike (MT2a, MT2b, R2): together Ic = kc Ib
  MG      pmos diode at pg: the loads mirror it (kc/k as wide as a load)
  C1, C2  cap_mim_m3_1 from each output to pg (cc_fF): the loop's compensation
  MQ      a pmos mirror q times the bias pmos MP: q Ib into ref
  MU      a pmos from vdd to ref with its gate on vss: a current that follows the supply
  MR      an nmos diode from ref to vss: ref = VGS(MR at q Ib + I(MU)), the outputs' common mode
  MN, MP  (diffpair) MN mirrors MA into MP, a pmos diode at pb that MQ mirrors
  MP      (vpair) a pmos diode at nb over MA: Ib is the current of that stack at VDD
The feedback: an output common mode above ref takes current from MF1 and MF2, so MG and the loads
carry less and the outputs fall; it settles where MF1 and MF2 carry Ic/4 each, the outputs'
common mode at ref. Each output has a pair of its own: a differential output moves the two
pairs by equal and opposite amounts and, since a symmetric pair's current is odd in its input,
their sum into pg stays put however large the swing, as long as neither pair runs out of range.
Mismatched, MS1 and MS2 leak a differential output into the loads, which the spec's A0 (R0 = 1 /
(Y11 - Y12) at OUT+) reads. The resistor between each pair's two sources carries no current at
balance (its two tails match), so it costs no headroom, and widens the range a pair can take
before one side carries both tails (the open outputs' common mode over mismatch, vpair.py).
The benches read the cell at its own level: inputs = outputs = the voltage at which the held
outputs' common-mode DC current vanishes (not ref: the loop's offsets put the two apart by up to
a few tens of mV). ref is the level the feedback is designed to hold the outputs at (CM_REF):
the filter bench reports the level's distance from it; the loop is broken for its phase margin
at pg, between the diode MG (and MF1's and MF2's drains) and the loads' gates (CM_LOOP). Every
device but MU is meant to be saturated (UNSATURATED: MU is a MOS resistor).

Hand analysis (`hand_at`, on the gm/ID tables, read at VSB = 0; the nmos body effect of the pair
and of the sense devices added by GAMMA and PHI below):
  vcm     = ref, where MR's diode current equals q Ib and MU's current (VSG = VDD, VSD = VDD -
            ref, saturated or not) together
  tn      = vcm - VGS of the pair at I0/2;  tc = vcm - VGS of a sense device at Ic/4
  pg      = VDD - VSG of a load at I0/2 (MG carries Ic/2 at the loads' density)
  GMD     = gm / 2 of one pair device (Iout+ = gm (Vin- - Vin+) / 2)
  GCM     = gds_B / 2: with the outputs held a common-mode input moves tn with it, and only the
            tail's output conductance passes current; mismatch of the pair adds gds (e1 - e2) / 2,
            gds << gm, so the rejection rests on the tail, not on matching
  A0      = GMD R0, R0 = 1 / (gds_pair + gds_load) at OUT+ (the feedback is silent to a
            differential output)
  f1deg   = tan(1 deg) gm / (2 pi Cgd) of the pair device: its drain-gate capacitance feeds the
            input forward; tn is quiet under a differential drive while M1 and M2 match. Over
            mismatch their gm differ by delta and tn leaks delta of the input through its pole
            f_tn = 2 gm / (2 pi C_tn) (C_tn: the pair's Cgs, the tail's drain and the pair's
            source junctions): f1deg's relative sigma is sigma_delta (180/pi) f1 / f_tn, the same
            law as inv6's node A (a first-order figure: the bench's spread at tt 27 C is 1.35 to
            1.45 times it, the tail's own capacitance near its knee adding to C_tn)
  IDD     = the bias branch (twice for diffpair: MA's and MN's) + MR's current + I0 + Ic
  rooms   what each device that must be saturated keeps past VDSAT: the tail MB (tn), the
          feedback's tails (tc), MF (pg - tc), the loads at the top of the THD swing
  swing   an output may move from tn + VDSAT of the pair to VDD - VSDAT of the loads (the
            bench's swing_Vpp: the range of the outp hold voltage)
  THD     each output carries 10 uA at the THD bench's 0.8 Vpp into 20 kOhm, so the pair's
          currents swing 20 uA about I0 / 2: x = 20 uA / I0 gives a third harmonic of x^2 / 12
          (the tanh of a pair in weak inversion; x^2 / 32 in strong inversion), held under
          THD_HAND_MAX; the loads keep their VSDAT below VDD at the top of the 0.2 V swing
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from .. import pdk
from ..benches.headroom import Unsaturated
from ..errors import RainvError, UsageError
from . import netlister, parts
from .inverters import FET_PROPS, PIN_SYMBOL, TAN1

# Devices the benches read at the operating point: the pair device driving outp from inm and
# the load at outp; GMD from the operating point is the nfet's gm / 2.
OP_DEVICES = {"n": ("inm", "outp"), "p": ("pg", "outp")}
GMD_KINDS = ("n",)
# The level the common-mode feedback is designed to hold the outputs at (rainv.benches.filter
# reports the cell's own level against it, cm_ref_off_mV).
CM_REF = "ref"
# The common-mode loop, broken for its phase margin (rainv.benches.filter): at net pg, the loads'
# gates (these devices) on one side, the diode MG and MF's drain on the other.
CM_LOOP = ("pg", ("XM3", "XM4"))
SIZED_ROWS = ("gmd_uS", "idd_uA", "cmrr_dB", "a0_dB", "f1deg_MHz")
# The pair's lengths and widths `rainv size` reads (um; search)
PAIR_LENGTHS = (0.5, 0.65)
PAIR_WIDTHS = (6.0, 8.0, 10.0)
# MU, the pull-up of ref (gate on vss), is a MOS resistor: at the cold end of the tuning, where
# VDD is high and |Vtp| large, it is saturated; at the hot end VDD - ref falls below its VDSAT of
# VDD - |Vtp| and it conducts in triode. Either way its job is a current that grows with the
# supply, and the headroom it leaves the devices that must be saturated (MB, MF1, MF2) is what
# the row reads (rainv.benches.headroom).
UNSATURATED = (Unsaturated("XMU", "vss", "ref", "vdd",
                           "MOS resistor: ref's pull-up, gate on vss, in triode at the hot end "
                           "of the tuning by design"),)
# `rainv size` reads a pair cell at every corner and temperature, not only at the spec's points:
# its headroom binds where the spec's two tuned sign-off points do not look (the feedback's
# reference devices at sf 125 C, the pair's tail at the cold corners of a fast nfet).
SIZE_POINTS = tuple((c, t) for c in ("tt", "ss", "ff", "sf", "fs") for t in (-40.0, 27.0, 125.0))
# The THD rule: the pair's current swing (20 uA at the THD bench's 0.8 Vpp into 20 kOhm a side)
# as a fraction x of its tail current gives a third harmonic of x^2 / 12 (the tanh of a pair in
# weak inversion, the larger of the two limits), held to THD_HAND_MAX % (the row's 1 % less 20 %).
I_SWING = 20e-6
THD_HAND_MAX = 0.8
# Headroom kept (V) beyond each saturation voltage: the tail's, and the loads' at the top of the
# THD bench's swing (V_SWING a side).
HEADROOM_V = 0.05
V_SWING = 0.2
# The nmos body effect the tables (VSB = 0) leave out: dVth = GAMMA (sqrt(PHI + VSB) - sqrt(PHI)),
# fitted to nfet_01v8 (L 0.5 um) from VSB 0 to 0.8 V at tt 27 C (GAMMA 0.41 at -40 C and 0.45 at
# 125 C; the corners move it by under 1 %). MR's source sits at y (about 0.7 V), the pair's at tn.
GAMMA, PHI = 0.424, 0.8


def body(vsb: float) -> float:
    """The threshold's rise (V) of an nfet whose source is `vsb` above its body."""
    return GAMMA * (math.sqrt(PHI + max(vsb, 0.0)) - math.sqrt(PHI))


@dataclass(frozen=True)
class Sizing:
    """W, L in um: the pair (n), the loads (l), the bias nmos diode MA (a; the tail MB and the
    feedback's four tails MT1a, MT1b, MT2a, MT2b are k and kc/4 times as wide, same L), the bias
    pmos MP (b; MQ is q times as wide), ref's pull-up MU (u), the reference nmos diode MR (r),
    the sense devices (s: MS1, MS2, MF1, MF2 alike), the length of each sense pair's
    res_high_po_0p35 (lres); the compensation capacitor from each output to pg in fF (cc_fF, a cap_mim_m3_1
    drawn square); and the nominal reference current in uA (diffpair's knob; 0 for a cell that
    draws its own)."""

    wn: float
    ln: float
    wl: float
    ll: float
    wa: float
    la: float
    k: float
    kc: float
    wb: float
    lb: float
    q: float
    wr: float
    lr: float
    wu: float
    lu: float
    ws: float
    ls: float
    lres: float
    cc_fF: float
    iref_uA: float = 0.0


def load_sizing(path: Path | str) -> Sizing:
    path = Path(path)
    try:
        d = tomllib.loads(path.read_text())["devices"]
        sizing = Sizing(**{f: float(d[f]) for f in Sizing.__dataclass_fields__ if f in d})
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as exc:
        raise UsageError(f"sizing {path}: {exc}") from None
    values = asdict(sizing)
    if min(v for k, v in values.items() if k != "iref_uA") <= 0 or sizing.iref_uA < 0:
        raise UsageError(f"sizing {path}: sizes and ratios must be positive")
    if mim_side(sizing.cc_fF) < MIM_SIDE_MIN:
        raise UsageError(f"sizing {path}: cc_fF {sizing.cc_fF:g} is below the least MIM "
                         f"capacitor ({mim_fF(MIM_SIDE_MIN):.1f} fF, {MIM_SIDE_MIN} um a side)")
    return sizing


def sizing_toml(s: Sizing, header: str = "", with_iref: bool = True) -> str:
    lines = [header.rstrip()] if header else []
    lines += ["[devices]"] + [f"{k} = {v:g}" for k, v in asdict(s).items()
                              if with_iref or k != "iref_uA"]
    return "\n".join(lines) + "\n"


def _split(width: float) -> tuple[float, int]:
    """A device `width` um wide as devices in parallel: the width of each, and how many."""
    m = parts(width)
    return round(width / m, 4), m


# The kit's MIM capacitor (cap_mim_m3_1): C = MIM_F_UM2 (W + MIM_EDGE)(L + MIM_EDGE) at tt, W and
# L in um (its model, libs.ref/sky130_fd_pr/spice; no perimeter term), at least MIM_SIDE_MIN a
# side (capm.1). The cells draw it square.
MIM_F_UM2 = 2.0e-15
MIM_EDGE = 0.15
MIM_SIDE_MIN = 1.0


def mim_side(c_fF: float) -> float:
    """The side (um) of a square cap_mim_m3_1 of `c_fF` fF, to 0.01 um."""
    return round(math.sqrt(max(c_fF, 0.0) * 1e-15 / MIM_F_UM2) - MIM_EDGE, 2)


def mim_fF(side: float) -> float:
    """The capacitance (fF) of a square cap_mim_m3_1 `side` um a side."""
    return MIM_F_UM2 * (side + MIM_EDGE) ** 2 * 1e15


def devices(s: Sizing, supply: bool) -> list[dict]:
    """Every MOS device: name, role, kind, terminals, W (per device), L and multiplier."""
    def dev(name, role, kind, d, g, src, w, length):
        w1, m = _split(w)
        return {"name": name, "role": role, "kind": kind, "d": d, "g": g, "s": src,
                "b": "vss" if kind == "nfet" else "vdd", "w": w1, "l": length, "m": m}

    if supply:
        bias = [dev("P", "bias pmos diode over MA: Ib from the supply", "pfet", "nb", "nb", "vdd",
                    s.wb, s.lb),
                dev("A", "bias nmos diode", "nfet", "nb", "nb", "vss", s.wa, s.la)]
        nb = pb = "nb"
    else:
        bias = [dev("A", "bias nmos diode: the bench's reference current", "nfet", "ibias",
                    "ibias", "vss", s.wa, s.la),
                dev("N", "mirror of MA into MP", "nfet", "pb", "ibias", "vss", s.wa, s.la),
                dev("P", "bias pmos diode", "pfet", "pb", "pb", "vdd", s.wb, s.lb)]
        nb, pb = "ibias", "pb"
    return bias + [
        dev("Q", "reference current, q x MP", "pfet", "ref", pb, "vdd", s.wb * s.q, s.lb),
        dev("U", "pull-up of ref, gate on vss: its current follows the supply", "pfet", "ref",
            "vss", "vdd", s.wu, s.lu),
        dev("R", "reference nmos diode, ref to vss", "nfet", "ref", "ref", "vss", s.wr, s.lr),
        dev("B", "tail of the pair, k x MA", "nfet", "tn", nb, "vss", s.wa * s.k, s.la),
        dev("1", "pair", "nfet", "outm", "inp", "tn", s.wn, s.ln),
        dev("2", "pair", "nfet", "outp", "inm", "tn", s.wn, s.ln),
        dev("3", "load", "pfet", "outm", "pg", "vdd", s.wl, s.ll),
        dev("4", "load", "pfet", "outp", "pg", "vdd", s.wl, s.ll),
        dev("T1a", "tail of MS1, kc/4 x MA", "nfet", "tc1a", nb, "vss", s.wa * s.kc / 4, s.la),
        dev("T1b", "tail of MF1, kc/4 x MA", "nfet", "tc1b", nb, "vss", s.wa * s.kc / 4, s.la),
        dev("S1", "common-mode sense of outp", "nfet", "vdd", "outp", "tc1a", s.ws, s.ls),
        dev("F1", "reference side of the outp pair", "nfet", "pg", "ref", "tc1b", s.ws, s.ls),
        dev("T2a", "tail of MS2, kc/4 x MA", "nfet", "tc2a", nb, "vss", s.wa * s.kc / 4, s.la),
        dev("T2b", "tail of MF2, kc/4 x MA", "nfet", "tc2b", nb, "vss", s.wa * s.kc / 4, s.la),
        dev("S2", "common-mode sense of outm", "nfet", "vdd", "outm", "tc2a", s.ws, s.ls),
        dev("F2", "reference side of the outm pair", "nfet", "pg", "ref", "tc2b", s.ws, s.ls),
        dev("G", "pmos diode the loads mirror", "pfet", "pg", "pg", "vdd", s.wl * s.kc / s.k,
            s.ll),
    ]


# The kit's high-resistance poly resistor of width 0.35 um (res_high_po_0p35): the sense pairs'
# degeneration, its length the sizing's lres. The MIM capacitor's model beside it.
RES_MODEL, RES_W_UM = "res_high_po_0p35", 0.35
MIM_MODEL = "cap_mim_m3_1"


def resistors(s: Sizing) -> list[dict]:
    """The sense pairs' degeneration: name, role, its two ends (p, m), body, L (um)."""
    return [{"name": f"R{k}", "role": f"degeneration of the {out} sense pair", "p": f"tc{k}a",
             "m": f"tc{k}b", "b": "vss", "w": RES_W_UM, "l": s.lres, "model": RES_MODEL}
            for k, out in ((1, "outp"), (2, "outm"))]


def capacitors(s: Sizing) -> list[dict]:
    """The compensation capacitors: name, role, top plate (c0), bottom plate (c1), W = L (um)."""
    side = mim_side(s.cc_fF)
    return [{"name": f"C{k}", "role": f"compensation, {out} to pg", "c0": out, "c1": "pg",
             "w": side, "l": side, "model": MIM_MODEL} for k, out in ((1, "outp"), (2, "outm"))]


def schematic(name: str, title: str, ports, s: Sizing, supply: bool, sizing_file: str) -> str:
    env = Environment(loader=FileSystemLoader(Path(__file__).with_name("templates")),
                      undefined=StrictUndefined, keep_trailing_newline=True)
    return env.get_template("devices.sch.j2").render(
        name=name, title=title, ports=ports, devices=devices(s, supply), caps=capacitors(s),
        resistors=resistors(s),
        pin_symbol=PIN_SYMBOL, fet_props=FET_PROPS, sizing_file=sizing_file)


def area_um2(s: Sizing, supply: bool) -> float:
    """Device area, the sum of W L: every MOS gate, the MIM capacitors' plates and the poly
    resistors' bodies."""
    return (sum(d["w"] * d["l"] * d["m"] for d in devices(s, supply))
            + sum(x["w"] * x["l"] for x in capacitors(s) + resistors(s)))


def cell_functions(name: str, title: str, ports, supply: bool, sizing_file: Path,
                   schematic_file: Path) -> tuple:
    """A pair cell's load_sizing(path), sizing_toml(s, header), devices(s), schematic(s),
    netlist(s, lvs) and area_um2(s): its committed sizing file when no sizing is given (as
    inverters.cell_functions for the inverter cells)."""
    def load(path: Path | str = sizing_file) -> Sizing:
        return load_sizing(path)

    def toml(s: Sizing, header: str = "") -> str:
        return sizing_toml(s, header, with_iref=not supply)

    def devs(s: Sizing | None = None) -> list[dict]:
        return devices(s or load(), supply)

    def draw(s: Sizing | None = None) -> str:
        return schematic(name, title, ports, s or load(), supply, sizing_file.name)

    def area(s: Sizing | None = None) -> float:
        return area_um2(s or load(), supply)

    return load, toml, devs, draw, netlister(name, schematic_file, draw), area


# --- hand analysis on the gm/ID tables ---------------------------------------------------------

VG = np.linspace(0.05, 1.95, 381)


def _vgs_at(table, length: float, width: float, current: float, vds=None) -> float:
    """VGS at which the device carries `current` (as a diode where vds is None)."""
    w1, m = _split(width)
    ids = table.at_many("id", length, VG, VG if vds is None else np.full(VG.size, vds), w1) * m
    log_i = np.log(ids)
    if not log_i[0] < math.log(current) < log_i[-1]:
        raise RainvError(f"no VGS gives {current * 1e6:.3g} uA in a {width}/{length} um device")
    return float(np.interp(math.log(current), log_i, VG))


def _q(table, name: str, length: float, width: float, vgs: float, vds: float) -> float:
    w1, m = _split(width)
    value = float(table.at_many(name, length, np.array([vgs]), np.array([vds]), w1)[0])
    return value * (m if name != "vth" else 1)


def _zero(x: np.ndarray, f: np.ndarray, what: str) -> float:
    """The first x where f crosses zero (linear between grid points)."""
    j = np.nonzero(np.diff(np.sign(f)) != 0)[0]
    if not len(j):
        raise RainvError(f"{what} has no operating point")
    j = j[0]
    return float(x[j] + (x[j + 1] - x[j]) * f[j] / (f[j] - f[j + 1]))


def stack_current(n, p, s: Sizing, vdd: float) -> float:
    """vpair's bias: the current of MP (pmos diode) over MA (nmos diode) at VDD, where the two
    diode currents agree."""
    x = np.linspace(0.2, vdd - 0.2, 321)
    wa, ma = _split(s.wa)
    wb, mb = _split(s.wb)
    f = (np.log(n.at_many("id", s.la, x, x, wa) * ma)
         - np.log(p.at_many("id", s.lb, vdd - x, vdd - x, wb) * mb))
    nb = _zero(x, f, f"vpair's bias stack at VDD {vdd:g} V")
    return _q(n, "id", s.la, s.wa, nb, nb)


def ref_node(n, p, s: Sizing, vdd: float, iq: float) -> float:
    """ref, where the nmos diode MR carries what MQ (q Ib) and the pull-up MU (gate on vss, VSG
    = VDD, saturated or not) bring."""
    x = np.linspace(0.3, vdd - 0.02, 400)
    wr, mr = _split(s.wr)
    wu, mu = _split(s.wu)
    i_r = n.at_many("id", s.lr, x, x, wr) * mr
    i_u = p.at_many("id", s.lu, np.full(x.size, vdd), vdd - x, wu) * mu
    # rises with x: MR takes more, MU gives less
    return _zero(x, i_r - i_u - iq, f"the reference at VDD {vdd:g} V")


def hand_at(n, p, s: Sizing, vdd: float, ib: float, supply: bool) -> dict:
    """The pair cell's figures at one supply and bias current `ib` (module docstring)."""
    i0, ic, iq = s.k * ib, s.kc * ib, s.q * ib
    vga = _vgs_at(n, s.la, s.wa, ib)
    vcm = ref_node(n, p, s, vdd, iq)
    i_ref = _q(n, "id", s.lr, s.wr, vcm, vcm)           # MR's current: MQ's and MU's together
    vgs0 = _vgs_at(n, s.ln, s.wn, i0 / 2)
    tn = vcm - vgs0
    for _ in range(3):                     # the pair's own body effect, its source at tn
        tn = vcm - vgs0 - body(tn)
    vgs = vcm - tn          # the tables are read at VGS - dVth, the same current
    if tn <= 0.02:
        raise RainvError(f"the pair leaves no room for its tail at VDD {vdd:g} V")
    vsd_l = vdd - vcm
    if vsd_l <= 0.02:
        raise RainvError(f"the reference level {vcm:.3f} V leaves no room for the loads")
    vsg_l = _vgs_at(p, s.ll, s.wl, i0 / 2, vds=vsd_l)
    gm = _q(n, "gm", s.ln, s.wn, vgs0, vgs)
    gds = _q(n, "gds", s.ln, s.wn, vgs0, vgs)
    cgd = _q(n, "cgd", s.ln, s.wn, vgs0, vgs)
    g_l = _q(p, "gds", s.ll, s.wl, vsg_l, vsd_l)
    g_b = _q(n, "gds", s.la, s.wa * s.k, vga, tn)
    sat_b = vga - _q(n, "vth", s.la, s.wa * s.k, vga, tn)
    sat_n = vgs0 - _q(n, "vth", s.ln, s.wn, vgs0, vgs)
    sat_l = vsg_l - _q(p, "vth", s.ll, s.wl, vsg_l, vsd_l)
    # the feedback at balance: each sense device carries Ic/4 (its pair's two tails Ic/4 each,
    # the degeneration between them carrying nothing), its source at tc (body effect);
    # MG carries Ic/2 at the loads' density, so pg = VDD - VSG of a load
    vgs_f0 = _vgs_at(n, s.ls, s.ws, ic / 4)
    tc = vcm - vgs_f0
    for _ in range(3):
        tc = vcm - vgs_f0 - body(tc)
    pg = vdd - _vgs_at(p, s.ll, s.wl * s.kc / s.k, ic / 2)
    sat_t = vga - _q(n, "vth", s.la, s.wa * s.kc / 4, vga, max(tc, 0.01))
    sat_f = vgs_f0 - _q(n, "vth", s.ls, s.ws, vgs_f0, max(pg - tc, 0.01))
    # the tail node under mismatch: tn is quiet only while M1 and M2 match; their gm differ by
    # delta = (gm1 - gm2) / (gm1 + gm2) = (1/2) (d ln gm / d VGS) dVth / 2 with dVth of sigma
    # sqrt(2) sigma(Vth), so tn carries delta of the input and the pair passes it to OUT+
    # through tn's pole f_tn = 2 gm / (2 pi C_tn): a phase of delta f / f_tn radians beside the
    # 1 degree at f1deg, a relative sigma of sigma_delta (180/pi) f1 / f_tn (as inv6's node A)
    cgs = _q(n, "cgg", s.ln, s.wn, vgs0, vgs) - cgd
    w_b, m_b = _split(s.wa * s.k)
    w_n, m_n = _split(s.wn)
    c_tn = (2 * cgs + m_b * pdk.drain_junction(pdk.NFET, w_b, tn)
            + 2 * m_n * pdk.drain_junction(pdk.NFET, w_n, tn))
    f_tn = 2 * gm / (2 * math.pi * c_tn)
    dv = 1e-3
    k_gm = math.log(_q(n, "gm", s.ln, s.wn, vgs0 + dv, vgs)
                    / _q(n, "gm", s.ln, s.wn, vgs0 - dv, vgs)) / (2 * dv)
    sigma_vth = pdk.MM_VTH0[pdk.NFET] / math.sqrt(s.wn * s.ln)
    sigma_delta = k_gm * math.sqrt(2) * sigma_vth / 2
    f1 = TAN1 * gm / (2 * math.pi * cgd)
    f1_rel = sigma_delta * math.degrees(1.0) * f1 / f_tn
    gmd = gm / 2
    gcm = g_b / 2
    return {"vdd_V": vdd, "ibias_uA": ib * 1e6, "vcm_V": vcm, "gmd_uS": gmd * 1e6,
            "gcm_uS": gcm * 1e6, "cmrr_dB": 20 * math.log10(gmd / gcm),
            "a0_dB": 20 * math.log10(gmd / (gds + g_l)),
            "f1deg_MHz": f1 / 1e6, "f_tn_MHz": f_tn / 1e6, "c_tn_fF": c_tn * 1e15,
            "f1deg_sigma_pct": f1_rel * 100, "f1deg_3s_MHz": f1 * (1 - 3 * f1_rel) / 1e6,
            "idd_uA": ((1 if supply else 2) * ib + i_ref + i0 + ic) * 1e6,
            "tn_V": tn, "tail_room_V": tn - max(sat_b, 0.0),
            "tc_V": tc, "pg_V": pg, "fb_tail_room_V": tc - max(sat_t, 0.0),
            "fb_ref_room_V": pg - tc - max(sat_f, 0.0),
            "load_room_V": vsd_l - V_SWING - max(sat_l, 0.0),
            "swing_Vpp": (vdd - max(sat_l, 0.0)) - (tn + max(sat_n, 0.0)),
            "thd_hand_pct": 100 * (I_SWING / i0) ** 2 / 12}


def fits(r: dict) -> bool:
    """The headroom and THD rules of a hand point."""
    return (min(r["tail_room_V"], r["load_room_V"], r["fb_tail_room_V"],
                r["fb_ref_room_V"]) >= HEADROOM_V and r["thd_hand_pct"] <= THD_HAND_MAX)


def at_knob(pt, s: Sizing, value: float, vdd: float, supply: bool) -> dict:
    """The hand figures at point pt = (corner, temp, n, p) with the knob at `value`: the supply
    for vpair, the reference current (at `vdd`) for diffpair."""
    n, p = pt[2], pt[3]
    if supply:
        return hand_at(n, p, s, value, stack_current(n, p, s, value), True)
    return hand_at(n, p, s, vdd, value, False)


def tuned_rows(pts, s: Sizing, nominal: float, grid, vdd: float, supply: bool) -> list[dict]:
    """The nominal point (knob at `nominal`) and each other point with the knob, read on `grid`,
    set to hold the nominal GMD. pts: (corner, temp, n, p), nominal first."""
    from ..size import knob_for

    nom = at_knob(pts[0], s, nominal, vdd, supply)
    nom.update(status="nominal", corner=pts[0][0], temp_C=pts[0][1])
    out = [nom]
    for pt in pts[1:]:
        got = []
        for value in grid:
            try:
                got.append((value, at_knob(pt, s, value, vdd, supply)["gmd_uS"]))
            except RainvError:
                continue
        if len(got) < 2:
            raise RainvError(f"no operating point at {pt[0]} {pt[1]:g} C")
        knobs, g = np.array([v for v, _ in got]), np.array([x for _, x in got])
        value, status = knob_for(nom["gmd_uS"], knobs, g, knobs[0], knobs[-1], log=not supply)
        r = at_knob(pt, s, value, vdd, supply)
        r.update(status=status, corner=pt[0], temp_C=pt[1])
        out.append(r)
    return out


def search(name: str, tabs: dict, points, spec, say, supply: bool, base: Sizing, knob,
           narrow: bool = False) -> dict:
    """`rainv size` for a pair cell: the pair's W and L, the tail ratio k and MQ's ratio q (it
    sets ref's share that rises with temperature) around `base`, each shape read on the hand
    equations at the nominal point and at every point it is given (SIZE_POINTS, the knob tuned
    to hold the nominal GMD); a shape must keep the headroom and THD rules (fits) everywhere.
    The feasible shape of least supply current (to 5 uA) wins, then the one of best worst
    margin; if none is feasible, the least bad (best worst margin). `knob(s) -> (nominal,
    grid)`: the knob's nominal value and the settings read at a tuned point (reference currents
    for diffpair, supplies for vpair). With `narrow`, the pair's L and W are read at the grid's
    neighbours of base's alone (k and q, read at base's and one step each side, are so already):
    36 shapes of the 54."""
    from ..size import margins_met, met, neighbours, worst_normalised

    vdd = float(spec.conditions["vdd_V"])
    pts = [(c, t, tabs[("nfet", c, t)], tabs[("pfet", c, t)]) for c, t in points]
    tried, feasible, best, fallback = 0, 0, None, None
    lns, wns = PAIR_LENGTHS, PAIR_WIDTHS
    if narrow:
        lns, wns = neighbours(lns, base.ln), neighbours(wns, base.wn)
    for ln in lns:
        for wn in wns:
            for k in (base.k * 0.8, base.k, base.k * 1.2):
                for q in (base.q * 0.8, base.q, base.q * 1.25):
                    tried += 1
                    s = replace(base, wn=wn, ln=ln, k=round(k, 3), q=round(q, 3))
                    nominal, grid = knob(s)
                    try:
                        rows = tuned_rows(pts, s, nominal, grid, vdd, supply)
                    except RainvError:
                        continue
                    room = all(fits(r) for r in rows)
                    m = margins_met(rows, spec, keys=SIZED_ROWS)
                    plain = margins_met(rows, spec, with_margin=False, keys=SIZED_ROWS)
                    worst = worst_normalised(spec, plain) if room else -math.inf
                    covered = all(r["status"] in ("ok", "nominal") for r in rows)
                    if fallback is None or worst > fallback[0]:
                        fallback = (worst, s, rows, covered)
                    if not (room and met(m) and covered):
                        continue
                    feasible += 1
                    # least supply current (to 5 uA), then the best worst margin
                    key = (round(max(r["idd_uA"] for r in rows) / 5), -worst)
                    if best is None or key < best[0]:
                        best = (key, s, rows, covered)
        say(f"L {ln} um: {tried} shapes read")
    least_bad = best is None
    if least_bad:
        if fallback is None:
            raise RainvError(f"no shape of {tried} has an operating point everywhere")
        _, s, rows, covered = fallback
        say("no shape meets every row with its margin: taking the least bad")
    else:
        _, s, rows, covered = best
    bias = (f"Iref {s.iref_uA:g} uA" if not supply else f"bias pmos {s.wb}/{s.lb} um")
    units = "um, ratios" + ("" if supply else ", uA")
    header = (f"# {name} sizing ({units}): written by `rainv size` from gm/ID tables; the "
              "schematic,\n# the netlist and the benches read it. Predicted at the nominal "
              f"point: GMD {rows[0]['gmd_uS']:.1f} uS,\n# IDD {rows[0]['idd_uA']:.1f} uA, CMRR "
              f"{rows[0]['cmrr_dB']:.2f} dB, f1deg {rows[0]['f1deg_MHz']:.1f} MHz.\n")
    return {"sizing": s, "rows": rows, "margins": margins_met(rows, spec), "tried": tried,
            "feasible": feasible, "covered": covered, "sized_rows": SIZED_ROWS,
            "least_bad": least_bad, "header": header,
            "describe": (f"pair W/L {s.wn}/{s.ln} um; loads {s.wl}/{s.ll} um; tail k = {s.k} x "
                         f"MA {s.wa}/{s.la} um; reference diode {s.wr}/{s.lr} um; {bias}")}
