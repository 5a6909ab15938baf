"""The spec file, its gates (a value just past each limit fails, just inside passes) and the
unmet list."""
from __future__ import annotations

import dataclasses
import math
import re

import pytest

from rainv import spec as specmod
from rainv.errors import RainvError

from .helpers import CASES, ROOT

SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")
SPEC_TEXT = (ROOT / "spec" / "gm100u.toml").read_text()

# The specified figures, written here a second time on purpose: the spec must carry them.
REQUIRED = {
    "gmd_uS": ("min", 100.0, "binding"),
    "idd_uA": ("max", 400.0, "binding"),
    "cmrr_dB": ("min", 25.0, "binding"),
    "a0_dB": ("min", 25.0, "binding"),
    "thd_pct": ("max", 1.0, "binding"),
    "f1deg_MHz": ("min", 100.0, "binding"),
    "gmd_sigma_pct": ("max", None, "binding"),      # no written figure: Monte Carlo (issue 9)
    "vocm_3s_mV": ("max", None, "binding"),
    "noise_nV": ("max", None, "stretch"),
    "psrr_dB": ("min", None, "stretch"),
    "gmd_tune_ratio": ("min", None, "stretch"),
}
# The table is fixed (issue 7): every binding row's sense, limit, unit and conditions, pinned.
# A change here is a change of the specification: it needs its written reason in the spec.
PINNED = {
    'gmd_uS': ('min', 100.0, 'uS', 'current mode, f = freq_Hz'),
    'idd_uA': ('max', 400.0, 'uA', 'DC operating point'),
    'cmrr_dB': ('min', 25.0, 'dB', 'current mode, f = freq_Hz'),
    'a0_dB': ('min', 25.0, 'dB', 'current mode, f = dc_freq_Hz; R0 = 1 / (Y11 - Y12), the differential-mode output resistance at OUT+'),
    'thd_pct': ('max', 1.0, '%', '[benches] thd_*: 0.8 Vpp differential output at 1 MHz, 20 kOhm from each output to vcm'),
    'f1deg_MHz': ('min', 100.0, 'MHz', 'current mode'),
    'gmd_sigma_pct': ('max', 4.0, '%', '[montecarlo] runs at its corner and temperature, schematic, tt_mm local mismatch'),
    'vocm_3s_mV': ('max', 80.0, 'mV', '[montecarlo] runs, schematic, |mean| + 3 sigma of the loaded output common-mode shift'),
}
NOMINAL = {"corner": "tt", "temp_C": 27.0, "vdd_V": 1.8, "freq_Hz": 100e3}
# The tuning the issue asks for (issue 5), written here a second time on purpose.
TUNING = {"knob": "vdd", "min_V": 1.60, "max_V": 1.95, "target": "nominal", "tol_pct": 0.5}


def test_rows_match_the_brief():
    assert {r.key for r in SPEC.rows} == set(REQUIRED)
    for row in SPEC.rows:
        sense, limit, kind = REQUIRED[row.key]
        assert (row.sense, row.kind) == (sense, kind), row.key
        if limit is not None:
            assert row.limit == limit, row.key
        assert row.required and row.unit and row.conditions


def test_binding_rows_are_pinned():
    binding = {r.key: (r.sense, r.limit, r.unit, r.conditions) for r in SPEC.rows
               if r.kind == "binding"}
    assert binding == PINNED


def test_every_binding_row_was_confirmed_or_revised_with_its_reason():
    for row in SPEC.rows:
        if row.kind == "binding":
            assert row.changed.startswith(("confirmed", "revised", "set from")), row.key
            assert len(row.changed) > 60, row.key


def test_nominal_conditions_match_the_brief():
    for key, value in NOMINAL.items():
        assert SPEC.conditions[key] == value
    assert SPEC.conditions["vcm_required"] == "VDD/2"
    assert "trip point" in (ROOT / "spec" / "gm100u.toml").read_text()


def test_tuning_matches_the_issue():
    for key, value in TUNING.items():
        assert SPEC.tuning[key] == value, key
    assert ("ss", -40.0) in SPEC.tuning["signoff_points"]
    assert ("ff", 125.0) in SPEC.tuning["signoff_points"]
    tune = SPEC.row(specmod.TUNE_KEY)
    assert (tune.sense, tune.limit, tune.kind) == ("max", TUNING["tol_pct"], "binding")
    # the written reason, in the [tuning] table itself
    start = SPEC_TEXT.index("\n[tuning]\n")
    section = SPEC_TEXT[start:SPEC_TEXT.index("\n[", start + 1)]
    assert "tuning loop" in section and "the binding rows hold" in section


