"""One item just past its limit while every other item passes, for each check that reads several
items: the binding rows over the bench's points (and the sign-off's views), the tuning gate over
its tuned points, the Monte Carlo rows over their points and their runs. Just past, the verdict
fails and its line names that item; just inside, it passes. Each term of a verdict gets its own
case: a figure met at a point whose tuning did not reach its target, a figure not read at its
condition, a Monte Carlo reading's 3-sigma side and its worst run.

The bench's items come from a recorded run (tests/cases/rows_inv6_pvt_tuned.json: `rainv bench
inv6 --corners tt,ss,ff,sf,fs --temp -40,27,125 --tune --json FILE`, trimmed), returned by a
stand-in for the simulator with one value moved; the Monte Carlo runs are drawn with numpy from
fixed seeds, and every expected reading is worked out here by hand (numpy's mean and std with
ddof 1, scipy's Shapiro-Wilk), apart from rainv.mc's own code."""
from __future__ import annotations

import copy
import json
import math

import numpy as np
import pytest
from scipy import stats as sst

from rainv import mc, pdk
from rainv import spec as specmod
from rainv.benches import gm
from rainv.cells import inv6
from rainv.cli import main
from rainv.signoff import flow

from .support import CASES, ROOT, rainv
from .test_gates_in_flow import just, stub_signoff, unmet_entries

SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")
RECORD = json.loads((CASES / "rows_inv6_pvt_tuned.json").read_text())
PVT = ["bench", "inv6", "--corners", "tt,ss,ff,sf,fs", "--temp", "-40,27,125", "--tune"]
# the binding rows a bench reads at each of its points, and the tuning gate over its tuned points
POINT_ROWS = [r for r in SPEC.rows if r.kind == "binding" and not r.view]
TUNE = SPEC.row(specmod.TUNE_KEY)
# the binding points of the record: the nominal point first, then the 15 tuned ones
BINDING = [k for k, r in enumerate(RECORD["results"]) if r["binding"]]
TUNED = [k for k in BINDING if RECORD["results"][k]["tuned"]]


def named(r: dict) -> str:
    return f"{r['reading']}-{r['corner']}-{r['temp_C']:g}C"


def test_the_record_holds_the_pvt_points():
    """16 binding points (nominal, 5 corners x 3 temperatures tuned) beside 14 fixed points at
    1.8 V, each binding point with every figure the point rows read (inv6 has no common-mode
    loop: cm_pm_deg is not applicable at every point, and says why)."""
    results = RECORD["results"]
    assert named(results[BINDING[0]]) == "nominal-tt-27C"
    assert {(results[k]["corner"], results[k]["temp_C"]) for k in TUNED} == {
        (c, t) for c in ("tt", "ss", "ff", "sf", "fs") for t in (-40.0, 27.0, 125.0)}
    assert len(TUNED) == 15 and len(results) - len(BINDING) == 14
    for k in BINDING:
        r = results[k]
        assert r["na"] == [key for key in r["na"] if key.startswith("cm_")] and "cm_pm_deg" in r["na"]
        assert r["notes"]["cm_pm_deg"] == inv6.CM_LOOP_ABSENT and r["cm_pm_deg"] is None
        assert all(math.isfinite(r[row.key]) for row in POINT_ROWS if row.key not in r["na"])
        assert r["off_condition"] == []


def good() -> list[dict]:
    """The recorded results with every item passing. The record meets every point row at every
    binding point and fails one gate: the tuning range, whose search stops above it at ss -40 C
    (3.06 % off) and at its floor at ff 125 C (spec/unmet.toml); here those two are taken as
    reached (test_the_recorded_run_fails_the_tuning_gate_alone holds the record itself)."""
    results = copy.deepcopy(RECORD["results"])
    for r in results:
        if r["tuned"] and r["tune_status"] != "ok":
            r.update(tune_status="ok", tune_err_pct=0.001,
                     gmd_uS=RECORD["target_gmd_uS"] * (1 + 1e-5))
    return results


