"""What the differential-pair cells (diffpair, vpair) share: one nmos pair on a long-L tail, pmos
current-source loads whose gates a common-mode feedback sets, a reference for that feedback, and
a bias branch that sets the tail. The two cells differ in the bias branch only: diffpair takes a
reference current from the bench into a diode (its knob), vpair draws it from its own supply
through a pmos diode over an nmos diode (an inverter with its input on its output), so that the
supply tunes it like the inverter cells.

The circuit (drawn here, not copied; the textbook fully differential pair with a two-pair
common-mode feedback, Johns and Martin's form, fitted to 1.8 V and to the tuning):
  MA      nmos diode at node nb carrying the bias current Ib
  MB      nmos tail of the pair, k times MA: I0 = k Ib; its drain tn
  M1, M2  nmos pair, gates inp / inm, drains outm / outp: the outputs
  M3, M4  pmos loads from vdd, gates at pg
  MT      nmos tail of the common-mode feedback, kc times MA: Ic = kc Ib; its drain tc
  MS1,MS2 sense devices, gates outp / outm, drains vdd, sources tc; long, so that their match
          keeps the feedback silent to a differential output (below)
  MF      the reference side, twice one sense device, gate ref, drain pg
  MG      pmos diode at pg: the loads mirror it (kc/k as wide as a load)
  MK      nmos, kk times MA, sinking kk Ib from node y
  MY      pmos diode from vdd to y: y = VDD - VSG(MY)
  MQ, MR  MQ, a pmos mirror q times the bias pmos MP, feeds MR, an nmos diode from ref down to y:
          ref = VDD - VSG(MY) + VGS(MR), the outputs' common mode
  MN, MP  (diffpair) MN mirrors MA into MP, a pmos diode at pb that MQ mirrors
  MP      (vpair) a pmos diode at nb over MA: Ib is the current of that stack at VDD
The feedback: an output common mode above ref takes current from MF, so MG and the loads carry
less and the outputs fall; it settles where MF carries Ic/2, with the outputs' common mode at ref.
A differential output moves MS1 and MS2 in opposite senses and leaves tc still; mismatched, they
leak a differential output into the loads as (k/kc) (gmS1 - gmS2) / 2, which the spec's A0 (R0 =
1 / (Y11 - Y12) at OUT+) reads: hence long sense devices (W L 24 um2) in moderate inversion.
Why ref hangs from VDD: the outputs must stay VDSAT + 0.2 V (the THD bench's swing) below VDD and
the tail VDSAT above tn = ref - VGS(pair). Tuned, VDD falls to 1.63 V at the hot end and rises to
1.93 V at the cold end while the pair's VGS moves less: a reference VDD - VSG(MY) + VGS(MR) follows
VDD down, and |Vtp| - Vtn tracks what each side needs at the skewed corners (a slow pmos needs
more room at the top and lowers ref). A plain diode reference (an nmos of long L) rose 0.3 V from
-40 to 125 C with the tuned current and squeezed the loads (THD 2.2 % at ss and fs 125 C).
The benches read the cell at its own level: inputs = outputs = the voltage at which the held
outputs' common-mode DC current vanishes (not ref: the loop's offsets put the two apart, and at
the hot corners, where the feedback's tail MT leaves saturation, by tens of mV: vpair's 49 to
104 mV at 125 C). ref is the level the feedback is designed to hold the outputs at (CM_REF):
the filter bench reports the level's distance from it; the loop is broken for its phase margin
at pg, between the diode MG (and MF's drain) and the loads' gates (CM_LOOP). Every device is meant to be saturated (none is
declared otherwise for the headroom row): MF and MT, the reference device and the tail of the
feedback, are the ones that leave it first (spec/unmet.toml).

Hand analysis (`hand_at`, on the gm/ID tables, read at VSB = 0; the nmos body effect of MR and
of the pair added by GAMMA and PHI below):
  vcm     = ref = y + VGS(MR at q Ib, its source at y); y = VDD - VSG(MY) where MK's current
            (kk Ib in saturation, less once y nears its VDSAT) equals MY's and MQ's
  tn      = vcm - VGS of the pair at I0/2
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
            law as inv6's node A, so a long tail of small drain area keeps f1deg at 3 sigma
  IDD     = the bias branch (twice for diffpair: MA's and MN's) + kk Ib (MQ and MY into MK)
            + I0 + Ic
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
# `rainv size` reads a pair cell at every corner and temperature, not only at the spec's points:
# its headroom binds at the skewed corners (the loads at a slow pmos and 125 C, the tail at a slow
# nmos), where the spec's two tuned sign-off points do not look.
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
    """W, L in um: the pair (n), the loads (l), the bias nmos diode MA (a; the tails MB and MT and
    the sink MK are k, kc and kk times as wide, same L), the bias pmos MP (b; MQ is q times as
    wide), the reference diodes MR (r, nmos) and MY (y, pmos), the sense devices (s: MS1, MS2;
    MF twice as wide); and the nominal reference current in uA (diffpair's knob; 0 for a cell
    that draws its own)."""

    wn: float
    ln: float
    wl: float
    ll: float
    wa: float
    la: float
    k: float
    kc: float
    kk: float
    wb: float
    lb: float
    q: float
    wr: float
    lr: float
    wy: float
    ly: float
    ws: float
    ls: float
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


def devices(s: Sizing, supply: bool) -> list[dict]:
    """Every device: name, role, kind, terminals, W (per device), L and multiplier."""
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
        dev("R", "reference nmos diode, ref to y", "nfet", "ref", "ref", "y", s.wr, s.lr),
        dev("Y", "reference pmos diode, vdd to y", "pfet", "y", "y", "vdd", s.wy, s.ly),
        dev("K", "sink of y, kk x MA", "nfet", "y", nb, "vss", s.wa * s.kk, s.la),
        dev("B", "tail of the pair, k x MA", "nfet", "tn", nb, "vss", s.wa * s.k, s.la),
        dev("1", "pair", "nfet", "outm", "inp", "tn", s.wn, s.ln),
        dev("2", "pair", "nfet", "outp", "inm", "tn", s.wn, s.ln),
        dev("3", "load", "pfet", "outm", "pg", "vdd", s.wl, s.ll),
        dev("4", "load", "pfet", "outp", "pg", "vdd", s.wl, s.ll),
        dev("T", "tail of the common-mode feedback, kc x MA", "nfet", "tc", nb, "vss",
            s.wa * s.kc, s.la),
        dev("S1", "common-mode sense", "nfet", "vdd", "outp", "tc", s.ws, s.ls),
        dev("S2", "common-mode sense", "nfet", "vdd", "outm", "tc", s.ws, s.ls),
        dev("F", "common-mode reference side", "nfet", "pg", "ref", "tc", 2 * s.ws, s.ls),
        dev("G", "pmos diode the loads mirror", "pfet", "pg", "pg", "vdd", s.wl * s.kc / s.k,
            s.ll),
    ]


def schematic(name: str, title: str, ports, s: Sizing, supply: bool, sizing_file: str) -> str:
    env = Environment(loader=FileSystemLoader(Path(__file__).with_name("templates")),
                      undefined=StrictUndefined, keep_trailing_newline=True)
    return env.get_template("devices.sch.j2").render(
        name=name, title=title, ports=ports, devices=devices(s, supply), pin_symbol=PIN_SYMBOL,
        fet_props=FET_PROPS, sizing_file=sizing_file)


def area_um2(s: Sizing, supply: bool) -> float:
    """Gate area of every device, sum of W L."""
    return sum(d["w"] * d["l"] * d["m"] for d in devices(s, supply))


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


def _node_y(n, p, s: Sizing, vdd: float, vga: float, ik: float, iq: float) -> float:
    """Node y, where MK (gate at MA's VGS, up to kk Ib in saturation, less once y nears its
    VDSAT) sinks what MY (pmos diode from vdd) and MQ (q Ib) bring."""
    y = np.linspace(0.02, vdd - 0.3, 400)
    wk, mk = _split(s.wa * s.kk)
    wy, my = _split(s.wy)
    i_k = n.at_many("id", s.la, np.full(y.size, vga), y, wk) * mk
    i_y = p.at_many("id", s.ly, vdd - y, vdd - y, wy) * my
    # falls as y rises: MY gives more, MK no more
    return _zero(y, i_k - i_y - iq, f"the reference branch at VDD {vdd:g} V")


def hand_at(n, p, s: Sizing, vdd: float, ib: float, supply: bool) -> dict:
    """The pair cell's figures at one supply and bias current `ib` (module docstring)."""
    i0, ic, iq, ik = s.k * ib, s.kc * ib, s.q * ib, s.kk * ib
    if ik <= iq:
        raise RainvError("the sink MK must carry more than MQ feeds (kk > q)")
    vga = _vgs_at(n, s.la, s.wa, ib)
    y = _node_y(n, p, s, vdd, vga, ik, iq)
    vcm = y + _vgs_at(n, s.lr, s.wr, iq) + body(y)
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
            "idd_uA": ((1 if supply else 2) * ib + ik + i0 + ic) * 1e6,
            "tn_V": tn, "tail_room_V": tn - max(sat_b, 0.0),
            "load_room_V": vsd_l - V_SWING - max(sat_l, 0.0),
            "swing_Vpp": (vdd - max(sat_l, 0.0)) - (tn + max(sat_n, 0.0)),
            "thd_hand_pct": 100 * (I_SWING / i0) ** 2 / 12}


