"""`rainv compare`: the rivals in one table, held against Barthelemy et al. 2008's findings in current
mode (Table 2, Sect. 3.5) and against each cell's own hand equations from the operating point.

The tests run its short form (`rainv compare --short`): the nominal point, the spec's tuned
sign-off points (ss -40 C, ff 125 C) and its [montecarlo] runs_short at the three Monte Carlo
points. The 15 tuned points with the spec's `runs` are `make compare`'s, whose table the README
carries; what the full form reads is held here without running it (test_the_two_forms)."""
from __future__ import annotations

import csv
import io
import json
import math
import os
import subprocess
import sys
from types import SimpleNamespace

import pytest

from rainv import cells, compare
from rainv import spec as specmod
from rainv.errors import RainvError

from .support import ROOT

UNMET = ROOT / "spec" / "unmet.toml"
SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("compare")
    out = tmp / "compare.json"
    proc = subprocess.run([sys.executable, "-m", "rainv", "compare", "--short", "--json", str(out)],
                          capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, "RAINV_BUILD": str(tmp / "build")})
    assert proc.returncode == 0, proc.stderr
    doc = json.loads(out.read_text())
    return {c["cell"]: c for c in doc["cells"]}, proc.stdout, tmp / "build"


def nominal(c: dict) -> dict:
    return next(r for r in c["results"] if r["reading"] == "nominal")


# --- the table's marks on synthetic results (no kit) ---------------------------------------------

def point(reading: str, **figures) -> dict:
    tuned = reading == "tuned"
    return {"corner": "ss" if tuned else "tt", "temp_C": -40.0 if tuned else 27.0, "vdd_V": 1.8,
            "ibias_uA": None, "view": "sch", "reading": reading, "binding": True, "tuned": tuned,
            "tune_status": "ok" if tuned else None, "off_condition": [], **figures}


# A cell that meets every row it is read on: GMD >= 100 uS, IDD <= 400 uA, CMRR >= 25 dB, GMD
# within 0.5 % of its target at the tuned points, GMD across the VDD sweep (nominal only).
EASY = {"gmd_uS": 120.0, "idd_uA": 100.0, "cmrr_dB": 30.0}


def summary(nom: dict, tuned: list[dict], cell="inv6") -> dict:
    results = [point("nominal", **{**EASY, "gmd_tune_ratio": 1.6, **nom})]
    results += [point("tuned", **{**EASY, "tune_err_pct": 0.1, **t}) for t in tuned]
    return compare.summary(cells.get(cell), SPEC, {"results": results})


# (row, just inside its limit, just past it): a min row, a max row, a dB row and the tuning gate
EDGES = [("gmd_uS", 100.0001, 99.9999), ("idd_uA", 399.9999, 400.0001),
         ("cmrr_dB", 25.0001, 24.9999), ("tune_err_pct", 0.4999, 0.5001)]


@pytest.mark.parametrize("key, inside, past", EDGES)
def test_worst_tuned_value_and_its_mark_agree(key, inside, past):
    """The worst tuned value shown is the one marked: just inside the limit at one tuned point
    passes, just past it fails and the row is a binding row failed; NaN fails."""
    for value, ok in ((inside, True), (past, False), (float("nan"), False)):
        s = summary({}, [{}, {key: value}])
        r = s["rows"][key]
        assert r["worst_tuned"] == pytest.approx(value, nan_ok=True)
        assert r["ok"] is ok and r["nominal_ok"] in (True, None)
        assert (key in s["binding_failed"]) == (not ok)
        line = next(line for line in compare.table(SPEC, [s]).splitlines()
                    if line.startswith(f"| {key} "))
        assert f"{compare.fmt(r['worst_tuned'])} {'pass' if ok else 'FAIL'} |" in line


