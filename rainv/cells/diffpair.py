"""diffpair: the wide-swing fully differential OTA of seed 000 Sect. 3.3, Fig. 6, with a common-mode
feedback of its own transistors.

Reference: ../shared/references/000_a5246f904483c4ed.txt (Eq. 4: GMD = gm/2, GCM = gd/2, with
gm = gmN + gmP and gd = gdN + gdP).

The circuit (drawn here, not copied):
  MA      nmos, diode-connected at ibias: the bench pushes the reference current Iref into it
  MB      nmos tail of the nmos pair, mirrors MA (k times wider): I0 = k Iref
  M1, M2  nmos pair, gates inp / inm, drains outm / outp, sources at the tail node tn
  M3, M4  pmos pair, gates inp / inm, drains outm / outp, sources (and bodies) at tp
  ME1,ME2 pmos tail of the pmos pair, gates at outp and outm: the common-mode feedback. A higher
          output common mode cuts their current and pulls the outputs back down; a differential
          output moves their two currents in opposite senses and leaves tp still. The loop settles
          where the pmos tail carries I0: the output common mode is VDD - VSG(ME at I0/2).
So each output is driven by one nmos and one pmos of the pairs: GMD = (gmN + gmP)/2 at I0/2 each.
With the outputs held, a common-mode input moves the tail nodes and the tails' output conductance
carries the common-mode current: GCM = gds_B/2 + gds_E (Eq. 4's gd/2 is this when the tails'
conductance equals the pair's). A0 (Eq. 6) = GMD R0 with R0 = 1/(gdsN + gdsP) of M2 and M4, the
common-mode feedback being silent for a differential output. The knob is the reference current:
GMD follows I0 (the devices sit in weak and moderate inversion, where gm/ID is about 15-23 /V).
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from ..errors import RainvError, UsageError
from . import netlister, parts
from .inverters import FET_PROPS, PIN_SYMBOL, TAN1

NAME = "diffpair"
TITLE = ("wide-swing fully differential OTA, nmos and pmos pairs with a common-mode feedback "
         "(Fig. 6 of 000_a5246f904483c4ed.txt)")
PORTS = ("inp", "inm", "outp", "outm", "vdd", "vss", "ibias")
KNOB = "ibias"
HAS_LAYOUT = False
GMD_NETS = ("inm", "outp")
SIZING_FILE = Path(__file__).with_name("diffpair.sizing.toml")
SCHEMATIC_FILE = Path(__file__).with_name("diffpair.sch")
SIZED_ROWS = ("gmd_uS", "idd_uA", "cmrr_dB", "a0_dB", "f1deg_MHz")
# The knob's range around its nominal value, and the steps of its sweep (a factor of 4 in all).
KNOB_RANGE = (0.5, 2.0)
KNOB_SWEEP = 5


@dataclass(frozen=True)
class Sizing:
    """W, L in um of the pair devices (n, p), the pmos tail (e), the nmos tail (b; the diode MA
    is b / k wide), the mirror ratio k and the nominal reference current (uA)."""

    wn: float
    ln: float
    wp: float
    lp: float
    we: float
    le: float
    wb: float
    lb: float
    k: int
    iref_uA: float


def load_sizing(path: Path | str = SIZING_FILE) -> Sizing:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
        d = data["devices"]
        sizing = Sizing(**{f: (int(d[f]) if f == "k" else float(d[f]))
                           for f in Sizing.__dataclass_fields__})
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as exc:
        raise UsageError(f"sizing {path}: {exc}") from None
    if min(asdict(sizing).values()) <= 0:
        raise UsageError(f"sizing {path}: sizes, ratio and current must be positive")
    return sizing


def sizing_toml(s: Sizing, header: str = "") -> str:
    lines = [header.rstrip()] if header else []
    lines += ["[devices]"] + [f"{k} = {v:g}" if isinstance(v, float) else f"{k} = {v}"
                              for k, v in asdict(s).items()]
    return "\n".join(lines) + "\n"


def knob(sizing: Sizing | None = None) -> dict:
    """The reference current: nominal, range and sweep (A)."""
    s = sizing or load_sizing()
    nominal = s.iref_uA * 1e-6
    lo, hi = nominal * KNOB_RANGE[0], nominal * KNOB_RANGE[1]
    sweep = [float(v) for v in np.geomspace(lo, hi, KNOB_SWEEP)]
    return {"nominal": nominal, "min": lo, "max": hi, "sweep": sweep}


def _split(width: float) -> tuple[float, int]:
    """A device `width` um wide as devices in parallel: the width of each, and how many."""
    m = parts(width)
    return round(width / m, 4), m


def devices(s: Sizing) -> list[dict]:
    """Every device: name, role, kind, terminals, W (per device), L and multiplier."""
    def dev(name, role, kind, d, g, src, b, w, length):
        w1, m = _split(w)
        return {"name": name, "role": role, "kind": kind, "d": d, "g": g, "s": src, "b": b,
                "w": w1, "l": length, "m": m}

    return [
        dev("A", "reference diode", "nfet", "ibias", "ibias", "vss", "vss", s.wb / s.k, s.lb),
        dev("B", "nmos tail", "nfet", "tn", "ibias", "vss", "vss", s.wb, s.lb),
        dev("1", "nmos pair", "nfet", "outm", "inp", "tn", "vss", s.wn, s.ln),
        dev("2", "nmos pair", "nfet", "outp", "inm", "tn", "vss", s.wn, s.ln),
        dev("3", "pmos pair", "pfet", "outm", "inp", "tp", "tp", s.wp, s.lp),
        dev("4", "pmos pair", "pfet", "outp", "inm", "tp", "tp", s.wp, s.lp),
        dev("E1", "pmos tail, CMFB from outp", "pfet", "tp", "outp", "vdd", "vdd", s.we, s.le),
        dev("E2", "pmos tail, CMFB from outm", "pfet", "tp", "outm", "vdd", "vdd", s.we, s.le),
    ]


def schematic(sizing: Sizing | None = None) -> str:
    s = sizing or load_sizing()
    env = Environment(loader=FileSystemLoader(Path(__file__).with_name("templates")),
                      undefined=StrictUndefined, keep_trailing_newline=True)
    return env.get_template("devices.sch.j2").render(
        name=NAME, title=TITLE, ports=PORTS, devices=devices(s), pin_symbol=PIN_SYMBOL,
        fet_props=FET_PROPS, sizing_file=SIZING_FILE.name)


netlist = netlister(NAME, SCHEMATIC_FILE, schematic)


# --- hand analysis on the gm/ID tables ---------------------------------------------------------

def _look(table, q, length, width, vgs, vds):
    w1, m = _split(width)
    return table.at_many(q, length, vgs, vds, w1) * (m if q != "vth" else 1)


def diode(n, s: Sizing) -> tuple[np.ndarray, np.ndarray]:
    """The reference diode MA: its VGS grid and log of its current there (whatever Iref)."""
    vg = np.linspace(0.2, 1.8, 321)
    return vg, np.log(_look(n, "id", s.lb, s.wb / s.k, vg, vg))


def operating_point(n, p, s: Sizing, vdd: float, iref: float, ma=None) -> dict:
    """vcm, the tail nodes and I0 with the outputs held at the inputs' level (the cell's own
    common mode: the pmos tail carries what the nmos tail sinks). `ma`: diode(n, s), when the
    caller holds it.

    For each trial vcm: tp where ME's current (VSG = VDD - vcm) equals the pmos pair's (VSG = tp -
    vcm), tn where MB's (VGS of the diode MA at Iref) equals the nmos pair's (VGS = vcm - tn); vcm
    where the two tails agree. VSB = 0 throughout: the nmos pair's body effect is left out."""
    vg, log_ida = diode(n, s) if ma is None else ma
    vga = float(np.interp(math.log(iref), log_ida, vg))
    vcms = np.linspace(0.25, vdd - 0.25, 91)
    x = np.linspace(0.0, 1.0, 121)
    # pmos side: tp between vcm and vdd
    tp = vcms[:, None] + (vdd - vcms[:, None]) * x[None, :]
    i_e = 2 * _look(p, "id", s.le, s.we, np.broadcast_to(vdd - vcms[:, None], tp.shape).ravel(),
                    (vdd - tp).ravel()).reshape(tp.shape)
    i_pp = 2 * _look(p, "id", s.lp, s.wp, (tp - vcms[:, None]).ravel(),
                     (tp - vcms[:, None]).ravel()).reshape(tp.shape)
    # nmos side: tn between 0 and vcm
    tn = vcms[:, None] * x[None, :]
    i_b = _look(n, "id", s.lb, s.wb, np.full(tn.size, vga), tn.ravel()).reshape(tn.shape)
    i_np = 2 * _look(n, "id", s.ln, s.wn, (vcms[:, None] - tn).ravel(),
                     (vcms[:, None] - tn).ravel()).reshape(tn.shape)

    def cross(a, b, nodes):
        f = np.log(a) - np.log(b)             # rises along the node grid for these pairs
        out, cur = np.full(len(vcms), np.nan), np.full(len(vcms), np.nan)
        for k in range(len(vcms)):
            j = np.nonzero(np.diff(np.sign(f[k])) != 0)[0]
            if len(j):
                j = j[0]
                t = f[k, j] / (f[k, j] - f[k, j + 1])
                out[k] = nodes[k, j] + t * (nodes[k, j + 1] - nodes[k, j])
                cur[k] = math.exp(np.log(a[k, j]) + t * (np.log(a[k, j + 1]) - np.log(a[k, j])))
        return out, cur

    tp_v, ip = cross(i_pp, i_e, tp)
    tn_v, i_n = cross(i_np, i_b, tn)
    ok = np.isfinite(ip) & np.isfinite(i_n)
    if ok.sum() < 2:
        raise RainvError(f"diffpair: no operating point at VDD {vdd:g} V, Iref {iref * 1e6:.3g} uA")
    g = np.log(ip[ok]) - np.log(i_n[ok])      # pmos tail falls, nmos pair... with vcm
    v_ok = vcms[ok]
    j = np.nonzero(np.diff(np.sign(g)) != 0)[0]
    if not len(j):
        raise RainvError(f"diffpair: the tails never agree at VDD {vdd:g} V, Iref {iref * 1e6:.3g} uA")
    j = j[0]
    t = g[j] / (g[j] - g[j + 1])
    vcm = float(v_ok[j] + t * (v_ok[j + 1] - v_ok[j]))
    tn_c = float(np.interp(vcm, v_ok, tn_v[ok]))
    tp_c = float(np.interp(vcm, v_ok, tp_v[ok]))
    i0 = float(np.exp(np.interp(vcm, v_ok, np.log(i_n[ok]))))
    return {"vcm": vcm, "tn": tn_c, "tp": tp_c, "i0": i0, "vga": vga}


