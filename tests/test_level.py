"""Every cell read at its own level: the input = output voltage at which the output holds'
common-mode DC current vanishes, found on the benched instance. The gate of the level (a point
whose holds carry more common-mode current than [conditions] vcm_hold_max_pct of the supply
current does not count), the rows a cell's circuit has no use for, and the unmet list's entries
by cell. The level itself is held against a DC deck of this file's own, and a planted cell whose
level no input voltage reaches fails the gate."""
from __future__ import annotations

import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rainv import cells, pdk
from rainv import spec as specmod

from .support import CASES, ROOT, rainv
from .test_gates_in_flow import GOOD, just, point

SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")
HOLD = SPEC.row(specmod.HOLD_KEY)
POINT_ROWS = [r for r in SPEC.rows if r.kind == "binding" and not r.view]


def test_the_gate_of_the_level_is_the_spec_s():
    """0.1 % of the supply current, as written in [conditions]; binding, read at every point."""
    assert SPEC.conditions["vcm_hold_max_pct"] == 0.1
    assert (HOLD.sense, HOLD.limit, HOLD.kind, HOLD.unit, HOLD.view) == ("max", 0.1, "binding",
                                                                         "%", "")
    assert HOLD in SPEC.gates


def _three(k: int, **values) -> list[dict]:
    """The nominal point and two tuned ones, every figure passing; point k takes `values`."""
    pts = [point("tt", 27.0, 1.8, "nominal"), point("ss", -40.0, 1.92, "tuned"),
           point("ff", 125.0, 1.64, "tuned")]
    pts[k].update(values)
    return pts


@pytest.mark.parametrize("k", [0, 1, 2], ids=["nominal", "ss-40C", "ff125C"])
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_one_point_off_its_level_takes_its_rows_with_it(k, past):
    """One point of three with its holds' common-mode current just past the gate (just inside):
    the gate fails there and names it, and every binding row fails at that point too (it does
    not count), naming it as not read at the cell's own level; just inside, all pass."""
    value = just(HOLD, past)
    verdicts = {v.row.key: v for v in specmod.evaluate(
        SPEC, _three(k, ihold_cm_pct=value, ihold_cm_uA=value / 100 * GOOD["idd_uA"]))}
    where = specmod.where(_three(k)[k])
    gate = verdicts[specmod.HOLD_KEY]
    assert gate.ok is (not past) and gate.value == pytest.approx(value)
    if past:
        assert gate.at == where
    for row in POINT_ROWS:
        v = verdicts[row.key]
        assert v.ok is (not past), row.key
        if past:
            assert math.isnan(v.value) and v.at.startswith(where), row.key
            assert "(not read at the cell's own level: the holds carry 0.09009 uA" in v.at


def test_a_fixed_point_off_its_level_is_information():
    """A fixed-VDD point away from nominal is information: its holds gate nothing."""
    pts = _three(0) + [point("ff", 125.0, 1.8, "fixed", ihold_cm_pct=50.0)]
    assert all(v.ok for v in specmod.evaluate(SPEC, pts) if v.row.kind == "binding")


def _na(result: dict) -> dict:
    return {**result, "cm_pm_deg": None, "na": ["cm_pm_deg"],
            "notes": {"cm_pm_deg": "no common-mode loop: the outputs drive no node of the cell"}}


def test_a_row_the_circuit_has_no_use_for_says_so():
    """Every point names cm_pm_deg not applicable (inv6 has no common-mode loop): the verdict
    neither passes nor fails, says why, is not a failure, and the unmet list may not hold it."""
    (v,) = [v for v in specmod.evaluate(SPEC, [_na(p) for p in _three(0)])
            if v.row.key == "cm_pm_deg"]
    assert (v.value, v.ok, v.na) == (None, True, "no common-mode loop: the outputs drive no "
                                                 "node of the cell")
    assert v not in specmod.failures([v])
    assert specmod.reconcile([v], []) == []
    (problem,) = specmod.reconcile([v], [specmod.Unmet("cm_pm_deg", "*", "r")])
    assert problem.startswith("cm_pm_deg (sch) does not apply to this cell (no common-mode loop")
    table = specmod.table([v])
    assert "| n/a |" in table and "no common-mode loop" in table


@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_a_row_read_at_some_points_is_judged_there(past):
    """A cell that has the loop reads the row at every point: one point just past fails it."""
    row = SPEC.row("cm_pm_deg")
    pts = _three(2, cm_pm_deg=just(row, past))
    (v,) = [v for v in specmod.evaluate(SPEC, pts) if v.row.key == "cm_pm_deg"]
    assert v.na == "" and v.ok is (not past) and v.value == pytest.approx(just(row, past))


