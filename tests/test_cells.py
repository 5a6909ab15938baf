"""Every cell of the registry: its files, its netlist, its bench and its own hand equations. A new
cell gets these tests by its registry line alone."""
from __future__ import annotations

import json
import re
from dataclasses import replace

import pytest

from rainv import cells
from rainv import spec as specmod
from rainv.benches import gm

from .support import ROOT, rainv

CELLS = cells.registry()
NAMES = [c.NAME for c in CELLS]
SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")


def test_registry_names_the_specified_rivals():
    assert NAMES == ["inv6", "nauta", "diffpair", "vpair"]


@pytest.mark.parametrize("cell", CELLS, ids=NAMES)
def test_cell_files(cell):
    """Ports, knob, sizing file and the committed schematic drawn from it."""
    assert cell.PORTS[:6] == ("inp", "inm", "outp", "outm", "vdd", "vss")
    assert cell.KNOB in ("vdd", "ibias") and ("ibias" in cell.PORTS) == (cell.KNOB == "ibias")
    assert cell.SCHEMATIC_FILE.read_text() == cell.schematic(cell.load_sizing())
    assert set(cell.SIZED_ROWS) <= {r.key for r in SPEC.rows}
    assert callable(cell.size_search)


def test_the_bench_knob_follows_the_sizing_benched():
    """What `rainv size` benches: a bias-tuned cell's reference current from the sizing given to
    the bench, the committed file's where none is given."""
    cell = cells.get("diffpair")
    old = cell.load_sizing()
    new = replace(old, iref_uA=old.iref_uA * 2, wn=old.wn / 2)
    knob = gm.knob_of(cell, SPEC.conditions, SPEC.tuning, None, new)
    assert knob["nominal"] == pytest.approx(new.iref_uA * 1e-6, rel=1e-12)
    committed = gm.knob_of(cell, SPEC.conditions, SPEC.tuning, None)
    assert committed["nominal"] == pytest.approx(old.iref_uA * 1e-6, rel=1e-12)
    assert cell.schematic(new) != cell.schematic() and cell.area_um2(new) < cell.area_um2()


@pytest.mark.parametrize("cell", [c for c in CELLS if not c.HAS_LAYOUT],
                         ids=[c.NAME for c in CELLS if not c.HAS_LAYOUT])
def test_rivals_have_no_layout_yet(cell, tmp_path):
    proc = rainv("layout", cell.NAME, "-o", str(tmp_path / "x.gds"))
    assert proc.returncode == 2 and "has no layout yet" in proc.stderr
    assert not (tmp_path / "x.gds").exists()


@pytest.mark.kit
@pytest.mark.parametrize("cell", CELLS, ids=NAMES)
def test_netlist_from_xschem(cell):
    text = cell.netlist().replace("\n+", " ")
    assert re.search(rf"^\.subckt {cell.NAME} {' '.join(cell.PORTS)}\s*$", text, re.M)
    from rainv import pdk

    ops = cells.op_devices(cell)
    assert gm.find_device(text, pdk.NFET, *ops["n"])
    assert gm.find_device(text, pdk.PFET, *ops["p"])
    schematic_devices = cell.SCHEMATIC_FILE.read_text().count("{sky130_fd_pr/")
    assert len([line for line in text.splitlines() if line.startswith("X")]) == schematic_devices


def device_area(netlist: str) -> float:
    """Sum of W L m of the devices of a netlist that carry signal: MOS gates, MIM capacitors' plates
    and poly resistors (their width from the kit model's name, res_high_po_0p35: 0.35 um); a
    tied-off MOS device (a layout dummy, every terminal on one net) is left out, as the compare
    table's device area leaves it."""
    total = 0.0
    for line in netlist.replace("\n+", " ").splitlines():
        toks = line.split()
        if not line.startswith("X") or (line.startswith("XM") and len(set(toks[1:5])) == 1):
            continue
        p = dict(re.findall(r"\b(L|W|m)=([0-9.eE+-]+)(?=\s|$)", line))
        width = re.search(r"res_high_po_(\d)p(\d+)", line)
        w = float(f"{width.group(1)}.{width.group(2)}") if width else float(p["W"])
        total += w * float(p["L"]) * float(p.get("m", 1))
    return total


@pytest.mark.kit
@pytest.mark.parametrize("cell", CELLS, ids=NAMES)
def test_area_is_the_netlists_device_area(cell):
    """area_um2 (the compare table's device area) against the sum of W L m of the netlist xschem
    writes, committed sizing and a sizing of twice the widths, L and fingers unchanged."""
    assert cell.area_um2() == pytest.approx(device_area(cell.netlist()), rel=1e-9)
    s = cell.load_sizing()
    wide = replace(s, **{k: 2 * getattr(s, k) for k in ("wn", "wp", "wl") if hasattr(s, k)})
    assert cell.area_um2(wide) == pytest.approx(device_area(cell.netlist(wide)), rel=1e-9)
    assert cell.area_um2(wide) > cell.area_um2()


@pytest.mark.kit
@pytest.mark.parametrize("cell", CELLS, ids=NAMES)
def test_bench_of_every_cell(nominal, cell):
    """The bench's figures, and its exit code: a cell fails exactly the rows it misses."""
    rc, doc = nominal[cell.NAME]
    (r,) = doc["results"]
    assert set(r) == set(gm.KEYS) | set(gm.filter_keys())
    assert (r["corner"], r["temp_C"], r["vdd_V"]) == ("tt", 27.0, 1.8)
    if cell.KNOB == "ibias":
        assert r["ibias_uA"] == pytest.approx(cell.knob()["nominal"] * 1e6, rel=1e-5)
    else:
        assert r["ibias_uA"] is None
    failing = [row.key for row in SPEC.rows if row.kind == "binding" and row.key in r
               and row.key not in r.get("na", [])
               and (row.key in r.get("off_condition", []) or not specmod.check(row, r[row.key]))]
    assert rc == (1 if failing else 0), failing


@pytest.mark.kit
@pytest.mark.parametrize("cell", CELLS, ids=NAMES)
def test_gmd_against_its_own_hand_equation(nominal, cell):
    """GMD from the AC holds against (gmN + gmP)/2 of the devices driving OUT+ from IN-, read
    from the operating point (a pair's gm/2 of its nfet alone): within 5 % (as specified)."""
    (r,) = nominal[cell.NAME][1]["results"]
    assert r["gmd_uS"] == pytest.approx(r["gmd_op_uS"], rel=0.05)