def hand_at(n, p, s: Sizing, vdd: float, iref: float, ma=None) -> dict:
    """diffpair's figures at one supply and reference current (`ma` as operating_point takes)."""
    op = operating_point(n, p, s, vdd, iref, ma)
    vcm, tn, tp = op["vcm"], op["tn"], op["tp"]

    def q(table, name, length, width, vgs, vds):
        return float(_look(table, name, length, width, np.array([vgs]), np.array([vds]))[0])

    gm_n = q(n, "gm", s.ln, s.wn, vcm - tn, vcm - tn)
    gm_p = q(p, "gm", s.lp, s.wp, tp - vcm, tp - vcm)
    gd_n = q(n, "gds", s.ln, s.wn, vcm - tn, vcm - tn)
    gd_p = q(p, "gds", s.lp, s.wp, tp - vcm, tp - vcm)
    c_n = q(n, "cgd", s.ln, s.wn, vcm - tn, vcm - tn)
    c_p = q(p, "cgd", s.lp, s.wp, tp - vcm, tp - vcm)
    g_b = q(n, "gds", s.lb, s.wb, op["vga"], tn)
    g_e = q(p, "gds", s.le, s.we, vdd - vcm, vdd - tp)
    gmd = (gm_n + gm_p) / 2
    gcm = g_b / 2 + g_e
    return {"vdd_V": vdd, "ibias_uA": iref * 1e6, "vcm_V": vcm, "gmd_uS": gmd * 1e6,
            "gcm_uS": gcm * 1e6,
            "cmrr_dB": 20 * math.log10(gmd / gcm), "a0_dB": 20 * math.log10(gmd / (gd_n + gd_p)),
            "f1deg_MHz": TAN1 * (gm_n + gm_p) / (2 * math.pi * (c_n + c_p)) / 1e6,
            "idd_uA": (op["i0"] + iref) * 1e6, "tn_V": tn, "tp_V": tp}