def test_unmet_entries_name_their_cell(tmp_path):
    """An entry with `cell` holds for that cell's reading alone; without, for every cell; a row
    listed for two cells is two entries, for one cell twice an error; a cell rainv does not have
    is refused."""
    path = tmp_path / "unmet.toml"
    path.write_text('[[unmet]]\nkey = "cm_pm_deg"\ncell = "vpair"\nreason = "r"\nworst = "w"\n\n'
                    '[[unmet]]\nkey = "cm_pm_deg"\ncell = "diffpair"\nreason = "r"\nworst = "w"\n')
    vp, dp = specmod.load_unmet(path, SPEC)
    assert (vp.cell, dp.cell) == ("vpair", "diffpair")
    row = SPEC.row("cm_pm_deg")
    failing = specmod.Verdict(row, "sch", 20.0, False, "tt 27 C 1.800 V fixed")
    passing = specmod.Verdict(row, "sch", 60.0, True, "tt 27 C 1.800 V fixed")
    assert specmod.reconcile([failing], [vp], "vpair") == []
    assert specmod.reconcile([passing], [vp], "inv6") == []        # not inv6's entry
    (problem,) = specmod.reconcile([failing], [vp], "inv6")
    assert "cm_pm_deg (sch) fails at 20" in problem and "not in spec/unmet.toml" in problem
    (problem,) = specmod.reconcile([passing], [vp], "vpair")
    assert "now passes" in problem
    every = specmod.Unmet("cm_pm_deg", "*", "r")
    assert every.cell == specmod.ANY_CELL and specmod.reconcile([failing], [every], "inv6") == []
    path.write_text('[[unmet]]\nkey = "cm_pm_deg"\ncell = "vpair"\nreason = "r"\nworst = "w"\n\n'
                    '[[unmet]]\nkey = "cm_pm_deg"\ncell = "vpair"\nreason = "r"\nworst = "w"\n')
    with pytest.raises(specmod.UsageError, match="entry 2 lists cm_pm_deg for every view again"):
        specmod.load_unmet(path, SPEC)
    path.write_text('[[unmet]]\nkey = "cm_pm_deg"\ncell = "nokit"\nreason = "r"\nworst = "w"\n')
    with pytest.raises(specmod.UsageError, match=r"entry 1 cell: unknown topology 'nokit'"):
        specmod.load_unmet(path, SPEC)


def test_the_project_s_entries_name_their_cell():
    """Every entry of the project's list names the cell whose reading misses it: inv6 (signed
    off), vpair (the supply-tuned candidate) or diffpair (the winner of rainv compare)."""
    for e in specmod.load_unmet(specmod.DEFAULT_UNMET, SPEC):
        assert e.cell in ("inv6", "vpair", "diffpair"), e.key


# --- the level on the kit: the bench's against a DC deck of this file's own ---------------------

# inputs = outputs = v swept finely around the bench's level; the holds' common-mode current,
# its zero by linear interpolation; and, where the cell has a feedback reference, that node and
# the hold currents with inputs and outputs at it
OWN_DECK = """* the level of {cell}: a DC deck of tests/test_level.py
.lib "{lib}" {section}
.include "{dut}"
Vdd vdd 0 {vdd}
Vv v 0 {level}
Vhp outp v 0
Vhm outm v 0
{bias}X1 v v outp outm vdd 0 {ports} {cell}
.control
set num_threads=1
option temp={temp}
dc vv {lo} {hi} 0.0002
let isum = i(vhp) + i(vhm)
meas dc zero when isum=0
echo OWN level $&zero
{ref}quit 0
.endc
.end
"""
REF_LINES = """op
echo OWN ref $&v(x1.ref)
alter vv dc = v(x1.ref)
op
echo OWN at_ref $&i(vhp) $&i(vhm)
"""


def own_level(cell, dut: Path, corner: str, temp: float, vdd: float, level: float,
              folder: Path, iref: float | None = None) -> dict:
    """The zero of the holds' common-mode current from this file's own sweep; for a pair cell
    also its reference and the hold currents at it."""
    folder.mkdir(parents=True, exist_ok=True)
    bias = f"Ib vdd ibias dc {iref}\n" if iref is not None else ""
    deck = OWN_DECK.format(cell=cell.NAME, lib=pdk.corner_library(corner),
                           section=pdk.corner_section(corner), dut=dut, vdd=vdd, level=level,
                           bias=bias, ports="ibias" if iref is not None else "", temp=temp,
                           lo=level - 0.02, hi=level + 0.02,
                           ref=REF_LINES if getattr(cell, "CM_REF", None) else "")
    (folder / "own.cir").write_text(deck)
    out = subprocess.run(pdk.ngspice("own.cir", folder), cwd=folder, capture_output=True,
                         text=True).stdout
    got = {"level": float(re.search(r"^OWN level (\S+)", out, re.M).group(1))}
    if getattr(cell, "CM_REF", None):
        got["ref"] = float(re.search(r"^OWN ref (\S+)", out, re.M).group(1))
        ip, im = re.search(r"^OWN at_ref (\S+) (\S+)", out, re.M).groups()
        got["at_ref_uA"] = (float(ip) * 1e6, float(im) * 1e6)
    return got