@pytest.fixture
def tools(monkeypatch, tmp_path):
    """The commands run without the kit: its check passes and the schematic's netlist is a
    stand-in (the simulator is one too)."""
    monkeypatch.setattr(pdk, "need_kit", lambda *names: tmp_path)
    monkeypatch.setattr(inv6, "netlist", lambda sizing=None, lvs=False: ".subckt inv6\n.ends\n")


def bench(monkeypatch, capsys, results: list[dict]) -> tuple[int, list[str], dict]:
    """The PVT bench command on a stand-in bench returning `results`: the exit code, the lines on
    stderr and the points the command asked the bench for."""
    asked = {}

    def fake_run(cell_mod, dut, view, fixed, tuned, cond, rundir, jobs=None, tuning=None,
                 lib_of=None, benches=None, target_uS=None, sizing=None):
        asked.update(fixed=list(fixed), tuned=list(tuned))
        return gm.BenchRun(results=copy.deepcopy(results), target_uS=RECORD["target_gmd_uS"],
                           processes=dict(RECORD["model_loads"]), solves=dict(RECORD["solves"]))

    monkeypatch.setattr(gm, "run", fake_run)
    rc = main(list(PVT))
    return rc, capsys.readouterr().err.strip().splitlines(), asked


def not_met(key: str, value: float, r: dict, why: str = "") -> str:
    """The line the bench ends with where one item fails: the row, its value and the point."""
    return f"rainv: bench inv6: spec not met: {key}={value:.4g} ({specmod.where(r)}{why})"


def names_point(line: str, r: dict) -> bool:
    return f"{r['corner']} {r['temp_C']:g} C {r['vdd_V']:.3f} V" in line


def test_the_recorded_run_fails_the_tuning_gate_alone(monkeypatch, capsys, tools):
    """The record as measured: exit 1 on the tuning gate, named at ss -40 C, where the range runs
    out; with the two range ends taken as reached every item passes."""
    rc, lines, asked = bench(monkeypatch, capsys, RECORD["results"])
    ss = next(RECORD["results"][k] for k in TUNED
              if (RECORD["results"][k]["corner"], RECORD["results"][k]["temp_C"]) == ("ss", -40.0))
    assert rc == 1 and lines[-1] == not_met(TUNE.key, ss[TUNE.key], ss,
                                            " (tuning did not reach its target: above)"), lines
    assert ss["tune_status"] == "above" and ss["vdd_V"] == SPEC.tuning["max_V"]
    assert len(asked["fixed"]) == 15 and len(asked["tuned"]) == 15
    rc, lines, _ = bench(monkeypatch, capsys, good())
    assert rc == 0, lines


# --- the binding rows over the bench's points -----------------------------------------------------

# Each row at each point it is read at: the point rows at all sixteen binding points, the tuning
# gate at the fifteen tuned ones (their searches converged).
ONE_ROW_AT_ONE_POINT = ([(row, k) for row in POINT_ROWS for k in BINDING]
                        + [(TUNE, k) for k in TUNED])


@pytest.mark.parametrize("row,k", ONE_ROW_AT_ONE_POINT,
                         ids=[f"{row.key}-{named(RECORD['results'][k])}"
                              for row, k in ONE_ROW_AT_ONE_POINT])
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_one_point_of_the_pvt_bench_past_one_row(monkeypatch, capsys, tools, k, row, past):
    """One binding point of sixteen carries one row just past its limit (a min row just under, a
    max row just over; the tuning gate's error from the target at a tuned point), every other
    point its recorded value: exit 1, the line names the row and that point; just inside, exit
    0."""
    results = good()
    r = results[k]
    r[row.key] = just(row, past)
    # a row inv6 has no use for (its common-mode loop) is read at this one point as a cell with
    # that loop would read it; the others say it does not apply
    r["na"] = [key for key in r["na"] if key != row.key]
    r["notes"] = {key: text for key, text in r["notes"].items() if key != row.key}
    rc, lines, _ = bench(monkeypatch, capsys, results)
    if past:
        assert rc == 1 and lines[-1] == not_met(row.key, r[row.key], r), lines
        assert names_point(lines[-1], r)
    else:
        assert rc == 0, lines


