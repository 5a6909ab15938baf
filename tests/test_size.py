"""gm/ID tables, the hand analysis of `rainv size`, the sizing as data and the schematic."""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from rainv import cells, lut, pdk, size
from rainv import spec as specmod
from rainv.benches import gm
from rainv.cells import diffpair, inv6
from rainv.errors import EXIT_OK, EXIT_UNMET, RainvError

from .support import CASES, ROOT

SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")
FIXTURE = CASES / "lut_nfet_tt_27C_W3_L0.45.csv"


def rainv(*args, env=None):
    return subprocess.run([sys.executable, "-m", "rainv", *args], capture_output=True, text=True,
                          env={**os.environ, **(env or {})}, cwd=ROOT)


# --- the committed table of one W and one L (no kit) -------------------------------------------

@pytest.fixture(scope="module")
def fixture_table():
    return lut.Table.from_csv(FIXTURE, 3.0, 0.45)


def test_table_lookup_on_the_grid_returns_the_table(fixture_table):
    rows = np.genfromtxt(FIXTURE, delimiter=",", names=True)
    k = int(np.nonzero((np.isclose(rows["vgs"], 0.8)) & (np.isclose(rows["vds"], 0.8)))[0][0])
    for q in ("id", "gm", "gds", "cgd"):
        assert fixture_table.at(q, 0.45, 0.8, 0.8, 1.0) == pytest.approx(rows[q][k], rel=1e-9)
        # per unit width: a device twice as wide carries twice the current and capacitance
        assert fixture_table.at(q, 0.45, 0.8, 0.8, 2.0) == pytest.approx(2 * rows[q][k], rel=1e-9)


def test_table_interpolates_id_exponentially(fixture_table):
    """Halfway between two VGS points in weak inversion, ID is their geometric mean."""
    a = fixture_table.at("id", 0.45, 0.40, 0.9)
    b = fixture_table.at("id", 0.45, 0.45, 0.9)
    assert fixture_table.at("id", 0.45, 0.425, 0.9) == pytest.approx(math.sqrt(a * b), rel=1e-9)


def test_table_physics(fixture_table):
    """gm/ID near 1/(n UT) in weak inversion and falling into strong inversion; ID rising with
    VGS; Vth of nfet_01v8 at L = 0.45 um near 0.6 V (the notes give 0.58 V at L >= 0.5 um)."""
    gm_id = [fixture_table.at("gm", 0.45, v, 0.9) / fixture_table.at("id", 0.45, v, 0.9)
             for v in (0.3, 0.5, 0.7, 0.9, 1.2)]
    assert 20 < gm_id[0] < 40
    assert all(x > y for x, y in zip(gm_id, gm_id[1:]))
    ids = [fixture_table.at("id", 0.45, v, 0.9) for v in np.arange(0.2, 1.8, 0.1)]
    assert all(x < y for x, y in zip(ids, ids[1:]))
    assert 0.5 < fixture_table.at("vth", 0.45, 0.7, 0.9) < 0.7


def test_table_interpolation_is_scipy_s_to_the_last_digit():
    """lut.Table._linear (the tables' multilinear interpolation) against scipy's
    RegularGridInterpolator (linear, extrapolating) on a grid of four unevenly spaced axes:
    points inside, on grid lines, at the ends and beyond them on every side give the same
    number to the last digit."""
    from scipy.interpolate import RegularGridInterpolator

    rng = np.random.default_rng(3)
    axes = [np.log([0.42, 1.0, 3.0, 7.0]), np.log([0.15, 0.3, 0.5, 1.0, 4.0]),
            np.array([0.0, 0.05, 0.2, 0.9, 1.8]), np.linspace(0.0, 1.8, 7)]
    values = rng.normal(size=[len(a) for a in axes])
    ref = RegularGridInterpolator(axes, values, bounds_error=False, fill_value=None)
    n = 400
    cols = [rng.uniform(a[0] - 0.3 * (a[-1] - a[0]), a[-1] + 0.3 * (a[-1] - a[0]), n)
            for a in axes]
    for d, a in enumerate(axes):             # grid lines and the ends themselves
        cols[d][: len(a)] = a
        cols[d][len(a): 2 * len(a)] = a[::-1]
    got = lut.Table._linear(values, axes, cols)
    want = ref(np.column_stack(cols))
    assert got.shape == want.shape == (n,)
    assert np.array_equal(got, want)
    # and the interpolation is not the nearest value: halfway along one axis is the mean
    mid = [np.array([a[1]]) for a in axes]
    mid[3] = np.array([(axes[3][1] + axes[3][2]) / 2])
    assert lut.Table._linear(values, axes, mid)[0] == pytest.approx(
        (values[1, 1, 1, 1] + values[1, 1, 1, 2]) / 2, rel=1e-12)


