"""Paths that hold a space: a build root, a run folder, a GDS name. Every path rainv writes into a
deck or a tool script reaches its tool as one file name (ngspice, Magic, Netgen, KLayout,
xschem), so a checkout or build root under such a folder benches and signs off like any other."""
from __future__ import annotations

import json
import os
import re
from pathlib import Path

import pytest

from rainv import pdk
from rainv import spec as specmod
from rainv.benches import gm
from rainv.signoff.magic import load_script, tcl_word

from .support import rainv

SPACED = "build root with space"


def test_bench_deck_quotes_its_paths(tmp_path):
    """The bench deck quotes the model library and the cell's netlist, and every file its control
    block writes is a name inside the run folder."""
    folder = tmp_path / SPACED
    folder.mkdir()
    dut = folder / "inv6 netlist.spice"
    dut.write_text(".subckt inv6 inp inm outp outm vdd vss\n.ends\n")
    lib = Path("../../.kit/sky130A-0/tt.lib.spice")
    spec = specmod.load()
    cond = spec.conditions
    points = gm.plan([gm.nominal_point(cond)], [("ss", -40.0)], cond, extras=True)["tt"]
    deck = gm.render("inv6", dut, "sch", "tt", points, cond, {"n": "XMN2", "p": "XMP2"},
                     spec.tuning, lib=lib, benches=spec.benches)
    assert f'\n.lib "{lib}" tt\n' in deck
    assert f'\n.include "{dut}"\n' in deck
    # no other line names the run's folder, and every file the control block writes is a bare
    # name (ngspice runs in the deck's folder)
    assert [line for line in deck.splitlines() if str(tmp_path) in line] == \
        [f'.include "{dut}"']
    written = re.findall(r"^\s*(?:write|wrdata)\s+(\S+)", deck, re.M)
    written += re.findall(r"^\s*echo\b.*>\s*(\S+)\s*$", deck, re.M)
    assert written and all(re.fullmatch(r"[\w.]+", name) for name in written), written


def test_lut_deck_names_its_library_without_the_build_root(tmp_path, monkeypatch):
    """The gm/ID deck names the library relative to the folder it runs in: ngspice 45 ends a
    `.lib` file name at its first space, quoted or not."""
    from rainv import lut

    root = tmp_path / SPACED
    monkeypatch.setenv("RAINV_BUILD", str(root))
    lib = (root / ".kit" / "sky130A-0" / "tt.lib.spice").resolve()
    monkeypatch.setattr(pdk, "corner_library", lambda corner, mismatch=False: lib)
    deck = lut._deck("nfet", "tt", 27.0)
    line = next(line for line in deck.splitlines() if line.startswith(".lib"))
    name = re.fullmatch(r'\.lib "([^"\s]+)" tt', line)
    assert name, line
    folder = root.resolve() / "nfet" / "lut_tt_27C"
    assert Path(os.path.normpath(folder / name.group(1))) == lib


@pytest.mark.parametrize("text", ["/a b/inv6.gds", "/x [y] $z/inv6.gds", "/a {b}/c d",
                                  "/a\\b c/}d", 'q"r;s t', "/plain/inv6.gds", "layout.spice"])
def test_tcl_word_reads_back_whole(text):
    """A file name written into a Magic or Netgen script is one Tcl word, read back unchanged."""
    import tkinter          # Tcl itself, as CPython ships it

    tcl = tkinter.Tcl()
    assert tcl.eval(f"llength [list {tcl_word(text)}]") == "1"
    assert tcl.eval(f"set rainv_word {tcl_word(text)}") == text
    assert load_script(Path(text), "inv6", "E").splitlines()[0] == f"gds read {tcl_word(text)}"


@pytest.mark.kit
def test_bench_from_a_build_root_with_a_space(tmp_path, nominal):
    """`rainv bench inv6` under a build root whose path holds a space: the same GMD as under one
    without (the session's nominal bench), its results published there."""
    root = tmp_path / SPACED
    out = tmp_path / "bench result.json"
    proc = rainv("bench", "inv6", "--json", str(out), env={"RAINV_BUILD": str(root)})
    assert proc.returncode in (0, 1), proc.stderr
    assert proc.returncode == nominal["inv6"][0], proc.stderr
    assert (root / "inv6" / "bench-sch.json").is_file()
    got = json.loads(out.read_text())["results"][0]["gmd_uS"]
    assert got == pytest.approx(nominal["inv6"][1]["results"][0]["gmd_uS"], rel=1e-6)


@pytest.fixture
def spaced_gds(tmp_path, monkeypatch):
    """inv6 drawn into a folder whose path holds a space, under a build root of that kind (the
    schematic netlist of LVS is made there)."""
    from rainv import layout

    monkeypatch.setenv("RAINV_BUILD", str(tmp_path / SPACED))
    folder = tmp_path / "run folder with space"
    return folder, layout.draw("inv6", folder / "inv6 layout.gds")


@pytest.mark.kit
def test_drc_in_a_folder_with_a_space(spaced_gds):
    """Both DRC decks read the GDS and write their reports in a folder whose path holds a space."""
    from rainv.signoff import drc

    folder, gds = spaced_gds
    for name in ("klayout drc", "magic drc"):
        (folder / name).mkdir()
    count, report = drc.klayout_drc(gds, "inv6", folder / "klayout drc")
    assert count == 0 and report.is_file()
    count, messages = drc.magic_drc(gds, "inv6", folder / "magic drc")
    assert count == 0, messages


@pytest.mark.kit
def test_lvs_and_extraction_in_a_folder_with_a_space(spaced_gds):
    """Magic extracts, Netgen compares and the RC extraction writes its netlist in a folder whose
    path holds a space."""
    from rainv.signoff import lvs, pex

    folder, gds = spaced_gds
    result = lvs.lvs(gds, "inv6", folder / "lvs run")
    assert result.ok, result.reasons
    assert result.json_report.parent == (folder / "lvs run").resolve()
    netlist = pex.extract(gds, "inv6", folder / "pex run")
    assert re.search(r"^\.subckt inv6\s", netlist.read_text(), re.M | re.I)
