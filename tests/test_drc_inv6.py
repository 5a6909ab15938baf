"""DRC of inv6 with both decks, the count gate, and the report parsers."""
from __future__ import annotations

import klayout.db as db
import pytest

from rainv.errors import RainvError
from rainv.layout import inv6 as gen
from rainv.pdk import layers as L
from rainv.runs import run_dir
from rainv.signoff import drc

LYRDB_TWO = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>inv6</top-cell>
 <categories><category><name>m1.1</name></category></categories>
 <cells><cell><name>inv6</name></cell></cells>
 <items>
  <item><category>'m1.1'</category><cell>inv6</cell><values><value>edge-pair: (0,0;0,1)</value></values></item>
  <item><category>'m1.x'</category><cell>inv6</cell><values><value>polygon: (0,0;0,1;1,1)</value></values></item>
 </items>
</report-database>
"""

LYRDB_CLEAN = """<?xml version="1.0" encoding="utf-8"?>
<report-database><top-cell>inv6</top-cell><categories/><items>
 </items></report-database>
"""

MAGIC_LOG_TWO = """Loading DRC CIF style.
RAINV_DRC_COUNT 2
RAINV_DRC_WHY 2 N-Diffusion spacing to N-well < 0.34um (diff/tap.9)
RAINV_DRC_DONE
"""


# --- the gate and the parsers (no tools needed) ---

def test_gate_max_zero():
    assert drc.passes(0) is True
    assert drc.passes(1) is False
    with pytest.raises(RainvError):
        drc.passes(-1)


def test_count_lyrdb():
    assert drc.count_lyrdb(LYRDB_TWO) == 2
    assert drc.count_lyrdb(LYRDB_CLEAN) == 0
    assert drc.lyrdb_categories(LYRDB_TWO) == {"m1.1": 1, "m1.x": 1}
    assert drc.lyrdb_top(LYRDB_TWO) == "inv6"


@pytest.mark.parametrize("text", [
    "",                                                        # empty file
    "not xml at all",
    "<report-database><categories/></report-database>",        # no items section
    "<html><items><item/></items></html>",                     # another XML file
])
def test_bad_lyrdb_is_an_error_not_zero(text):
    with pytest.raises(RainvError):
        drc.count_lyrdb(text)


def test_parse_magic_drc():
    assert drc.parse_magic_drc(MAGIC_LOG_TWO) == (
        2, ["N-Diffusion spacing to N-well < 0.34um (diff/tap.9)"])
    assert drc.parse_magic_drc("RAINV_DRC_COUNT 0\nRAINV_DRC_DONE\n") == (0, [])


@pytest.mark.parametrize("text", [
    "",                                                         # Magic never ran the script
    "RAINV_DRC_COUNT 0\n",                                      # script stopped before the end
    "RAINV_DRC_COUNT x\nRAINV_DRC_DONE\n",                      # unreadable count
    "RAINV_DRC_COUNT 0\nRAINV_DRC_WHY 1 poly width\nRAINV_DRC_DONE\n",   # 0 beside errors
    "RAINV_DRC_ERROR no cell inv6 in the GDS\n",
])
def test_bad_magic_log_is_an_error_not_zero(text):
    with pytest.raises(RainvError):
        drc.parse_magic_drc(text)


# --- the decks on the cell (kit and tools needed) ---

@pytest.fixture(scope="module")
def gds_dir():
    return run_dir("inv6", "test_drc")


def _gds(gds_dir, fault=None):
    name = f"inv6_{fault}.gds" if fault else "inv6.gds"
    path = gds_dir / name
    return path if path.exists() else gen.write_gds(path, fault=fault)


@pytest.mark.kit
def test_klayout_clean(gds_dir):
    count, report = drc.klayout_drc(_gds(gds_dir), "inv6", run_dir("inv6", "test_drc_klayout"))
    assert report.is_file()
    assert count == 0, drc.lyrdb_categories(report.read_text())
    assert drc.passes(count)


@pytest.mark.kit
def test_magic_clean(gds_dir):
    count, why = drc.magic_drc(_gds(gds_dir), "inv6", run_dir("inv6", "test_drc_magic"))
    assert (count, why) == (0, [])


@pytest.mark.kit
def test_klayout_sees_a_violation(tmp_path):
    """Guard against a false clean: a 0.10 um met1 line must be reported (m1.1)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bad")
    cell.shapes(layout.layer(*L.MET1)).insert(db.Box(0, 0, 100, 2000))
    gds = tmp_path / "bad.gds"
    layout.write(str(gds))
    count, report = drc.klayout_drc(gds, "bad", run_dir("inv6", "test_drc_klayout_bad"))
    assert count > 0
    assert "m1.1" in drc.lyrdb_categories(report.read_text())


@pytest.mark.kit
def test_nwell_fault_caught_by_magic_only(gds_dir):
    gds = _gds(gds_dir, "nwell_spacing")
    count, why = drc.magic_drc(gds, "inv6", run_dir("inv6", "test_drc_magic_nwell"))
    assert count > 0 and not drc.passes(count)
    assert any("diff/tap.9" in message for message in why), why
    # Recorded: the KLayout deck has no difftap.9 rule, so it reports nothing for this fault.
    # If a new kit adds the rule this fails: update the toolchain notes and this test.
    k_count, report = drc.klayout_drc(gds, "inv6", run_dir("inv6", "test_drc_klayout_nwell"))
    assert k_count == 0, drc.lyrdb_categories(report.read_text())


@pytest.mark.kit
def test_short_fault_is_drc_clean(gds_dir):
    """The short is meant for LVS: both decks pass it, so only LVS can catch it."""
    gds = _gds(gds_dir, "short_outp_vdd")
    assert drc.magic_drc(gds, "inv6", run_dir("inv6", "test_drc_magic_short"))[0] == 0
    assert drc.klayout_drc(gds, "inv6", run_dir("inv6", "test_drc_klayout_short"))[0] == 0
