"""The spec file, its gates (a value just past each limit fails, just inside passes) and the
unmet list."""
from __future__ import annotations

import dataclasses
import math
import re
import tomllib
from pathlib import Path

import pytest

from rainv import spec as specmod
from rainv.errors import RainvError, UsageError

from .support import CASES, ROOT

SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")
SPEC_TEXT = (ROOT / "spec" / "gm100u.toml").read_text()

# --- every spec file read as written, and pinned ------------------------------------------------


def spec_files(folder: Path) -> list[Path]:
    """Every spec in a spec folder: its TOML files, the unmet list aside (a list, not a spec)."""
    return [p for p in sorted(folder.glob("*.toml")) if p.name != specmod.DEFAULT_UNMET.name]


# Each spec file's values, written here a second time on purpose: the code must read what the
# spec says, and a change of a spec is a change here, with its written reason in the spec. A spec
# file that has no table here fails (a new block's spec is held from its first day). Rows: key ->
# (kind, sense, limit, unit, view, conditions); the tables as rainv.spec.load gives them.
PINNED = {
    "gm100u.toml": {
        "rows": {
            "gmd_uS": ("binding", "min", 100.0, "uS", "", "current mode, f = freq_Hz"),
            "idd_uA": ("binding", "max", 400.0, "uA", "", "DC operating point"),
            "cmrr_dB": ("binding", "min", 25.0, "dB", "", "current mode, f = freq_Hz"),
            "a0_dB": ("binding", "min", 25.0, "dB", "",
                      "current mode, f = dc_freq_Hz; R0 = 1 / (Y11 - Y12), the differential-mode "
                      "output resistance at OUT+"),
            "thd_pct": ("binding", "max", 1.0, "%", "",
                        "[benches] thd_*: 0.8 Vpp differential output at 1 MHz, 20 kOhm from each "
                        "output to vcm"),
            "f1deg_MHz": ("binding", "min", 100.0, "MHz", "", "current mode"),
            "headroom_mV": ("binding", "min", 50.0, "mV", "",
                            "DC operating point of the Gm bench (current mode, outputs held at the "
                            "level); ngspice's BSIM4 vds and vdsat of each device; the devices the "
                            "cell declares unsaturated (UNSATURATED in its file) left out and "
                            "named"),
            "gmd_sigma_pct": ("binding", "max", 4.0, "%", "sch",
                              "[montecarlo] runs at its corner and temperature, schematic, tt_mm "
                              "local mismatch"),
            "vocm_3s_mV": ("binding", "max", 80.0, "mV", "sch",
                           "[montecarlo] runs, schematic, |mean| + 3 sigma of the loaded output "
                           "common-mode shift"),
            "noise_nV": ("stretch", "max", 85.0, "nV/rtHz", "",
                         "[benches] noise_*: current mode, outputs held (0 Ohm: the 50 Ohm of "
                         "Barthelemy et al. 2008, Table 2, moves the reading by 50 Ohm / r_out, "
                         "under 0.1 %), f = 1 MHz"),
            "psrr_dB": ("stretch", "min", 37.0, "dB", "",
                        "[benches] psrr_*: 0.5 pF from each output to ground, f = 1 kHz"),
            "gmd_tune_ratio": ("stretch", "min", 1.5, "x", "",
                               "[benches] tune_sweep_V: tt 27 C, VDD 1.6 to 2.0 V, current mode, "
                               "f = freq_Hz"),
            "cm_open_mV": ("binding", "max", 50.0, "mV", "",
                           "[benches] cm_open_sweep_V: outputs open, inputs at the cell's own "
                           "level there (a supply where no level lies between 0 and VDD fails the "
                           "row), at the point's VDD and at each supply of the sweep; the worst"),
            "startup_us": ("binding", "max", 20.0, "us", "",
                           "[benches] startup_*: supplies and levels ramped 0 -> value in 1 us, "
                           "transient with every node from 0 V (uic), settled within "
                           "startup_tol_V"),
            "startup_ends_us": ("binding", "max", 200.0, "us", "",
                                "[benches] startup_*: as startup_us, at [tuning] min_V and max_V, "
                                "simulated to startup_ends_stop_s"),
            "cm_pm_deg": ("binding", "min", 45.0, "deg", "",
                          "[benches] cm_loop_load_F on each output: the loop broken at its own node "
                          "without moving its operating point (Middlebrook's double injection), "
                          "checked against the ringing of a cm_step_A step into both outputs"),
            "thd_in_pct": ("stretch", "max", 1.0, "%", "",
                           "[benches] thd_input_vpp, thd_freq_Hz and the THD bench's timing and "
                           "FFT: outputs held (current mode)"),
        },
        "conditions": {"corner": "tt", "temp_C": 27.0, "vdd_V": 1.8, "freq_Hz": 100e3,
                       "dc_freq_Hz": 1e3, "ac_start_Hz": 1e3, "ac_stop_Hz": 1e10,
                       "ac_points_per_decade": 40, "vcm": "self", "vcm_required": "VDD/2",
                       "vcm_hold_max_pct": 0.1},
        "tuning": {"knob": "vdd", "min_V": 1.60, "max_V": 1.95, "target": "nominal",
                   "tol_pct": 0.5, "max_solves": 24,
                   "signoff_points": [["ss", -40.0], ["ff", 125.0]]},
        "benches": {"thd_freq_Hz": 1e6, "thd_vpp": 0.8, "thd_load_ohm": 20e3,
                    "thd_settle_periods": 3, "thd_periods": 8, "thd_points_per_period": 256,
                    "thd_harmonics": 9, "thd_amp_tol_pct": 2.0, "noise_freq_Hz": 1e6,
                    "noise_band_Hz": [1e3, 100e6], "noise_points_per_decade": 20,
                    "psrr_freq_Hz": 1e3, "psrr_load_F": 0.5e-12, "swing_gmd_drop_pct": 10.0,
                    "swing_dvin_V": 1e-3, "swing_step_V": 5e-3, "tune_sweep_V": [1.6, 2.0, 0.1],
                    "thd_input_vpp": 0.4, "cm_open_sweep_V": [1.60, 1.95, 0.05],
                    "startup_ramp_s": 1e-6, "startup_tol_V": 1e-3, "startup_stop_s": 40e-6,
                    "startup_ends_stop_s": 250e-6, "cm_loop_load_F": 0.5e-12,
                    "cm_loop_int_F": 10e-12, "cm_step_A": 2e-6},
        "montecarlo": {"runs": 40, "runs_short": 10, "runs_full": 500, "runs_full_tuned": 200,
                       "seed": 7,
                       "corner": "tt", "temp_C": 27.0,
                       "rows": ["gmd_uS", "idd_uA", "cmrr_dB", "a0_dB", "thd_pct", "f1deg_MHz",
                                "headroom_mV", "cm_open_mV", "startup_us", "startup_ends_us",
                                "cm_pm_deg"]},
        "rc_corners": {"tt": "nominal", "ss": "hrhc", "ff": "lrlc", "sf": "nominal",
                       "fs": "nominal"},
    },
}
PARTS = ("rows", "conditions", "tuning", "benches", "montecarlo", "rc_corners")