def size_search(tabs: dict, points: list[tuple[str, float]], spec, say) -> dict:
    """Pair L and W, the pmos tail's W (L 0.5 um) and the nmos tail's W (L 1 um, k = 4): each
    shape's reference current set for GMD 110 uS at the nominal point and read there first; the
    most promising shapes are then read at every point with the current tuned. The feasible shape
    of least supply current wins; if none is feasible, the least bad (best worst margin)."""
    from ..size import MARGINS, margins_met, met, worst_normalised

    cond = spec.conditions
    vdd = float(cond["vdd_V"])
    gmd_aim = spec.row("gmd_uS").limit * (1 + MARGINS["gmd_uS"])
    pts = [(c, t, tabs[("nfet", c, t)], tabs[("pfet", c, t)]) for c, t in points]
    shapes, tried = [], 0
    for length in (0.15, 0.18, 0.25):
        for wn in (2.0, 4.0, 8.0, 16.0):
            for wp in (2.0, 4.0, 8.0, 16.0):
                for we in (2.0, 4.0, 8.0, 16.0):
                    tried += 1
                    s = Sizing(wn=wn, ln=length, wp=wp, lp=length, we=we, le=0.5, wb=4.0,
                               lb=1.0, k=4, iref_uA=2.0)
                    try:
                        nom, s = _nominal(pts[0], s, gmd_aim, vdd)
                    except RainvError:
                        continue
                    plain = margins_met([nom], spec, with_margin=False, keys=SIZED_ROWS)
                    shapes.append((worst_normalised(spec, plain), s, nom))
        say(f"L {length} um: {tried} shapes read at the nominal point")
    best, fallback, feasible = None, None, 0
    for _, s, nom in sorted(shapes, key=lambda x: -x[0])[:24]:
        try:
            rows = _tuned_rows(pts, s, vdd, nom)
        except RainvError:
            continue
        m = margins_met(rows, spec, keys=SIZED_ROWS)
        plain = margins_met(rows, spec, with_margin=False, keys=SIZED_ROWS)
        worst = worst_normalised(spec, plain)
        covered = all(r["status"] in ("ok", "nominal") for r in rows)
        if fallback is None or worst > fallback[0]:
            fallback = (worst, s, rows, covered)
        if not met(m):
            continue
        feasible += 1
        key = (not covered, rows[0]["idd_uA"])
        if best is None or key < best[0]:
            best = (key, s, rows, covered)
    least_bad = best is None
    if least_bad:
        if fallback is None:
            raise RainvError(f"diffpair: no shape of {tried} has an operating point everywhere")
        _, s, rows, covered = fallback
        say("no shape meets every row with its margin: taking the least bad")
    else:
        _, s, rows, covered = best
    return {"sizing": s, "rows": rows, "margins": margins_met(rows, spec), "tried": tried,
            "feasible": feasible, "covered": covered, "sized_rows": SIZED_ROWS,
            "least_bad": least_bad,
            "describe": (f"pairs W {s.wn}/{s.wp} um, L {s.ln} um; pmos tail (CMFB) W {s.we} L "
                         f"{s.le} um; nmos tail W {s.wb} L {s.lb} um, mirror 1:{s.k}; "
                         f"Iref {s.iref_uA:g} uA"),
            "header": ("# diffpair sizing (um, uA): written by `rainv size` from gm/ID tables; the "
                       "schematic,\n# the netlist and the benches read it. Predicted at the "
                       f"nominal point: GMD {rows[0]['gmd_uS']:.1f} uS,\n# IDD "
                       f"{rows[0]['idd_uA']:.1f} uA, CMRR {rows[0]['cmrr_dB']:.2f} dB, f1deg "
                       f"{rows[0]['f1deg_MHz']:.1f} MHz.\n")}