@pytest.mark.parametrize("q", lut.QUANTITIES)
def test_table_lookups_at_many_points_are_the_lookups_one_at_a_time(fixture_table, q):
    """at_many (what the hand analyses read) against at: VGS and VDS off the grid and beyond its
    ends (held there), VDS = VGS when not given, per unit width x W."""
    vgs = np.array([-0.1, 0.0, 0.313, 0.8, 1.237, 1.95, 2.3])
    vds = np.array([0.9, 0.05, 1.777, 0.8, 0.4, 2.5, 1.1])
    many = fixture_table.at_many(q, 0.45, vgs, vds, width=2.5)
    one = [fixture_table.at(q, 0.45, g, d, 2.5) for g, d in zip(vgs, vds)]
    assert many == pytest.approx(one, rel=1e-12, abs=0)
    same = fixture_table.at_many(q, 0.45, vgs.reshape(7, 1), width=2.5)
    assert same == pytest.approx([fixture_table.at(q, 0.45, g, g, 2.5) for g in vgs], rel=1e-12,
                                 abs=0)


def test_table_lookups_refuse_a_length_outside_the_table(tmp_path):
    """A table of two lengths (0.45 and 0.5 um): both ends read, just past either end refused."""
    one = lut.Table.from_csv(FIXTURE, 3.0, 0.45)
    two = lut.Table(one.widths, np.array([0.45, 0.5]), one.vgs, one.vds,
                    {q: np.concatenate([v, v], axis=1) for q, v in one.data.items()})
    for length in (0.45, 0.5):
        assert two.at_many("id", length, [0.8], width=3.0)[0] == pytest.approx(
            two.at("id", length, 0.8, 0.8, 3.0), rel=1e-12)
    for length in (0.4499, 0.5001):
        with pytest.raises(RainvError, match="outside the table"):
            two.at_many("id", length, [0.8], width=3.0)
        with pytest.raises(RainvError, match="outside the table"):
            two.at("id", length, 0.8, 0.8, 3.0)


# --- the sizing's gates (no kit) -----------------------------------------------------------------

# (row, just inside, just past): a min row, a max row and a dB row, with the sizing's margin (GMD
# and f1deg 10 % above the limit, IDD 10 % below, dB rows 0.5 dB above) and without.
WITH_MARGIN = [("gmd_uS", 110.0001, 109.9999), ("idd_uA", 359.9999, 360.0001),
               ("cmrr_dB", 25.5001, 25.4999)]
PLAIN = [("gmd_uS", 100.0001, 99.9999), ("idd_uA", 399.9999, 400.0001),
         ("cmrr_dB", 25.0001, 24.9999)]
EASY = {"gmd_uS": 200.0, "idd_uA": 100.0, "cmrr_dB": 40.0}      # a point far inside every row


@pytest.mark.parametrize("with_margin, key, inside, past",
                         [(True, *c) for c in WITH_MARGIN] + [(False, *c) for c in PLAIN])