def as_loaded(spec: specmod.Spec) -> dict:
    """What the code uses of a spec, in the pinned tables' shape."""
    tuning = None if spec.tuning is None else {
        **spec.tuning, "signoff_points": [list(p) for p in spec.tuning["signoff_points"]]}
    return {"rows": {r.key: (r.kind, r.sense, r.limit, r.unit, r.view, r.conditions)
                     for r in spec.rows},
            "conditions": dict(spec.conditions), "tuning": tuning, "benches": spec.benches,
            "montecarlo": spec.montecarlo, "rc_corners": (spec.pex or {}).get("rc_corners")}


def as_written(path: Path) -> dict:
    """The same values read from the file with tomllib alone, apart from rainv.spec."""
    data = tomllib.loads(path.read_text())
    tuning = data.get("tuning")
    if tuning is not None:
        tuning = {**tuning, "signoff_points": [[c, float(t)] for c, t in tuning["signoff_points"]]}
    return {"rows": {r["key"]: (r["kind"], r["sense"], float(r["limit"]), r["unit"],
                                r.get("view", ""), r["conditions"]) for r in data["row"]},
            "conditions": data["conditions"], "tuning": tuning, "benches": data.get("benches"),
            "montecarlo": data.get("montecarlo"),
            "rc_corners": data.get("pex", {}).get("rc_corners")}


def _differ(name: str, part: str, got, want, what: str) -> list[str]:
    """One line for each item of a part where `got` (rainv.spec.load) is not `want`."""
    if isinstance(got, dict) and isinstance(want, dict):
        return [f"{name} {part} {key}: rainv.spec.load gives {got.get(key, 'nothing')!r}, "
                f"{what} {want.get(key, 'nothing')!r}"
                for key in list(want) + [k for k in got if k not in want]
                if got.get(key, ...) != want.get(key, ...)]
    if got != want:
        return [f"{name} {part}: rainv.spec.load gives {got!r}, {what} {want!r}"]
    return []


def unheld(path: Path, pinned: dict = PINNED) -> list[str]:
    """What rainv.spec.load gives of the spec file `path` against the file read with tomllib and
    against its table in `pinned`: one line for each item that differs."""
    name = f"{path.parent.name}/{path.name}"
    if path.name not in pinned:
        return [f"{name} is not pinned in tests/test_spec.py"]
    code, text, pin = as_loaded(specmod.load(path)), as_written(path), pinned[path.name]
    out = []
    for part in PARTS:
        out += _differ(name, part, code[part], text[part], "the file says")
        out += _differ(name, part, code[part], pin.get(part), "tests/test_spec.py pins")
    return out


@pytest.mark.parametrize("path", spec_files(ROOT / "spec"), ids=lambda p: p.name)
def test_every_spec_file_is_read_as_written_and_pinned(path):
    assert unheld(path) == []


def test_every_spec_file_is_held_from_its_first_day(tmp_path):
    """A second spec beside the first: found by the glob (the unmet list aside), refused until it
    is pinned, then held item by item: one value changed in the file (a min row's limit, a max
    row's, a row's conditions, a condition, the tuning, an RC pair, the Monte Carlo) is named
    alone."""
    folder = tmp_path / "spec"
    folder.mkdir()
    text = SPEC_TEXT.replace('name = "gm100u"', 'name = "sh"')
    (folder / "gm100u.toml").write_text(SPEC_TEXT)
    (folder / "sh.toml").write_text(text)
    (folder / "unmet.toml").write_text((ROOT / "spec" / "unmet.toml").read_text())
    assert [p.name for p in spec_files(folder)] == ["gm100u.toml", "sh.toml"]
    assert unheld(folder / "gm100u.toml") == []
    assert unheld(folder / "sh.toml") == ["spec/sh.toml is not pinned in tests/test_spec.py"]
    pinned = {**PINNED, "sh.toml": PINNED["gm100u.toml"]}
    assert unheld(folder / "sh.toml", pinned) == []
    pin = pinned["sh.toml"]

    def row(key: str, **changed) -> str:
        was = dict(zip(("kind", "sense", "limit", "unit", "view", "conditions"), pin["rows"][key]))
        gives = tuple({**was, **changed}.values())
        return (f"rows {key}: rainv.spec.load gives {gives!r}, tests/test_spec.py pins "
                f"{pin['rows'][key]!r}")

    for old, new, line in [
        ('limit = 100.0\nrequired = "GMD', 'limit = 99.9\nrequired = "GMD',
         row("gmd_uS", limit=99.9)),
        ("limit = 400.0", "limit = 400.4", row("idd_uA", limit=400.4)),
        ('conditions = "DC operating point"', 'conditions = "DC operating point, 27 C"',
         row("idd_uA", conditions="DC operating point, 27 C")),
        ("vdd_V = 1.8\n", "vdd_V = 1.75\n",
         "conditions vdd_V: rainv.spec.load gives 1.75, tests/test_spec.py pins 1.8"),
        ("tol_pct = 0.5", "tol_pct = 0.6",
         "tuning tol_pct: rainv.spec.load gives 0.6, tests/test_spec.py pins 0.5"),
        ('ss = "hrhc"', 'ss = "hrlc"',
         "rc_corners ss: rainv.spec.load gives 'hrlc', tests/test_spec.py pins 'hrhc'"),
        ("runs = 40\n", "runs = 41\n",
         "montecarlo runs: rainv.spec.load gives 41, tests/test_spec.py pins 40"),
    ]:
        assert text.count(old) == 1, old
        (folder / "sh.toml").write_text(text.replace(old, new))
        assert unheld(folder / "sh.toml", pinned) == [f"spec/sh.toml {line}"], old


