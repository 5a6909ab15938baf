"""Layout of inv6: a row of identical inverters, drawn from rainv.cells.inv6's INVERTERS and its
sizing file, with dummies at both ends and a guard ring round each device row.

Floor plan, bottom to top (every spacing below is derived from rainv.pdk.rules):

    vss met1 rail over the bottom side of the nfets' p+ guard ring
    far gate contacts of the nfets (one poly bar with a row of licons a column)
    nfets (nsdm), one column an inverter, source left of the gate, drain right
    channel: the p+ ring's top side, horizontal met2 tracks (one a signal net, TRACK_ORDER), the
    nwell edge, the n+ ring's bottom side
    pfets (psdm, in the nwell)
    far gate contacts of the pfets (in nsdm, licon.9 away from the pfet psdm)
    vdd met1 rail over the top side of the pfets' n+ guard ring

Each ring (rainv.layout.devices.ring) is closed by a vertical tap side at both ends of the row;
its channel and vertical sides are tap, licons and li1, tied to the supply through the side under
the rail, which alone carries mcons. The
columns are placed as a one-dimensional common centroid (PLACEMENT): matched pairs mirrored about
the centre. A dummy column at each end (DUMMIES) gives the outer active columns the same
neighbours as the inner ones; its nfet is tied to vss and its pfet to vdd at every terminal.

Each column: the nfet's and the pfet's gates are split (no poly crosses a ring) and contacted at
their far ends (below the nfet, above the pfet): a poly bar with a row of licons, an
mcon/via1/via2 stack, and one met3 strap a column joins both far ends and lands on the input
track with a via2 (met2 tracks run along x, met3 straps along y, so they cross freely).

Every S/D contact column carries mcons and a met1 strap: the sources' straps run straight into
their met1 rail, the two drains of a column are one met1 line through the channel (over the rings'
li1 there) with a via1 on the output track.

Planted faults (applied only to the layout being built, see FAULTS) let the sign-off flow prove
that it catches what it should.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import pdk
from ..cells import inv6 as schematic
from ..errors import RainvError
from ..pdk import layers as L
from ..pdk import rules as R
from . import devices, prims
from .prims import nm

NAME = schematic.NAME

#: Signal tracks in the channel, bottom to top. Each input track runs beside the output that its
#: own inverters do NOT drive (inm beside outm, inp beside outp), and a sits between the two
#: inputs. That side-by-side coupling feeds each output the opposite input's signal and so
#: offsets part of the gate-drain capacitance of I2/I6 (inm -> outp, inp -> outm) that sets the
#: phase of GMD (capacitive neutralisation: extracted f1deg about 130 MHz with the order
#: inp inm a outm outp, 145 MHz with this one, the schematic 138). outp is the top one, next to
#: the pfets, so that the short_outp_vdd fault reaches the vdd rail without crossing a track.
TRACK_ORDER = ("outm", "inm", "a", "inp", "outp")

#: Column order, left to right, by inverter index: each matched pair sits mirrored about the
#: centre (a one-dimensional common centroid), the output drivers I2/I6 innermost, then I4/I8
#: (the outputs' other halves), then node A's I3/I7 and I1/I5. A gradient across the row then
#: moves both halves of every pair alike: GMD (I2 against I6) and CMRR (I2+I4 against I6+I8)
#: see it as common mode.
PLACEMENT = (1, 3, 4, 2, 6, 8, 7, 5)

#: Width of the vdd/vss met1 rails (um): a design choice, well above met1.1.
RAIL_WIDTH = 0.48

#: Length (um) of a pin shape along its track or rail, at the left end of the cell.
PIN_LENGTH = 0.5

#: Planted faults: name -> what it does.
FAULTS = {
    "short_outp_vdd": "a met2 strip with a via1 shorts the outp track to the vdd rail (DRC clean)",
    "nwell_spacing": "an n+ diffusion closer to the nwell than difftap.9 allows",
    "open_outm": "the outm track cut between its pin and the first column that drives it",
    "wide_nfet": "I2's nfet drawn WIDE_NFET_EXTRA wider than the schematic",
    "no_guard_ring": "the p+ guard ring round the nfets left out (all four sides)",
}

#: How much wider (um) the wide_nfet fault draws I2's nfet: 1.4 % of today's width, ten grid steps,
#: multiple, more than Netgen's property tolerance.
WIDE_NFET_EXTRA = 0.05

#: Distance (um) of the nwell_spacing fault's n+ diffusion from the nwell: below difftap.9 (0.34).
FAULT_NWELL_SPACE = 0.25

#: Side (um) of that fault's square diffusion: one implant width, so its nsdm clears nsd.1.
FAULT_DIFF_SIDE = R.IMPLANT_WIDTH


@dataclass(frozen=True)
class Plan:
    """Coordinates (nm) that the faults and tests need after drawing."""

    track_y: dict         # net -> y centre of its met2 track
    y_vdd: int            # vdd rail centre
    pdiff_y0: int         # pfet diffusion span
    pdiff_y1: int
    nwell: db.Box
    strap_x: tuple        # x centre of each column's met3 strap (and far-end via stacks)
    far_m2_width: int     # width of the met2 pads of the far-end via stacks


def _check_sizing(sizing) -> None:
    """Refuse sizes that are not positive multiples of the manufacturing grid."""
    for name in ("wn", "ln", "wp", "lp"):
        value = getattr(sizing, name)
        if value <= 0 or nm(value) % prims.GRID:
            raise RainvError(f"sizing {name}={value} um is not a positive multiple of {R.GRID} um")
    if (sizing.nfn, sizing.nfp) != (1, 1):
        raise RainvError(f"sizing nf={sizing.nfn}/{sizing.nfp}: the inv6 layout draws one finger "
                         "a device")


def inv6(sizing=None, fault: str | None = None) -> db.Layout:
    """Build the inv6 layout: top cell "inv6", ports inp inm outp outm vdd vss.

    Args:
        sizing: a rainv.cells.inv6.Sizing (um); the cell's sizing file when None.
        fault: None, or a planted fault from FAULTS for sign-off tests.

    Returns the klayout.db.Layout (dbu 1 nm). Raises RainvError for an unknown fault or a sizing
    that cannot be drawn.
    """
    if fault is not None and fault not in FAULTS:
        raise RainvError(f"unknown fault '{fault}': choose from {', '.join(FAULTS)}")
    sizing = schematic.load_sizing() if sizing is None else sizing
    _check_sizing(sizing)
    layout = db.Layout()
    layout.dbu = prims.DBU
    cell = layout.create_cell(NAME)
    plan = _draw(cell, sizing, fault)
    if fault == "short_outp_vdd":
        _fault_short_outp_vdd(cell, plan)
    elif fault == "nwell_spacing":
        _fault_nwell_spacing(cell, plan)
    elif fault == "open_outm":
        _fault_open_outm(cell, plan)
    return layout


@dataclass(frozen=True)
class _Geo:
    """Sizes (nm) and the offsets shared by every column.

    x offsets are taken from a column's gate right edge (both gates are right-aligned there),
    y values are absolute.
    """

    pitch: int            # column pitch
    lmax: int             # the longer gate
    src_w: int            # met1 strap over a source column
    drn_w: int            # met1 drain line (holds the output via1)
    far_l: int            # far-end met1 pad, between the two source straps around it
    far_r: int
    far_c: int            # far-end via stack and met3 strap centre
    far_h: int            # far-end met1 pad height
    span: int             # length of the row of licons on a far-end poly bar
    bar: dict             # "n"/"p" -> (left, right) of the far-end poly bar
    y_vss: int            # vss rail and p-tap row centre
    yc_fn: int            # nfets' far-end contact row centre
    yn0: int              # nfet diffusion
    yn1: int
    track_y: dict         # net -> met2 track centre
    yp0: int              # pfet diffusion
    yp1: int
    yc_fp: int            # pfets' far-end contact row centre
    y_vdd: int            # vdd rail and n-tap row centre


def _pitch(sizing, src_w: int, drn_w: int, pad_min: int) -> int:
    """Column pitch (nm): the largest of the spacings that two neighbouring columns need."""
    sd, ln, lp = nm(pdk.SD_EXT), nm(sizing.ln), nm(sizing.lp)
    lmax, gtc, m1s = max(ln, lp), prims.GATE_TO_CUT, nm(R.MET1_SPACE)
    return prims.snap_up(max(
        2 * sd + lmax + nm(R.DIFFTAP_SPACE),                       # difftap.3 between columns
        lmax + nm(R.POLY_SPACE),                                   # poly.2
        lmax + 2 * gtc + prims.LICON + nm(R.LI_SPACE),    # li.3: source li vs last drain li
        lmax + 2 * gtc + (src_w + drn_w) // 2 + m1s,      # met1.2: source strap vs drain line
        src_w + 2 * m1s + abs(ln - lp) + pad_min,         # far gate pad between source straps
        prims.met3_strap_width() + nm(R.MET3_SPACE),               # met3.2 between straps
    ))


def _far_licon_span(pitch: int) -> int:
    """Length (nm) of the row of licons on a far-end poly bar: as many as fit in a pitch."""
    room = pitch - max(nm(R.LI_SPACE) + 2 * nm(R.LI_ENC_LICON_ONE),          # li.3, li.5
                       nm(R.POLY_SPACE) + 2 * nm(R.LICON_POLY_ENC_ONE))      # poly.2, licon.8a
    step = prims.LICON + nm(R.LICON_SPACE)
    count = (room + nm(R.LICON_SPACE)) // step
    if count < 1:
        raise RainvError("no far-end gate contact fits in the column pitch")
    return count * step - nm(R.LICON_SPACE)


def _geometry(sizing) -> _Geo:
    """Every size and offset of the floor plan, derived from the sizing and the rules."""
    ln, lp, wn, wp = nm(sizing.ln), nm(sizing.lp), nm(sizing.wn), nm(sizing.wp)
    lic, half_lic = prims.LICON, prims.LICON // 2
    rail_w = nm(RAIL_WIDTH)
    m1s, gtc = nm(R.MET1_SPACE), prims.GATE_TO_CUT
    imp, cap = nm(R.IMPLANT_ENC_DIFF), nm(R.POLY_ENDCAP)
    enc_m1 = nm(R.MET1_ENC_MCON_ONE)

    # --- columns (x) ---
    src_w = prims.MCON + 2 * nm(R.MET1_ENC_MCON)              # met1.4 around the mcons
    drn_w = prims.met1_pad_size(via=True)[0]
    pad_min = max(prims.MCON + 2 * enc_m1, prims.VIA + 2 * nm(R.MET1_ENC_VIA_ONE),
                  lic + 2 * nm(R.LI_ENC_LICON_ONE))            # narrowest gate contact pad
    pitch = _pitch(sizing, src_w, drn_w, pad_min)
    if min(ln, lp) + 2 * gtc < (src_w + drn_w) // 2 + m1s:
        raise RainvError("gate too short to keep a source strap met1.2 away from its drain line")
    sx = (-ln - gtc, -lp - gtc)                                # source contact columns
    far_l = max(sx) + src_w // 2 + m1s
    far_r = min(sx) + pitch - src_w // 2 - m1s
    far_c = prims.snap_down((far_l + far_r) // 2)
    far_h = prims.grow_for_area(far_r - far_l, max(prims.MCON + 2 * nm(R.MET1_ENC_MCON),
                                                   prims.VIA + 2 * nm(R.MET1_ENC_VIA)), R.MET1_AREA)
    far_h = prims.snap_up(far_h // 2) * 2                      # centred on a grid point
    span = _far_licon_span(pitch)
    bar_half = span // 2 + nm(R.LICON_POLY_ENC_ONE)            # licon.8a along the bar
    bar = {k: (min(-length, far_c - bar_half), max(0, far_c + bar_half))
           for k, length in (("n", ln), ("p", lp))}
    if any(pitch - (hi - lo) < nm(R.POLY_SPACE) for lo, hi in bar.values()):
        raise RainvError("far-end poly bars of neighbouring columns closer than poly.2")

    # --- rows (y) ---
    tap_half = prims.TAP_HEIGHT // 2
    # Far contact row centre above its tap row's centre.
    far_off = prims.snap_up(max(
        tap_half + imp + nm(R.POLY_LICON_PSDM_SPACE) + half_lic,             # licon.9 (tap psdm)
        tap_half + nm(R.POLY_TAP_SPACE) + nm(R.LICON_POLY_ENC) + half_lic,   # poly.5
        rail_w // 2 + m1s + far_h // 2,                                      # met1.2 vs the rail
        prims.TAP_LI_HALF + nm(R.LI_SPACE) + half_lic,                       # li.3 vs the tap li1
        lic + nm(R.DIFF_LICON_NPC_SPACE) + nm(R.NPC_ENC_POLY_LICON),         # licon.13 (tap licon)
    ))
    # Poly licon edge to the diffusion edge (far end and channel alike).
    licon_gap = max(nm(R.POLY_LICON_DIFF_SPACE),                                    # licon.14
                    nm(R.LI_SPACE) + prims.SD_LI_OVERSHOOT,                         # li.3 vs S/D li
                    nm(R.LICON_POLY_ENC) + nm(R.POLY_DIFF_SPACE),                   # poly.4
                    nm(R.NPC_ENC_POLY_LICON) + nm(R.DIFF_LICON_NPC_SPACE)
                    - nm(R.LICON_DIFF_ENC_ONE),                                     # licon.13
                    cap + nm(R.LICON_POLY_ENC))                # inside a plate beyond the end cap
    licon_gap_p = max(licon_gap, nm(R.POLY_LICON_PSDM_SPACE) + imp)  # licon.9 (Magic: psd.5a)
    y_vss = rail_w // 2
    yc_fn = y_vss + far_off
    yn0 = max(yc_fn + half_lic + licon_gap, y_vss + tap_half + nm(R.DIFFTAP_SPACE))
    yn1 = yn0 + wn
    # Channel: the tracks span what a met1 pad over a via1 on each of them would need to keep
    # met1.2 from the S/D straps, which may reach SD_LI_OVERSHOOT + met1.5 past their diffusion;
    # both rings' channel sides and the nwell edge lie in that span (checked in _draw).
    strap_over = prims.SD_LI_OVERSHOOT + enc_m1
    pad_to_track = prims.met1_pad_size(via=True)[1] // 2
    track_pitch = prims.met2_track_width() + nm(R.MET2_SPACE)
    y_pad0 = yn1 + strap_over + m1s
    track_y = {net: prims.snap_up(y_pad0 + pad_to_track) + k * track_pitch
               for k, net in enumerate(TRACK_ORDER)}
    y_pad1 = track_y[TRACK_ORDER[-1]] + pad_to_track
    yp0 = y_pad1 + m1s + strap_over
    yp1 = yp0 + wp
    yc_fp = yp1 + licon_gap_p + half_lic
    y_vdd = max(yc_fp + far_off, yp1 + tap_half + nm(R.DIFFTAP_SPACE))

    lu = nm(R.LU_TAP_DISTANCE)
    if yn1 - y_vss > lu or y_vdd - yp0 > lu:
        raise RainvError(f"a device wider than the latch-up distance {R.LU_TAP_DISTANCE} um "
                         "needs taps on both sides: not drawn by this generator")
    return _Geo(pitch, max(ln, lp), src_w, drn_w, far_l, far_r, far_c, far_h, span, bar,
                y_vss, yc_fn, yn0, yn1, track_y, yp0, yp1, yc_fp, y_vdd)


def _pad_mcons(cell: db.Cell, pad: db.Box, li: db.Box) -> None:
    """mcons filling the overlap of a met1 pad (met1.5 along x, met1.4 along y) and its li1."""
    enc1, enc = nm(R.MET1_ENC_MCON_ONE), nm(R.MET1_ENC_MCON)
    inner = db.Box(max(pad.left + enc1, li.left), max(pad.bottom + enc, li.bottom),
                   min(pad.right - enc1, li.right), min(pad.top - enc, li.top))
    prims.cut_grid(cell, L.MCON, inner, prims.MCON, nm(R.MCON_SPACE))


def _far_contact(cell: db.Cell, geo: _Geo, gx1: int, kind: str,
                 gate: db.Box, stack: bool = True) -> tuple[db.Box, db.Box]:
    """The far-end contact of one gate (below the nfet, above the pfet): poly bar and stub,
    a row of licons, li1, mcons, a met1 pad, and a via1/met2/via2 stack for the met3 strap.

    Returns (the licons' bounding box, the met1 pad)."""
    xc, yc = gx1 + geo.far_c, geo.yc_fn if kind == "n" else geo.yc_fp
    half_lic, li_enc = prims.LICON // 2, nm(R.LI_ENC_LICON_ONE)
    li = db.Box(xc - geo.span // 2 - li_enc, yc - half_lic, xc + geo.span // 2 + li_enc,
                yc + half_lic)
    cuts = prims.poly_licons(cell, li)
    pe = nm(R.LICON_POLY_ENC)
    lo, hi = geo.bar[kind]
    prims.rect(cell, L.POLY, gx1 + lo, cuts.bottom - pe, gx1 + hi, cuts.top + pe)
    if kind == "n":                                            # gate stub to the bar
        prims.rect(cell, L.POLY, gate.left, cuts.bottom - pe, gate.right, gate.bottom)
    else:
        prims.rect(cell, L.POLY, gate.left, gate.top, gate.right, cuts.top + pe)
    pad = prims.rect(cell, L.MET1, gx1 + geo.far_l, yc - geo.far_h // 2,
                     gx1 + geo.far_r, yc + geo.far_h // 2)
    _pad_mcons(cell, pad, li)
    if not stack:
        return cuts, pad
    m2_w, m2_h = prims.met2_via12_pad_size()
    prims.centred(cell, L.VIA, xc, yc, prims.VIA, prims.VIA)
    prims.centred(cell, L.MET2, xc, yc, m2_w, m2_h)
    prims.centred(cell, L.VIA2, xc, yc, prims.VIA2, prims.VIA2)
    return cuts, pad


def _column(cell: db.Cell, geo: _Geo, sizing, gx1: int, inv) -> dict:
    """One inverter whose gates' right edge is at gx1: devices, gate contacts at both ends of
    the gate, met3 strap, source straps into the rails and the drain line.

    Returns {"n"/"p": licons' bounding box, "vias_x": [...], "strap_x": x}."""
    nfet = prims.mos(cell, "n", sizing.wn, sizing.ln, gx1, geo.yn0, pdk.SD_EXT)
    pfet = prims.mos(cell, "p", sizing.wp, sizing.lp, gx1, geo.yp0, pdk.SD_EXT)
    y_in, y_out = geo.track_y[inv.inp], geo.track_y[inv.out]
    m1s, enc_m1 = nm(R.MET1_SPACE), nm(R.MET1_ENC_MCON_ONE)

    # Both far ends, joined by one met3 strap that lands on the input track with a via2.
    n_cuts, n_pad = _far_contact(cell, geo, gx1, "n", nfet.gate)
    p_cuts, p_pad = _far_contact(cell, geo, gx1, "p", pfet.gate)
    xc, half = gx1 + geo.far_c, prims.met3_strap_width() // 2
    prims.rect(cell, L.MET3, xc - half, geo.yc_fn - half, xc + half, geo.yc_fp + half)
    prims.centred(cell, L.VIA2, xc, y_in, prims.VIA2, prims.VIA2)

    # Sources: met1 straps straight into the rails.
    s_n = prims.sd_strap(cell, nfet.source_li, nfet.source_li.bottom, nfet.source_li.top, geo.src_w)
    prims.rect(cell, L.MET1, s_n.left, geo.y_vss, s_n.right, s_n.top)
    s_p = prims.sd_strap(cell, pfet.source_li, pfet.source_li.bottom, pfet.source_li.top, geo.src_w)
    prims.rect(cell, L.MET1, s_p.left, s_p.bottom, s_p.right, geo.y_vdd)
    # Drains: one met1 line from the nfet's to the pfet's, met1.2 clear of the far-end pads.
    d_n = prims.sd_strap(cell, nfet.drain_li, n_pad.top + m1s + enc_m1, nfet.drain_li.top,
                         geo.drn_w)
    d_p = prims.sd_strap(cell, pfet.drain_li, pfet.drain_li.bottom, p_pad.bottom - m1s - enc_m1,
                         geo.drn_w)
    prims.rect(cell, L.MET1, d_n.left, d_n.bottom, d_n.right, d_p.top)
    prims.centred(cell, L.VIA, nfet.drain_x, y_out, prims.VIA, prims.VIA)
    return {"n": n_cuts, "p": p_cuts, "vias_x": [nfet.drain_x], "strap_x": xc}


def _dummy_column(cell: db.Cell, geo: _Geo, sizing, gx1: int) -> dict:
    """A dummy column at a row's end: an nfet and a pfet like the others, every terminal of the
    nfet tied to vss and of the pfet to vdd (gates through their far-end pads), so that the
    active columns all see the same neighbours."""
    nfet = prims.mos(cell, "n", sizing.wn, sizing.ln, gx1, geo.yn0, pdk.SD_EXT)
    pfet = prims.mos(cell, "p", sizing.wp, sizing.lp, gx1, geo.yp0, pdk.SD_EXT)
    n_cuts, n_pad = _far_contact(cell, geo, gx1, "n", nfet.gate, stack=False)
    p_cuts, p_pad = _far_contact(cell, geo, gx1, "p", pfet.gate, stack=False)
    prims.rect(cell, L.MET1, n_pad.left, geo.y_vss, n_pad.right, n_pad.top)
    prims.rect(cell, L.MET1, p_pad.left, p_pad.bottom, p_pad.right, geo.y_vdd)
    for mos, rail in ((nfet, geo.y_vss), (pfet, geo.y_vdd)):
        for li, width in ((mos.source_li, geo.src_w), (mos.drain_li, geo.drn_w)):
            strap = prims.sd_strap(cell, li, li.bottom, li.top, width)
            prims.rect(cell, L.MET1, strap.left, min(strap.bottom, rail), strap.right,
                       max(strap.top, rail))
    return {"n": n_cuts, "p": p_cuts}


#: Extra clearance (um) of a guard ring beyond difftap.3.
RING_MARGIN = 0.07

#: Dummy columns at each end of the row.
DUMMIES = 1


def placed():
    """The inverters in column order (PLACEMENT)."""
    by_index = {inv.index: inv for inv in schematic.INVERTERS}
    if sorted(PLACEMENT) != sorted(by_index):
        raise RainvError("PLACEMENT must name every inverter once")
    return [by_index[k] for k in PLACEMENT]


def _draw(cell: db.Cell, sizing, fault: str | None = None) -> Plan:
    """Draw the cell (with the faults drawn into it, if any) and return the coordinates the
    faults applied afterwards need."""
    import dataclasses

    geo = _geometry(sizing)
    sd, imp = nm(pdk.SD_EXT), nm(R.IMPLANT_ENC_DIFF)
    columns = []
    for i, inv in enumerate(placed()):
        s = sizing
        if fault == "wide_nfet" and (inv.inp, inv.out) == schematic.GMD_NETS:
            s = dataclasses.replace(sizing, wn=round(sizing.wn + WIDE_NFET_EXTRA, 3))
        columns.append(_column(cell, geo, s, sd + geo.lmax + i * geo.pitch, inv))
    dummies = [_dummy_column(cell, geo, sizing, sd + geo.lmax + i * geo.pitch)
               for i in list(range(-DUMMIES, 0)) + list(range(len(columns), len(columns) + DUMMIES))]

    # npc strips over each row of poly licons (licon.15; one strip a row, so no npc.2).
    npc = nm(R.NPC_ENC_POLY_LICON)
    for row in ("n", "p"):
        boxes = [col[row] for col in columns + dummies]
        prims.rect(cell, L.NPC, min(b.left for b in boxes) - npc,
                   min(b.bottom for b in boxes) - npc, max(b.right for b in boxes) + npc,
                   max(b.top for b in boxes) + npc)

    # --- guard rings, wells and implants ---
    # Each device row sits in a closed tap ring of its own well type (devices.ring): a p+ ring
    # round the nfets (its bottom side under the vss rail, its top side in the channel), an n+
    # ring round the pfets (top side under the vdd rail, bottom side in the channel). The gates
    # are split between the rows and fed from both far ends through the met3 straps, so no poly
    # crosses a ring; the drain lines cross the channel sides in met1, so only the rail sides
    # carry mcons.
    rail_w, tap_half, t_h = nm(RAIL_WIDTH), prims.TAP_HEIGHT // 2, prims.TAP_HEIGHT
    # difftap.3 and room for both implants, plus RING_MARGIN: a device may grow by that much
    # (the wide_nfet fault does) without touching its ring
    clear = devices.RING_CLEAR + nm(RING_MARGIN)
    dev = (db.Region(cell.shapes(cell.layout().layer(*L.DIFF)))
           + db.Region(cell.shapes(cell.layout().layer(*L.POLY)))).bbox()
    rx0, rx1 = dev.left - clear, dev.right + clear                    # rings' inner edges (x)
    x0, x1 = rx0 - t_h, rx1 + t_h                                     # and outer edges
    yn_top0 = geo.yn1 + clear                                         # nfet ring, channel side
    yp_bot1 = geo.yp0 - clear                                         # pfet ring, channel side
    nw_y0 = yp_bot1 - t_h - nm(R.NWELL_ENC_NTAP)                      # difftap.10
    if nw_y0 - (yn_top0 + t_h) < nm(R.PTAP_NWELL_SPACE):              # difftap.11
        raise RainvError("channel too short for both rings' channel sides and the nwell edge")
    nw_enc = nm(R.NWELL_ENC_NTAP)
    nwell = prims.rect(cell, L.NWELL, x0 - nw_enc, nw_y0, x1 + nw_enc,
                       geo.y_vdd + tap_half + nw_enc)
    p_inner = db.Box(rx0, geo.y_vss + tap_half, rx1, yn_top0)
    n_inner = db.Box(rx0, yp_bot1, rx1, geo.y_vdd - tap_half)
    # each ring refuses to come closer than RING_CLEAR to its own row's diffusion
    diff = db.Region(cell.shapes(cell.layout().layer(*L.DIFF)))
    y_mid = (geo.yn1 + geo.yp0) // 2
    nfets = (diff & db.Region(db.Box(dev.left, dev.bottom, dev.right, y_mid))).bbox()
    pfets = (diff & db.Region(db.Box(dev.left, y_mid, dev.right, dev.top))).bbox()
    if fault != "no_guard_ring":          # the fault leaves the p+ ring out, all four sides
        devices.ring(cell, "p", p_inner, straps=("bottom",), devices=nfets)
    devices.ring(cell, "n", n_inner, straps=("top",), devices=pfets)
    # The supply rails over the rings' strapped sides; the pins sit on them.
    vss = prims.rect(cell, L.MET1, x0, geo.y_vss - rail_w // 2, x1, geo.y_vss + rail_w // 2)
    vdd = prims.rect(cell, L.MET1, x0, geo.y_vdd - rail_w // 2, x1, geo.y_vdd + rail_w // 2)
    # Device implants fill each ring's inside and abut the ring's own implant.
    for layer, inner in ((L.NSDM, p_inner), (L.PSDM, n_inner)):
        box = inner.enlarged(-imp, -imp)
        prims.rect(cell, layer, box.left, box.bottom, box.right, box.top)

    # --- met2 tracks and pins ---
    track_w = prims.met2_track_width()
    strap_x = [col["strap_x"] for col in columns]
    via_xs = [x for col in columns for x in col["vias_x"]] + strap_x
    run_out = max(prims.VIA // 2 + nm(R.MET2_ENC_VIA_ONE),           # met2.5 past the end vias
                  prims.VIA2 // 2 + nm(R.MET2_ENC_VIA2_ONE))          # via2.5
    tx0 = min(x0, min(via_xs) - run_out)
    tx1 = max(x1, max(via_xs) + run_out)
    pin_len = nm(PIN_LENGTH)
    ports = {}
    for net, y in geo.track_y.items():
        track = prims.rect(cell, L.MET2, tx0, y - track_w // 2, tx1, y + track_w // 2)
        ports[net] = (L.MET2, db.Box(tx0, track.bottom, tx0 + pin_len, track.top))
    ports["vdd"] = (L.MET1, db.Box(x0, vdd.bottom, x0 + pin_len, vdd.top))
    ports["vss"] = (L.MET1, db.Box(x0, vss.bottom, x0 + pin_len, vss.top))
    # Pins in the schematic's port order: Magic numbers ports in the order it reads them.
    for name in schematic.PORTS:
        metal, box = ports[name]
        prims.pin(cell, metal, box, name)
    for net in TRACK_ORDER:
        if net not in schematic.PORTS:              # internal net: a name, no port
            centre = ports[net][1].center()
            prims.label(cell, L.MET2, centre.x, centre.y, net)

    return Plan(geo.track_y, geo.y_vdd, geo.yp0, geo.yp1, nwell, tuple(strap_x),
                prims.met2_via12_pad_size()[0])


def _erase(cell: db.Cell, layer: tuple[int, int], box: db.Box) -> None:
    """Cut `box` out of every shape of `layer` in `cell`."""
    index = cell.layout().layer(*layer)
    region = db.Region(cell.shapes(index)) - db.Region(box)
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def _fault_short_outp_vdd(cell: db.Cell, plan: Plan) -> None:
    """A met2 strip from the outp track up to the vdd rail, landed on it with a via1.

    It runs halfway between the last two columns' met3 straps, clear of their far-end met2 pads.
    """
    if TRACK_ORDER[-1] != "outp":
        raise RainvError("short_outp_vdd expects outp to be the top track")
    half_via = prims.VIA // 2
    x = prims.snap_down((plan.strap_x[-2] + plan.strap_x[-1]) // 2)
    width = prims.met2_track_width()
    if (plan.strap_x[-1] - x) - (plan.far_m2_width + width) // 2 < nm(R.MET2_SPACE):
        raise RainvError("no room for the short_outp_vdd strip between the far-end met2 pads")
    y0 = plan.track_y["outp"] - width // 2
    y1 = plan.y_vdd + half_via + nm(R.MET2_ENC_VIA_ONE)
    prims.rect(cell, L.MET2, x - width // 2, y0, x + width // 2, y1)
    prims.centred(cell, L.VIA, x, plan.y_vdd, prims.VIA, prims.VIA)


def _fault_open_outm(cell: db.Cell, plan: Plan) -> None:
    """The outm track cut between the first two columns: left of every column that drives outm,
    so its pin is left on a stub. The cut is met2.2 wide."""
    gap = max(nm(R.MET2_SPACE), prims.GRID)
    xc = prims.snap_down((plan.strap_x[0] + plan.strap_x[1]) // 2)
    y, half = plan.track_y["outm"], prims.met2_track_width() // 2
    _erase(cell, L.MET2, db.Box(xc - gap, y - half, xc + gap, y + half))


def _fault_nwell_spacing(cell: db.Cell, plan: Plan) -> None:
    """An n+ diffusion (with nsdm) FAULT_NWELL_SPACE right of the nwell, beside the pfets."""
    side = nm(FAULT_DIFF_SIDE)
    xa = plan.nwell.right + nm(FAULT_NWELL_SPACE)
    yc = prims.snap_down((plan.pdiff_y0 + plan.pdiff_y1) // 2)
    diff = prims.rect(cell, L.DIFF, xa, yc - side // 2, xa + side, yc + side // 2)
    imp = nm(R.IMPLANT_ENC_DIFF)
    # its nsdm runs on into the n+ ring's nsdm (one implant, no nsd.2 gap between them)
    ring_nsdm = plan.nwell.right - nm(R.NWELL_ENC_NTAP) + imp
    prims.rect(cell, L.NSDM, min(diff.left - imp, ring_nsdm - prims.GRID), diff.bottom - imp,
               diff.right + imp, diff.top + imp)


def write_gds(path: str | Path, fault: str | None = None, sizing=None) -> Path:
    """Write the inv6 layout (optionally with a planted fault) to the GDS file `path`.

    The file appears complete or not at all (written beside it, then renamed).
    """
    path = Path(path)
    layout = inv6(sizing=sizing, fault=fault)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.part")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    try:
        layout.write(str(tmp), options)
        tmp.replace(path)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise
    return path