def _nominal(pt, s: Sizing, gmd_aim: float, vdd: float):
    """The reference current that gives the aimed GMD at the nominal point, and the figures."""
    from dataclasses import replace

    c0, t0, n0, p0 = pt
    ma = diode(n0, s)
    iref = s.iref_uA * 1e-6
    for _ in range(5):
        got = hand_at(n0, p0, s, vdd, iref, ma)["gmd_uS"]
        iref = min(max(iref * (gmd_aim / got) ** 1.2, 0.05e-6), 200e-6)
    s = replace(s, iref_uA=round(iref * 1e6, 3))
    nom = hand_at(n0, p0, s, vdd, s.iref_uA * 1e-6, ma)
    nom.update(status="nominal", corner=c0, temp_C=t0)
    return nom, s


def _tuned_rows(pts, s: Sizing, vdd: float, nom: dict) -> list[dict]:
    """The nominal point's figures `nom` and every other point with the reference current tuned
    to hold its GMD."""
    from ..size import knob_for

    k = knob(s)
    rows = [nom]
    currents = np.geomspace(k["min"], k["max"], 9)
    for c, t, n, p in pts[1:]:
        ma = diode(n, s)
        g = np.array([hand_at(n, p, s, vdd, i, ma)["gmd_uS"] for i in currents])
        i, status = knob_for(nom["gmd_uS"], currents, g, k["min"], k["max"], log=True)
        r = hand_at(n, p, s, vdd, i, ma)
        r.update(status=status, corner=c, temp_C=t)
        rows.append(r)
    return rows


def area_um2(s: Sizing | None = None) -> float:
    """Gate area of every device, sum of W L."""
    return sum(d["w"] * d["l"] * d["m"] for d in devices(s or load_sizing()))