def test_the_code_is_held_to_the_file_as_well(monkeypatch):
    """Read against the file with tomllib as well as against the pin: a loader that read one RC
    pair, or one row's limit, other than the file says is named there, item by item."""
    path = ROOT / "spec" / "gm100u.toml"
    pex, rows = specmod._pex, specmod._rows
    monkeypatch.setattr(specmod, "_pex", lambda raw, bad: {"rc_corners": {
        **pex(raw, bad)["rc_corners"], "ff": "hrhc"}})
    assert unheld(path) == [
        "spec/gm100u.toml rc_corners ff: rainv.spec.load gives 'hrhc', the file says 'lrlc'",
        "spec/gm100u.toml rc_corners ff: rainv.spec.load gives 'hrhc', tests/test_spec.py pins "
        "'lrlc'"]
    monkeypatch.setattr(specmod, "_pex", pex)
    monkeypatch.setattr(specmod, "_rows", lambda raw, bad: [
        dataclasses.replace(r, limit=24.9) if r.key == "cmrr_dB" else r for r in rows(raw, bad)])
    lines = unheld(path)
    assert len(lines) == 2 and all(line.startswith("spec/gm100u.toml rows cmrr_dB: "
                                                   "rainv.spec.load gives ('binding', 'min', "
                                                   "24.9, ") for line in lines), lines


@pytest.mark.parametrize("path", spec_files(ROOT / "spec"), ids=lambda p: p.name)
def test_every_row_carries_its_written_figure_unit_and_conditions(path):
    for row in specmod.load(path).rows:
        assert row.required and row.unit and row.conditions, row.key


def test_every_binding_row_was_confirmed_or_revised_with_its_reason():
    for row in SPEC.rows:
        if row.kind == "binding":
            assert row.changed.startswith(("confirmed", "revised", "set from")), row.key
            assert len(row.changed) > 60, row.key


def test_the_conditions_say_why_vcm_is_the_cells_own():
    assert SPEC.conditions["vcm_required"] == "VDD/2"
    assert "trip point" in SPEC_TEXT


def test_the_tuning_gate_holds_the_specs_tolerance_and_states_its_reason():
    tune = SPEC.row(specmod.TUNE_KEY)
    tol = PINNED["gm100u.toml"]["tuning"]["tol_pct"]
    assert (tune.sense, tune.limit, tune.kind) == ("max", tol, "binding")
    # the written reason, in the [tuning] table itself
    start = SPEC_TEXT.index("\n[tuning]\n")
    section = SPEC_TEXT[start:SPEC_TEXT.index("\n[", start + 1)]
    assert "tuning loop" in section and "the binding rows hold" in section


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
            "binding": binding, "tune_status": "ok" if tuned else None, **values}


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


GOOD = {"gmd_uS": 150, "idd_uA": 90, "cmrr_dB": 26, "a0_dB": 32, "f1deg_MHz": 140,
        "headroom_mV": 120, "cm_open_mV": 10, "startup_us": 5, "startup_ends_us": 50,
        "cm_pm_deg": 60, "ihold_cm_pct": 0.0}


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
    ("unmet_stretch_row.toml", "entry 1 key 'noise_nV' is a stretch row"),
    ("unmet_no_worst.toml", "entry 1 lacks worst"),
    ("unmet_bad_view.toml", "entry 1 view must be sch or pex"),
])
def test_malformed_unmet_list(case, needle):
    with pytest.raises(RainvError, match=needle):
        specmod.load_unmet(CASES / case, SPEC)