def test_limit_changes_stay_within_a_factor_of_two():
    """A changed limit names its reason and moves at most 2x (6 dB, 10 degrees)."""
    for row in SPEC.rows:
        sense, limit, _ = REQUIRED[row.key]
        if limit is None or row.limit == limit:
            continue
        assert row.changed, f"{row.key} moved from its written figure without a written reason"
        if row.unit == "dB":
            assert abs(row.limit - limit) <= 6.0
        elif row.unit == "deg":
            assert abs(row.limit - limit) <= 10.0
        else:
            assert 0.5 <= row.limit / limit <= 2.0


def _just(row, past: bool) -> float:
    step = max(abs(row.limit) * 1e-3, 1e-6)
    outward = -step if row.sense == "min" else step
    return row.limit + (outward if past else -outward)


@pytest.mark.parametrize("row", SPEC.gates, ids=lambda r: r.key)
def test_gate_just_past_fails_just_inside_passes(row):
    assert not specmod.check(row, _just(row, past=True))
    assert specmod.check(row, _just(row, past=False))
    assert specmod.check(row, row.limit)          # the limit itself meets the row


@pytest.mark.parametrize("sense", ["min", "max"])
def test_gate_each_kind(sense):
    row = specmod.Row("x", "x", "u", sense, 10.0, "b", "binding", "c")
    inside, past = (10.01, 9.99) if sense == "min" else (9.99, 10.01)
    assert specmod.check(row, inside) and not specmod.check(row, past)
    assert not specmod.check(row, float("nan")) and not specmod.check(row, None)


def test_worst_takes_min_for_min_and_max_for_max():
    lo = specmod.Row("x", "x", "u", "min", 0, "b", "binding", "c")
    hi = specmod.Row("x", "x", "u", "max", 0, "b", "binding", "c")
    assert specmod.worst(lo, [3.0, 1.0, 2.0]) == 1.0
    assert specmod.worst(hi, [3.0, 1.0, 2.0]) == 3.0
    assert math.isnan(specmod.worst(hi, [3.0, float("nan")]))


def _point(corner, temp, vdd, tuned=False, binding=True, **values):
    return {"view": "sch", "corner": corner, "temp_C": temp, "vdd_V": vdd, "tuned": tuned,
            "binding": binding, **values}


@pytest.mark.parametrize("key,bad", [("cmrr_dB", 24.9), ("idd_uA", 401.0)])
def test_evaluate_reads_every_binding_point(key, bad):
    """The failing point is the last of three: a min row and a max row each take it."""
    results = [_point("tt", 27, 1.8, **GOOD), _point("ss", -40, 1.92, True, **GOOD),
               _point("ff", 125, 1.64, True, **{**GOOD, key: bad})]
    (v,) = [v for v in specmod.evaluate(SPEC, results) if v.row.key == key]
    assert v.value == bad and not v.ok and v.at == "ff 125 C 1.640 V tuned"
    results[2][key] = GOOD[key]
    (v,) = [v for v in specmod.evaluate(SPEC, results) if v.row.key == key]
    assert v.ok


def test_evaluate_leaves_fixed_points_away_from_nominal_out():
    results = [_point("tt", 27, 1.8, **GOOD),
               _point("ff", 125, 1.8, binding=False, **{**GOOD, "cmrr_dB": 20.0})]
    (v,) = [v for v in specmod.evaluate(SPEC, results) if v.row.key == "cmrr_dB"]
    assert v.ok and v.value == GOOD["cmrr_dB"]


def test_tuning_gate_reads_the_tuned_points_only():
    tol = SPEC.tuning["tol_pct"]
    results = [_point("tt", 27, 1.8, **GOOD, tune_err_pct=None),
               _point("ss", -40, 1.95, True, **GOOD, tune_err_pct=tol * 0.999),
               _point("ff", 125, 1.6, True, **GOOD, tune_err_pct=tol * 1.001)]
    (v,) = [v for v in specmod.evaluate(SPEC, results) if v.row.key == specmod.TUNE_KEY]
    assert not v.ok and v.value == tol * 1.001
    (v,) = [v for v in specmod.evaluate(SPEC, results[:2]) if v.row.key == specmod.TUNE_KEY]
    assert v.ok
    # no tuned point: the gate does not apply
    assert not [v for v in specmod.evaluate(SPEC, results[:1]) if v.row.key == specmod.TUNE_KEY]