def test_margin_gate_on_each_side(with_margin, key, inside, past):
    """The worst point decides: a value just inside the limit passes, one just past it fails,
    and a value that is not a number fails, whatever the other points read."""
    def gate(value):
        rows = [EASY, {**EASY, key: value}]
        margins = size.margins_met(rows, SPEC, with_margin=with_margin, keys=(key,))
        return size.failed(margins), size.met(margins)

    assert gate(inside) == ([], True)
    assert gate(past) == ([key], False)
    assert gate(float("nan")) == ([key], False)
    assert gate(None) == ([key], False)


def test_margins_are_in_the_rows_units():
    m = size.margins_met([EASY, {"gmd_uS": 120.0, "idd_uA": 300.0, "cmrr_dB": 26.0}], SPEC,
                         keys=("gmd_uS", "idd_uA", "cmrr_dB"))
    assert m == pytest.approx({"gmd_uS": 10.0, "idd_uA": 60.0, "cmrr_dB": 0.5})
    assert size.worst_normalised(SPEC, {"gmd_uS": 10.0, "cmrr_dB": 0.6}) == pytest.approx(0.1)
    assert size.worst_normalised(SPEC, {"gmd_uS": 10.0, "cmrr_dB": float("nan")}) == -math.inf


def test_knob_for_on_each_side_of_the_range():
    """The tuning of the hand analysis: interpolated inside GMD's range (in log of the knob for a
    current), the range's end and "above"/"below" just past it."""
    knobs, gmd = np.array([1.6, 1.7, 1.8]), np.array([90.0, 100.0, 120.0])
    assert size.knob_for(110.0, knobs, gmd, 1.6, 1.8) == (pytest.approx(1.75), "ok")
    assert size.knob_for(120.0, knobs, gmd, 1.6, 1.8) == (pytest.approx(1.8), "ok")
    assert size.knob_for(120.0001, knobs, gmd, 1.6, 1.8) == (1.8, "above")
    assert size.knob_for(90.0, knobs, gmd, 1.6, 1.8) == (pytest.approx(1.6), "ok")
    assert size.knob_for(89.9999, knobs, gmd, 1.6, 1.8) == (1.6, "below")
    currents = np.array([1e-6, 4e-6])
    assert size.knob_for(105.0, currents, np.array([90.0, 120.0]), 1e-6, 4e-6, log=True) == (
        pytest.approx(2e-6), "ok")


# The predicted and simulated nominal point of the stub below: every row diffpair is sized for met.
MET = {"corner": "tt", "temp_C": 27.0, "status": "nominal", "vdd_V": 1.8, "vcm_V": 0.9,
       "gmd_uS": 110.0, "idd_uA": 20.0, "cmrr_dB": 30.0, "a0_dB": 30.0, "f1deg_MHz": 120.0}


@pytest.mark.parametrize("f1deg, code", [(100.0001, EXIT_OK), (99.9999, EXIT_UNMET),
                                         (float("nan"), EXIT_UNMET)])
def test_size_benches_the_sizing_it_found(tmp_path, monkeypatch, capsys, f1deg, code):
    """`rainv size` benches the new sizing: its netlist and, for a bias-tuned cell, its reference
    current (not the committed file's, written only after the bench and never with -o); and it
    fails when the bench misses a row it sized for, NaN included. Search and bench stubbed."""
    old = diffpair.load_sizing()
    new = replace(old, iref_uA=old.iref_uA * 2)
    pred = {**MET, "ibias_uA": new.iref_uA}
    found = {"sizing": new, "rows": [pred], "describe": "the stub's sizing", "tried": 1,
             "feasible": 1, "margins": {}, "covered": True, "sized_rows": diffpair.SIZED_ROWS,
             "least_bad": False, "header": "# the stub's sizing\n"}
    used = {}

    def bench(cell, dut, view, fixed, tuned, cond, rundir, jobs=None, tuning=None, sizing=None,
              **kw):
        used["knob"] = gm.knob_of(cell, cond, tuning, None, sizing)
        used["dut"] = dut.read_text()
        return gm.BenchRun(results=[{**pred, "f1deg_MHz": f1deg}])

    monkeypatch.setattr(diffpair, "size_search", lambda *args, narrow=False: found)
    monkeypatch.setattr(diffpair, "netlist", lambda sizing=None, lvs=False: f"* {sizing}\n")
    monkeypatch.setattr(gm, "run", bench)
    built = {"processes": 0, "points": 0, "cached": 6}
    got = size.size_one(diffpair, SPEC, {}, [], built, str(tmp_path), 1, lambda text: None)
    assert got == code
    assert ("the bench misses f1deg_MHz" in capsys.readouterr().err) == (code == EXIT_UNMET)
    assert used["knob"]["nominal"] == pytest.approx(new.iref_uA * 1e-6, rel=1e-12)
    assert used["dut"] == f"* {new}\n"
    assert diffpair.load_sizing(tmp_path / diffpair.SIZING_FILE.name) == new
    assert diffpair.load_sizing() == old


