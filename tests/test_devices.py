"""rainv's device primitives (rainv/layout/devices.py): a multi-finger MOS, a guard ring and
dummies, each drawn across a few sizes and held against both DRC decks."""
from __future__ import annotations

import klayout.db as db
import pytest

from rainv.errors import RainvError
from rainv.layout import devices as D
from rainv.layout import prims
from rainv.pdk import layers as L
from rainv.pdk import rules as R
from rainv.runs import run_dir
from rainv.signoff import drc

from .support import guarded_group

SIZES = [("n", 1.0, 0.15, 1), ("n", 2.5, 0.5, 4), ("p", 1.5, 0.35, 2), ("p", 3.0, 0.15, 3)]


def region(cell, layer):
    return db.Region(cell.shapes(cell.layout().layer(*layer))).merged()


def fresh():
    layout = db.Layout()
    layout.dbu = prims.DBU
    return layout, layout.create_cell("t")


@pytest.mark.parametrize("nf", [1, 2, 5])
def test_finger_mos_shares_its_contact_columns(nf):
    layout, cell = fresh()
    mos = D.finger_mos(cell, "n", 1.0, 0.15, nf, 0, 0)
    gates = region(cell, L.POLY) & region(cell, L.DIFF)
    assert gates.count() == nf                                  # one gate a finger
    assert mos.diff.width() == 2 * D.SD_END + nf * 150 + (nf - 1) * D.SD_SHARED
    licon_cols = {p.bbox().center().x for p in (region(cell, L.LICON) & region(cell, L.DIFF)).each()}
    assert len(licon_cols) == nf + 1                            # S, D, S, ... shared
    # sources and drains are two met1 nets, the gate a third
    met1 = region(cell, L.MET1)
    assert met1.count() == 3
    for a, b in ((mos.gate, mos.source), (mos.gate, mos.drain), (mos.source, mos.drain)):
        pa = [p for p in met1.each() if p.bbox().overlaps(a)][0]
        assert not pa.bbox().overlaps(b) or not db.Region(pa).interacting(db.Region(b)).count()


@pytest.mark.parametrize("kind", ["p", "n"])
def test_guard_ring_is_closed_and_clear_of_the_devices(kind):
    """Measured on what was drawn: the tap is one closed ring, difftap.3 (and no less) from the
    devices' box on every side, and its implant frame stops an implant enclosure (nsd.5a/psd.5a)
    short of the devices' own implant."""
    layout, cell = fresh()
    inside = db.Box(0, 0, 3000, 2000)
    D.guard_ring(cell, kind, inside)
    tap = region(cell, L.TAP)
    (poly,) = list(tap.each())
    assert poly.holes() == 1                                     # one closed ring
    devices = db.Region(inside)
    difftap3 = prims.nm(R.DIFFTAP_SPACE)
    assert (tap & devices).is_empty()
    assert tap.separation_check(devices, difftap3).is_empty()    # difftap.3 met all round
    # the same measurement sees the ring where it is: one grid step further it flags all 4 sides
    assert tap.separation_check(devices, D.RING_CLEAR + prims.GRID).count() == 4
    implant = region(cell, L.PSDM if kind == "p" else L.NSDM)
    enc = prims.nm(R.IMPLANT_ENC_DIFF)
    assert (implant & db.Region(inside.enlarged(enc, enc))).is_empty()


@pytest.mark.parametrize("side", D.SIDES)
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_ring_clearance_gate_on_each_side(side, past):
    """The gate inv6 goes through (devices.ring with its devices' box): a ring one grid step
    closer than RING_CLEAR on any one side is refused, exactly RING_CLEAR is drawn."""
    layout, cell = fresh()
    devices = db.Box(0, 0, 3000, 2000)
    inner = devices.enlarged(D.RING_CLEAR + prims.nm(0.1), D.RING_CLEAR + prims.nm(0.1))
    gap = D.RING_CLEAR - prims.GRID if past else D.RING_CLEAR
    edges = {"left": inner.left, "bottom": inner.bottom, "right": inner.right, "top": inner.top}
    edges[side] = {"left": devices.left - gap, "bottom": devices.bottom - gap,
                   "right": devices.right + gap, "top": devices.top + gap}[side]
    inner = db.Box(edges["left"], edges["bottom"], edges["right"], edges["top"])
    if past:
        with pytest.raises(RainvError, match=f"\\({side} side\\) is closer than {D.RING_CLEAR} nm"):
            D.ring(cell, "p", inner, devices=devices)
        assert region(cell, L.TAP).is_empty()                   # nothing drawn
    else:
        ring = D.ring(cell, "p", inner, devices=devices)
        assert ring.inner == inner


def test_guard_ring_clearance_gate():
    """guard_ring goes through the same gate: `clear` one grid step below RING_CLEAR fails."""
    layout, cell = fresh()
    inside = db.Box(0, 0, 3000, 2000)
    with pytest.raises(RainvError, match="closer than"):
        D.guard_ring(cell, "p", inside, clear=D.RING_CLEAR - prims.GRID)     # just past
    ring = D.guard_ring(cell, "p", inside, clear=D.RING_CLEAR)                # just inside
    assert ring.inner == inside.enlarged(D.RING_CLEAR, D.RING_CLEAR)


def test_ring_straps_only_the_sides_named():
    layout, cell = fresh()
    inner = db.Box(0, 0, 4000, 3000)
    ring = D.ring(cell, "n", inner, straps=("bottom",))
    tap, li = region(cell, L.TAP), region(cell, L.LI)
    assert list(tap.each())[0].holes() == 1 and list(li.each())[0].holes() == 1   # closed, tap and li1
    met1 = region(cell, L.MET1)
    assert met1.count() == 1 and met1.bbox() == ring.sides["bottom"]
    mcons = region(cell, L.MCON)
    assert mcons.count() > 0 and (mcons - db.Region(ring.sides["bottom"])).is_empty()
    implant = region(cell, L.NSDM)
    assert (tap - implant).is_empty()                                # nsd.5a: tap inside its implant
    with pytest.raises(RainvError, match="ring sides"):
        D.ring(cell, "n", inner, straps=("channel",))


def test_dummy_is_one_net_with_its_tie():
    layout, cell = fresh()
    tie = db.Box(-1000, -2000, 3000, -1600)
    prims.rect(cell, L.MET1, tie.left, tie.bottom, tie.right, tie.top)
    D.dummy(cell, "n", 1.0, 0.15, 0, 0, tie)
    assert region(cell, L.MET1).count() == 1                    # gate, S, D and the tie: one net


@pytest.mark.kit
def test_primitives_pass_both_drc_decks():
    layout, cell = fresh()
    x = 0
    for kind, w, l, nf in SIZES:
        box = guarded_group(cell, kind, w, l, nf, x, 0)
        x = box.right + prims.nm(3.0)
    folder = run_dir("prims", "test_drc")
    gds = folder / "prims.gds"
    layout.write(str(gds))
    count, _ = drc.klayout_drc(gds, "t", folder / "klayout")
    assert count == 0
    count, why = drc.magic_drc(gds, "t", folder / "magic")
    assert count == 0, list(why)[:5]


def test_device_end_length_is_the_netlists():
    """The source/drain length the primitives draw at a device's end is the one the netlists'
    ad/as/pd/ps assume (pdk.SD_EXT): the rule minimum, snapped up to the grid."""
    from rainv import pdk
    from rainv.layout import prims

    assert D.SD_END == prims.nm(pdk.SD_EXT) >= prims.SD_MIN