@pytest.mark.parametrize("k", BINDING, ids=[named(RECORD["results"][k]) for k in BINDING])
def test_one_point_not_read_at_its_condition(monkeypatch, capsys, tools, k):
    """A figure not read at its condition: THD at one point read short of its output amplitude
    (the bench marks it off its condition), its value well inside the limit: exit 1, the row and
    the point named."""
    results = good()
    r = results[k]
    row = SPEC.row("thd_pct")
    r["thd_fund_vpp"] = SPEC.benches["thd_vpp"] * 0.97     # 3 % short, the tolerance is 2 %
    r["off_condition"] = ["thd_pct"]
    assert specmod.check(row, r["thd_pct"])
    rc, lines, _ = bench(monkeypatch, capsys, results)
    assert rc == 1 and lines[-1] == not_met("thd_pct", math.nan, r,
                                            " (not read at its condition)"), lines
    assert names_point(lines[-1], r)


STOPPED = ("above", "below", "unconverged", "missing")


@pytest.mark.parametrize("k", TUNED, ids=[named(RECORD["results"][k]) for k in TUNED])
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_one_tuned_point_whose_tuning_did_not_reach_its_target(monkeypatch, capsys, tools, k,
                                                                 past):
    """A figure met at a point not reached: at one tuned point the search ended off its target
    while every figure there passes. Stopped at a range end (above or below), the point is judged
    by its error: just past the tolerance exits 1 with the tuning gate, that point and its status
    named, just inside exits 0. A search that did not converge or wrote no outcome fails the gate
    whatever its error. The four outcomes take turns over the points."""
    results = good()
    r = results[k]
    status = STOPPED[TUNED.index(k) % len(STOPPED)]
    r.update(tune_status=status, tune_err_pct=just(TUNE, past=past))
    assert all(specmod.check(row, r[row.key]) for row in POINT_ROWS if row.key not in r["na"])
    rc, lines, _ = bench(monkeypatch, capsys, results)
    if status in specmod.ENDED and not past:
        assert rc == 0, lines
        return
    assert rc == 1 and lines[-1] == not_met(
        TUNE.key, r[TUNE.key], r, f" (tuning did not reach its target: {status})"), lines
    assert names_point(lines[-1], r)


@pytest.mark.parametrize("k", TUNED[::5], ids=[named(RECORD["results"][k]) for k in TUNED[::5]])
def test_one_tuned_point_without_its_tuning_error(monkeypatch, capsys, tools, k):
    """A tuned point that carries no error from its target fails the gate; it is not left out."""
    results = good()
    r = results[k]
    r.update(tune_err_pct=None)
    rc, lines, _ = bench(monkeypatch, capsys, results)
    assert rc == 1 and lines[-1] == not_met(TUNE.key, math.nan, r), lines


# --- each view of the sign-off --------------------------------------------------------------------

def stub_views(monkeypatch, view: str, at: int, key: str, value: float) -> None:
    """The sign-off's stand-ins (test_gates_in_flow.stub_signoff), every figure good, with `key`
    at `value` at the view's point number `at` (0 nominal, 1 ss -40 C, 2 ff 125 C tuned)."""
    stub_signoff(monkeypatch)
    inner = flow.gm.run
    order = [None, ("ss", -40.0), ("ff", 125.0)]

    def fake_run(cell_mod, dut, v, fixed, tuned, *args, **kwargs):
        got = inner(cell_mod, dut, v, fixed, tuned, *args, **kwargs)
        if v == view:
            for r in got.results:
                n = 0 if r["reading"] == "nominal" else order.index((r["corner"], r["temp_C"]))
                if n == at:
                    r[key] = value
        return got

    monkeypatch.setattr(flow.gm, "run", fake_run)