# --- the sizing as data and the schematic (no kit) ----------------------------------------------

def test_schematic_holds_the_sizing_and_the_ports():
    s = inv6.load_sizing()
    text = inv6.SCHEMATIC_FILE.read_text()
    assert text.count("{sky130_fd_pr/nfet_01v8.sym}") == 8 + 2     # and the two dummies
    assert text.count("{sky130_fd_pr/pfet_01v8.sym}") == 8 + 2
    assert text.count(f"L={s.ln:g} W={s.wn:g} nf={s.nfn}") == 8 + 2
    assert text.count(f"L={s.lp:g} W={s.wp:g} nf={s.nfp}") == 8 + 2
    for port in inv6.PORTS:
        assert f"lab={port}}}" in text


def test_unknown_topology_cannot_be_sized():
    proc = rainv("size", "--topo", "inv6", "folded")
    assert proc.returncode == 2
    lines = [line for line in proc.stderr.splitlines() if line.strip()]
    assert len(lines) == 1 and "unknown topology 'folded'" in lines[0], proc.stderr


# --- against ngspice (kit) ----------------------------------------------------------------------

OP_DECK = """* direct operating point
.lib {lib} {section}
Vg g 0 {vg}
Vd d 0 {vd}
XM1 d g 0 0 {model} L={l} W={w} nf=1 ad={ad} as={ad} pd={pd} ps={pd} nrd={nr} nrs={nr}
.control
set num_threads=1
op
echo OP $&@m.xm1.m{model}[id] $&@m.xm1.m{model}[gm] $&@m.xm1.m{model}[gds] $&@m.xm1.m{model}[cdg] $&@m.xm1.m{model}[cgdo]
quit 0
.endc
.end
"""


@pytest.mark.kit
@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_lookup_against_a_direct_operating_point(tmp_path, device):
    """W, L, VGS and VDS all off the grid: within a few per cent of ngspice's own op."""
    built = lut.build([("tt", 27.0)])
    table = lut.Table.load(built["tables"][(device, "tt", 27.0)])
    w, length, vgs, vds = 3.7, 0.42, 0.73, 0.81
    sign = 1 if device == "nfet" else -1
    ext = pdk.SD_EXT
    model = lut.DEVICES[device]
    (tmp_path / "op.cir").write_text(OP_DECK.format(
        lib=pdk.corner_library("tt"), section="tt", vg=sign * vgs, vd=sign * vds, model=model,
        l=length, w=w, ad=w * ext, pd=2 * (w + ext), nr=ext / w))
    out = subprocess.run(pdk.ngspice("op.cir", tmp_path), cwd=tmp_path, capture_output=True,
                         text=True, check=True).stdout
    i_d, gm, gds, cdg, cgdo = (abs(float(x)) for x in re.search(r"^OP (.+)$", out, re.M).group(1).split())
    got = {q: table.at(q, length, vgs, vds, w) for q in ("id", "gm", "gds", "cgd")}
    assert got["id"] == pytest.approx(i_d, rel=0.04)
    assert got["gm"] == pytest.approx(gm, rel=0.04)
    assert got["gds"] == pytest.approx(gds, rel=0.04)
    assert got["cgd"] == pytest.approx(cdg + cgdo, rel=0.04)


