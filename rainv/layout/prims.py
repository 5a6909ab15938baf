"""Drawing primitives for SKY130 layouts, drawn shape by shape with klayout.db.

No kit cell or PCell is used. Coordinates are integer nanometres (the layout's database unit is
1 nm); every rule value comes from rainv.pdk.rules through `nm`. Each primitive checks that what it
draws sits on the manufacturing grid and returns the boxes that a caller connects to.

Orientation used throughout: a MOS gate runs vertically (the channel width W is along y), the
source sits left of the gate and the drain right of it.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..errors import RainvError
from ..pdk import layers as L
from ..pdk import rules as R

DBU = 0.001  # um per database unit


def nm(um: float) -> int:
    """A length in um as integer nanometres (database units)."""
    return int(round(um / DBU))


def nm2(um2: float) -> int:
    """An area in um^2 as integer nm^2."""
    return int(round(um2 / DBU / DBU))


GRID = nm(R.GRID)


def snap_up(value: int) -> int:
    """The smallest grid value >= value (nm)."""
    return -(-value // GRID) * GRID


def snap_down(value: int) -> int:
    """The largest grid value <= value (nm)."""
    return (value // GRID) * GRID


def rect(cell: db.Cell, layer: tuple[int, int], x0: int, y0: int, x1: int, y1: int) -> db.Box:
    """Draw the rectangle (x0, y0)-(x1, y1) in nm on `layer` of `cell` and return it.

    Raises RainvError for an empty rectangle or a vertex off the manufacturing grid (x.1b).
    """
    if x1 <= x0 or y1 <= y0:
        raise RainvError(f"empty rectangle on layer {layer}: ({x0}, {y0})-({x1}, {y1}) nm")
    if any(v % GRID for v in (x0, y0, x1, y1)):
        raise RainvError(f"rectangle on layer {layer} off the {GRID} nm grid: ({x0}, {y0})-({x1}, {y1})")
    box = db.Box(x0, y0, x1, y1)
    cell.shapes(cell.layout().layer(*layer)).insert(box)
    return box


def centred(cell: db.Cell, layer: tuple[int, int], xc: int, yc: int, w: int, h: int) -> db.Box:
    """Draw a w x h rectangle (nm) centred on (xc, yc); w and h must be even numbers of nm."""
    if w % 2 or h % 2:
        raise RainvError(f"centred rectangle {w} x {h} nm has no integer half size")
    return rect(cell, layer, xc - w // 2, yc - h // 2, xc + w // 2, yc + h // 2)


def cut_centres(lo: int, hi: int, size: int, space: int) -> list[int]:
    """Centres of as many cuts (size, spacing in nm) as fit in [lo, hi], centred in it, on grid.

    Raises RainvError if not even one cut fits.
    """
    count = (hi - lo + space) // (size + space)
    if count < 1:
        raise RainvError(f"no contact of {size} nm fits in a span of {hi - lo} nm")
    used = count * size + (count - 1) * space
    start = lo + snap_down((hi - lo - used) // 2)
    return [start + size // 2 + k * (size + space) for k in range(count)]


def grow_for_area(w: int, h: int, area_um2: float) -> int:
    """The height (nm, on grid, >= h) that gives a w-wide rectangle at least `area_um2`."""
    need = -(-nm2(area_um2) // w)
    return max(h, snap_up(need))


# --- sizes that callers need to plan around ---------------------------------------------------

LICON = nm(R.LICON_SIZE)
MCON = nm(R.MCON_SIZE)
VIA = nm(R.VIA_SIZE)
VIA2 = nm(R.VIA2_SIZE)

#: Offset from a gate edge to the centre of the S/D contact column next to it (licon.11).
GATE_TO_CUT = nm(R.DIFF_LICON_GATE_SPACE) + LICON // 2

#: Height of a tap row's tap: licon plus licon.7 on both sides.
TAP_HEIGHT = LICON + 2 * nm(R.LICON_TAP_ENC_ONE)

#: Half height of the li1 strip along a tap row (li.5 beyond the licons).
TAP_LI_HALF = LICON // 2 + nm(R.LI_ENC_LICON_ONE)

#: How far an S/D li strip can reach beyond its diffusion edge (li.5 minus licon.5c).
SD_LI_OVERSHOOT = nm(R.LI_ENC_LICON_ONE) - nm(R.LICON_DIFF_ENC_ONE)

#: Shortest S/D diffusion beyond a gate: poly.7, and the contact column with licon.11 and
#: licon.5c.
SD_MIN = max(nm(R.DIFF_EXT_GATE), GATE_TO_CUT + LICON // 2 + nm(R.LICON_DIFF_ENC_ONE))


def met1_pad_size(via: bool) -> tuple[int, int]:
    """(width, height) nm of the met1 pad over an mcon, and over a via1 too when `via`.

    met1.4/met1.5 around the mcon, via.4a/via.5a around the via (the one-direction enclosure
    along y), then grown to met1.6.
    """
    w = MCON + 2 * nm(R.MET1_ENC_MCON)
    h = MCON + 2 * nm(R.MET1_ENC_MCON_ONE)
    if via:
        w = max(w, VIA + 2 * nm(R.MET1_ENC_VIA))
        h = max(h, VIA + 2 * nm(R.MET1_ENC_VIA_ONE))
    return w, grow_for_area(w, h, R.MET1_AREA)


def met2_track_width() -> int:
    """Width (nm) of a horizontal met2 track that lands via1s and via2s: met2.4 and via2.4 across
    the track.

    Along the track met2.5/via2.5 hold as long as the track runs that far past its end vias.
    """
    return max(VIA + 2 * nm(R.MET2_ENC_VIA), VIA2 + 2 * nm(R.MET2_ENC_VIA2), nm(R.MET2_WIDTH))


def met2_via12_pad_size() -> tuple[int, int]:
    """(width, height) nm of a met2 pad holding a via1 and a via2 stacked on one centre: the
    one-direction enclosures (met2.5, via2.5) along x, met2.4/via2.4 along y, grown to met2.6."""
    w = max(VIA + 2 * nm(R.MET2_ENC_VIA_ONE), VIA2 + 2 * nm(R.MET2_ENC_VIA2_ONE))
    h = max(VIA + 2 * nm(R.MET2_ENC_VIA), VIA2 + 2 * nm(R.MET2_ENC_VIA2))
    return w, grow_for_area(w, h, R.MET2_AREA)


def met3_strap_width() -> int:
    """Width (nm) of a met3 strap landing via2s: met3.1, and met3.4 around the via2."""
    return max(nm(R.MET3_WIDTH), VIA2 + 2 * nm(R.MET3_ENC_VIA2))


# --- primitives -----------------------------------------------------------------------------


def cut_grid(cell: db.Cell, layer: tuple[int, int], box: db.Box, size: int, space: int) -> db.Box:
    """As many size x size cuts (spacing `space`, nm) as fit inside `box`, centred in it.

    Returns the bounding box of the cuts; raises RainvError if not even one fits.
    """
    xs = cut_centres(box.left, box.right, size, space)
    ys = cut_centres(box.bottom, box.top, size, space)
    for xc in xs:
        for yc in ys:
            centred(cell, layer, xc, yc, size, size)
    half = size // 2
    return db.Box(xs[0] - half, ys[0] - half, xs[-1] + half, ys[-1] + half)


def sd_strap(cell: db.Cell, li: db.Box, y0: int, y1: int, width: int) -> db.Box:
    """mcons along an S/D li1 strip, kept inside [y0, y1], and a met1 strap `width` nm wide over
    them (met1.4 across, met1.5 at the ends) and over every licon of the strip inside [y0, y1]
    (the mcon grid's pitch differs from the licons': its end cuts may stop short of the end
    licons, which would then reach met1 only through li1). Returns the met1 strap."""
    span = db.Box(li.left, max(li.bottom, y0), li.right, min(li.top, y1))
    cuts = cut_grid(cell, L.MCON, span, MCON, nm(R.MCON_SPACE))
    if width < MCON + 2 * nm(R.MET1_ENC_MCON):
        raise RainvError(f"S/D strap width {width} nm cannot enclose an mcon (met1.4)")
    xc, enc = cuts.center().x, nm(R.MET1_ENC_MCON_ONE)
    li_enc = nm(R.LI_ENC_LICON_ONE)
    bottom = min(cuts.bottom - enc, max(li.bottom + li_enc, y0))
    top = max(cuts.top + enc, min(li.top - li_enc, y1))
    return rect(cell, L.MET1, xc - width // 2, bottom, xc + width // 2, top)


def diff_contacts(cell: db.Cell, xc: int, y0: int, y1: int) -> db.Box:
    """A column of licons centred on x = xc over the diffusion span [y0, y1], and its li1 strip.

    The end cuts keep licon.5c from the diffusion ends; the li1 strip is one licon wide and runs
    li.5 past the end cuts. Returns the li1 strip.

    The count is odd (one cut fewer than would fit when that number is even), so that one cut
    sits on the middle of the span. Magic's resistance extraction ties a device's source and drain
    terminals to the middle of the gate edge: with no cut there it sends the whole device current
    through diffusion sheet to the two nearest cuts (an nfet W=3.4 source extracted at 93 ohm
    with 10 cuts, 29 ohm with 9).
    """
    enc = nm(R.LICON_DIFF_ENC_ONE)
    lo, hi = y0 + enc, y1 - enc
    centres = cut_centres(lo, hi, LICON, nm(R.LICON_SPACE))
    if len(centres) % 2 == 0:
        centres = cut_centres(lo + LICON, hi - LICON, LICON, nm(R.LICON_SPACE))
    for yc in centres:
        centred(cell, L.LICON, xc, yc, LICON, LICON)
    li_enc = nm(R.LI_ENC_LICON_ONE)
    return rect(cell, L.LI, xc - LICON // 2, centres[0] - LICON // 2 - li_enc,
                xc + LICON // 2, centres[-1] + LICON // 2 + li_enc)


@dataclass(frozen=True)
class Mos:
    """What mos() drew: boxes in nm and the x centres of the S/D contact columns."""

    kind: str
    diff: db.Box
    gate: db.Box
    source_x: int
    drain_x: int
    source_li: db.Box
    drain_li: db.Box


def mos(cell: db.Cell, kind: str, w: float, l: float, gate_x1: int, diff_y0: int,
        sd_ext: float) -> Mos:
    """Draw a single-finger MOS: diffusion, vertical poly gate with end caps, S/D contacts + li1.

    Args:
        cell: the cell to draw into.
        kind: "n" or "p" (only recorded: implant and well are drawn by the caller's rows, so
            that neighbouring devices share one implant and one well).
        w: channel width in um (along y).
        l: channel length in um (along x).
        gate_x1: x (nm) of the gate's right edge; the source is on the left, the drain on the right.
        diff_y0: y (nm) of the bottom of the diffusion.
        sd_ext: S/D diffusion length beyond the gate in um (both sides), at least poly.7 and
            licon.11 + licon + licon.5c so that the contact column fits.
    """
    if kind not in ("n", "p"):
        raise RainvError(f"MOS kind must be 'n' or 'p', not {kind!r}")
    wn, ln, sd = nm(w), nm(l), nm(sd_ext)
    if any(v % GRID for v in (wn, ln, sd)):
        raise RainvError(f"MOS W={w} L={l} S/D={sd_ext} um is off the {R.GRID} um grid")
    if sd < SD_MIN:
        raise RainvError(f"S/D extension {sd_ext} um is below the {SD_MIN * DBU:g} um the rules "
                         "need")
    if ln < nm(R.POLY_WIDTH):
        raise RainvError(f"L={l} um is below poly.1a ({R.POLY_WIDTH} um)")
    gate_x0 = gate_x1 - ln
    y1 = diff_y0 + wn
    diff = rect(cell, L.DIFF, gate_x0 - sd, diff_y0, gate_x1 + sd, y1)
    cap = nm(R.POLY_ENDCAP)
    gate = rect(cell, L.POLY, gate_x0, diff_y0 - cap, gate_x1, y1 + cap)
    source_x = gate_x0 - GATE_TO_CUT
    drain_x = gate_x1 + GATE_TO_CUT
    source_li = diff_contacts(cell, source_x, diff_y0, y1)
    drain_li = diff_contacts(cell, drain_x, diff_y0, y1)
    return Mos(kind, diff, gate, source_x, drain_x, source_li, drain_li)


def poly_licons(cell: db.Cell, li: db.Box) -> db.Box:
    """An li1 pad `li` with as many poly licons under it as fit (li.5 along x, none along y).

    Returns the licons' bounding box; the caller draws the poly and the npc."""
    enc = nm(R.LI_ENC_LICON_ONE)
    area = db.Box(li.left + enc, li.bottom, li.right - enc, li.top)
    cuts = cut_grid(cell, L.LICON, area, LICON, nm(R.LICON_SPACE))
    rect(cell, L.LI, li.left, li.bottom, li.right, li.top)
    return cuts