@pytest.mark.parametrize("view", specmod.VIEWS)
@pytest.mark.parametrize("at", [0, 1, 2], ids=["nominal", "ss-40C", "ff125C"])
@pytest.mark.parametrize("key", ["cmrr_dB", "idd_uA"])
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_one_point_of_one_view_past(monkeypatch, tmp_path, tools, view, at, key, past):
    """The sign-off holds each view's points apart: one point of one view just past a row (CMRR
    under, IDD over), every other point of both views good: the spec step fails with one
    problem, naming the row, that view and that point; just inside, the sign-off passes."""
    row = SPEC.row(key)
    stub_views(monkeypatch, view, at, key, just(row, past))
    summary = flow.signoff(inv6, SPEC, unmet=unmet_entries(tmp_path))
    problems = summary["steps"]["spec"]["problems"]
    if not past:
        assert summary["failed"] == [] and problems == []
        return
    assert summary["failed"] == ["spec"]
    rows = summary["steps"]["bench_sch" if view == "sch" else "pex"]["results"]
    r = next(r for r in rows if r[key] == just(row, past))
    (problem,) = problems
    assert problem.startswith(f"{key} ({view}) fails at {just(row, past):.4g} {row.unit}")
    assert f"({specmod.where(r)})" in problem and names_point(problem, r)


# --- a real bench against a spec with one limit just past -----------------------------------------

CMRR_SPEC = CASES / "rows_nominal_cmrr_just_past.toml"


def test_the_just_past_spec_is_the_project_s_with_one_limit_moved():
    """The test spec holds the project's tables and rows (keys, senses, limits, kinds, views)
    but for cmrr_dB's limit, raised to just above the nominal bench's CMRR (27.452 dB)."""
    ours = specmod.load(CMRR_SPEC)
    for table in ("conditions", "benches", "tuning", "montecarlo", "pex"):
        assert getattr(ours, table) == getattr(SPEC, table), table
    shape = [(r.key, r.sense, r.kind, r.view) for r in SPEC.rows]
    assert [(r.key, r.sense, r.kind, r.view) for r in ours.rows] == shape
    assert [(r.key, r.limit) for r in ours.rows if r.limit != SPEC.row(r.key).limit] == [
        ("cmrr_dB", 27.46)]


@pytest.mark.kit
def test_real_nominal_bench_fails_the_one_row_set_just_past(tmp_path):
    """The nominal bench of inv6, simulated, against the test spec: exit 1, cmrr_dB the one row
    named, at the nominal point, its value just under the moved limit."""
    out = tmp_path / "r.json"
    proc = rainv("bench", "inv6", "--spec", str(CMRR_SPEC), "--json", str(out),
                 env={"RAINV_BUILD": str(tmp_path / "build")})
    (r,) = json.loads(out.read_text())["results"]
    limit = specmod.load(CMRR_SPEC).row("cmrr_dB").limit
    assert limit - 0.1 < r["cmrr_dB"] < limit                 # just past: under by < 0.1 dB
    last = proc.stderr.strip().splitlines()[-1]
    assert proc.returncode == 1 and last == not_met("cmrr_dB", r["cmrr_dB"], r), proc.stderr
    assert last.endswith("(tt 27 C 1.800 V fixed)")


# --- the Monte Carlo rows over their points and their runs ----------------------------------------