def fits(r: dict) -> bool:
    """The headroom and THD rules of a hand point."""
    return (r["tail_room_V"] >= HEADROOM_V and r["load_room_V"] >= HEADROOM_V
            and r["thd_hand_pct"] <= THD_HAND_MAX)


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


def search(name: str, tabs: dict, points, spec, say, supply: bool, base: Sizing, knob) -> dict:
    """`rainv size` for a pair cell: the pair's W and L, the tail ratio k and the reference
    nmos diode's W around `base`, each shape read on the hand equations at the nominal point and
    at every point it is given (SIZE_POINTS) (the knob tuned to hold the nominal GMD); a shape must keep
    the headroom and THD rules (fits) everywhere. The feasible shape of least supply current (to
    5 uA) wins, then the one of best worst margin; if none is feasible, the least bad (best worst
    margin). `knob(s) -> (nominal, grid)`: the knob's nominal value and the settings read at a
    tuned point (reference currents for diffpair, supplies for vpair)."""
    from ..size import margins_met, met, worst_normalised

    vdd = float(spec.conditions["vdd_V"])
    pts = [(c, t, tabs[("nfet", c, t)], tabs[("pfet", c, t)]) for c, t in points]
    tried, feasible, best, fallback = 0, 0, None, None
    for ln in (0.5, 0.65):
        for wn in (6.0, 8.0, 10.0):
            for k in (base.k * 0.8, base.k, base.k * 1.2):
                for wr in (base.wr * 0.8, base.wr, base.wr * 1.25):
                    tried += 1
                    s = replace(base, wn=wn, ln=ln, k=round(k, 3), wr=round(wr, 3))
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