@pytest.mark.parametrize("key, inside, past", EDGES[:3])
def test_nominal_value_and_its_mark_agree(key, inside, past):
    """A row missed at the nominal point only: the nominal column carries the FAIL, the tuned
    column its own pass, and the row is a binding row failed."""
    for value, ok in ((inside, True), (past, False), (float("nan"), False)):
        s = summary({key: value}, [{}, {}])
        r = s["rows"][key]
        assert r["nominal"] == pytest.approx(value, nan_ok=True) and r["nominal_ok"] is ok
        assert r["ok"] is True
        assert (key in s["binding_failed"]) == (not ok)
        line = next(line for line in compare.table(SPEC, [s]).splitlines()
                    if line.startswith(f"| {key} "))
        assert f"| {compare.fmt(r['nominal'])} {'pass' if ok else 'FAIL'} | " in line


def test_rows_not_read_carry_no_mark():
    """GMD across the VDD sweep is read at the nominal point only: no value and no mark in the
    tuned column; the Monte Carlo rows are read by neither; stretch rows never count as failed."""
    s = summary({"gmd_tune_ratio": 1.4999}, [{}])
    r = s["rows"]["gmd_tune_ratio"]
    assert (r["nominal_ok"], r["worst_tuned"], r["ok"]) == (False, None, None)
    assert s["rows"]["gmd_sigma_pct"] == {"nominal": None, "nominal_ok": None,
                                           "worst_tuned": None, "at": "", "ok": None,
                                           "mc": None, "mc_ok": None, "mc_at": ""}
    assert s["binding_failed"] == []
    assert "| 1.5 FAIL | - |" in compare.table(SPEC, [s])


def test_knob_range_as_the_bench_reports_it():
    """Labelled from the results: a reference current where the bench reports one, else VDD."""
    s = summary({}, [{"vdd_V": 1.65}, {"vdd_V": 1.9}])
    assert s["knob_used"] == "VDD 1.650-1.900 V"
    s = summary({"ibias_uA": 2.7}, [{"ibias_uA": 2.0}, {"ibias_uA": 4.5}], cell="diffpair")
    assert s["knob_used"] == "Iref 2-4.5 uA (nominal 2.7)"


# --- against the benches (kit) --------------------------------------------------------------------

@pytest.mark.kit
def test_table_and_files(compared):
    by, text, build = compared
    assert list(by) == ["inv6", "nauta", "diffpair", "vpair"]
    for name in ("compare-short.md", "compare-short.csv", "compare-short.json"):
        assert (build / name).is_file()
    assert not (build / "compare.md").exists()        # the full form's table is not replaced
    assert "tuned at the spec's sign-off points alone (ss -40 C, ff 125 C; the short form" in \
        text.splitlines()[0]
    assert f"({SPEC.montecarlo['runs_short']} runs a point, seed 7" in text.splitlines()[0]
    header = text.splitlines()[2]
    for name in by:
        assert (f"{name} nominal" in header and f"{name} worst tuned" in header
                and f"{name} MC 3 sigma" in header)
    for row in compare.table_rows(SPEC):
        assert f"| {row.key} ({row.kind}) |" in text
    # every cell benched at the nominal point and tuned at the spec's sign-off points
    doc = json.loads((build / "compare-short.json").read_text())
    assert doc["short"] is True and doc["mc_runs"] == SPEC.montecarlo["runs_short"]
    assert doc["tuned_points"] == [["ss", -40.0], ["ff", 125.0]]
    for c in by.values():
        got = {(r["corner"], r["temp_C"], r["reading"]) for r in c["results"]}
        assert got == {("tt", 27.0, "nominal"), ("ss", -40.0, "tuned"), ("ff", 125.0, "tuned")}


def test_the_two_forms():
    """The full form (`make compare`) tunes every cell at all 15 corners and temperatures and
    takes the spec's `runs` a Monte Carlo point, publishing compare.*; the short form tunes at
    the spec's sign-off points (among the 15) and takes runs_short, publishing compare-short.*.
    A spec with other sign-off points or counts moves the short form with it."""
    import dataclasses

    full, short = compare.form(SPEC), compare.form(SPEC, short=True)
    assert full == {"short": False, "points": list(compare.PVT), "runs": 40, "name": "compare"}
    assert len(compare.PVT) == len(set(compare.PVT)) == 15
    assert {c for c, _ in compare.PVT} == {"tt", "ss", "ff", "sf", "fs"}
    assert {t for _, t in compare.PVT} == {-40.0, 27.0, 125.0}
    assert short == {"short": True, "points": [("ss", -40.0), ("ff", 125.0)], "runs": 10,
                     "name": "compare-short"}
    assert set(short["points"]) <= set(compare.PVT) and short["runs"] < full["runs"]
    other = dataclasses.replace(
        SPEC, tuning={**SPEC.tuning, "signoff_points": [["fs", 27], ["sf", -40.0]]},
        montecarlo={**SPEC.montecarlo, "runs_short": 3, "runs": 7})
    assert compare.form(other, short=True)["points"] == [("fs", 27.0), ("sf", -40.0)]
    assert compare.form(other, short=True)["runs"] == 3 and compare.form(other)["runs"] == 7


