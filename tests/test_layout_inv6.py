"""The inv6 layout generator: top cell, pins, sizes that follow SIZING, planted faults."""
from __future__ import annotations

import ast
import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from rainv import faults, pdk
from rainv.cells import inv6 as schematic
from rainv.errors import RainvError
from rainv.layout import devices
from rainv.layout import inv6 as gen
from rainv.pdk import layers as L
from rainv.pdk import rules as R
from rainv.runs import run_dir

GRID_NM = round(R.GRID * 1000)

PIN_METAL = {"inp": L.MET2, "inm": L.MET2, "outp": L.MET2, "outm": L.MET2,
             "vdd": L.MET1, "vss": L.MET1}


def _region(layout: db.Layout, layer) -> db.Region:
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()


def _texts(layout: db.Layout, layer) -> dict[str, db.Point]:
    texts = {}
    for shape in layout.top_cell().shapes(layout.layer(*layer)).each():
        if shape.is_text():
            texts[shape.text_string] = shape.text_pos
    return texts


@pytest.fixture(scope="module")
def gds() -> Path:
    return gen.write_gds(run_dir("inv6", "test_layout") / "inv6.gds")


@pytest.fixture(scope="module")
def layout(gds) -> db.Layout:
    loaded = db.Layout()
    loaded.read(str(gds))
    return loaded


def test_top_cell_is_inv6(layout):
    assert [c.name for c in layout.top_cells()] == ["inv6"]


def test_six_pins_on_datatype_16_and_5(layout):
    for name in schematic.PORTS:
        metal = PIN_METAL[name]
        pin_layer, label_layer = L.PIN_OF[metal]
        assert pin_layer[1] == 16 and label_layer[1] == 5
        pos = _texts(layout, label_layer).get(name)
        assert pos is not None, f"no datatype-5 text '{name}' on {metal}"
        here = db.Region(db.Box(pos.x - 1, pos.y - 1, pos.x + 1, pos.y + 1))
        assert not (here & _region(layout, pin_layer)).is_empty(), f"text {name} off its pin shape"
        assert not (here & _region(layout, metal)).is_empty(), f"pin {name} off its metal"
    # No other port than the six: the internal net a has a text but no pin shape.
    pinned = set()
    for metal in (L.MET1, L.MET2, L.LI):
        pin_region = _region(layout, L.PIN_OF[metal][0])
        for name, pos in _texts(layout, L.PIN_OF[metal][1]).items():
            if pin_region.interacting(db.Region(db.Box(pos, pos).enlarged(1))).count():
                pinned.add(name)
    assert pinned == set(schematic.PORTS)


def test_devices_follow_sizing_and_sd_ext():
    sizing = dataclasses.replace(schematic.load_sizing(), wn=2.0, wp=3.0, ln=0.5, lp=0.3)
    layout = gen.inv6(sizing=sizing)
    gates = (_region(layout, L.DIFF) & _region(layout, L.POLY)).each()
    sizes = sorted((b.bbox().width(), b.bbox().height()) for b in gates)
    n = len(schematic.INVERTERS) + 2 * gen.DUMMIES              # the dummies are alike
    assert sizes == sorted([(300, 3000)] * n + [(500, 2000)] * n)
    sd = round(pdk.SD_EXT * 1000)
    widths = sorted(p.bbox().width() for p in _region(layout, L.DIFF).each())
    assert widths == sorted([2 * sd + 300] * n + [2 * sd + 500] * n)


def test_default_devices_are_the_schematic_sizes(layout):
    s = schematic.load_sizing()
    gates = (_region(layout, L.DIFF) & _region(layout, L.POLY)).each()
    sizes = sorted((b.bbox().width(), b.bbox().height()) for b in gates)
    n = len(schematic.INVERTERS) + 2 * gen.DUMMIES
    expect = [(round(s.lp * 1000), round(s.wp * 1000))] * n + \
             [(round(s.ln * 1000), round(s.wn * 1000))] * n
    assert sizes == sorted(expect)


def test_unknown_fault_is_a_one_line_error():
    with pytest.raises(RainvError) as err:
        gen.inv6(fault="no_such_fault")
    assert "\n" not in str(err.value) and "no_such_fault" in str(err.value)


def test_off_grid_sizing_is_refused():
    with pytest.raises(RainvError):
        gen.inv6(sizing=dataclasses.replace(schematic.load_sizing(), wn=3.4012))