N = 40                      # the spec's [montecarlo] runs
MC_ROWS = [SPEC.row(k) for k in SPEC.montecarlo["rows"]]
# each figure of a run: its mean and sigma, every reading well inside its limit
BASE = {"gmd_uS": (144.0, 3.0), "gcm_uS": (4.0, 0.5), "idd_uA": (90.0, 2.0),
        "a0_dB": (27.0, 0.3), "thd_pct": (0.2, 0.03), "f1deg_MHz": (126.0, 4.0),
        "vocm_load_mV": (0.0, 20.0), "cm_open_mV": (15.0, 3.0), "startup_us": (2.0, 0.2),
        "startup_ends_us": (5.0, 0.5), "cm_pm_deg": (62.0, 2.0), "headroom_mV": (150.0, 10.0)}
SEEDS = {key: 11 + j for j, key in enumerate(BASE)}


def z(n: int, seed: int) -> np.ndarray:
    """n normal draws, moved to a sample mean of 0 and a sample sigma (ddof 1) of 1."""
    x = np.random.default_rng(seed).standard_normal(n)
    return (x - x.mean()) / x.std(ddof=1)


def columns(n: int = N, **moved) -> dict[str, np.ndarray]:
    """Each figure over n runs: BASE's mean and sigma on draws of its own seed, or the values
    (or the (mean, sigma)) given."""
    out = {}
    for key, (mean, sigma) in BASE.items():
        given = moved.get(key, (mean, sigma))
        out[key] = (given[0] + given[1] * z(n, SEEDS[key]) if isinstance(given, tuple)
                    else np.asarray(given, dtype=float))
    return out


def runs_of(cols: dict[str, np.ndarray]) -> list[dict]:
    """rainv.mc's per-run rows from the columns; CMRR is GMD over |GCM| in each run."""
    n = len(cols["gmd_uS"])
    rows = []
    for k in range(n):
        r = {"run": k, "seed": k + 1, **dict.fromkeys(mc.FIGS + mc.FILTER_FIGS, 1.0),
             "vcm_V": 0.7, "na": [], "notes": {}, "thd_corrected": False, "off_condition": []}
        r.update({key: float(values[k]) for key, values in cols.items()})
        r["cmrr_dB"] = 20 * math.log10(r["gmd_uS"] / abs(r["gcm_uS"]))
        rows.append(r)
    return rows


def by_hand(key: str, runs_: list[dict]) -> float:
    """The 3-sigma side of a row over the runs, worked out here: mean -/+ 3 sigma (ddof 1) in the
    row's bad direction; CMRR: the mean GMD over |GCM| at its mean + 3 sigma."""
    if key == "cmrr_dB":
        c = np.abs([r["gcm_uS"] for r in runs_])
        return 20 * math.log10(np.mean([r["gmd_uS"] for r in runs_])
                               / (c.mean() + 3 * c.std(ddof=1)))
    v = np.array([r[key] for r in runs_])
    side = -3 if SPEC.row(key).sense == "min" else 3
    return float(v.mean() + side * v.std(ddof=1))


def basis(key: str, runs_: list[dict]) -> np.ndarray:
    """The values whose normality decides a row's reading: |GCM| for CMRR, else the row's."""
    return np.abs([r["gcm_uS"] for r in runs_]) if key == "cmrr_dB" else \
        np.array([r[key] for r in runs_])


def reading_at(key: str, value: float, n: int = N) -> dict[str, np.ndarray]:
    """Columns whose 3-sigma side of row `key` is `value`, every other figure at BASE."""
    if key == "cmrr_dB":                       # |GCM| of sigma an eighth of its mean
        gmd = BASE["gmd_uS"][0]
        c = gmd / 10 ** (value / 20) / (1 + 3 / 8)
        return columns(n, gcm_uS=(c, c / 8))
    sigma = BASE[key][1]
    side = -3 if SPEC.row(key).sense == "min" else 3
    return columns(n, **{key: (value - side * sigma, sigma)})