@pytest.mark.kit
def test_seed_findings_in_current_mode(compared):
    """Nauta's GCM is of the order of its GMD or above (CMRR below 6 dB); inv6's CMRR is at least
    15 dB above Nauta's; inv6's GCM is close to 2 gd of the inverter driving OUT+ (Eq. 3)."""
    by, _, _ = compared
    nauta, inv6 = nominal(by["nauta"]), nominal(by["inv6"])
    assert nauta["cmrr_dB"] < 6.0
    assert nauta["gcm_uS"] == pytest.approx(2 * nauta["gmd_uS"], rel=0.05)     # GCM -> gm
    assert inv6["cmrr_dB"] >= nauta["cmrr_dB"] + 15.0
    assert inv6["gcm_uS"] == pytest.approx(2 * inv6["gd_op_uS"], rel=0.10)


@pytest.mark.kit
def test_monte_carlo_column_of_every_cell(compared):
    """Every cell read over mismatch ([montecarlo] runs_short at its condition), each binding row
    its reading: Nauta's CMRR stays near -6 dB under mismatch (GCM -> gm whatever the draw); inv6's
    CMRR at 3 sigma lies within 3 dB of the hand Pelgrom sum (rainv.cells.inv6.pelgrom)."""
    from rainv.cells import inv6 as inv6_cell

    by, _, _ = compared
    for c in by.values():
        for key in SPEC.montecarlo["rows"]:
            value = c["rows"][key]["mc"]
            if c["rows"][key]["at"].startswith("n/a"):       # a loop the cell has not
                assert value is None and c["cell"] in ("inv6", "nauta"), (c["cell"], key)
                continue
            assert value is not None, (c["cell"], key)
            if not math.isfinite(value):
                # a run whose figure was not read at its condition (a die of nauta whose THD
                # bench does not reach its amplitude): no number, and the row fails, naming it
                assert "not read at its condition in run(s)" in c["rows"][key]["mc_at"], key
                assert c["rows"][key]["mc_ok"] is False, (c["cell"], key)
        assert c["rows"]["gmd_sigma_pct"]["mc"] > 0
    assert by["nauta"]["rows"]["cmrr_dB"]["mc"] == pytest.approx(-6.0, abs=1.5)
    assert by["inv6"]["rows"]["cmrr_dB"]["mc"] == pytest.approx(
        inv6_cell.pelgrom()["cmrr_3s_dB"], abs=3.0)


@pytest.mark.kit
def test_each_cell_gmd_against_its_hand_equation(compared):
    by, _, _ = compared
    for c in by.values():
        for r in c["results"]:
            assert r["gmd_uS"] == pytest.approx(r["gmd_op_uS"], rel=0.05), (c["cell"], r["corner"])