def via_stack(cell: db.Cell, xc: int, yc: int, via: bool = True) -> db.Box:
    """An mcon on li1 with its met1 pad and, if `via`, a via1 on top, centred on (xc, yc).

    The pad (met1_pad_size) is centred along x; along y it starts on the grid point at or below
    its centred place, its height rounded up to the grid (a met1.6 height may be odd in nm).
    The caller provides li1 under the mcon (ct.4) and met2 over the via (met2.4/met2.5).
    Returns the met1 pad.
    """
    centred(cell, L.MCON, xc, yc, MCON, MCON)
    w, h = met1_pad_size(via)
    lo = snap_down(yc - h // 2)
    pad = rect(cell, L.MET1, xc - w // 2, lo, xc + w // 2, snap_up(lo + h))
    if via:
        centred(cell, L.VIA, xc, yc, VIA, VIA)
    return pad


def pin(cell: db.Cell, metal: tuple[int, int], box: db.Box, name: str) -> None:
    """A port `name` on `metal`: a pin shape (datatype 16) over `box` and a label text (datatype 5)
    at its centre. `box` must lie on drawn `metal` (Magic takes the port from the pin shape,
    KLayout the name from the text)."""
    if metal not in L.PIN_OF:
        raise RainvError(f"no pin layer for {metal}")
    pin_layer, _ = L.PIN_OF[metal]
    rect(cell, pin_layer, box.left, box.bottom, box.right, box.top)
    label(cell, metal, box.center().x, box.center().y, name)


def label(cell: db.Cell, metal: tuple[int, int], x: int, y: int, name: str) -> None:
    """A net label (datatype-5 text only, no port) at (x, y) on `metal`."""
    _, label_layer = L.PIN_OF[metal]
    cell.shapes(cell.layout().layer(*label_layer)).insert(db.Text(name, db.Trans(db.Vector(x, y))))