def test_the_base_runs_pass_every_monte_carlo_row():
    """The runs every case starts from: each row's basis normal, each reading and both matching
    rows inside their limits (worked out here)."""
    runs_ = runs_of(columns())
    for row in MC_ROWS:
        assert sst.shapiro(basis(row.key, runs_)).pvalue >= mc.NORMAL_P, row.key
        assert specmod.check(row, by_hand(row.key, runs_)), row.key
    g = np.array([r["gmd_uS"] for r in runs_])
    assert g.std(ddof=1) / g.mean() * 100 < SPEC.row("gmd_sigma_pct").limit
    v = np.array([r["vocm_load_mV"] for r in runs_])
    assert abs(v.mean()) + 3 * v.std(ddof=1) < SPEC.row("vocm_3s_mV").limit


MC_POINTS = [(SPEC.montecarlo["corner"], SPEC.montecarlo["temp_C"], SPEC.conditions["vdd_V"])] + \
    [(c, t, v) for (c, t), v in zip(SPEC.tuning["signoff_points"], (1.95, 1.6))]


def mc_command(monkeypatch, capsys, runs_at: dict, args: list[str]) -> tuple[int, list[str]]:
    """`rainv mc ARGS` on stand-in runs (by corner and temperature): the exit code and the lines
    on stderr. The tuned points sit at VDD 1.95 V (ss -40 C) and 1.6 V (ff 125 C), as a stand-in
    tuned bench sets them."""
    def simulate(cell, spec, n_runs, seed, corner, temp, jobs, folder, dut=None, vdd=None,
                 ibias=None, levels=None):
        return {"runs": copy.deepcopy(runs_at[(corner, temp)]), "loads": 1, "processes": 1}

    def tuned_settings(cell, spec, points, folder, jobs=None, dut=None):
        return {(c, t): (v, None) for c, t, v in MC_POINTS[1:] if (c, t) in points}, dut

    monkeypatch.setattr(mc, "simulate", simulate)
    monkeypatch.setattr(mc, "tuned_settings", tuned_settings)
    monkeypatch.setattr(mc, "histograms", lambda cell, label, rows: b"png")
    rc = main(["mc", "inv6", *args])
    return rc, capsys.readouterr().err.strip().splitlines()


def mc_where(n: int, point: tuple) -> str:
    corner, temp, vdd = point
    how = "fixed" if point == MC_POINTS[0] else "tuned"
    return f"MC {n} runs, {corner} {temp:g} C {vdd:.3f} V {how}"


@pytest.mark.parametrize("at", [0, 1, 2], ids=["tt27C", "ss-40C-tuned", "ff125C-tuned"])
@pytest.mark.parametrize("row", MC_ROWS, ids=lambda r: r.key)
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_one_monte_carlo_point_of_three_past(monkeypatch, capsys, tools, at, row, past):
    """`rainv mc inv6 --signoff`: the runs at one of the three points read row `<key>@mc` just
    past its limit at their 3-sigma side (worked out by hand, on a normal set), the other two
    points well inside: exit 1, the row and that point named; just inside, exit 0."""
    cols = reading_at(row.key, just(row, past))
    runs_ = runs_of(cols)
    want = by_hand(row.key, runs_)
    assert want == pytest.approx(just(row, past), rel=1e-12)
    assert sst.shapiro(basis(row.key, runs_)).pvalue >= mc.NORMAL_P
    good_runs = runs_of(columns())
    runs_at = {p[:2]: (runs_ if n == at else good_runs) for n, p in enumerate(MC_POINTS)}
    rc, lines = mc_command(monkeypatch, capsys, runs_at, ["--signoff"])
    if past:
        assert rc == 1, lines
        assert lines[-1] == (f"rainv: mc inv6: spec not met: {row.key}{specmod.MC_SUFFIX}="
                             f"{want:.4g} ({mc_where(N, MC_POINTS[at])})"), lines
    else:
        assert rc == 0, lines


def one_point(monkeypatch, capsys, runs_: list[dict]) -> tuple[int, list[str]]:
    """`rainv mc inv6` at the [montecarlo] condition on these runs."""
    return mc_command(monkeypatch, capsys, {MC_POINTS[0][:2]: runs_},
                      ["--runs", str(len(runs_))])