@pytest.mark.kit
def test_monte_carlo_at_every_spec_point(compared):
    """Every rival is read over mismatch alike: at the [montecarlo] condition and at each tuned
    sign-off point, its knob tuned there (a bias-tuned cell's reference current, a supply-tuned
    cell's VDD), runs_short runs each in the short form; the column's value is the worst reading
    over the points."""
    by, _, _ = compared
    m = SPEC.montecarlo
    want = {(m["corner"], float(m["temp_C"]))} | {(c, float(t))
                                                   for c, t in SPEC.tuning["signoff_points"]}
    for c in by.values():
        got = {(r["corner"], float(r["temp_C"])) for r in c["mc_results"]}
        assert got == want, c["cell"]
        assert all(r["runs"] == m["runs_short"] for r in c["mc_results"])
        for key in SPEC.montecarlo["rows"]:
            row = SPEC.row(key + specmod.MC_SUFFIX)
            if all(row.key in r["na"] for r in c["mc_results"]):
                assert c["rows"][key]["mc"] is None, key
                continue
            values = [r[row.key] for r in c["mc_results"]]
            expected = specmod.worst(row, values)
            if math.isnan(expected):                   # a point's reading is no number
                assert math.isnan(c["rows"][key]["mc"]), key
            else:
                assert c["rows"][key]["mc"] == pytest.approx(expected), key
        tuned = {(r["corner"], float(r["temp_C"])): r for r in c["results"] if r["tuned"]}
        for r in c["mc_results"]:
            if r["vdd_tuned"]:
                assert r["vdd_V"] == pytest.approx(tuned[(r["corner"], r["temp_C"])]["vdd_V"],
                                                   abs=1e-6)


@pytest.mark.kit
def test_marks_and_decision_against_the_spec_checker(compared):
    """Every mark of the table is the spec's checker on the value shown (specmod.check); a row
    is met when no reading fails; the winner is the eligible cell (tuned by its supply) that
    meets the most binding rows, ties broken by the larger worst margin, and the report names it
    with its reason and each cell not eligible with why."""
    by, text, _ = compared
    for c in by.values():
        for key, r in c["rows"].items():
            row = SPEC.row(key)
            for value, ok in ((r["nominal"], r["nominal_ok"]), (r["worst_tuned"], r["ok"]),
                              (r["mc"], r["mc_ok"])):
                if r["at"].startswith("n/a"):               # neither met nor failed
                    assert value is None and ok in (True, None), (c["cell"], key)
                    continue
                assert ok is (None if value is None else specmod.check(row, value)), (c["cell"], key)
        binding = [k for k in c["rows"] if SPEC.row(k).kind == "binding"]
        failed = [k for k in binding if False in (c["rows"][k]["nominal_ok"], c["rows"][k]["ok"],
                                                  c["rows"][k]["mc_ok"])]
        assert c["binding_failed"] == failed
        assert c["binding_met"] == len(binding) - len(failed)
    for name, c in by.items():
        assert (c["eligible"], c["not_eligible_why"]) == compare.eligibility(cells.get(name))
    best = max((c for c in by.values() if c["eligible"]),
               key=lambda c: (c["binding_met"], c["worst_margin"]))
    assert f"**Winner: {best['cell']}.**" in text
    for c in by.values():
        if not c["eligible"]:
            assert f"{c['cell']} not eligible: {c['not_eligible_why']}" in text


def sums(*cells_):
    """Stand-in columns: (name, rows met, worst margin), and a fourth item, why the cell is not
    eligible, for one that is not."""
    return [{"cell": n, "binding_met": k, "binding_rows": 9, "worst_margin": w,
             "worst_at": "cmrr_dB MC 3 sigma", "eligible": not why,
             "not_eligible_why": why[0] if why else None} for n, k, w, *why in cells_]


def decide_both_ways(*cells_) -> dict:
    """decide on the columns in the order given and reversed: the same decision either way."""
    got = compare.decide(sums(*cells_))
    again = compare.decide(sums(*reversed(cells_)))
    assert (again["winner"], again["order"]) == (got["winner"], got["order"])
    return got


def test_decide_most_rows_then_worst_margin():
    """Among eligible cells, more binding rows met wins whatever the margins; a tie goes to the
    larger worst margin, and a margin that is not a number loses the tie; in either order."""
    assert decide_both_ways(("a", 8, 0.5), ("b", 9, -3.0))["winner"] == "b"
    got = decide_both_ways(("a", 9, 0.134), ("b", 9, 0.184), ("c", 5, -5.0))
    assert got["winner"] == "b" and got["order"] == ["b", "a", "c"]
    assert "tied with a" in got["why"] and "+0.184" in got["why"]
    assert decide_both_ways(("a", 9, -math.inf), ("b", 9, -0.01))["winner"] == "b"
    assert decide_both_ways(("a", 9, -0.2), ("b", 9, 0.1))["winner"] == "b"


