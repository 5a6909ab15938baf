"""gm/ID tables, the hand analysis of `rainv size`, the sizing as data and the schematic."""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from rainv import cells, lut, pdk, size
from rainv import spec as specmod
from rainv.cells import inv6

from .helpers import CASES, ROOT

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


# --- the sizing as data and the schematic (no kit) ----------------------------------------------

def test_committed_schematic_is_the_template_of_the_sizing_file():
    assert inv6.SCHEMATIC_FILE.read_text() == inv6.schematic(inv6.load_sizing())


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
    out = subprocess.run(["ngspice", "-b", "op.cir"], cwd=tmp_path, capture_output=True,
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
    tmp = tmp_path_factory.mktemp("size")
    build = tmp / "build"
    names = [c.NAME for c in cells.registry()]
    proc = rainv("size", "--topo", *names, "-o", str(tmp), env={"RAINV_BUILD": str(build)})
    # inv6 meets every row it is sized for; the rivals miss rows by their topology
    assert proc.returncode == 1, proc.stderr
    assert "rainv: size inv6: the bench misses" not in proc.stderr
    again = rainv("lut", env={"RAINV_BUILD": str(build)})
    assert again.returncode == 0 and "0 ngspice processes" in again.stdout, again.stdout
    return tmp, json.loads((build / "inv6" / "size.json").read_text()), proc.stdout, build


@pytest.mark.kit
@pytest.mark.parametrize("name", cells.TOPOLOGIES)
def test_size_reproduces_the_committed_sizing_and_schematic(sized, name):
    tmp = sized[0]
    cell = cells.get(name)
    assert (tmp / cell.SIZING_FILE.name).read_text() == cell.SIZING_FILE.read_text()
    assert (tmp / cell.SCHEMATIC_FILE.name).read_text() == cell.SCHEMATIC_FILE.read_text()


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
def test_chosen_sizing_meets_every_row_with_its_margin(sized):
    _, doc, _, _ = sized
    assert all(m >= 0 for m in doc["margins"].values()), doc["margins"]
    s = doc["sizing"]
    assert (s["nfn"], s["nfp"]) == (size.fingers(s["wn"]), size.fingers(s["wp"]))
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