@pytest.fixture(scope="module")
def levels(tmp_path_factory) -> dict:
    """Each cell's schematic benched (the Gm bench alone) at tt 27 C 1.8 V, and vpair at ff
    125 C at the 1.629 V its tuning loop sets there."""
    from rainv.benches import gm

    out = {}
    cond = SPEC.conditions
    for name, corner, temp, vdd in (("inv6", "tt", 27.0, 1.8), ("nauta", "tt", 27.0, 1.8),
                                    ("diffpair", "tt", 27.0, 1.8), ("vpair", "tt", 27.0, 1.8),
                                    ("vpair", "ff", 125.0, 1.629)):
        cell = cells.get(name)
        folder = tmp_path_factory.mktemp(f"level_{name}_{corner}")
        dut = folder / f"{name}.spice"
        dut.write_text(cell.netlist())
        (r,) = gm.run(cell, dut, "sch", [(corner, temp, vdd)], [], cond, folder).results
        out[(name, corner)] = (cell, dut, r, folder)
    return out


@pytest.mark.kit
@pytest.mark.parametrize("name, corner", [("inv6", "tt"), ("nauta", "tt"), ("diffpair", "tt"),
                                          ("vpair", "tt"), ("vpair", "ff")])
def test_the_level_against_a_deck_of_its_own(levels, name, corner):
    """The bench's level is the zero of the holds' common-mode current in this file's own sweep
    (to 0.2 mV, the sweep's step), the holds carry no common-mode current there (the gate's
    figure under 1e-4 %), and a symmetric schematic shows no offset either."""
    cell, dut, r, folder = levels[(name, corner)]
    iref = r["ibias_uA"] * 1e-6 if r.get("ibias_uA") is not None else None
    own = own_level(cell, dut, corner, r["temp_C"], r["vdd_V"], r["vcm_V"], folder / "own", iref)
    assert r["vcm_V"] == pytest.approx(own["level"], abs=2e-4)
    assert abs(r["ihold_cm_uA"]) < 1e-4 and r["ihold_cm_pct"] < 1e-4
    assert abs(r["ihold_off_uA"]) < 1e-4


@pytest.mark.kit
def test_vpair_read_at_its_reference_was_off_its_level(levels):
    """Why every bench reads the level, not ref: at ff 125 C and 1.629 V vpair's holds at the
    feedback's reference ref feed each output about 2.5 uA the cell cannot supply (1.5 % of its
    supply current, 15 times the gate); at its own level, the loop's offset of some 20 mV below
    ref, they feed none. (Before the feedback's redesign the level sat 80 mV below ref there and
    the holds at ref fed 6.6 uA.)"""
    cell, dut, r, folder = levels[("vpair", "ff")]
    own = own_level(cell, dut, "ff", 125.0, 1.629, r["vcm_V"], folder / "own_ref")
    ip, im = own["at_ref_uA"]
    assert ip == pytest.approx(im, rel=1e-6)
    assert 1.5 < -ip < 4.0          # from the hold into the output: the cell sinks it
    assert abs(ip) / r["idd_uA"] * 100 > 10 * SPEC.conditions["vcm_hold_max_pct"]
    assert 0.005 < own["ref"] - r["vcm_V"] < 0.04