def test_decide_an_eligible_cell_first():
    """A cell not eligible ranks behind every eligible one, however many rows it meets and
    whatever its margin; the ineligible follow ranked the same way among themselves, and the
    reason names each of them with why."""
    got = decide_both_ways(("d", 9, 0.5, "tuned by its knob 'ibias'"), ("v", 7, -0.2),
                           ("n", 6, 0.3), ("e", 8, 0.1, "the bench must feed its pin vbias"))
    assert got["winner"] == "v" and got["order"] == ["v", "n", "d", "e"]
    assert got["why"].startswith("v meets 7 of 9 binding rows")
    assert "d not eligible: tuned by its knob 'ibias'" in got["why"]
    assert "e not eligible: the bench must feed its pin vbias" in got["why"]
    assert "tied" not in got["why"]
    # a tie among the eligible is told against the eligible only
    got = decide_both_ways(("d", 7, 0.9, "tuned by its knob 'ibias'"), ("v", 7, -0.2),
                           ("n", 7, 0.3))
    assert got["winner"] == "n" and "tied with v, it has" in got["why"]


def test_decide_no_eligible_cell_is_no_winner():
    """With no cell tuned by its supply nothing is crowned: one line naming why."""
    with pytest.raises(RainvError, match="no cell is tuned by its supply") as err:
        compare.decide(sums(("d", 9, 0.5, "tuned by its knob 'ibias'")))
    assert "\n" not in str(err.value) and "d: tuned by its knob 'ibias'" in str(err.value)


def test_eligibility_of_the_registered_cells():
    """inv6, nauta and vpair are tuned by their supply with no pin but signals and supplies;
    diffpair is tuned by the reference current the bench feeds at its ibias pin."""
    for name in cells.TOPOLOGIES:
        ok, why = compare.eligibility(cells.get(name))
        if name == "diffpair":
            assert not ok and "'ibias'" in why and "pin ibias" in why
        else:
            assert (ok, why) == (True, None), name
    assert set(cells.TOPOLOGIES) == {"inv6", "nauta", "vpair", "diffpair"}


def test_eligibility_of_stand_in_cells():
    """A supply-tuned cell with a pin the bench must feed is not eligible, the pin named; a cell
    of the standard pins tuned by a reference current is not either, the knob named."""
    ok, why = compare.eligibility(SimpleNamespace(
        KNOB="vdd", PORTS=compare.SUPPLY_TUNED_PORTS + ("vbias",)))
    assert not ok and "pin vbias" in why and "knob" not in why
    ok, why = compare.eligibility(SimpleNamespace(KNOB="ibias", PORTS=compare.SUPPLY_TUNED_PORTS))
    assert not ok and "tuned by its knob 'ibias'" in why and "pin" not in why
    ok, why = compare.eligibility(SimpleNamespace(
        KNOB="vdd", PORTS=tuple(reversed(compare.SUPPLY_TUNED_PORTS))))
    assert (ok, why) == (True, None)


def test_table_and_csv_carry_the_eligibility_row():
    """The summary records whether the cell may win; the table and the CSV carry it, yes or no
    with why, under each cell's first column."""
    sums_ = [summary({}, [{}], cell="inv6"), summary({}, [{}], cell="diffpair")]
    assert (sums_[0]["eligible"], sums_[0]["not_eligible_why"]) == (True, None)
    why = sums_[1]["not_eligible_why"]
    assert sums_[1]["eligible"] is False and "ibias" in why
    line = next(line for line in compare.table(SPEC, sums_).splitlines()
                if line.startswith(f"| {compare.ELIGIBLE_ROW} |"))
    assert line == f"| {compare.ELIGIBLE_ROW} | | yes |  |  | no: {why} |  |  |"
    row = next(r for r in csv.reader(io.StringIO(compare.as_csv(SPEC, sums_)))
               if r[0] == compare.ELIGIBLE_ROW)
    assert row == [compare.ELIGIBLE_ROW, "", "", "", "", "yes"] + [""] * 5 + [f"no: {why}"] \
        + [""] * 5