def _verdicts(values: dict) -> list:
    """The nominal point and one tuned point, both with these values."""
    results = [_point("tt", 27, 1.8, **values),
               _point("ss", -40, 1.92, True, **values, tune_err_pct=0.1)]
    return specmod.evaluate(SPEC, results)


GOOD = {"gmd_uS": 150, "idd_uA": 90, "cmrr_dB": 26, "a0_dB": 32, "f1deg_MHz": 140}


def test_reconcile_listed_row_that_passes_is_a_problem():
    unmet = [specmod.Unmet("cmrr_dB", "sch", "r"), specmod.Unmet("thd_pct", "sch", "r")]
    problems = specmod.reconcile(_verdicts(GOOD), unmet)
    assert any("cmrr_dB" in p and "now passes" in p for p in problems)


def test_reconcile_unlisted_failure_is_a_problem():
    unmet = [specmod.Unmet("thd_pct", "sch", "r"), specmod.Unmet("gmd_sigma_pct", "sch", "r"),
             specmod.Unmet("vocm_3s_mV", "sch", "r")]
    unmet += [specmod.Unmet(r.key, "sch", "r") for r in SPEC.mc_gates]      # not measured here
    problems = specmod.reconcile(_verdicts({**GOOD, "cmrr_dB": 24.9}), unmet)
    assert any("cmrr_dB" in p and "not in spec/unmet.toml" in p for p in problems)
    assert specmod.reconcile(_verdicts(GOOD), unmet) == []


def test_reconcile_unmeasured_binding_row_must_be_listed():
    problems = specmod.reconcile(_verdicts(GOOD), [])
    assert any("thd_pct" in p and "not measured" in p for p in problems)


@pytest.mark.parametrize("view", specmod.VIEWS)
def test_real_unmet_list_entry_for_every_view(view):
    """spec/unmet.toml lists tune_err_pct for every view: on either view a value just inside the
    tolerance is a listed row that now passes (CI fails), one just past is excused."""
    unmet = specmod.load_unmet(ROOT / "spec" / "unmet.toml", SPEC)
    assert [e.view for e in unmet if e.key == specmod.TUNE_KEY] == [specmod.ANY_VIEW]
    tol = SPEC.tuning["tol_pct"]

    def problems(err: float) -> list[str]:
        results = [{**_point("tt", 27, 1.8, **GOOD), "view": view},
                   {**_point("ss", -40, 1.95, True, **GOOD, tune_err_pct=err), "view": view}]
        return [p for p in specmod.reconcile(specmod.evaluate(SPEC, results), unmet)
                if p.startswith(specmod.TUNE_KEY)]

    inside = problems(tol * 0.999)
    assert len(inside) == 1 and f"({view}) now passes" in inside[0], inside
    assert problems(tol * 1.001) == []


def test_failures_are_the_measured_binding_rows_not_met():
    verdicts = _verdicts({**GOOD, "cmrr_dB": 24.9, "noise_nV": 86.0})
    assert [v.row.key for v in specmod.failures(verdicts)] == ["cmrr_dB"]   # noise_nV: stretch
    assert specmod.failures(_verdicts(GOOD)) == []      # thd_pct and the rest: not measured


def test_require_names_the_missing_tables():
    SPEC.require("tuning", "benches", "montecarlo", "pex", who="x")
    bare = dataclasses.replace(SPEC, tuning=None, benches=None)
    with pytest.raises(RainvError, match=r"^--tune needs a \[tuning\] table in .*gm100u.toml$"):
        bare.require("tuning", who="--tune")
    with pytest.raises(RainvError, match=r"^rainv compare needs \[tuning\] and \[benches\] tables"):
        bare.require("tuning", "benches", who="rainv compare")


def test_lut_points_are_nominal_then_the_signoff_points():
    assert specmod.lut_points(SPEC) == [("tt", 27.0), ("ss", -40.0), ("ff", 125.0)]


def test_unmet_file_names_binding_rows_with_reasons_and_worst_values():
    entries = specmod.load_unmet(ROOT / "spec" / "unmet.toml", SPEC)
    assert entries and all(e.reason and e.worst for e in entries)
    assert all(SPEC.row(e.key).kind == "binding" for e in entries)


