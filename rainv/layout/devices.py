"""Device-level layout primitives of rainv's own, each a function of the kit's rules (rule ids in
rainv.pdk.rules): a multi-finger MOS, a guard ring and dummy devices tied off.

Coordinates are integer nm, as in rainv.layout.prims. A MOS's gates run vertically; its fingers
share their source/drain columns (S, D, S, D, ...); the gates join in a poly bar above the
diffusion, contacted at its left end, beyond the diffusion. Sources join in a met1 bar below the
diffusion, drains in a met1 bar above the gate bar.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from .. import pdk
from ..errors import RainvError
from ..pdk import layers as L
from ..pdk import rules as R
from . import prims
from .prims import GATE_TO_CUT, LICON, MCON, nm, rect

#: Source/drain length of an end column: the netlists' figure (pdk.SD_EXT, 0.29 um), which holds
#: the contact column with licon.11 and licon.5c and poly.7 (prims.SD_MIN, 0.285 um).
SD_END = nm(pdk.SD_EXT)
#: Gate edge to gate edge across a shared contact column: licon.11 on both sides of a licon.
SD_SHARED = 2 * nm(R.DIFF_LICON_GATE_SPACE) + LICON
#: The gate bar: a licon with licon.8a above and below it.
BAR_H = LICON + 2 * nm(R.LICON_POLY_ENC_ONE)
#: Width of a tap side of a guard ring: a licon with licon.7 on both sides.
RING_T = prims.TAP_HEIGHT
#: Guard ring to the devices inside: difftap.3, and room for both implants (nsd.5a/psd.5a) to
#: stop short of each other.
RING_CLEAR = prims.snap_up(max(nm(R.DIFFTAP_SPACE), 2 * nm(R.IMPLANT_ENC_DIFF) + prims.GRID * 4))


@dataclass(frozen=True)
class FingerMos:
    """What finger_mos drew (nm boxes): diffusion, the gate terminal (met1 pad), the source and
    drain met1 bars, and the bounding box of everything drawn."""

    diff: db.Box
    gate: db.Box
    source: db.Box
    drain: db.Box
    bbox: db.Box


def finger_mos(cell: db.Cell, kind: str, w: float, l: float, nf: int, x0: int, y0: int,
               implant: bool = True) -> FingerMos:
    """An nf-finger MOS, each finger w um wide and l um long; diffusion from (x0, y0).

    kind "n" or "p": the implant (nsdm/psdm, nsd.5a) is drawn when `implant`; the nwell of a pfet
    is the caller's. Gate bar: poly.8 above the diffusion, its licons licon.14 clear of it, an npc
    around them (licon.15), li1 (li.5), an mcon and a met1 pad left of the diffusion.
    """
    if kind not in ("n", "p"):
        raise RainvError(f"MOS kind must be 'n' or 'p', not {kind!r}")
    if nf < 1:
        raise RainvError("a MOS needs one finger at least")
    wn, ln = nm(w), nm(l)
    if any(v % prims.GRID for v in (wn, ln)) or ln < nm(R.POLY_WIDTH) or wn < nm(R.DIFF_WIDTH):
        raise RainvError(f"MOS W={w} L={l} um is off the grid or below poly.1a/difftap.1")
    y1 = y0 + wn
    length = 2 * SD_END + nf * ln + (nf - 1) * SD_SHARED
    diff = rect(cell, L.DIFF, x0, y0, x0 + length, y1)
    gates = [x0 + SD_END + k * (ln + SD_SHARED) for k in range(nf)]
    cap = nm(R.POLY_ENDCAP)
    bar_y0 = y1 + cap
    for gx in gates:
        rect(cell, L.POLY, gx, y0 - cap, gx + ln, bar_y0)
    # the gate bar, extended left past the diffusion to hold the gate contact there
    pad_h = prims.met1_pad_size(via=False)[1]
    contact_x = x0 - nm(R.POLY_DIFF_SPACE) - nm(R.LICON_POLY_ENC_ONE) - LICON
    bar_x0 = contact_x - nm(R.LICON_POLY_ENC_ONE)
    bar = rect(cell, L.POLY, bar_x0, bar_y0, max(gates[-1] + ln, bar_x0 + BAR_H), bar_y0 + BAR_H)
    lic_y = bar_y0 + BAR_H // 2
    lic_x = contact_x + LICON // 2
    # one licon under an li1 pad (li.5 along the bar, grown to li.6), in an npc (licon.15)
    li_w = LICON + 2 * nm(R.LI_ENC_LICON_ONE)
    li_h = prims.grow_for_area(li_w, LICON, R.LI_AREA)
    lo = prims.snap_down(lic_y - li_h // 2)
    cut = prims.poly_licons(cell, db.Box(lic_x - li_w // 2, lo, lic_x + li_w // 2,
                                         prims.snap_up(lo + li_h)))
    if cut.center() != db.Point(lic_x, lic_y):
        raise RainvError("the gate contact's licon is off its place on the gate bar")
    npc = nm(R.NPC_ENC_POLY_LICON)
    rect(cell, L.NPC, cut.left - npc, cut.bottom - npc, cut.right + npc, cut.top + npc)
    gate_pad = prims.via_stack(cell, lic_x, lic_y, via=False)
    # source/drain columns: S at the even places, D at the odd ones
    cols = [x0 + SD_END - GATE_TO_CUT] + [g + ln + GATE_TO_CUT for g in gates]
    strap_w = MCON + 2 * nm(R.MET1_ENC_MCON)
    m1s = nm(R.MET1_SPACE)
    s_bar_top = y0 - cap - m1s
    s_bar = rect(cell, L.MET1, cols[0] - strap_w // 2, s_bar_top - pad_h, cols[-1] + strap_w // 2,
                 s_bar_top)
    d_bar_y0 = max(gate_pad.top, bar.top) + m1s
    drains = cols[1::2]
    d_bar = rect(cell, L.MET1, min(drains) - strap_w // 2, d_bar_y0, max(drains) + strap_w // 2,
                 d_bar_y0 + pad_h)
    for k, xc in enumerate(cols):
        sd_li = prims.diff_contacts(cell, xc, y0, y1)
        strap = prims.sd_strap(cell, sd_li, sd_li.bottom, sd_li.top, strap_w)
        if k % 2 == 0:
            rect(cell, L.MET1, strap.left, s_bar.bottom, strap.right, strap.top)
        else:
            rect(cell, L.MET1, strap.left, strap.bottom, strap.right, d_bar.top)
    if implant:
        enc = nm(R.IMPLANT_ENC_DIFF)
        rect(cell, L.NSDM if kind == "n" else L.PSDM, diff.left - enc, diff.bottom - enc,
             diff.right + enc, diff.top + enc)
    shapes = db.Region()
    for layer in (L.DIFF, L.POLY, L.LI, L.MET1):
        shapes += db.Region(cell.shapes(cell.layout().layer(*layer)))
    return FingerMos(diff, gate_pad, s_bar, d_bar, shapes.bbox())


@dataclass(frozen=True)
class Ring:
    """What a ring drew: its tap's outer and inner edges, each side's tap box and its met1."""

    outer: db.Box
    inner: db.Box
    sides: dict
    met1: db.Region


#: The sides of a ring, by name.
SIDES = ("bottom", "top", "left", "right")


def ring(cell: db.Cell, kind: str, inner: db.Box, straps=SIDES,
         devices: db.Box | None = None) -> Ring:
    """A closed tap ring RING_T wide whose inside edge is `inner` (nm).

    `devices`, the box of the diffusion the ring guards (nm): the ring is refused where it comes
    closer to it than RING_CLEAR on any side (difftap.3, and room for the ring's implant and the
    devices' own to stop short of each other).

    kind "p": p+ substrate tap (psdm), the guard of nfets; "n": n+ well tap (nsdm), the guard of
    pfets, in an nwell the caller draws (difftap.10). The implant is a frame nsd.5a/psd.5a past
    the tap on both edges, so a device implant drawn up to `inner` shrunk by that much abuts it.
    Licons run along every side (licon.7; the vertical sides' clear of the corners), under li1
    (li.5): a strip along each horizontal side, a licon-wide one up each vertical side, one closed
    li1 frame. The sides named in `straps` also carry mcons and met1 over their tap (met1.4/met1.5):
    a caller whose wiring crosses a side (drain lines over a ring's channel side) leaves that side
    in li1 only, strapped through the others.
    """
    if kind not in ("n", "p"):
        raise RainvError(f"ring kind must be 'n' or 'p', not {kind!r}")
    unknown = set(straps) - set(SIDES)
    if unknown:
        raise RainvError(f"ring sides are {', '.join(SIDES)}, not {', '.join(sorted(unknown))}")
    ix0, iy0, ix1, iy1 = inner.left, inner.bottom, inner.right, inner.top
    if devices is not None:
        gaps = {"bottom": devices.bottom - iy0, "top": iy1 - devices.top,
                "left": devices.left - ix0, "right": ix1 - devices.right}
        side, gap = min(gaps.items(), key=lambda kv: kv[1])
        if gap < RING_CLEAR:
            raise RainvError(f"a guard ring {gap} nm from its devices ({side} side) is closer "
                             f"than {RING_CLEAR} nm (difftap.3 and both implants)")
    t = RING_T
    sides = {"bottom": db.Box(ix0 - t, iy0 - t, ix1 + t, iy0),
             "top": db.Box(ix0 - t, iy1, ix1 + t, iy1 + t),
             "left": db.Box(ix0 - t, iy0, ix0, iy1),
             "right": db.Box(ix1, iy0, ix1 + t, iy1)}
    for s in sides.values():
        rect(cell, L.TAP, s.left, s.bottom, s.right, s.top)
    enc = nm(R.IMPLANT_ENC_DIFF)
    outer = db.Box(ix0 - t, iy0 - t, ix1 + t, iy1 + t)
    frame = db.Region(outer.enlarged(enc, enc)) - db.Region(inner.enlarged(-enc, -enc))
    cell.shapes(cell.layout().layer(*(L.NSDM if kind == "n" else L.PSDM))).insert(frame)
    t_enc, m_enc = nm(R.LICON_TAP_ENC_ONE), nm(R.MET1_ENC_MCON_ONE)
    li = db.Region()
    met1 = db.Region()
    for name, s in sides.items():
        strap = name in straps
        if name in ("bottom", "top"):
            yc = (s.top + s.bottom) // 2
            for xc in prims.cut_centres(s.left + t_enc, s.right - t_enc, LICON, nm(R.LICON_SPACE)):
                prims.centred(cell, L.LICON, xc, yc, LICON, LICON)
            li += db.Region(db.Box(s.left, yc - prims.TAP_LI_HALF, s.right, yc + prims.TAP_LI_HALF))
            if strap:
                for xc in prims.cut_centres(s.left + m_enc, s.right - m_enc, MCON,
                                            nm(R.MCON_SPACE)):
                    prims.centred(cell, L.MCON, xc, yc, MCON, MCON)
        else:
            xc = (s.left + s.right) // 2
            lo, hi = s.bottom + t_enc, s.top - t_enc              # clear of the corners
            if hi - lo >= LICON:
                for yc in prims.cut_centres(lo, hi, LICON, nm(R.LICON_SPACE)):
                    prims.centred(cell, L.LICON, xc, yc, LICON, LICON)
            # up into the horizontal sides' li1 strips
            reach = t // 2
            li += db.Region(db.Box(xc - LICON // 2, s.bottom - reach, xc + LICON // 2, s.top + reach))
            lo, hi = s.bottom + m_enc, s.top - m_enc
            if strap and hi - lo >= MCON:
                for yc in prims.cut_centres(lo, hi, MCON, nm(R.MCON_SPACE)):
                    prims.centred(cell, L.MCON, xc, yc, MCON, MCON)
        if strap:
            met1 += db.Region(s)
    met1.merge()
    cell.shapes(cell.layout().layer(*L.LI)).insert(li.merged())
    cell.shapes(cell.layout().layer(*L.MET1)).insert(met1)
    return Ring(outer, inner, sides, met1)


def guard_ring(cell: db.Cell, kind: str, inside: db.Box, clear: int = RING_CLEAR,
               straps=SIDES) -> Ring:
    """A closed guard ring (see `ring`) `clear` nm outside `inside`, the devices' diffusion and
    poly (nm); refused closer than RING_CLEAR (difftap.3 and room for both implants)."""
    return ring(cell, kind, inside.enlarged(clear, clear), straps, devices=inside)


def dummy(cell: db.Cell, kind: str, w: float, l: float, x0: int, y0: int, tie: db.Box) -> FingerMos:
    """A one-finger MOS tied off: its gate, source and drain are one met1 plate reaching the `tie`
    shape (the group's supply: vss for an nfet, vdd for a pfet), so that it never conducts."""
    mos = finger_mos(cell, kind, w, l, 1, x0, y0)
    lo = min(tie.bottom, mos.source.bottom)
    hi = max(tie.top, mos.drain.top)
    rect(cell, L.MET1, min(mos.gate.left, mos.source.left), lo,
         max(mos.source.right, mos.drain.right), hi)
    return mos