@pytest.mark.parametrize("key, value, want", [
    ("cmrr_dB", 31.0, 1.0), ("cmrr_dB", 19.0, -1.0), ("gmd_uS", 200.0, 1.0),
    ("idd_uA", 200.0, 0.5), ("idd_uA", 600.0, -0.5), ("gmd_uS", float("nan"), -math.inf),
    ("gmd_uS", None, -math.inf)])
def test_margin_units(key, value, want):
    """Margins in units of 6 dB or of a factor of 2 of the limit, by the row's sense: CMRR 31 dB
    against 25 is +1, 19 dB is -1; GMD 200 uS against 100 is +1; IDD 200 against 400 (max) +0.5,
    600 -0.5; no number is the worst."""
    assert compare.margin(SPEC.row(key), value) == want


def test_summary_counts_rows_met_and_finds_the_worst_margin():
    """With every reading passing but CMRR's tuned one just past its limit: 1 binding row failed,
    the worst margin is that reading's, in 6 dB units."""
    s = summary({}, [{}, {"cmrr_dB": 24.4}])
    assert s["binding_failed"] == ["cmrr_dB"]
    assert s["worst_margin"] == pytest.approx(-0.1)
    assert s["worst_at"] == "cmrr_dB worst tuned"


@pytest.mark.kit
def test_pair_f1deg_spread_against_the_hand_leak():
    """The pair cells' f1deg over mismatch, as the full form read it (reports/compare-points.csv,
    40 runs at tt 27 C): the drop from the nominal f1deg to its 3-sigma side against the hand leak
    through the tail node (pairs.hand_at: 3 sigma_rel f1, sigma_rel = sigma_delta (180/pi) f1 /
    f_tn), within a factor of 1.5 either way. (The short form's 10 runs read the spread too
    loosely for this: their sample sigma alone may be a factor of 1.6 off at 99 %.)"""
    from rainv import lut
    from rainv.cells import diffpair, vpair

    pt = ("tt", 27.0)
    lut.build([pt], say=lambda text: None)
    tabs = lut.tables([pt])
    n, p = tabs[("nfet", *pt)], tabs[("pfet", *pt)]
    for cell in (diffpair, vpair):
        s = cell.load_sizing()
        h = (diffpair.hand_at(n, p, s, 1.8, s.iref_uA * 1e-6) if cell is diffpair
             else vpair.hand_at(n, p, s, 1.8))
        nom = full_point(cell.NAME, "nominal", *pt)
        mc_tt = full_point(cell.NAME, "mc", *pt)
        assert mc_tt["runs"] == str(SPEC.montecarlo["runs"])
        drop = float(nom["f1deg_MHz"]) - float(mc_tt["f1deg_MHz@mc"])
        hand = h["f1deg_MHz"] - h["f1deg_3s_MHz"]
        assert 1 / 1.5 < drop / hand < 1.5, (cell.NAME, drop, hand)


@pytest.mark.kit
def test_the_headroom_row_names_its_device_in_each_column(compared):
    """The headroom row names, beside each reading, the device that gives it: the nominal
    point's, the tuned point's of least headroom and the Monte Carlo point's of the least
    reading (its worst run's); and the devices each cell does not hold to the row (inv6's
    dummies, the pair cells' MU, none in nauta)."""
    by, text, _ = compared
    for c in by.values():
        r = c["rows"]["headroom_mV"]
        tuned = min((x for x in c["results"] if x["tuned"]), key=lambda x: x["headroom_mV"])
        worst_mc = min(c["mc_results"], key=lambda x: x["headroom_mV@mc"])
        assert r["devices"] == {"nominal": nominal(c)["headroom_dev"],
                                "worst_tuned": tuned["headroom_dev"],
                                "mc": worst_mc["devices"]["headroom_mV@mc"]}, c["cell"]
        assert f"{r['worst_tuned']:.4g} ({tuned['headroom_dev']})" in text
    assert by["inv6"]["unheld"]["headroom_mV"].startswith("XMDN1, XMDP1, XMDN2, XMDP2 (dummies")
    assert by["nauta"]["unheld"] == {}
    for name in ("vpair", "diffpair"):
        assert by[name]["unheld"]["headroom_mV"].startswith("XMU (MOS resistor"), name