@pytest.mark.parametrize("key", ["gmd_uS", "cmrr_dB", "thd_pct"])
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_three_sigma_past_while_every_run_passes(monkeypatch, capsys, tools, key, past):
    """Over the runs, the 3-sigma side: a normal set whose mean -/+ 3 sigma lands just past the
    limit while every single run meets it: exit 1, the row named at its point; just inside, 0."""
    row = SPEC.row(key)
    runs_ = runs_of(reading_at(key, just(row, past)))
    want = by_hand(key, runs_)
    assert sst.shapiro(basis(key, runs_)).pvalue >= mc.NORMAL_P
    assert all(specmod.check(row, r[key]) for r in runs_)            # every run passes
    rc, lines = one_point(monkeypatch, capsys, runs_)
    if past:
        assert rc == 1 and lines[-1] == (f"rainv: mc inv6: spec not met: {key}@mc={want:.4g} "
                                         f"({mc_where(N, MC_POINTS[0])})"), lines
    else:
        assert rc == 0, lines


WORST = 17                  # the run far from the others


def far_from_normal(key: str, worst: float) -> list[dict]:
    """39 runs of a normal set well inside the row and run WORST at `worst`: GMD and THD by their
    own value, CMRR by that run's |GCM| (GMD over it gives `worst` dB)."""
    if key == "cmrr_dB":
        cols = columns()
        gcm = cols["gcm_uS"].copy()
        gcm[WORST] = cols["gmd_uS"][WORST] / 10 ** (worst / 20)
        return runs_of(columns(gcm_uS=gcm))
    mean, sigma = {"gmd_uS": (110.0, 0.5), "thd_pct": (0.3, 0.02)}[key]
    values = mean + sigma * z(N, SEEDS[key])
    values[WORST] = worst
    return runs_of(columns(**{key: values}))


@pytest.mark.parametrize("key", ["gmd_uS", "cmrr_dB", "thd_pct"])
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_worst_run_past_where_the_runs_are_far_from_normal(monkeypatch, capsys, tools, key, past):
    """Over the runs, the worst run: a set far from normal (Shapiro-Wilk below NORMAL_P) whose
    3-sigma side passes and whose worst run lies just past: exit 1, the row, the point and the
    run named; that run just inside, exit 0."""
    row = SPEC.row(key)
    runs_ = far_from_normal(key, just(row, past))
    assert sst.shapiro(basis(key, runs_)).pvalue < mc.NORMAL_P
    assert specmod.check(row, by_hand(key, runs_))                   # the 3-sigma side passes
    rc, lines = one_point(monkeypatch, capsys, runs_)
    if past:
        assert rc == 1, lines
        head = (f"rainv: mc inv6: spec not met: {key}@mc={just(row, past):.4g} "
                f"({mc_where(N, MC_POINTS[0])} (worst run {WORST},")
        assert lines[-1].startswith(head) and lines[-1].count("=") == 1, lines
    else:
        assert rc == 0, lines


CONVERSE_SEED = 247         # 200 draws: Shapiro-Wilk p 0.38, extremes at -3.77 and +3.25 sigma


@pytest.mark.parametrize("key", ["gmd_uS", "thd_pct"])
def test_a_normal_set_with_one_run_past_its_3_sigma_side_passes(monkeypatch, capsys, tools, key):
    """The converse: a normal set (200 runs) whose 3-sigma side lies just inside the limit and
    whose worst run, beyond 3 sigma, lies past it: the reading is the 3-sigma side, exit 0."""
    row = SPEC.row(key)
    sigma = {"gmd_uS": 3.0, "thd_pct": 0.1}[key]
    side = -3 if row.sense == "min" else 3
    mean = just(row, past=False) - side * sigma
    runs_ = runs_of(columns(200, **{key: mean + sigma * z(200, CONVERSE_SEED)}))
    values = np.array([r[key] for r in runs_])
    assert sst.shapiro(values).pvalue >= mc.NORMAL_P
    assert by_hand(key, runs_) == pytest.approx(just(row, past=False), rel=1e-12)
    worst = values.min() if row.sense == "min" else values.max()
    assert not specmod.check(row, worst)                             # one run past
    rc, lines = one_point(monkeypatch, capsys, runs_)
    assert rc == 0, lines