def test_the_fault_registries_agree():
    """The faults `rainv signoff --fault` takes (rainv.faults) are the ones the layout plants."""
    signoff = {name for name, (command, _) in faults.FAULTS.items() if command == "signoff"}
    assert signoff == set(gen.FAULTS)


@pytest.mark.parametrize("fault, layers", [
    ("short_outp_vdd", {L.MET2, L.VIA}),
    ("nwell_spacing", {L.DIFF, L.NSDM}),
    ("open_outm", {L.MET2}),
])
def test_faults_change_only_the_layout_written(fault, layers):
    clean, faulty = gen.inv6(), gen.inv6(fault=fault)
    changed = {layer for layer in (L.NWELL, L.DIFF, L.TAP, L.POLY, L.LICON, L.LI, L.MCON,
                                   L.MET1, L.VIA, L.MET2, L.VIA2, L.MET3, L.NSDM, L.PSDM, L.NPC)
               if not (_region(clean, layer) ^ _region(faulty, layer)).is_empty()}
    assert changed == layers
    again = gen.inv6()                  # a fault leaves nothing behind for the next build
    for layer in layers:
        assert (_region(clean, layer) ^ _region(again, layer)).is_empty()


@pytest.mark.parametrize("fault", [None, "no_guard_ring"], ids=["p_ring", "n_ring"])
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_rings_keep_their_clearance_in_the_cell(monkeypatch, fault, past):
    """inv6 draws its rings through the clearance gate (devices.ring with each row's diffusion):
    with RING_MARGIN one grid step below 0 the channel sides come one step closer than
    RING_CLEAR to the diffusion and the cell is refused; at 0 (exactly RING_CLEAR) it is drawn.
    no_guard_ring leaves the p+ ring out, so the n+ ring meets the gate alone."""
    monkeypatch.setattr(gen, "RING_MARGIN", -R.GRID if past else 0.0)
    if past:
        ring = "n" if fault else "p"
        called = []
        real = devices.ring
        monkeypatch.setattr(devices, "ring", lambda cell, kind, *a, **k: (
            called.append(kind), real(cell, kind, *a, **k))[1])
        with pytest.raises(RainvError, match=f"{devices.RING_CLEAR - GRID_NM} nm from its devices"):
            gen.inv6(fault=fault)
        assert called == [ring]
    else:
        layout = gen.inv6(fault=fault)
        tap = _region(layout, L.TAP)
        clear = devices.RING_CLEAR
        assert tap.separation_check(_region(layout, L.DIFF), clear).is_empty()
        assert not tap.separation_check(_region(layout, L.DIFF), clear + GRID_NM).is_empty()


def _ndiff_to_nwell_violations(layout: db.Layout, space_nm: int) -> int:
    ndiff = _region(layout, L.DIFF) & _region(layout, L.NSDM)
    return _region(layout, L.NWELL).separation_check(ndiff, space_nm).count()


def test_nwell_fault_breaks_difftap9_only_there():
    difftap9 = round(R.NDIFF_NWELL_SPACE * 1000)
    planted = round(gen.FAULT_NWELL_SPACE * 1000)
    assert _ndiff_to_nwell_violations(gen.inv6(), difftap9) == 0
    faulty = gen.inv6(fault="nwell_spacing")
    assert _ndiff_to_nwell_violations(faulty, difftap9) == 1
    assert _ndiff_to_nwell_violations(faulty, planted) == 0     # drawn at exactly that distance


def test_no_bare_micron_numbers_in_drawing_code():
    """Rule numbers live in rainv.pdk.rules: function bodies in the drawing code hold no floats."""
    root = Path(gen.__file__).parent
    for name in ("prims.py", "inv6.py"):
        tree = ast.parse((root / name).read_text())
        for func in ast.walk(tree):
            if isinstance(func, ast.FunctionDef):
                floats = [n.value for n in ast.walk(func)
                          if isinstance(n, ast.Constant) and isinstance(n.value, float)]
                assert not floats, f"{name}:{func.name} has bare numbers {floats}"


@pytest.mark.kit
def test_minimum_sizing_signs_off():
    """The generator follows SIZING: at minimum W and L the cell is still clean in both decks
    and matches its own netlist."""
    from rainv.signoff import drc, lvs

    sizing = dataclasses.replace(schematic.load_sizing(), wn=0.42, wp=0.42, ln=0.15, lp=0.15)
    folder = run_dir("inv6", "test_layout_min")
    gds = gen.write_gds(folder / "inv6.gds", sizing=sizing)
    assert drc.klayout_drc(gds, "inv6", folder)[0] == 0
    assert drc.magic_drc(gds, "inv6", folder) == (0, [])
    result = lvs.lvs(gds, "inv6", folder / "lvs", schematic=schematic.netlist(sizing))
    assert result.ok, result.reasons