@pytest.mark.parametrize("case,needle", [
    ("unmet_stretch_row.toml", "noise_nV is a stretch row"),
    ("unmet_no_worst.toml", "entry 1 lacks worst"),
    ("unmet_bad_view.toml", "entry 1 view must be sch or pex"),
])
def test_malformed_unmet_list(case, needle):
    with pytest.raises(RainvError, match=needle):
        specmod.load_unmet(CASES / case, SPEC)


@pytest.mark.parametrize("case,needle", [
    ("spec_bad_toml.toml", "malformed TOML"),
    ("spec_bad_sense.toml", "sense must be min or max"),
    ("spec_no_limit.toml", "lacks limit"),
    ("spec_dup_row.toml", "appears twice"),
    ("spec_text_limit.toml", "limit must be a number"),
    ("spec_tuning_range.toml", r"\[tuning\] min_V must lie below max_V"),
    ("spec_tuning_solves.toml", r"\[tuning\] max_solves must be a whole number of at least 2"),
    ("spec_tuning_knob.toml", r"\[tuning\] knob must be \"vdd\""),
    ("spec_benches_harmonics.toml", r"\[benches\] thd_harmonics must be at least 2"),
    ("spec_bad_view.toml", r"row 'gmd_uS' view must be sch or pex"),
])
def test_malformed_spec_is_one_line_error(case, needle):
    with pytest.raises(RainvError, match=needle) as info:
        specmod.load(CASES / case)
    assert "\n" not in str(info.value)


def _spec_with(tmp_path, section: str, key: str, value: str):
    """The project's spec with one line `key = ...` of one table replaced by `key = value`."""
    start = SPEC_TEXT.index(f"\n[{section}]\n")
    end = SPEC_TEXT.index("\n[", start + 1)
    line = re.compile(rf"^{key} = .*$", re.M).search(SPEC_TEXT, start, end)
    assert line, (section, key)
    path = tmp_path / "spec.toml"
    path.write_text(SPEC_TEXT[:line.start()] + f"{key} = {value}" + SPEC_TEXT[line.end():])
    return path


# Corners, temperatures and VDDs of the spec, held when it loads to what the kit and the benches
# accept (pdk: -55..150 C, 1.0..2.0 V): each edge just inside loads, just past is a one-line error.
@pytest.mark.parametrize("section,key,value,needle", [
    ("conditions", "temp_C", "-55.0", None),
    ("conditions", "temp_C", "150.0", None),
    ("conditions", "temp_C", "-55.01", r"\[conditions\] temp_C -55.01 C lies outside -55..150 C"),
    ("conditions", "temp_C", "150.01", r"\[conditions\] temp_C 150.01 C lies outside"),
    ("conditions", "vdd_V", "1.0", None),
    ("conditions", "vdd_V", "2.0", None),
    ("conditions", "vdd_V", "0.99", r"\[conditions\] vdd_V 0.99 V lies outside 1..2 V"),
    ("conditions", "vdd_V", "2.01", r"\[conditions\] vdd_V 2.01 V lies outside"),
    ("conditions", "corner", '"sf"', None),
    ("conditions", "corner", '"xx"', r"\[conditions\] corner: unknown corner 'xx'"),
    ("tuning", "min_V", "1.0", None),
    ("tuning", "min_V", "0.99", r"\[tuning\] min_V 0.99 V lies outside 1..2 V"),
    ("tuning", "max_V", "2.0", None),
    ("tuning", "max_V", "2.01", r"\[tuning\] max_V 2.01 V lies outside"),
    ("tuning", "signoff_points", '[["ss", -55.0], ["ff", 150.0]]', None),
    ("tuning", "signoff_points", '[["ss", -55.01], ["ff", 125.0]]',
     r"\[tuning\] signoff_points temperature -55.01 C lies outside -55..150 C"),
    ("tuning", "signoff_points", '[["ss", -40.0], ["ff", 150.01]]',
     r"\[tuning\] signoff_points temperature 150.01 C lies outside"),
    ("tuning", "signoff_points", '[["sf", -40.0], ["fs", 125.0]]', None),
    ("tuning", "signoff_points", '[["ss", -40.0], ["xx", 125.0]]',
     r"\[tuning\] signoff_points: unknown corner 'xx'"),
    ("montecarlo", "temp_C", "-55.0", None),
    ("montecarlo", "temp_C", "150.0", None),
    ("montecarlo", "temp_C", "-55.01", r"\[montecarlo\] temp_C -55.01 C lies outside -55..150 C"),
    ("montecarlo", "temp_C", "150.01", r"\[montecarlo\] temp_C 150.01 C lies outside"),
    ("montecarlo", "corner", '"ff"', None),
    ("montecarlo", "corner", '"xx"', r"\[montecarlo\] corner: unknown corner 'xx'"),
    ("pex", "rc_corners", '{ sf = "nominal" }', None),
    ("pex", "rc_corners", '{ tt = "nominal", xx = "hrhc" }',
     r"\[pex\] rc_corners: unknown corner 'xx'"),
])
def test_spec_corners_temperatures_and_vdd_in_range(tmp_path, section, key, value, needle):
    path = _spec_with(tmp_path, section, key, value)
    if needle is None:
        specmod.load(path)
        return
    with pytest.raises(RainvError, match=needle) as info:
        specmod.load(path)
    assert "\n" not in str(info.value) and str(info.value).startswith(f"malformed spec {path}")