# --- the Monte Carlo reading against two slips ----------------------------------------------------

GCM_SEED = 121              # |GCM| lognormal: far from normal; CMRR in dB then normal


def test_cmrr_normality_is_judged_on_gcm_not_on_its_db_values():
    """|GCM| lognormal (far from normal) makes CMRR's dB values normal: the two choices of the
    values whose normality decides disagree. Judged on |GCM|, as the row is read, the worst run
    (GMD over the largest |GCM|) is worse than the 3-sigma side and is the reading: it fails the
    row, where the dB values' normality would keep a 3-sigma side that passes."""
    gmd = columns()["gmd_uS"]
    shape = np.exp(0.45 * z(N, GCM_SEED))
    # |GCM| scaled so that its 3-sigma side reads 26 dB (passes the 25 dB row)
    scale = gmd.mean() / 10 ** (26 / 20) / (shape.mean() + 3 * shape.std(ddof=1))
    runs_ = runs_of(columns(gcm_uS=scale * shape))
    gcm = np.abs([r["gcm_uS"] for r in runs_])
    db = np.array([r["cmrr_dB"] for r in runs_])
    assert sst.shapiro(gcm).pvalue < mc.NORMAL_P <= sst.shapiro(db).pvalue
    three = by_hand("cmrr_dB", runs_)
    assert three == pytest.approx(26.0, rel=1e-12)
    worst = float(db.min())
    assert worst < SPEC.row("cmrr_dB").limit < three                  # the choice decides
    point = mc.McPoint(*MC_POINTS[0], N)
    done = mc.summarise(SPEC, runs_, point, point.vdd_V)
    read = done["readings"]["cmrr_dB"]
    assert read["value"] == pytest.approx(worst, rel=1e-12)
    assert read["worst_run"] == int(db.argmin())
    (v,) = [v for v in specmod.evaluate(SPEC, [done["result"]]) if v.row.key == "cmrr_dB@mc"]
    assert not v.ok and v.value == pytest.approx(worst, rel=1e-12)
    assert f"worst run {int(db.argmin())}," in v.at
    assert read["basis"] == "|GCM|" and not read["normal"]
    assert read["normal_p"] == pytest.approx(sst.shapiro(gcm).pvalue, rel=1e-9)


@pytest.mark.parametrize("mean", [-30.0, 30.0])
def test_output_common_mode_offset_at_3_sigma_takes_the_mean_s_size(mean):
    """The loaded output common-mode offset at 3 sigma is |mean| + 3 sigma whatever the mean's
    sign: a mean of -30 mV with a sigma of 10 mV reads 60 mV, as +30 mV does; with a sigma of
    16.67 mV it reads just past the 80 mV row on either side and fails it."""
    point = mc.McPoint(*MC_POINTS[0], N)
    for sigma, reads, ok in ((10.0, 60.0, True), (50.0 / 3 + 0.01, 80.03, False)):
        runs_ = runs_of(columns(vocm_load_mV=(mean, sigma)))
        v = np.array([r["vocm_load_mV"] for r in runs_])
        assert abs(v.mean()) + 3 * v.std(ddof=1) == pytest.approx(reads, rel=1e-12)
        done = mc.summarise(SPEC, runs_, point, point.vdd_V)
        assert done["figures"]["vocm_3s_mV"] == pytest.approx(reads, rel=1e-12)
        (verdict,) = [x for x in specmod.evaluate(SPEC, [done["result"]])
                      if x.row.key == "vocm_3s_mV"]
        assert verdict.ok is ok