@pytest.mark.kit
def test_a_cell_whose_level_no_input_reaches_fails_the_gate(tmp_path):
    """The planted cell (vpair with 400 uA pushed into each output, more than its tail sinks):
    no input = output voltage zeroes the holds' current, the search says so and reads the point
    at its least current on the grid, and the gate of the level fails it, taking every row of
    the point with it; nothing stops the run."""
    from rainv.benches import gm

    cell = cells.get("vpair")
    dut = tmp_path / "vpair.spice"
    dut.write_text((CASES / "vpair_level_unreached.spice").read_text())
    (r,) = gm.run(cell, dut, "sch", [("tt", 27.0, 1.8)], [], SPEC.conditions, tmp_path).results
    log = (tmp_path / "tt" / "ngspice.log").read_text()
    assert re.search(r"^rainv: level unreached VDD 1\.8 V at ", log, re.M)
    # out of the cell into the holds: what the pair cannot sink, 400 uA less its tail's half a side
    assert 300 < r["ihold_cm_uA"] < 400 and r["ihold_cm_pct"] > 10
    assert r["notes"][specmod.HOLD_KEY] == ("no input level between 0 and VDD zeroes the holds' "
                                            "common-mode current")
    verdicts = {v.row.key: v for v in specmod.evaluate(SPEC, [r])}
    gate = verdicts[specmod.HOLD_KEY]
    assert not gate.ok and gate.at.endswith("(no input level between 0 and VDD zeroes the holds' "
                                            "common-mode current)")
    for row in POINT_ROWS:
        v = verdicts[row.key]
        if row.key in verdicts and v.value is not None:
            assert not v.ok and "not read at the cell's own level" in v.at, row.key


# --- one level a point: every bench of it reads the cell there ---------------------------------

@pytest.fixture(scope="module")
def hot(tmp_path_factory) -> dict:
    """vpair with every bench of the spec at the nominal point and tuned at ff 125 C, where its
    level sits furthest below its feedback's reference."""
    from rainv.benches import gm

    folder = tmp_path_factory.mktemp("hot")
    cell = cells.get("vpair")
    dut = folder / "vpair.spice"
    dut.write_text(cell.netlist())
    bench = gm.run(cell, dut, "sch", [], [("ff", 125.0)], SPEC.conditions, folder,
                   tuning=SPEC.tuning, benches=SPEC.benches)
    return {"cell": cell, "dut": dut, "folder": folder,
            "rows": {r["reading"]: r for r in bench.results}}


@pytest.mark.kit
@pytest.mark.parametrize("reading", ["nominal", "tuned"])
def test_every_bench_of_a_point_reads_the_cell_at_one_level(hot, reading):
    """The level each bench of the point ran at, as each reports it (the Gm bench's operating
    point; the cm source as PSRR, noise, THD, the swing and THD at the input began; the open
    outputs' operating point, the start-up's inputs at its end and the level source as the
    loop began): one value, the Gm bench's vcm, to the 12 digits the deck prints."""
    from rainv.benches import filter as fb
    from rainv.benches import gm

    r = hot["rows"][reading]
    levels = r["levels_V"]
    assert set(levels) == {"gm", *gm.LEVEL_BENCHES, *fb.LEVEL_BENCHES}
    for bench, value in levels.items():
        assert value == pytest.approx(r["vcm_V"], rel=1e-11, abs=0), bench
    assert {round(v, 9): lv for v, lv, _ in r["cm_open_curve"]}[round(r["vdd_V"], 9)] == \
        pytest.approx(r["vcm_V"], rel=1e-14, abs=0)


@pytest.mark.kit
def test_a_pair_cell_at_a_hot_corner_at_its_level_by_a_deck_of_its_own(hot):
    """vpair tuned at ff 125 C: the level all its benches read it at is the zero of the holds'
    common-mode current in this file's own sweep (to 0.2 mV, its step; `meas` interpolates),
    some 20 mV below its feedback's reference (the loop's offset), where the filter benches held
    its inputs before."""
    r = hot["rows"]["tuned"]
    own = own_level(hot["cell"], hot["dut"], "ff", 125.0, r["vdd_V"], r["vcm_V"],
                    hot["folder"] / "own")
    assert r["vcm_V"] == pytest.approx(own["level"], abs=2e-4)
    assert 0.005 < own["ref"] - r["vcm_V"] < 0.04
    assert r["cm_ref_off_mV"] == pytest.approx((r["vcm_V"] - own["ref"]) * 1e3, abs=0.01)


@pytest.mark.kit
def test_the_filter_deck_solves_the_gm_bench_s_level(hot, tmp_path):
    """Not given the level at the point's own supply, the filter deck solves it by the same
    search (templates/level.j2, X1's outputs held for it): the Gm bench's vcm to 10 nV."""
    from rainv.benches import filter as fb

    r = hot["rows"]["tuned"]
    (alone,) = fb.run(hot["cell"], hot["dut"], "sch", "ff",
                      [{"temp_C": 125.0, "vdd_V": r["vdd_V"]}], SPEC, tmp_path, checks=False)
    assert alone["levels"]["open"] == pytest.approx(r["vcm_V"], abs=1e-8)
    assert "the level given" not in (tmp_path / "filter.cir").read_text()