@pytest.mark.parametrize("view,ok", [("sch", True), ("pex", True), ("sh", False), ("", False)])
def test_row_view_is_a_known_view(tmp_path, view, ok):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC_TEXT.replace('view = "sch"', f'view = "{view}"', 1))
    if ok:
        (row,) = [r for r in specmod.load(path).rows if r.key == "gmd_sigma_pct"]
        assert row.view == view
    else:
        with pytest.raises(RainvError, match="row 'gmd_sigma_pct' view must be sch or pex"):
            specmod.load(path)


WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven",
         8: "eight", 9: "nine", 10: "ten"}


def test_readme_counts_the_spec_rows():
    readme = (ROOT / "README.md").read_text()
    kinds = [r.kind for r in SPEC.rows]
    assert f"holds {WORDS[kinds.count('binding')]} binding rows" in readme
    assert f"{WORDS[kinds.count('stretch')]} stretch rows" in readme


def test_monte_carlo_gates_hold_the_rows_limits_on_the_schematic():
    """Each row [montecarlo] names has a gate `<key>@mc`: the row's sense and limit, binding, on
    the schematic; a Monte Carlo result just past a limit fails it, just inside passes, and the
    verdict names the Monte Carlo point."""
    for row in SPEC.mc_gates:
        base = SPEC.row(row.key[:-len(specmod.MC_SUFFIX)])
        assert (row.sense, row.limit, row.kind, row.view) == (base.sense, base.limit,
                                                              "binding", "sch")
        step = max(abs(row.limit) * 1e-3, 1e-6) * (-1 if row.sense == "min" else 1)
        for value, ok in ((row.limit + step, False), (row.limit - step, True)):
            result = {"view": "sch", "binding": True, "reading": "mc", "runs": 40, "corner": "ss",
                      "temp_C": -40.0, "vdd_V": 1.95, "tuned": False, "vdd_tuned": True,
                      row.key: value}
            (v,) = [v for v in specmod.evaluate(SPEC, [result]) if v.row.key == row.key]
            assert v.ok is ok and v.at == "MC 40 runs, ss -40 C 1.950 V tuned", row.key
    pex = [v for v in specmod.evaluate(SPEC, [{"view": "pex", "gmd_uS": 150.0}])
           if v.row.key.endswith(specmod.MC_SUFFIX)]
    assert pex == []                                   # read on the schematic only


@pytest.mark.parametrize("rows, needle", [
    ('["gmd_uS", "noise_nV"]', "rows names 'noise_nV', not a binding row read at a point"),
    ('["gmd_uS", "gmd_sigma_pct"]', "rows names 'gmd_sigma_pct', not a binding row"),
    ('["gmd_uS", "gmd_uS"]', "rows names 'gmd_uS' twice"),
    ('"gmd_uS"', "rows must be a list of row keys"),
])
def test_malformed_montecarlo_rows(tmp_path, rows, needle):
    with pytest.raises(RainvError, match=re.escape(needle)):
        specmod.load(_spec_with(tmp_path, "montecarlo", "rows", rows))
    # a well-formed subset loads, with a gate for each row it names and no other
    spec = specmod.load(_spec_with(tmp_path, "montecarlo", "rows", '["gmd_uS", "thd_pct"]'))
    assert [r.key for r in spec.mc_gates] == ["gmd_uS@mc", "thd_pct@mc"]
