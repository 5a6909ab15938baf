"""rainv's guard rule check on small layouts drawn here: each rule just past its limit fails,
just inside passes; and on inv6 with and without its planted fault. The count gate (limit 0) is
tested where the sign-off applies it: tests/test_gates_in_flow.py, test_signoff_guard_rule_gate."""
from __future__ import annotations

import klayout.db as db
import pytest

from rainv.layout import inv6 as gen
from rainv.pdk import layers as L
from rainv.signoff import lrc


def draw(path, tap=(0, 4000), cut=None, licon=True, pin=True, gate=(1000, 3000)):
    """An nfet-like gate (poly over n+ diffusion) over a p+ tap strip tied up to a vss pin."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))

    box(L.DIFF, gate[0] - 300, 1000, gate[1] + 300, 2000)
    box(L.NSDM, gate[0] - 500, 900, gate[1] + 500, 2100)
    box(L.POLY, gate[0], 800, gate[0] + 150, 2200)
    box(L.POLY, gate[1] - 150, 800, gate[1], 2200)
    x0, x1 = tap
    pieces = [(x0, x1)] if cut is None else [(x0, cut - 100), (cut + 100, x1)]
    for a, b in pieces:
        box(L.TAP, a, 0, b, 300)
    box(L.PSDM, x0 - 100, -100, x1 + 100, 400)
    box(L.LI, x0, 0, x1, 300)
    if licon:
        box(L.LICON, x0 + 100, 65, x0 + 270, 235)
    box(L.MCON, x0 + 100, 65, x0 + 270, 235)
    box(L.MET1, x0, 0, x1, 300)
    if pin:
        top.shapes(layout.layer(*L.MET1_LABEL)).insert(db.Text("vss", x0 + 50, 150))
    layout.write(str(path))
    return path


def test_guarded_group_passes(tmp_path):
    assert lrc.check(draw(tmp_path / "ok.gds"), "t") == []


@pytest.mark.parametrize("right,ok", [(3000, True), (2999, False)])
def test_covers_just_inside_and_just_past(tmp_path, right, ok):
    """The tap ends exactly at the last gate's edge (passes) or 1 nm short of it (fails)."""
    found = lrc.check(draw(tmp_path / "c.gds", tap=(0, right)), "t")
    assert (found == []) == ok, found
    if not ok:
        assert found[0].startswith("guard.p.covers: an nfet gate")


def test_missing_cut_and_untied_taps_fail(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    top.shapes(layout.layer(*L.DIFF)).insert(db.Box(0, 1000, 1000, 2000))
    top.shapes(layout.layer(*L.NSDM)).insert(db.Box(-100, 900, 1100, 2100))
    top.shapes(layout.layer(*L.POLY)).insert(db.Box(400, 800, 550, 2200))
    layout.write(str(tmp_path / "bare.gds"))
    assert lrc.check(tmp_path / "bare.gds", "t")[0].startswith("guard.p.present")
    found = lrc.check(draw(tmp_path / "cut.gds", cut=2000), "t")
    assert any(f.startswith("guard.p.continuous") for f in found)
    assert lrc.check(draw(tmp_path / "nolicon.gds", licon=False), "t")[0].startswith("guard.p.tied")
    assert lrc.check(draw(tmp_path / "nopin.gds", pin=False), "t")[0].startswith("guard.p.tied")


def test_inv6_clean_and_no_guard_ring(tmp_path):
    clean = gen.write_gds(tmp_path / "inv6.gds")
    assert lrc.check(clean, "inv6") == []
    faulty = gen.write_gds(tmp_path / "bad.gds", fault="no_guard_ring")
    (found,) = lrc.check(faulty, "inv6")
    assert found.startswith("guard.p.present: no p+ tap guards the nfets")


def test_placement_is_a_common_centroid():
    """Each matched pair sits mirrored about the row's centre."""
    order = list(gen.PLACEMENT)
    pairs = [(2, 6), (4, 8), (3, 7), (1, 5)]
    for a, b in pairs:
        assert order.index(a) == len(order) - 1 - order.index(b), (a, b)
    assert {order.index(2), order.index(6)} == {3, 4}          # the output drivers innermost