@pytest.mark.parametrize("case,needle", [
    ("spec_bad_toml.toml", "not TOML"),
    ("spec_bad_sense.toml", "sense must be min or max"),
    ("spec_no_limit.toml", "lacks limit"),
    ("spec_dup_row.toml", "appears twice"),
    ("spec_text_limit.toml", "limit must be a number"),
    ("spec_tuning_range.toml", r"\[tuning\] min_V must lie below max_V"),
    ("spec_tuning_solves.toml", r"\[tuning\] max_solves must be a whole number 2\.\.200, not 1$"),
    ("spec_tuning_knob.toml", r"\[tuning\] knob must be vdd, not 'ibias' \(inverter cells"),
    ("spec_benches_harmonics.toml", r"\[benches\] thd_harmonics must be a whole number 2\.\.50, not 1$"),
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


def _at_edge(tmp_path, table: str, key: str, value: str, message: str | None) -> None:
    """[table] key = value loads where `message` is None, else is refused with that message."""
    path = _spec_with(tmp_path, table, key, value)
    if message is None:
        specmod.load(path)
    else:
        assert _refused(path) == f"malformed spec {path}: [{table}] {message}"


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
    ("pex", "rc_corners", '{ ss = "hrhc", ff = "lrlc" }', None),
    ("pex", "rc_corners", '{ ss = "hrhc", sf = "nominal" }',
     r"\[pex\] rc_corners names no RC corner for the sign-off point corner ff"),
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


WHY_HOLD = "the gate of the level: the holds' common-mode current over the supply current"
# the gates the spec adds itself, as a row that takes one's name is told
GATE_NAMES = ("tune_err_pct, the [tuning] gate; ihold_cm_pct, the gate of the level; <key>@mc, a "
              "row over mismatch")
WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven",
         8: "eight", 9: "nine", 10: "ten", 11: "eleven", 12: "twelve", 13: "thirteen",
         14: "fourteen"}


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


# --- the spec validated whole: every field of every table, at both edges of each rule ------------

def _refused(path, load=specmod.load) -> str:
    """The one line a malformed file gives."""
    with pytest.raises(UsageError) as info:
        load(path)
    message = str(info.value)
    assert "\n" not in message
    return message


def _spec_text(tmp_path, text: str):
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


def _spec_top(tmp_path, section: str, line: str):
    """The project's spec with the table [section] (or every [[row]]) cut out and `line` written
    among the top-level keys, after the title."""
    text = SPEC_TEXT
    if section == "row":
        text = text[:text.index("\n[[row]]\n")] + "\n"
    elif section:
        start = text.index(f"\n[{section}]\n")
        text = text[:start] + text[text.index("\n[", start + 1):]
    title = re.search(r"^title = .*$", text, re.M)
    return _spec_text(tmp_path, text[:title.end()] + f"\n{line}" + text[title.end():])


def test_caps_are_the_project_caps():
    """The Monte Carlo runs and seed caps are `rainv mc`'s own; the VDD sweep's count the command
    line's."""
    from rainv import cli, mc

    assert specmod.MC_MAX_RUNS == mc.MAX_RUNS == 5000
    assert specmod.MAX_SEED == getattr(mc, "MAX_SEED", 2**31 - 1) == 2**31 - 1
    assert specmod.MAX_SWEEP_VALUES == cli.MAX_VALUES


def test_today_values_lie_well_inside_the_caps():
    c, b, t, m = SPEC.conditions, SPEC.benches, SPEC.tuning, SPEC.montecarlo
    assert 10 * c["ac_points_per_decade"] <= specmod.MAX_POINTS_PER_DECADE
    assert 10 * b["noise_points_per_decade"] <= specmod.MAX_POINTS_PER_DECADE
    assert 10 * b["thd_points_per_period"] <= specmod.MAX_POINTS_PER_PERIOD
    assert 10 * max(b["thd_periods"], b["thd_settle_periods"]) <= specmod.MAX_PERIODS
    assert 5 * b["thd_harmonics"] <= specmod.MAX_HARMONICS
    assert 5 * t["max_solves"] <= specmod.MAX_SOLVES
    assert 10 * max(m["runs"], m["runs_short"], m["runs_full"], m["runs_full_tuned"]) <= \
        specmod.MC_MAX_RUNS
    assert 2 <= m["runs_short"] < m["runs"]


KNOWN_TOP = ", ".join(specmod.SPEC_FIELDS)
AC = "[conditions] ac_start_Hz..ac_stop_Hz, 1000..1e+10 Hz"
WHY_AC = ("f1deg takes GMD's low-frequency phase at ac_start_Hz; the sweep takes in every "
          "frequency the Gm bench reads")
WHY_NOISE = "the noise is referred to the input by GMD from the AC sweep"
WHY_VDD = "(1.8 V devices, rated to 1.95 V; the specified sweep reaches 2.0 V)"


@pytest.mark.parametrize("section,line,message", [
    ("", "colour = 1", f"colour is not a known key (known: {KNOWN_TOP})"),
    ("conditions", "conditions = 5", "conditions must be a table, not 5"),
    ("benches", "benches = 5", "benches must be a table, not 5"),
    ("tuning", 'tuning = "vdd"', "tuning must be a table, not 'vdd'"),
    ("montecarlo", "montecarlo = [1]", "montecarlo must be a table, not [1]"),
    ("pex", "pex = true", "pex must be a table, not true"),
    ("conditions", "", "lacks conditions"),
    ("row", "", "lacks row"),
    ("row", "row = [1, 2]", "row 1 must be a table, not 1"),
    ("row", "row = 5", "row must be a non-empty array of tables, [[row]], not 5"),
    ("row", "row = []", "row must be a non-empty array of tables, [[row]], not []"),
    ("row", 'row = [{ key = "gmd_uS" }]', "row 'gmd_uS' lacks what, unit, sense, limit, "
                                          "required, kind, conditions"),
])
def test_spec_of_the_wrong_shape(tmp_path, section, line, message):
    path = _spec_top(tmp_path, section, line)
    assert _refused(path) == f"malformed spec {path}: {message}"


@pytest.mark.parametrize("value,message", [
    ('"gm"', None),
    ("5", "name must be a non-empty text, not 5"),
    ('""', "name must be a non-empty text, not ''"),
])
def test_spec_name_is_a_text(tmp_path, value, message):
    path = _spec_text(tmp_path, SPEC_TEXT.replace('name = "gm100u"', f"name = {value}", 1))
    if message is None:
        assert specmod.load(path).name == "gm"
    else:
        assert _refused(path) == f"malformed spec {path}: {message}"


def test_spec_title_is_a_text(tmp_path):
    path = _spec_text(tmp_path, re.sub(r"^title = .*$", "title = 5", SPEC_TEXT, flags=re.M))
    assert _refused(path) == f"malformed spec {path}: title must be a non-empty text, not 5"


@pytest.mark.parametrize("old,new,message", [
    ('key = "gmd_uS"', "key = 5", "row 1 key must be a non-empty text, not 5"),
    ('key = "idd_uA"', 'key = ""', "row 2 key must be a non-empty text, not ''"),
    ('unit = "uS"', "unit = 3", "row 'gmd_uS' unit must be a non-empty text, not 3"),
    ('what = "input-referred noise density"', "what = true",
     "row 'noise_nV' what must be a non-empty text, not true"),
    ('required = "GMD >= 100 uS"', "required = [1]",
     "row 'gmd_uS' required must be a non-empty text, not [1]"),
    ('conditions = "DC operating point"', "conditions = 5",
     "row 'idd_uA' conditions must be a non-empty text, not 5"),
    ('kind = "stretch"', 'kind = "soft"',
     "row 'noise_nV' kind must be binding or stretch, not 'soft'"),
    ('limit = 100.0', "limit = nan", "row 'gmd_uS' limit must be a number, not nan"),
    ('limit = 100.0', "limit = true", "row 'gmd_uS' limit must be a number, not true"),
    ('view = "sch"', "view = 1",
     "row 'gmd_sigma_pct' view must be sch or pex, not 1 (or left out for every view)"),
    ('changed = "confirmed at 400 uA', 'colour = "red"\nchanged = "confirmed at 400 uA',
     "row 'idd_uA' colour is not a known key (known: key, what, unit, sense, limit, required, "
     "kind, conditions, changed, view)"),
    ('key = "gmd_uS"', 'key = "gmd_uS@mc"', "row 'gmd_uS@mc' key is the name of a gate the spec "
     f"adds itself ({GATE_NAMES})"),
    ('key = "noise_nV"', 'key = "tune_err_pct"', "row 'tune_err_pct' key is the name of a gate "
     f"the spec adds itself ({GATE_NAMES})"),
    ('key = "noise_nV"', 'key = "ihold_cm_pct"', "row 'ihold_cm_pct' key is the name of a gate "
     f"the spec adds itself ({GATE_NAMES})"),
    ('key = "noise_nV"', 'key = "gmd_uS"', "row 'gmd_uS' appears twice"),
])
def test_row_fields_of_the_wrong_kind(tmp_path, old, new, message):
    assert SPEC_TEXT.count(old) >= 1, old
    path = _spec_text(tmp_path, SPEC_TEXT.replace(old, new, 1))
    assert _refused(path) == f"malformed spec {path}: {message}"


def test_rows_that_are_not_tables(tmp_path):
    path = CASES / "spec_rows_not_tables.toml"
    assert _refused(path) == f"malformed spec {path}: row 1 must be a table, not 1"


# [conditions]: the nominal point and the Gm bench's frequencies. None: loads.
@pytest.mark.parametrize("key,value,message", [
    ("ac_points_per_decade", "1", None),
    ("ac_points_per_decade", "1000", None),
    ("ac_points_per_decade", "1001",
     "ac_points_per_decade must be a whole number 1..1000, not 1001"),
    ("ac_points_per_decade", "0", "ac_points_per_decade must be a whole number 1..1000, not 0"),
    ("ac_points_per_decade", "2.5", "ac_points_per_decade must be a whole number 1..1000, not 2.5"),
    ("ac_points_per_decade", "40.0", "ac_points_per_decade must be a whole number 1..1000, not 40"),
    ("ac_points_per_decade", '"40"',
     "ac_points_per_decade must be a whole number 1..1000, not '40'"),
    ("freq_Hz", '"100k"', "freq_Hz must be a number 0.001..1e+11 Hz, not '100k'"),
    ("freq_Hz", "-100e3", "freq_Hz must be a number 0.001..1e+11 Hz, not -100000"),
    ("freq_Hz", "0", "freq_Hz must be a number 0.001..1e+11 Hz, not 0"),
    ("freq_Hz", "inf", "freq_Hz must be a number 0.001..1e+11 Hz, not inf"),
    ("ac_stop_Hz", "1e11", None),
    ("ac_stop_Hz", "1.001e11", "ac_stop_Hz must be a number 0.001..1e+11 Hz, not 1.001e+11"),
    ("dc_freq_Hz", "1e-3", "dc_freq_Hz 0.001 Hz lies outside the AC sweep [conditions] "
                          f"ac_start_Hz..ac_stop_Hz, 1000..1e+10 Hz ({WHY_AC})"),
    ("dc_freq_Hz", "0.99e-3", "dc_freq_Hz must be a number 0.001..1e+11 Hz, not 0.00099"),
    # the AC sweep's order: ac_start_Hz below ac_stop_Hz
    ("ac_start_Hz", "1e10", "ac_start_Hz 1e+10 Hz must lie below ac_stop_Hz 1e+10 Hz"),
    ("ac_start_Hz", "2e10", "ac_start_Hz 2e+10 Hz must lie below ac_stop_Hz 1e+10 Hz"),
    # the lin sweeps: dc_freq_Hz below freq_Hz
    ("dc_freq_Hz", "99.999e3", None),
    ("dc_freq_Hz", "100e3", "dc_freq_Hz 100000 Hz must lie below freq_Hz 100000 Hz (the Gm "
                            "bench's lin AC sweeps run from dc_freq_Hz to freq_Hz)"),
    # both inside the AC sweep: ac_start_Hz <= dc_freq_Hz, freq_Hz <= ac_stop_Hz
    ("ac_start_Hz", "1.0e3", None),
    ("ac_start_Hz", "1.001e3", f"dc_freq_Hz 1000 Hz lies outside the AC sweep [conditions] "
                               f"ac_start_Hz..ac_stop_Hz, 1001..1e+10 Hz ({WHY_AC})"),
    ("dc_freq_Hz", "999.0", f"dc_freq_Hz 999 Hz lies outside the AC sweep {AC} ({WHY_AC})"),
    ("freq_Hz", "1e10", None),
    ("freq_Hz", "1.001e10", f"freq_Hz 1.001e+10 Hz lies outside the AC sweep {AC} ({WHY_AC})"),
    ("vcm", '"self"', None),
    ("vcm", '"half"', "vcm must be self, not 'half' (the cell's own common-mode voltage, found "
                      "on the benched instance)"),
    ("vcm_required", "5", "vcm_required must be a non-empty text, not 5"),
    ("corner", "5", "corner must be a name, not 5"),
    ("temp_C", '"hot"', "temp_C must be a number, not 'hot'"),
    ("vdd_V", "true", "vdd_V must be a number, not true"),
    # the gate of the level: a share of the supply current, above 0 and below 100 %
    ("vcm_hold_max_pct", "99.9", None),
    ("vcm_hold_max_pct", "100", "vcm_hold_max_pct must be a number above 0 and below 100 %, not "
                                f"100 ({WHY_HOLD})"),
    ("vcm_hold_max_pct", "1e-9", None),
    ("vcm_hold_max_pct", "0", "vcm_hold_max_pct must be a number above 0 and below 100 %, not 0 "
                              f"({WHY_HOLD})"),
])
def test_conditions_at_both_edges(tmp_path, key, value, message):
    _at_edge(tmp_path, "conditions", key, value, message)


def test_freq_hz_reaching_the_top_of_the_ac_sweep_loads(tmp_path):
    """freq_Hz at ac_stop_Hz loads, just above it does not (a spec without [benches], whose noise
    frequencies lie above 100 kHz)."""
    text = _spec_with(tmp_path, "conditions", "ac_stop_Hz", "1e5").read_text()
    start = text.index("\n[benches]\n")
    text = text[:start] + text[text.index("\n[", start + 1):]
    spec = specmod.load(_spec_text(tmp_path, text))
    assert spec.conditions["freq_Hz"] == spec.conditions["ac_stop_Hz"] == 1e5
    path = _spec_text(tmp_path, re.sub(r"^ac_stop_Hz = .*$", "ac_stop_Hz = 99999.0", text,
                                       flags=re.M))
    assert _refused(path) == (f"malformed spec {path}: [conditions] freq_Hz 100000 Hz lies "
                              "outside the AC sweep [conditions] ac_start_Hz..ac_stop_Hz, "
                              f"1000..99999 Hz ({WHY_AC})")


@pytest.mark.parametrize("table,fields", [
    ("conditions", specmod.CONDITION_FIELDS), ("benches", specmod.BENCH_FIELDS),
    ("tuning", specmod.TUNING_FIELDS), ("montecarlo", specmod.MC_FIELDS),
    ("pex", specmod.PEX_FIELDS),
])
def test_an_unknown_key_is_named_in_every_table(tmp_path, table, fields):
    """A misspelt key (here `vdd` for vdd_V) is refused by its name, not taken silently."""
    start = SPEC_TEXT.index(f"\n[{table}]\n") + len(f"\n[{table}]\n")
    path = _spec_text(tmp_path, SPEC_TEXT[:start] + "vdd = 1.8\n" + SPEC_TEXT[start:])
    assert _refused(path) == (f"malformed spec {path}: [{table}] vdd is not a known key "
                              f"(known: {', '.join(fields)})")


@pytest.mark.parametrize("table,key", [(t, k) for t, fields in [
    ("conditions", specmod.CONDITION_FIELDS), ("benches", specmod.BENCH_FIELDS),
    ("tuning", specmod.TUNING_FIELDS), ("montecarlo", specmod.MC_FIELDS),
    ("pex", specmod.PEX_FIELDS)] for k, f in fields.items() if not f.optional])
def test_every_field_is_required(tmp_path, table, key):
    start = SPEC_TEXT.index(f"\n[{table}]\n")
    end = SPEC_TEXT.index("\n[", start + 1)
    line = re.compile(rf"^{key} = .*\n", re.M).search(SPEC_TEXT, start, end)
    path = _spec_text(tmp_path, SPEC_TEXT[:line.start()] + SPEC_TEXT[line.end():])
    assert _refused(path) == f"malformed spec {path}: [{table}] lacks {key}"


# [benches]: amplitudes below [conditions] vdd_V (1.8 V), percentages below 100, counts within
# their caps, frequencies inside the sane band and the noise's inside the AC sweep.
@pytest.mark.parametrize("key,value,message", [
    ("thd_vpp", "1.79", None),
    ("thd_vpp", "1.8", "thd_vpp 1.8 V must lie below [conditions] vdd_V 1.8 V"),
    ("thd_vpp", "80", "thd_vpp 80 V must lie below [conditions] vdd_V 1.8 V"),
    ("thd_vpp", "0", "thd_vpp must be a number above 0 V, not 0"),
    ("swing_dvin_V", "1.79", None),
    ("swing_dvin_V", "1.8", "swing_dvin_V 1.8 V must lie below [conditions] vdd_V 1.8 V"),
    ("swing_step_V", "1.79", None),
    ("swing_step_V", "1.8", "swing_step_V 1.8 V must lie below [conditions] vdd_V 1.8 V"),
    ("swing_step_V", "-5e-3", "swing_step_V must be a number above 0 V, not -0.005"),
    ("thd_amp_tol_pct", "99.9", None),
    ("thd_amp_tol_pct", "100", "thd_amp_tol_pct must be a number above 0 and below 100 %, not 100"),
    ("thd_amp_tol_pct", "0", "thd_amp_tol_pct must be a number above 0 and below 100 %, not 0"),
    ("swing_gmd_drop_pct", "99.9", None),
    ("swing_gmd_drop_pct", "100.0",
     "swing_gmd_drop_pct must be a number above 0 and below 100 %, not 100"),
    ("thd_settle_periods", "1000", None),
    ("thd_settle_periods", "1001", "thd_settle_periods must be a whole number 1..1000, not 1001"),
    ("thd_settle_periods", "0", "thd_settle_periods must be a whole number 1..1000, not 0"),
    ("thd_periods", "1000", None),
    ("thd_periods", "1001", "thd_periods must be a whole number 1..1000, not 1001"),
    ("thd_periods", "2.5", "thd_periods must be a whole number 1..1000, not 2.5"),
    ("thd_points_per_period", "4096", None),
    ("thd_points_per_period", "4097", "thd_points_per_period must be a whole number 1..4096, "
                                      "not 4097"),
    ("thd_points_per_period", "36", None),
    ("thd_points_per_period", "35", "thd_points_per_period must be at least 4 x thd_harmonics "
                                    "(36), not 35"),
    ("thd_harmonics", "50", None),
    ("thd_harmonics", "51", "thd_harmonics must be a whole number 2..50, not 51"),
    ("thd_harmonics", "2", None),
    ("thd_harmonics", "1", "thd_harmonics must be a whole number 2..50, not 1"),
    ("noise_points_per_decade", "1000", None),
    ("noise_points_per_decade", "1001",
     "noise_points_per_decade must be a whole number 1..1000, not 1001"),
    ("noise_points_per_decade", "-1", "noise_points_per_decade must be a whole number 1..1000, "
                                      "not -1"),
    ("psrr_load_F", "1e-6", None),
    ("psrr_load_F", "1.001e-6", "psrr_load_F must be a number above 0 and at most 1e-06 F, "
                                "not 1.001e-06"),
    ("psrr_load_F", "0", "psrr_load_F must be a number above 0 and at most 1e-06 F, not 0"),
    ("thd_load_ohm", "1e-3", None),
    ("thd_load_ohm", "0", "thd_load_ohm must be a number above 0 Ohm, not 0"),
    ("thd_freq_Hz", '"1M"', "thd_freq_Hz must be a number 0.001..1e+11 Hz, not '1M'"),
    ("thd_freq_Hz", "1e11", None),
    ("thd_freq_Hz", "1.001e11", "thd_freq_Hz must be a number 0.001..1e+11 Hz, not 1.001e+11"),
    ("psrr_freq_Hz", "1e-3", None),
    ("psrr_freq_Hz", "-1e3", "psrr_freq_Hz must be a number 0.001..1e+11 Hz, not -1000"),
    ("noise_freq_Hz", "1e10", None),
    ("noise_freq_Hz", "1.001e10",
     f"noise_freq_Hz 1.001e+10 Hz lies outside the AC sweep {AC} ({WHY_NOISE})"),
    ("noise_freq_Hz", "999.0",
     f"noise_freq_Hz 999 Hz lies outside the AC sweep {AC} ({WHY_NOISE})"),
    ("noise_band_Hz", "[1e3, 1e10]", None),
    ("noise_band_Hz", "[999.0, 1e8]",
     f"noise_band_Hz low 999 Hz lies outside the AC sweep {AC} ({WHY_NOISE})"),
    ("noise_band_Hz", "[1e3, 1.001e10]",
     f"noise_band_Hz high 1.001e+10 Hz lies outside the AC sweep {AC} ({WHY_NOISE})"),
    ("noise_band_Hz", "[1e8, 1e3]", "noise_band_Hz must be [low, high], each a number "
                                    "0.001..1e+11 Hz and low below high, not [1e+08, 1000]"),
    ("noise_band_Hz", "[1e3, 1e3]", "noise_band_Hz must be [low, high], each a number "
                                    "0.001..1e+11 Hz and low below high, not [1000, 1000]"),
    ("noise_band_Hz", "[1e3]", "noise_band_Hz must be [low, high], each a number "
                               "0.001..1e+11 Hz and low below high, not [1000]"),
    ("noise_band_Hz", "1e3", "noise_band_Hz must be [low, high] in Hz, not 1000"),
    # the VDD sweep: start and stop VDDs the benches accept, 2 to 101 values
    ("tune_sweep_V", "[1.0, 2.0, 0.01]", None),
    ("tune_sweep_V", "[1.0, 2.0, 0.0099]", "tune_sweep_V [1, 2, 0.0099] gives 102 values; "
                                           "give 2 to 101"),
    ("tune_sweep_V", "[1.6, 2.0, 0.4]", None),
    ("tune_sweep_V", "[1.6, 2.0, 0.41]",
     "tune_sweep_V [1.6, 2, 0.41] gives 1 value; give 2 to 101"),
    ("tune_sweep_V", "[0.99, 2.0, 0.1]",
     f"tune_sweep_V start 0.99 V lies outside 1..2 V {WHY_VDD}"),
    ("tune_sweep_V", "[1.6, 2.01, 0.1]", f"tune_sweep_V stop 2.01 V lies outside 1..2 V {WHY_VDD}"),
    ("tune_sweep_V", "[2.0, 1.6, 0.1]", "tune_sweep_V must be [start, stop, step] in V, start "
                                        "below stop and step above 0, not [2, 1.6, 0.1]"),
    ("tune_sweep_V", "[1.6, 2.0, 0]", "tune_sweep_V must be [start, stop, step] in V, start "
                                      "below stop and step above 0, not [1.6, 2, 0]"),
    ("tune_sweep_V", '"1.6:2.0:0.1"', "tune_sweep_V must be [start, stop, step] in V, not "
                                      "'1.6:2.0:0.1'"),
    # the open outputs: read at 8 supplies at least (the tuning range in 0.05 V steps)
    ("cm_open_sweep_V", "[1.60, 1.95, 0.05]", None),
    ("cm_open_sweep_V", "[1.60, 1.95, 0.051]", "cm_open_sweep_V [1.6, 1.95, 0.051] gives fewer "
                                               "than 8 supplies (a tuning loop sweeps the whole "
                                               "range)"),
    # the start-up's windows lie past the ramp; the ramp, the tolerance and the step in range
    ("startup_stop_s", "1.001e-6", None),
    ("startup_stop_s", "1e-6", "startup_stop_s 1e-06 s must lie past the supply ramp "
                               "startup_ramp_s 1e-06 s"),
    ("startup_ends_stop_s", "1e-6", "startup_ends_stop_s 1e-06 s must lie past the supply ramp "
                                    "startup_ramp_s 1e-06 s"),
    ("startup_ramp_s", "1e-3", "startup_stop_s 4e-05 s must lie past the supply ramp "
                               "startup_ramp_s 0.001 s"),
    ("startup_ramp_s", "1.001e-3", "startup_ramp_s must be a number above 0 and at most 0.001 s, "
                                   "not 0.001001"),
    ("startup_ramp_s", "0", "startup_ramp_s must be a number above 0 and at most 0.001 s, not 0"),
    ("startup_tol_V", "0.1", None),
    ("startup_tol_V", "0.1001", "startup_tol_V must be a number above 0 and at most 0.1 V, not "
                                "0.1001"),
    ("startup_tol_V", "0", "startup_tol_V must be a number above 0 and at most 0.1 V, not 0"),
    ("cm_step_A", "1e-3", None),
    ("cm_step_A", "1.001e-3", "cm_step_A must be a number above 0 and at most 0.001 A, not "
                              "0.001001"),
    ("cm_step_A", "0", "cm_step_A must be a number above 0 and at most 0.001 A, not 0"),
    # the common-mode loop's load, and the integrating capacitor its margin is also read at
    ("cm_loop_load_F", "1e-6", None),
    ("cm_loop_load_F", "1.001e-6", "cm_loop_load_F must be a number above 0 and at most 1e-06 F, "
                                   "not 1.001e-06"),
    ("cm_loop_load_F", "0", "cm_loop_load_F must be a number above 0 and at most 1e-06 F, not 0"),
    ("cm_loop_int_F", "1e-6", None),
    ("cm_loop_int_F", "1.001e-6", "cm_loop_int_F must be a number above 0 and at most 1e-06 F, "
                                  "not 1.001e-06"),
    ("cm_loop_int_F", "0", "cm_loop_int_F must be a number above 0 and at most 1e-06 F, not 0"),
    # the drive of THD at the filter's input lies below the supply, as thd_vpp does
    ("thd_input_vpp", "1.79", None),
    ("thd_input_vpp", "1.8", "thd_input_vpp 1.8 V must lie below [conditions] vdd_V 1.8 V"),
    ("thd_input_vpp", "0", "thd_input_vpp must be a number above 0 V, not 0"),
])
def test_benches_at_both_edges(tmp_path, key, value, message):
    _at_edge(tmp_path, "benches", key, value, message)


def test_amplitudes_follow_the_specs_vdd(tmp_path):
    """The rails are the spec's own: at vdd_V 1.0 V, thd_vpp 0.8 loads and 1.0 does not."""
    text = _spec_with(tmp_path, "conditions", "vdd_V", "1.0").read_text()
    specmod.load(_spec_text(tmp_path, text))
    path = _spec_text(tmp_path, re.sub(r"^thd_vpp = .*$", "thd_vpp = 1.0", text, flags=re.M))
    assert _refused(path) == (f"malformed spec {path}: [benches] thd_vpp 1 V must lie below "
                              "[conditions] vdd_V 1 V")


@pytest.mark.parametrize("sweep", [[1.6, 2.0, 0.1], [1.0, 2.0, 0.01], [1.6, 2.0, 0.4],
                                   [1.0, 2.0, 0.0099]])
def test_the_sweep_is_counted_as_the_bench_counts_it(tmp_path, sweep):
    from rainv.benches import extras

    count = len(extras.sweep_values(sweep))
    path = _spec_with(tmp_path, "benches", "tune_sweep_V", str(sweep))
    if count <= specmod.MAX_SWEEP_VALUES:
        assert specmod.load(path).benches["tune_sweep_V"] == sweep
    else:
        assert f"gives {count} values" in _refused(path)


@pytest.mark.parametrize("key,value,message", [
    ("tol_pct", "99.9", None),
    ("tol_pct", "100", "tol_pct must be a number above 0 and below 100 %, not 100"),
    ("tol_pct", "0", "tol_pct must be a number above 0 and below 100 %, not 0"),
    ("max_solves", "200", None),
    ("max_solves", "201", "max_solves must be a whole number 2..200, not 201"),
    ("max_solves", "2", None),
    ("max_solves", "1", "max_solves must be a whole number 2..200, not 1"),
    ("knob", "5", "knob must be vdd, not 5 (inverter cells are tuned by their supply)"),
    ("target", '"fixed"',
     "target must be nominal, not 'fixed' (the cell's own GMD at [conditions])"),
    ("min_V", '"1.6 V"', "min_V must be a number, not '1.6 V'"),
    ("signoff_points", '[["ss", -40.0], ["ss", 125.0]]', None),
    ("signoff_points", '[["ss", -40.0], ["ff", 125.0], ["ss", -40]]',
     "signoff_points names ss -40 C twice"),
    ("signoff_points", '[["ss", -40.0, 1.95]]', "signoff_points must be a list of [corner, "
                                                "temperature] pairs, not [['ss', -40, 1.95]]"),
    ("signoff_points", '"ss"', "signoff_points must be a list of [corner, temperature] pairs, "
                               "not 'ss'"),
])
def test_tuning_at_both_edges(tmp_path, key, value, message):
    _at_edge(tmp_path, "tuning", key, value, message)


@pytest.mark.parametrize("key,value,message", [
    (key, value, message) for key in ("runs", "runs_short", "runs_full", "runs_full_tuned")
    for value, message in (("2", None), ("5000", None),
                           ("1", f"{key} must be a whole number 2..5000, not 1"),
                           ("5001", f"{key} must be a whole number 2..5000, not 5001"),
                           ("40.0", f"{key} must be a whole number 2..5000, not 40"))
] + [
    ("seed", "0", None),
    ("seed", "2147483647", None),
    ("seed", "-1", "seed must be a whole number 0..2147483647, not -1"),
    ("seed", "2147483648", "seed must be a whole number 0..2147483647, not 2147483648"),
    ("seed", '"7"', "seed must be a whole number 0..2147483647, not '7'"),
    ("corner", "1", "corner must be a name, not 1"),
    ("rows", "[1]", "rows must be a list of row keys, not [1]"),
])
def test_montecarlo_at_both_edges(tmp_path, key, value, message):
    _at_edge(tmp_path, "montecarlo", key, value, message)


@pytest.mark.parametrize("value,message", [
    ('{ tt = "lrlc", ss = "hrhc", ff = "lrlc" }', None),
    ('{ tt = "hrlx" }', "rc_corners tt must be one of nominal, hrhc, lrlc, hrlc, lrhc, not 'hrlx'"),
    ('{ tt = 5 }', "rc_corners tt must be one of nominal, hrhc, lrlc, hrlc, lrhc, not 5"),
    ("{}", "rc_corners must map at least one corner to its RC corner"),
    ('"nominal"', "rc_corners must be a table of corner = RC corner, not 'nominal'"),
])
def test_pex_rc_corners(tmp_path, value, message):
    path = _spec_with(tmp_path, "pex", "rc_corners", value)
    if message is None:
        assert specmod.load(path).pex == {"rc_corners": {"tt": "lrlc", "ss": "hrhc",
                                                          "ff": "lrlc"}}
    else:
        assert _refused(path) == f"malformed spec {path}: [pex] {message}"


# --- reading: through rainv.runs.read_input, then TOML -------------------------------------------

def test_a_missing_spec_is_one_line(tmp_path):
    path = tmp_path / "none.toml"
    assert _refused(path) == f"cannot read spec {path}: No such file or directory"


def test_a_spec_that_is_no_text_is_one_line(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_bytes(SPEC_TEXT.encode() + b"\0")
    assert _refused(path) == f"cannot read spec {path}: binary, not text"
    assert _refused(tmp_path) == f"cannot read spec {tmp_path}: it is a folder"


def test_a_spec_that_is_not_toml_is_one_line(tmp_path):
    path = CASES / "spec_bad_toml.toml"
    assert _refused(path) == (f"malformed spec {path}: not TOML: Expected ']]' at the end of an "
                              "array declaration (at line 12, column 6)")
    deep = _spec_text(tmp_path, "x = " + "[" * 100_000 + "]" * 100_000 + "\n")
    assert _refused(deep) == f"malformed spec {deep}: not TOML: nested too deep"
    long = _spec_with(tmp_path, "conditions", "temp_C", "1" * 5000)
    assert _refused(long) == f"malformed spec {long}: not TOML: a number too long"


def test_an_integer_past_any_float_is_no_number(tmp_path):
    path = _spec_text(tmp_path, SPEC_TEXT.replace("limit = 100.0", "limit = 1" + "0" * 400, 1))
    assert _refused(path) == (f"malformed spec {path}: row 'gmd_uS' limit must be a number, not "
                              f"1{'0' * 56}...")