# --- gate and rail resistance: what the layout promises the extraction ---

def _gates(layout: db.Layout) -> list[db.Box]:
    return [p.bbox() for p in (_region(layout, L.DIFF) & _region(layout, L.POLY)).each()]


def test_every_gate_contacted_at_its_far_end(layout):
    """Each gate finger is contacted at its far end (below an nfet, above a pfet) by a row of
    licons; the gates are split between the rows (no poly crosses the guard rings) and joined
    through the met3 strap of their column (next test)."""
    diff_tap = _region(layout, L.DIFF) + _region(layout, L.TAP)
    poly_licons = (_region(layout, L.LICON) & _region(layout, L.POLY)) - diff_tap
    poly = _region(layout, L.POLY)
    gates = _gates(layout)
    assert len(gates) == 2 * (len(schematic.INVERTERS) + 2 * gen.DUMMIES)
    nwell = _region(layout, L.NWELL)
    for gate in gates:
        net = poly.interacting(db.Region(gate))
        cuts = [c.bbox() for c in poly_licons.interacting(net).each()]
        pfet = not nwell.interacting(db.Region(gate)).is_empty()
        far = [c for c in cuts if (c.bottom > gate.top if pfet else c.top < gate.bottom)]
        near = [c for c in cuts if (c.top < gate.bottom if pfet else c.bottom > gate.top)]
        assert len(far) >= 2, f"gate {gate} has no row of licons at its far end"
        assert not near, f"gate {gate} reaches into the channel"


def test_far_gate_ends_strapped_to_their_input_track(layout):
    """One met3 strap a column; a via2 lands it on that column's input track."""
    texts = _texts(layout, L.MET2_LABEL)
    via2 = _region(layout, L.VIA2)
    met2 = _region(layout, L.MET2)
    straps = sorted((p.bbox() for p in _region(layout, L.MET3).each()), key=lambda b: b.left)
    assert len(straps) == len(schematic.INVERTERS)
    for strap, inv in zip(straps, gen.placed()):
        track = met2.interacting(db.Region(db.Box(texts[inv.inp], texts[inv.inp]).enlarged(1)))
        landed = via2.interacting(db.Region(strap)) & track
        assert not landed.is_empty(), f"inverter {inv.index}: strap not landed on {inv.inp}"
        for other in {"inp", "inm", "a", "outp", "outm"} - {inv.inp}:
            pos = texts[other]
            wrong = met2.interacting(db.Region(db.Box(pos, pos).enlarged(1)))
            assert (via2.interacting(db.Region(strap)) & wrong).is_empty()


@pytest.mark.parametrize("rail, implant", [("vss", L.NSDM), ("vdd", L.PSDM)])
def test_sources_strapped_in_met1_to_their_rail(layout, rail, implant):
    """Every source licon lies under met1 joined to its rail (no long li1 run)."""
    pins = _region(layout, L.MET1_PIN)
    pos = _texts(layout, L.MET1_LABEL)[rail]
    rail_m1 = _region(layout, L.MET1).interacting(
        pins.interacting(db.Region(db.Box(pos, pos).enlarged(1))))
    sd = _region(layout, L.DIFF) & _region(layout, implant)
    licons = _region(layout, L.LICON) & sd
    gates = _gates(layout)
    sources = [c for c in licons.each()
               if any(c.bbox().right <= g.left and g.left - c.bbox().right < 200
                      and g.bottom <= c.bbox().bottom and c.bbox().top <= g.top for g in gates)]
    assert len(sources) >= len(schematic.INVERTERS)
    uncovered = db.Region(sources) - rail_m1
    assert uncovered.is_empty(), f"{uncovered.count()} source licons not under the {rail} met1"


def test_sd_contact_on_the_middle_of_each_device(layout):
    """An odd count of S/D licons, one on the middle of the diffusion (Magic's extraction ties
    the S/D terminal there)."""
    licons = _region(layout, L.LICON)
    for diff in _region(layout, L.DIFF).each():
        box = diff.bbox()
        mid = box.center().y
        cuts = [c.bbox() for c in (licons & db.Region(box)).each()]
        columns = {c.center().x for c in cuts}
        assert len(columns) == 2
        for x in columns:
            col = [c for c in cuts if c.center().x == x]
            assert len(col) % 2 == 1
            assert any(abs(c.center().y - mid) <= GRID_NM for c in col), (box, x)