@pytest.mark.kit
def test_committed_fixture_is_what_the_table_build_writes():
    built = lut.build([("tt", 27.0)])
    table = lut.Table.load(built["tables"][("nfet", "tt", 27.0)])
    fixture = lut.Table.from_csv(FIXTURE, 3.0, 0.45)
    for vgs, vds in ((0.3, 0.4), (0.75, 0.8), (1.2, 1.6)):
        for q in lut.QUANTITIES:
            assert fixture.at(q, 0.45, vgs, vds, 3.0) == pytest.approx(
                table.at(q, 0.45, vgs, vds, 3.0), rel=1e-5, abs=1e-30), q


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """`rainv size --narrow` of every cell: the search read at the grid's neighbours of each
    value of the committed sizing (27 of inv6's 490 shapes, 18 of nauta's, 36 of a pair cell's
    54), then the bench on the sizing it chooses. The whole search is `make size`'s."""
    tmp = tmp_path_factory.mktemp("size")
    build = tmp / "build"
    names = [c.NAME for c in cells.registry()]
    proc = rainv("size", "--narrow", "--topo", *names, "-o", str(tmp),
                 env={"RAINV_BUILD": str(build)})
    # inv6 meets every row it is sized for; the rivals miss rows by their topology
    assert proc.returncode == 1, proc.stderr
    assert "rainv: size inv6: the bench misses" not in proc.stderr
    again = rainv("lut", env={"RAINV_BUILD": str(build)})
    assert again.returncode == 0 and "0 ngspice processes" in again.stdout, again.stdout
    return tmp, json.loads((build / "inv6" / "size.json").read_text()), proc.stdout, build


@pytest.mark.kit
@pytest.mark.parametrize("name", cells.TOPOLOGIES)
def test_size_reproduces_the_committed_sizing_and_schematic(sized, name):
    """The narrowed search chooses the committed sizing again and writes it and its schematic
    to the byte, reading the shapes it says it read; its report says it was narrowed."""
    tmp, build = sized[0], sized[3]
    cell = cells.get(name)
    assert (tmp / cell.SIZING_FILE.name).read_text() == cell.SIZING_FILE.read_text()
    assert (tmp / cell.SCHEMATIC_FILE.name).read_text() == cell.SCHEMATIC_FILE.read_text()
    doc = json.loads((build / name / "size.json").read_text())
    assert doc["narrow"] is True
    # inv6's Wp/Wn (0.75) has a neighbour each side; nauta's (0.5) is the grid's first
    assert doc["tried"] == {"inv6": 27, "nauta": 18, "diffpair": 36, "vpair": 36}[name]
    assert "narrowed to the grid's neighbours" in (build / name / "size.md").read_text()


def test_neighbours_of_a_value_on_the_grid():
    """The grid's value nearest the one given and one grid value each side; two at an end; a
    value off the grid takes its nearest; the grid's order is kept whichever side is nearer."""
    grid = (0.30, 0.35, 0.40, 0.45, 0.50)
    assert size.neighbours(grid, 0.40) == (0.35, 0.40, 0.45)
    assert size.neighbours(grid, 0.30) == (0.30, 0.35)
    assert size.neighbours(grid, 0.50) == (0.45, 0.50)
    assert size.neighbours(grid, 0.3649) == (0.30, 0.35, 0.40)
    assert size.neighbours(grid, 0.3751) == (0.35, 0.40, 0.45)
    assert size.neighbours(grid, 9.0) == (0.45, 0.50)
    assert size.neighbours(grid, -1.0) == (0.30, 0.35)
    assert size.neighbours(size.RATIOS, 2.995 / 3.995) == (0.6, 0.75, 0.9)