# --- the full form's report (reports/, written by `make compare`) ------------------------------

REPORT = ROOT / "reports"


def full_table() -> dict:
    """reports/compare.csv: row key -> {column: text}."""
    with open(REPORT / "compare.csv", newline="") as f:
        return {r["row"]: r for r in csv.DictReader(f)}


def full_points() -> list[dict]:
    with open(REPORT / "compare-points.csv", newline="") as f:
        return list(csv.DictReader(f))


def full_point(cell: str, reading: str, corner: str, temp: float) -> dict:
    (got,) = [r for r in full_points() if (r["cell"], r["reading"], r["corner"]) ==
              (cell, reading, corner) and float(r["temp_C"]) == temp]
    return got


def full_verdicts(name: str) -> list:
    """The spec's verdicts on a cell as the full form's table reads it: each binding row's
    nominal and worst tuned reading (one verdict, failed where either fails) and its Monte Carlo
    reading (row `<key>@mc`, or the matching row itself where the spec has no such row); a
    column the row is not read in (empty, no mark) gives none, one the cell has no use for (empty,
    marked met) is not applicable."""
    out = []
    for key, r in full_table().items():
        if r["kind"] != "binding":
            continue
        row = SPEC.row(key)
        cols = [(r[f"{name}_{c}"], r[f"{name}_{ok}"], at) for c, ok, at in
                (("nominal", "nominal_ok", "nominal"), ("worst_tuned", "ok", "worst tuned"))]
        read = [(float(v), ok == "True", at) for v, ok, at in cols if v != ""]
        if read:
            value, ok, at = min(read, key=lambda x: x[1])           # a failed reading first
            out.append(specmod.Verdict(row, "sch", value, ok, at))
        elif all(ok == "True" for _, ok, _ in cols):
            out.append(specmod.Verdict(row, "sch", None, True, "", "n/a"))
        mc_row = next((x for x in SPEC.gates if x.key == key + specmod.MC_SUFFIX), row)
        value, ok = r[f"{name}_mc"], r[f"{name}_mc_ok"]
        if value != "":
            out.append(specmod.Verdict(mc_row, "sch", float(value), ok == "True", "MC"))
    return out


@pytest.mark.parametrize("name", ["vpair", "diffpair"])
def test_the_candidates_misses_in_the_full_table_are_their_entries(name):
    """vpair (the winner) and diffpair (its bias-tuned form) as the full form of rainv compare
    read them (reports/compare.csv: the nominal point, all 15 tuned points, the spec's 40 runs at
    each of its three Monte Carlo points): each binding row either cell misses anywhere, its
    Monte Carlo rows too, is an entry of spec/unmet.toml naming it, and each entry naming it
    still fails there (a listed miss that now passes fails this test)."""
    verdicts = full_verdicts(name)
    assert len(verdicts) > 15, verdicts
    mine = [e for e in specmod.load_unmet(UNMET, SPEC) if e.cell == name]
    assert specmod.reconcile(verdicts, mine, name) == []
    read = {v.row.key for v in verdicts}
    assert all(e.key in read for e in mine), [e.key for e in mine if e.key not in read]


@pytest.mark.parametrize("column, ok", [("worst_tuned", "ok"), ("nominal", "nominal_ok")])
def test_the_full_table_reader_fails_a_miss_and_a_listed_pass(tmp_path, monkeypatch, column, ok):
    """full_verdicts on a copy of the report with vpair's f1deg failed in one column (the worst
    tuned, or the nominal; the other as read) and its open outputs over mismatch passing: two
    problems, each named."""
    table = (REPORT / "compare.csv").read_text().splitlines(keepends=True)
    rows = list(csv.reader(table))
    head = rows[0]
    for r in rows[1:]:
        if r[0] == "f1deg_MHz":
            r[head.index(f"vpair_{column}")], r[head.index(f"vpair_{ok}")] = "99.9", "False"
        if r[0] == "cm_open_mV":
            r[head.index("vpair_mc")], r[head.index("vpair_mc_ok")] = "49.9", "True"
    with open(tmp_path / "compare.csv", "w", newline="") as f:
        csv.writer(f).writerows(rows)
    monkeypatch.setattr(sys.modules[__name__], "REPORT", tmp_path)
    mine = [e for e in specmod.load_unmet(UNMET, SPEC) if e.cell == "vpair"]
    problems = specmod.reconcile(full_verdicts("vpair"), mine, "vpair")
    assert len(problems) == 2, problems
    assert any(p.startswith(f"f1deg_MHz (sch) fails at 99.9 MHz ({column.replace('_', ' ')})")
               for p in problems), problems
    assert any(p.startswith("cm_open_mV@mc (sch) now passes at 49.9 mV") for p in problems)


