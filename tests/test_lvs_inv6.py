"""LVS of inv6: the JSON judgement on hand-written cases, and Magic + Netgen on the cell."""
from __future__ import annotations

import dataclasses
import json
import re
from pathlib import Path

import pytest

from rainv.cells import inv6 as schematic
from rainv.layout import inv6 as gen
from rainv.runs import run_dir
from rainv.signoff import lvs

CASES = Path(__file__).parent / "cases"


def _case(name):
    return json.loads((CASES / f"lvs_{name}.json").read_text())


@pytest.mark.parametrize("name, ok, words", [
    ("clean", True, ""),
    ("property_mismatch", False, "property"),
    ("pin_mismatch", False, "pin"),
    ("net_count_mismatch", False, "net count"),
])
def test_judge_cases(name, ok, words):
    verdict, reasons = lvs.judge(_case(name), "inv6")
    assert verdict is ok, reasons
    assert (reasons == []) if ok else any(words in r for r in reasons)


def test_judge_fails_on_missing_or_other_data():
    assert lvs.judge([], "inv6")[0] is False
    assert lvs.judge({"not": "a list"}, "inv6")[0] is False
    clean = _case("clean")
    assert lvs.judge(clean, "other")[0] is False                 # compared the wrong cell
    for key in ("nets", "devices", "pins", "badnets", "badelements"):
        broken = json.loads(json.dumps(clean))
        del broken[-1][key]
        assert lvs.judge(broken, "inv6")[0] is False, key
    renamed = json.loads(json.dumps(clean))
    renamed[-1]["pins"][0][0] = "gnd"                            # same count, other name
    assert lvs.judge(renamed, "inv6")[0] is False
    fewer = json.loads(json.dumps(clean))
    fewer[-1]["devices"][0][0][1] = 6
    assert lvs.judge(fewer, "inv6")[0] is False


@pytest.fixture(scope="module")
def gds_dir():
    return run_dir("inv6", "test_lvs")


@pytest.mark.kit
def test_clean_cell_passes(gds_dir):
    gds = gen.write_gds(gds_dir / "inv6.gds")
    result = lvs.lvs(gds, "inv6", run_dir("inv6", "test_lvs_clean"))
    assert result.ok, result.reasons
    assert tuple(result) == (True, [])              # unpacks as (ok, reasons)
    assert result.warnings == []
    header = re.search(r"^\.subckt inv6 (.*)$", result.layout_netlist.read_text(), re.M)
    assert header and tuple(header.group(1).split()) == schematic.PORTS


@pytest.mark.kit
def test_short_outp_vdd_fails(gds_dir):
    gds = gen.write_gds(gds_dir / "inv6_short.gds", fault="short_outp_vdd")
    result = lvs.lvs(gds, "inv6", run_dir("inv6", "test_lvs_short"))
    assert not result.ok
    assert any("pin" in r for r in result.reasons), result.reasons
    assert any("shorted" in w for w in result.warnings), result.warnings


@pytest.mark.kit
def test_width_mismatch_fails_on_properties(gds_dir):
    """Netgen prints "match uniquely" for a width mismatch; the judgement must still fail."""
    gds = gen.write_gds(gds_dir / "inv6.gds")
    sizing = schematic.load_sizing()
    wider = schematic.netlist(dataclasses.replace(sizing, wn=sizing.wn + 0.1), lvs=True)
    result = lvs.lvs(gds, "inv6", run_dir("inv6", "test_lvs_width"), schematic=wider)
    assert not result.ok
    assert any("property" in r for r in result.reasons), result.reasons
