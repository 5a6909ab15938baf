"""Every cell of the registry: its files, its netlist, its bench and its own hand equations. A new
cell gets these tests by its registry line alone."""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys

import pytest

from rainv import cells
from rainv import spec as specmod
from rainv.benches import gm

from .helpers import ROOT

CELLS = cells.registry()
NAMES = [c.NAME for c in CELLS]
SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")


def rainv(*args, env=None):
    return subprocess.run([sys.executable, "-m", "rainv", *args], capture_output=True, text=True,
                          env={**os.environ, **(env or {})}, cwd=ROOT)


def test_registry_names_the_brief_rivals():
    assert NAMES == ["inv6", "nauta", "diffpair"]


@pytest.mark.parametrize("cell", CELLS, ids=NAMES)
def test_cell_files(cell):
    """Ports, knob, sizing file and the committed schematic drawn from it."""
    assert cell.PORTS[:6] == ("inp", "inm", "outp", "outm", "vdd", "vss")
    assert cell.KNOB in ("vdd", "ibias") and ("ibias" in cell.PORTS) == (cell.KNOB == "ibias")
    assert cell.SCHEMATIC_FILE.read_text() == cell.schematic(cell.load_sizing())
    assert cell.area_um2() > 0
    assert set(cell.SIZED_ROWS) <= {r.key for r in SPEC.rows}


@pytest.mark.parametrize("cell", CELLS, ids=NAMES)
def test_rivals_have_no_layout_yet(cell, tmp_path):
    proc = rainv("layout", cell.NAME, "-o", str(tmp_path / "x.gds"))
    if cell.HAS_LAYOUT:
        return
    assert proc.returncode == 2 and "has no layout yet" in proc.stderr


@pytest.mark.kit
@pytest.mark.parametrize("cell", CELLS, ids=NAMES)
def test_netlist_from_xschem(cell):
    text = cell.netlist().replace("\n+", " ")
    assert re.search(rf"^\.subckt {cell.NAME} {' '.join(cell.PORTS)}\s*$", text, re.M)
    gate, drain = cell.GMD_NETS
    from rainv import pdk

    assert gm.find_device(text, pdk.NFET, gate, drain)
    assert gm.find_device(text, pdk.PFET, gate, drain)
    schematic_devices = cell.SCHEMATIC_FILE.read_text().count("{sky130_fd_pr/")
    assert len([line for line in text.splitlines() if line.startswith("XM")]) == schematic_devices


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    """Each cell benched at the nominal point (its knob at its nominal value)."""
    out = {}
    for cell in CELLS:
        tmp = tmp_path_factory.mktemp(cell.NAME)
        path = tmp / "r.json"
        proc = rainv("bench", cell.NAME, "--json", str(path), env={"RAINV_BUILD": str(tmp / "b")})
        assert proc.returncode in (0, 1), proc.stderr
        out[cell.NAME] = (proc.returncode, json.loads(path.read_text()))
    return out


@pytest.mark.kit
@pytest.mark.parametrize("cell", CELLS, ids=NAMES)
def test_bench_of_every_cell(nominal, cell):
    """The bench's figures, and its exit code: a cell fails exactly the rows it misses."""
    rc, doc = nominal[cell.NAME]
    (r,) = doc["results"]
    assert set(r) == set(gm.KEYS)
    assert (r["corner"], r["temp_C"], r["vdd_V"]) == ("tt", 27.0, 1.8)
    if cell.KNOB == "ibias":
        assert r["ibias_uA"] == pytest.approx(cell.knob()["nominal"] * 1e6, rel=1e-5)
    else:
        assert r["ibias_uA"] is None
    failing = [row.key for row in SPEC.rows if row.kind == "binding" and row.key in r
               and (row.key in r.get("off_condition", []) or not specmod.check(row, r[row.key]))]
    assert rc == (1 if failing else 0), failing


@pytest.mark.kit
@pytest.mark.parametrize("cell", CELLS, ids=NAMES)
def test_gmd_against_its_own_hand_equation(nominal, cell):
    """GMD from the AC holds against (gmN + gmP)/2 of the devices driving OUT+ from IN-, read
    from the operating point: within 5 % (the brief)."""
    (r,) = nominal[cell.NAME][1]["results"]
    assert r["gmd_uS"] == pytest.approx(r["gmd_op_uS"], rel=0.05)