def test_the_readme_carries_the_full_table_s_verdict():
    """The README's comparison names the run the report says made it, each cell's binding rows
    met as the report counts them, and the report's winner."""
    readme = (ROOT / "README.md").read_text()
    report = (REPORT / "compare.md").read_text()
    made = report.strip().splitlines()[-1]
    assert made.startswith("Made by `") and "on commit " in made
    commit = made.split("on commit ")[1].rstrip(".")
    assert f"on the code of commit {commit}" in readme
    met = full_table()["binding_met"]
    rows = next(line for line in readme.splitlines() if line.startswith("| binding rows met |"))
    for name in ("inv6", "nauta", "diffpair", "vpair"):
        assert f"{met[f'{name}_nominal']} of 15" in rows, name
    assert rows.split("|")[3:7] == [f" {met[f'{n}_nominal']} of 15 " for n in
                                    ("inv6", "nauta", "diffpair", "vpair")]
    winner = report.split("**Winner: ")[1].split(".**")[0]
    assert f"**{winner} wins**" in readme


@pytest.mark.kit
def test_the_short_form_reads_as_the_full_form_at_its_points(compared):
    """The short form's readings at the nominal point and at the two tuned sign-off points are
    the full form's at those points (reports/compare-points.csv), figure by figure: the same
    benches at the same points. (Its Monte Carlo, 10 runs against 40, is not compared here.)"""
    by, _, _ = compared
    keys = [row.key for row in SPEC.gates if not row.key.endswith(specmod.MC_SUFFIX)]
    compared_ = 0
    for name, c in by.items():
        for r in c["results"]:
            full = full_point(name, r["reading"], r["corner"], float(r["temp_C"]))
            assert float(full["vdd_V"]) == pytest.approx(r["vdd_V"], rel=1e-9), name
            for key in keys:
                if r.get(key) is None:
                    assert full[key] == "", (name, key)
                    continue
                assert float(full[key]) == pytest.approx(r[key], rel=1e-9, nan_ok=True), \
                    (name, r["corner"], key)
                compared_ += 1
    assert compared_ > 100


@pytest.mark.kit
@pytest.mark.parametrize("name", ["vpair", "diffpair"])
def test_the_candidates_misses_in_the_short_form_are_their_entries(compared, name):
    """vpair and diffpair as the short form reads them: each binding row either misses at the
    nominal point or at a tuned sign-off point is an entry of spec/unmet.toml naming it, and each
    entry of a Monte Carlo row naming it still fails over the short form's runs (the short
    form's dies are the first 10 of the full form's 40). A Monte Carlo reading of 10 runs that
    fails where the full form's 40 pass is the smaller sample's estimate of the 3-sigma side, not
    a miss of the design (vpair's f1deg at ss -40 C reads 98.3 MHz over 10 runs, 106.9 MHz over
    40): the list is held to the full form's readings (the test above)."""
    c = compared[0][name]
    mine = [e for e in specmod.load_unmet(UNMET, SPEC) if e.cell == name]
    points = [v for v in specmod.evaluate(SPEC, c["results"]) if v.value is not None or v.na]
    assert specmod.reconcile(points, [e for e in mine if not e.key.endswith("@mc")], name) == []
    over = {v.row.key: v for v in specmod.evaluate(SPEC, c["mc_results"])}
    for e in mine:
        if e.key.endswith(specmod.MC_SUFFIX):
            assert over[e.key].value is not None and not over[e.key].ok, e.key