def test_the_narrowed_search_reads_the_committed_values_and_their_neighbours(monkeypatch):
    """size.search with `around` reads exactly the shapes made of the grid's neighbours of the
    sizing's Ln, Lp and Wp/Wn (3 x 3 x 3 for inv6), without it the whole grid (7 x 7 x 10); the
    pair cells' search narrows L and W to theirs and keeps k and q at base and one step each
    side (2 x 2 x 3 x 3)."""
    from rainv.cells import pairs

    read = []

    def evaluate(points, trial, spec):
        read.append((trial.ln, trial.lp, round(trial.wp / trial.wn, 3)))
        raise RainvError("stand-in: no operating point")

    monkeypatch.setattr(size, "evaluate", evaluate)
    point = size.Point.__new__(size.Point)
    point.cell = inv6
    around = inv6.load_sizing()
    with pytest.raises(RainvError, match="no sizing of 27 shapes"):
        size.search([point], SPEC, around=around)
    assert sorted(set(read)) == sorted(
        (ln, lp, r) for ln in (0.40, 0.45, 0.50) for lp in (0.30, 0.35, 0.40)
        for r in (0.6, 0.75, 0.9))
    assert len(read) == 27
    read.clear()
    with pytest.raises(RainvError, match="no sizing of 490 shapes"):
        size.search([point], SPEC)
    assert len(set(read)) == 490
    shapes = []

    def tuned_rows(pts, s, nominal, grid, vdd, supply):
        shapes.append((s.ln, s.wn, s.k, s.q))
        raise RainvError("stand-in: no operating point")

    monkeypatch.setattr(pairs, "tuned_rows", tuned_rows)
    base = cells.get("vpair").load_sizing()
    for narrow, want in ((True, 36), (False, 54)):
        shapes.clear()
        with pytest.raises(RainvError, match=f"no shape of {want} has an operating point"):
            pairs.search("vpair", {}, [], SPEC, lambda text: None, True, base,
                         lambda s: (1.8, [1.8]), narrow)
        assert len(set(shapes)) == want
        if narrow:
            assert {(ln, wn) for ln, wn, _, _ in shapes} == {(0.5, 8.0), (0.5, 10.0),
                                                            (0.65, 8.0), (0.65, 10.0)}
            assert (base.ln, base.wn) == (0.5, 10.0)
    assert {(ln, wn) for ln, wn, _, _ in shapes} == {(ln, wn) for ln in pairs.PAIR_LENGTHS
                                                    for wn in pairs.PAIR_WIDTHS}


@pytest.mark.kit
@pytest.mark.parametrize("name", cells.TOPOLOGIES)
def test_prediction_against_the_bench_at_the_nominal_point(sized, name):
    """Every cell's hand analysis against its bench at the nominal point: GMD and IDD within
    15 %, f1deg within 25 %."""
    doc = json.loads((sized[3] / name / "size.json").read_text())
    p, s = doc["predicted"][0], doc["simulated"][0]
    assert s["gmd_uS"] == pytest.approx(p["gmd_uS"], rel=0.15)
    assert s["idd_uA"] == pytest.approx(p["idd_uA"], rel=0.15)
    assert s["f1deg_MHz"] == pytest.approx(p["f1deg_MHz"], rel=0.25)


@pytest.mark.kit
def test_prediction_against_the_bench(sized):
    """The hand analysis against the real bench at the nominal and the tuned sign-off points:
    GMD and IDD within 15 %, f1deg within 25 %, the tuned supply within 20 mV."""
    _, doc, report, _ = sized
    pred, sim = doc["predicted"], doc["simulated"]
    assert len(pred) == len(sim) == 1 + len(SPEC.tuning["signoff_points"])
    for p, s in zip(pred, sim):
        assert (p["corner"], p["temp_C"]) == (s["corner"], s["temp_C"])
        assert s["gmd_uS"] == pytest.approx(p["gmd_uS"], rel=0.15)
        assert s["idd_uA"] == pytest.approx(p["idd_uA"], rel=0.15)
        assert s["f1deg_MHz"] == pytest.approx(p["f1deg_MHz"], rel=0.25)
        assert s["vdd_V"] == pytest.approx(p["vdd_V"], abs=0.02)
    assert "| ss -40 C | f1deg_MHz |" in report


