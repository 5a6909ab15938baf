"""The spec file, its gates (a value just past each limit fails, just inside passes) and the
unmet list."""
from __future__ import annotations

import math

import pytest

from rainv import spec as specmod
from rainv.errors import RainvError

from .helpers import CASES, ROOT

SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")

# The brief's figures, written here a second time on purpose: the spec must carry them.
BRIEF = {
    "gmd_uS": ("min", 100.0, "binding"),
    "idd_uA": ("max", 400.0, "binding"),
    "cmrr_dB": ("min", 25.0, "binding"),
    "a0_dB": ("min", 25.0, "binding"),
    "thd_pct": ("max", 1.0, "binding"),
    "f1deg_MHz": ("min", 100.0, "binding"),
    "noise_nV": ("max", None, "stretch"),
    "psrr_dB": ("min", None, "stretch"),
    "gmd_tune_ratio": ("min", None, "stretch"),
}
NOMINAL = {"corner": "tt", "temp_C": 27.0, "vdd_V": 1.8, "freq_Hz": 100e3}


def test_rows_match_the_brief():
    assert {r.key for r in SPEC.rows} == set(BRIEF)
    for row in SPEC.rows:
        sense, limit, kind = BRIEF[row.key]
        assert (row.sense, row.kind) == (sense, kind), row.key
        if limit is not None:
            assert row.limit == limit, row.key
        assert row.brief and row.unit and row.conditions


def test_nominal_conditions_match_the_brief():
    for key, value in NOMINAL.items():
        assert SPEC.conditions[key] == value
    assert SPEC.conditions["vcm_brief"] == "VDD/2"
    assert "trip point" in (ROOT / "spec" / "gm100u.toml").read_text()


def test_limit_changes_stay_within_a_factor_of_two():
    """A changed limit names its reason and moves at most 2x (6 dB, 10 degrees)."""
    for row in SPEC.rows:
        sense, limit, _ = BRIEF[row.key]
        if limit is None or row.limit == limit:
            continue
        assert row.changed, f"{row.key} moved from the brief without a written reason"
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


@pytest.mark.parametrize("row", SPEC.rows, ids=lambda r: r.key)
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


def _verdicts(values: dict) -> list:
    results = [{"view": "sch", **values}]
    return specmod.evaluate(SPEC, results)


GOOD = {"gmd_uS": 150, "idd_uA": 90, "cmrr_dB": 26, "a0_dB": 32, "f1deg_MHz": 140}


def test_reconcile_listed_row_that_passes_is_a_problem():
    unmet = [specmod.Unmet("cmrr_dB", "sch", "r"), specmod.Unmet("thd_pct", "sch", "r")]
    problems = specmod.reconcile(_verdicts(GOOD), unmet)
    assert any("cmrr_dB" in p and "now passes" in p for p in problems)


def test_reconcile_unlisted_failure_is_a_problem():
    unmet = [specmod.Unmet("thd_pct", "sch", "r")]
    problems = specmod.reconcile(_verdicts({**GOOD, "cmrr_dB": 24.9}), unmet)
    assert any("cmrr_dB" in p and "not in spec/unmet.toml" in p for p in problems)
    assert specmod.reconcile(_verdicts(GOOD), unmet) == []


def test_reconcile_unmeasured_binding_row_must_be_listed():
    problems = specmod.reconcile(_verdicts(GOOD), [])
    assert any("thd_pct" in p and "not measured" in p for p in problems)


def test_unmet_file_names_real_rows_with_reasons():
    entries = specmod.load_unmet(ROOT / "spec" / "unmet.toml", SPEC)
    assert entries and all(e.reason for e in entries)


@pytest.mark.parametrize("case,needle", [
    ("spec_bad_toml.toml", "malformed TOML"),
    ("spec_bad_sense.toml", "sense must be min or max"),
    ("spec_no_limit.toml", "lacks limit"),
    ("spec_dup_row.toml", "appears twice"),
    ("spec_text_limit.toml", "limit must be a number"),
])
def test_malformed_spec_is_one_line_error(case, needle):
    with pytest.raises(RainvError, match=needle) as info:
        specmod.load(CASES / case)
    assert "\n" not in str(info.value)