@pytest.mark.kit
def test_chosen_sizing_is_on_the_grid_in_fingers(sized):
    """inv6's sizing meets every row it is sized for with rainv size's margins (no least-bad
    fallback), on the grid, in the fingers its widths need."""
    _, doc, _, _ = sized
    assert not doc["least_bad"]
    assert size.met({k: doc["margins"][k] for k in doc["sized_rows"]}), doc["margins"]
    s = doc["sizing"]
    assert (s["nfn"], s["nfp"]) == (cells.parts(s["wn"]), cells.parts(s["wp"]))
    for key in ("wn", "ln", "wp", "lp"):
        assert round(s[key] / size.GRID_UM) * size.GRID_UM == pytest.approx(s[key], abs=1e-9)


@pytest.mark.kit
def test_xschem_netlist_of_the_committed_schematic():
    text = inv6.netlist().replace("\n+", " ")
    s = inv6.load_sizing()
    assert re.search(r"^\.subckt inv6 inp inm outp outm vdd vss\s*$", text, re.M)
    devices = [line for line in text.splitlines() if line.startswith("XM")]
    assert len(devices) == 16 + len(inv6.DUMMIES)
    assert sum(f"L={s.ln:g} W={s.wn:g} nf={s.nfn}" in d for d in devices) == 8 + 2
    assert sum(f"L={s.lp:g} W={s.wp:g} nf={s.nfp}" in d for d in devices) == 8 + 2
    lvs = inv6.netlist(lvs=True)
    assert "ad=" not in lvs and lvs.count("sky130_fd_pr__") == 16 + len(inv6.DUMMIES)


def test_mismatch_factor_aims_the_least_gmd_point_at_its_3_sigma_side():
    """W grows by 1 / (1 - 3 sigma) at the point of least GMD, sigma the cell's hand Pelgrom
    spread read there (corner, temperature and the supply it was tuned to); 1 for a cell without
    a hand estimate or a spec that does not read GMD over mismatch."""
    import dataclasses
    import types

    from rainv import spec as specmod

    spec = specmod.load(ROOT / "spec" / "gm100u.toml")
    seen = {}

    def pelgrom(c, tables, corner, temp, vdd):
        seen.update(corner=corner, temp=temp, vdd=vdd, tables=sorted(tables))
        return {"gmd_sigma_pct": 4.0}

    cell = types.SimpleNamespace(pelgrom=pelgrom)
    points = [types.SimpleNamespace(cell=cell, corner=c, temp=t, n="N", p="P")
              for c, t in (("tt", 27.0), ("ss", -40.0), ("ff", 125.0))]
    rows = [{"gmd_uS": 114.0, "vdd_V": 1.8}, {"gmd_uS": 110.0, "vdd_V": 1.95},
            {"gmd_uS": 114.5, "vdd_V": 1.6}]
    assert size.mismatch_factor(points, None, rows, spec) == pytest.approx(1 / (1 - 0.12))
    assert seen == {"corner": "ss", "temp": -40.0, "vdd": 1.95,
                    "tables": [("nfet", "ss", -40.0), ("pfet", "ss", -40.0)]}
    bare = [types.SimpleNamespace(**{**vars(p), "cell": types.SimpleNamespace()}) for p in points]
    assert size.mismatch_factor(bare, None, rows, spec) == 1.0
    no_gmd = dataclasses.replace(spec, montecarlo={**spec.montecarlo, "rows": ["idd_uA"]})
    assert size.mismatch_factor(points, None, rows, no_gmd) == 1.0
