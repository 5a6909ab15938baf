"""`rainv mc`: reproducible local-mismatch runs, every binding row read over them (its 3-sigma
side), the Pelgrom check, the per-run figures against an independent single-run bench of the same
die, and each Monte Carlo gate just past and just inside its limit."""
from __future__ import annotations

import dataclasses
import json
import math
import re
import subprocess

import numpy as np
import pytest
from jinja2 import Template

from rainv import cells, mc, pdk
from rainv import spec as specmod
from rainv.cells import inv6
from rainv.cli import main

from .support import CASES, MC_READINGS, ROOT, counting_path, mc_runs, rainv

SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")


def test_run_seeds_depend_on_seed_and_run_alone():
    assert mc.run_seed(7, 3) == mc.run_seed(7, 3)
    assert len({mc.run_seed(7, k) for k in range(500)}) == 500
    assert mc.run_seed(7, 0) != mc.run_seed(8, 0)


def test_stats_by_hand():
    s = mc.stats([1.0, 2.0, 3.0, 4.0])
    assert s["mean"] == 2.5 and s["min"] == 1.0 and s["max"] == 4.0
    assert s["sigma"] == pytest.approx(np.std([1, 2, 3, 4], ddof=1))
    assert s["plus3s"] == pytest.approx(2.5 + 3 * s["sigma"])


def test_offsets_by_hand():
    """Hold currents +1 uA and -1 uA against Y = diag(5 uS): open outputs move -+200 mV (a
    differential offset), the common mode stays; GMD 100 uS: 10 mV input-referred."""
    op = {"i(vhp)": np.array([1e-6]), "i(vhm)": np.array([-1e-6])}
    for kind, model in (("n", "sky130_fd_pr__nfet_01v8"), ("p", "sky130_fd_pr__pfet_01v8")):
        op[f"v(@m.x1.xm{kind}2.m{model}[vth])"] = np.array([0.6])
    y = {"yp": {"i(vhp)": np.array([5e-6]), "i(vhm)": np.array([0.0])},
         "ym": {"i(vhp)": np.array([0.0]), "i(vhm)": np.array([5e-6])}}
    got = mc.mc_figures({"gmd_uS": 100.0}, {"op": op, **y}, {"n": "XMN2", "p": "XMP2"}, 20e3)
    assert got["vocm_load_mV"] == pytest.approx(0.0, abs=1e-9)
    assert got["vocm_open_mV"] == pytest.approx(0.0, abs=1e-9)
    assert got["vod_load_mV"] == pytest.approx(-2e-6 / (5e-6 + 5e-5) * 1e3)
    assert got["vos_in_mV"] == pytest.approx(-10.0)


@pytest.fixture(scope="module")
def ci_runs(tmp_path_factory):
    """The spec's CI Monte Carlo (40 runs, tt 27 C), on four workers; the ngspice starts are
    counted by a stand-in on PATH."""
    tmp = tmp_path_factory.mktemp("mc")
    env, count = counting_path(tmp)
    out = tmp / "mc.json"
    m = SPEC.montecarlo
    proc = rainv("mc", "inv6", "--runs", str(m["runs"]), "--seed", str(m["seed"]), "--jobs", "4",
                 "--json", str(out), env={**env, "RAINV_BUILD": str(tmp / "build")})
    assert proc.returncode in (0, 1), proc.stderr
    doc = json.loads(out.read_text())
    # exit 1 names exactly the Monte Carlo rows that fail, each listed in spec/unmet.toml
    failing = {v.row.key for v in specmod.failures(specmod.evaluate(SPEC, [doc["result"]]))
               if v.row.key in doc["figures"]}
    named = set(re.findall(r"(\S+)=\S+ \(MC ", proc.stderr))
    assert named == failing and (proc.returncode == 1) == bool(failing), proc.stderr
    listed = {e.key for e in specmod.load_unmet(specmod.DEFAULT_UNMET, SPEC)
              if e.view != "pex" and e.cell in ("inv6", specmod.ANY_CELL)}
    assert failing <= listed, failing - listed
    return doc, tmp / "build", count.read_text().split()


def model_loads(build, tag: str) -> int:
    """The model library lines of every deck (each run by one ngspice): each worker's Gm bench
    and filter bench, and the filter bench that reads the design's level."""
    where = build / "inv6" / tag
    decks = sorted(list(where.rglob("w*/*/bench.cir")) + list(where.rglob("filter.cir")))
    return sum(len(re.findall(r"^\s*\.lib\s", d.read_text(), re.M | re.I)) for d in decks)


@pytest.mark.kit
def test_same_seed_same_runs_on_one_worker(ci_runs, tmp_path):
    """Two ngspice a worker (its Gm benches, then the cell as it runs in a filter), the library
    loaded once in each, and one that reads the design's level for the filter benches: the starts
    counted outside rainv and the decks' .lib lines against the reported loads; the runs bit for
    bit on 1 and 4."""
    doc, build, starts = ci_runs
    assert len(starts) == 9 and len(set(starts)) == 9              # 4 workers, two starts each
    assert doc["loads"] == doc["processes"] == 9 == model_loads(build, "mc-tt-27C")
    env, count = counting_path(tmp_path)
    out = tmp_path / "one.json"
    proc = rainv("mc", "inv6", "--runs", "12", "--seed", str(doc["seed"]), "--jobs", "1",
                 "--json", str(out), env={**env, "RAINV_BUILD": str(tmp_path / "b")})
    assert proc.returncode in (0, 1), proc.stderr
    one = json.loads(out.read_text())
    assert len(count.read_text().split()) == 3
    assert one["loads"] == one["processes"] == 3 == model_loads(tmp_path / "b", "mc-tt-27C")
    assert one["per_run"] == doc["per_run"][:12]          # bit for bit, 1 worker against 4
    other = tmp_path / "other.json"
    rainv("mc", "inv6", "--runs", "2", "--seed", "8", "--jobs", "1", "--json", str(other),
          env={"RAINV_BUILD": str(tmp_path / "c")})
    assert json.loads(other.read_text())["per_run"][0]["gmd_uS"] != one["per_run"][0]["gmd_uS"]


@pytest.mark.kit
def test_pelgrom_check(ci_runs):
    """The Monte Carlo really varies: sigma of Vth of I2's devices over the runs against the kit's
    Pelgrom figure for their W and L, within 20 %; and the hold currents against the hand sum."""
    doc = ci_runs[0]
    hand = inv6.pelgrom()
    sd = doc["summary"]
    assert sd["vth_n_V"]["sigma"] == pytest.approx(hand["sigma_vth_n_V"], rel=0.20)
    assert sd["vth_p_V"]["sigma"] == pytest.approx(hand["sigma_vth_p_V"], rel=0.20)
    for key in ("ihp_uA", "ihm_uA"):
        assert sd[key]["sigma"] == pytest.approx(hand["i_hold_sigma_uA"], rel=0.30)
    # CMRR at 3 sigma against the hand sum of the gm errors into GCM: 3 dB catches a factor of 2
    cmrr_3s = doc["readings"]["cmrr_dB"]["three_sigma"]
    assert cmrr_3s == pytest.approx(hand["cmrr_3s_dB"], abs=3.0)
    assert cmrr_3s < sd["cmrr_dB"]["mean"] - 6.0
    # f1deg's spread: node A's differential leak through I1/I5's mismatch and node A's pole
    assert sd["f1deg_MHz"]["sigma"] / sd["f1deg_MHz"]["mean"] * 100 == pytest.approx(
        hand["f1deg_sigma_pct"], rel=0.4)


@pytest.mark.kit
def test_monte_carlo_rows_and_their_hand_limits(ci_runs):
    """The matching rows are met and read within 45 % of the hand Pelgrom estimate of today's
    sizing (a factor of 2 either way is caught: 50 % under, 100 % over), which lies inside the
    filed limits (set at 1.5 x the hand figure of the sizing they were filed with; a limit never
    changes); every binding row the spec names is read in every run and over the runs. Why 45 %:
    the estimate is first-order, and sits 20 to 30 % under the long Monte Carlo's loaded output
    common mode (README); 40 runs move a 3-sigma figure by a further 10 % or so (the sample
    sigma's own spread)."""
    doc, build, _ = ci_runs
    hand = inv6.pelgrom()
    for key, filed in (("gmd_sigma_pct", 4.0), ("vocm_3s_mV", 80.0)):
        row = SPEC.row(key)
        assert row.limit == filed and hand[key] < row.limit, key
        assert doc["figures"][key] == pytest.approx(hand[key], rel=0.45), key
        assert specmod.check(row, doc["figures"][key]), (key, doc["figures"][key])
    assert doc["summary"]["gmd_uS"]["sigma"] > 0 and doc["runs"] == SPEC.montecarlo["runs"]
    for key in SPEC.montecarlo["rows"]:
        if all(key in r["na"] for r in doc["per_run"]):     # inv6 has no common-mode loop
            assert key == "cm_pm_deg" and key + specmod.MC_SUFFIX in doc["result"]["na"]
            assert all(r[key] is None for r in doc["per_run"])
            continue
        assert all(math.isfinite(r[key]) for r in doc["per_run"]), key
        assert doc["figures"][key + specmod.MC_SUFFIX] == doc["readings"][key]["value"]
    assert all(0.79 < r["thd_fund_vpp"] < 0.81 for r in doc["per_run"])    # THD at 0.8 Vpp
    for r in doc["per_run"]:        # each run's THD against ngspice's fourier of its waveform
        assert r["thd_pct"] == pytest.approx(r["thd_fourier_pct"], rel=0.02), r["run"]
    for suffix in (".json", ".csv", ".md", ".png"):
        assert (build / "inv6" / f"mc-tt-27C{suffix}").is_file()


def independent_run(tmp_path, seed: int, corner="tt", temp=27.0, vdd=1.8) -> dict:
    """One die (run seed `seed`) read by tests/cases/indep_mc.cir.j2: other analyses (DC transfer
    slopes, meas on a finer AC sweep) and other arithmetic than the bench's."""
    from rainv.benches import gm

    dut = tmp_path / "inv6.spice"
    dut.write_text(inv6.netlist())
    ports = " ".join({"vss": "0"}.get(p, p) for p in inv6.PORTS)
    deck = Template((CASES / "indep_mc.cir.j2").read_text()).render(
        lib=pdk.corner_library(corner, mismatch=True), section=pdk.mismatch_section(corner),
        dut=dut.resolve(), vdd=vdd, ports=ports, cell="inv6", seed=seed, temp=temp,
        vth_n=gm.op_vector("x1", "XMN2", pdk.NFET, "vth"),
        vth_p=gm.op_vector("x1", "XMP2", pdk.PFET, "vth"))
    (tmp_path / "indep.cir").write_text(deck)
    out = subprocess.run(pdk.ngspice("indep.cir", tmp_path), cwd=tmp_path, capture_output=True,
                         text=True)
    got = {k: float(v) for k, v in re.findall(r"^INDEP (\S+) (\S+)$", out.stdout, re.M)}
    assert {"vcm", "idd", "vth_n", "vth_p", "gin", "gout", "f1"} <= set(got), out.stdout[-2000:]
    got["a0_dB"] = 20 * math.log10(abs(got["gin"]) / (2 * abs(got["gout"])))
    got["f1deg_MHz"] = got["f1"] / 1e6
    return got


@pytest.mark.kit
def test_per_run_a0_and_f1deg_against_a_single_run_bench_of_the_same_die(ci_runs, tmp_path):
    """Three runs (the first, the lowest f1deg and the lowest A0) read again one at a time by an
    independent deck on the same draw (the thresholds of I2's devices agree to 1 uV): A0 within
    0.1 dB (a factor of 2 is 6 dB), f1deg within 2 % (its spread is 12 %), vcm within 50 uV,
    GMD within 1 % and IDD within 0.5 % (their spreads are 3 % and 1.4 %)."""
    rows = ci_runs[0]["per_run"]
    picks = {rows[0]["run"], min(rows, key=lambda r: r["f1deg_MHz"])["run"],
             min(rows, key=lambda r: r["a0_dB"])["run"]}
    for k in sorted(picks):
        r = rows[k]
        folder = tmp_path / f"run{k}"
        folder.mkdir()
        got = independent_run(folder, r["seed"])
        assert got["vth_n"] == pytest.approx(r["vth_n_V"], abs=1e-6), k      # the same die
        assert got["vth_p"] == pytest.approx(r["vth_p_V"], abs=1e-6), k
        assert got["vcm"] == pytest.approx(r["vcm_V"], abs=5e-5), k
        assert got["a0_dB"] == pytest.approx(r["a0_dB"], abs=0.1), k
        assert got["f1deg_MHz"] == pytest.approx(r["f1deg_MHz"], rel=0.02), k
        # GMD (a DC slope against the bench's AC at 100 kHz) and IDD (the operating point)
        assert abs(got["gin"]) * 1e6 == pytest.approx(r["gmd_uS"], rel=0.01), k
        assert got["idd"] * 1e6 == pytest.approx(r["idd_uA"], rel=0.005), k


# --- the readings and the Monte Carlo rows' limits where `rainv mc` applies them ---------------

def test_reading_takes_the_3_sigma_side_in_the_row_s_bad_direction():
    """A min row reads mean - 3 sigma, a max row mean + 3 sigma (min for max would read the
    other side), CMRR the mean GMD over |GCM|'s mean + 3 sigma; the worst run beside each."""
    runs_ = mc_runs()
    read = mc.readings(SPEC, runs_)
    for key, want in MC_READINGS.items():
        assert read[key]["value"] == pytest.approx(want, rel=1e-9), key
        assert read[key]["normal"] and read[key]["by"] == "3 sigma"
        values = [r[key] for r in runs_]
        worst = min(values) if SPEC.row(key).sense == "min" else max(values)
        assert read[key]["worst"] == worst
    g = np.mean([r["gmd_uS"] for r in runs_])
    c = [abs(r["gcm_uS"]) for r in runs_]
    assert read["cmrr_dB"]["value"] == pytest.approx(
        20 * math.log10(g / (np.mean(c) + 3 * np.std(c, ddof=1))))


def test_reading_far_from_normal_takes_its_worse_worst_run():
    """39 runs at 120 uS and one at 80 uS: mean - 3 sigma is 100.03 (would pass), the set is far
    from normal (Shapiro-Wilk) and its worst run, 80 uS, is worse: the reading is 80 (fails).
    A normal set keeps its 3-sigma side even where one run lies beyond it."""
    row = SPEC.row("gmd_uS")
    runs_ = [{"run": k, "gmd_uS": 120.0 if k else 80.0} for k in range(40)]
    r = mc.reading(row, runs_)
    assert r["three_sigma"] == pytest.approx(119.0 - 3 * np.std([r_["gmd_uS"] for r_ in runs_],
                                                                ddof=1))
    assert r["three_sigma"] > 100 and not r["normal"] and r["normal_p"] < mc.NORMAL_P
    assert r["value"] == 80.0 and r["worst_run"] == 0 and "far from normal" in r["by"]
    assert not specmod.check(row, r["value"])
    z = np.array([-1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, -3.5])          # one run past 3 sigma
    normal = [{"run": k, "gmd_uS": 110 + 2 * v} for k, v in enumerate(z)]
    n = mc.reading(row, normal)
    assert n["normal"] and n["value"] == n["three_sigma"] and n["worst"] == 103.0


@pytest.mark.parametrize("p, far", [(mc.NORMAL_P, False), (mc.NORMAL_P * 0.999, True)],
                         ids=["at_the_level", "just_below"])
def test_normality_level_decides_the_worst_run(monkeypatch, p, far):
    """The Shapiro-Wilk level where the worst run takes over: 19 runs at 110 uS and one at 90 uS
    (mean - 3 sigma 95.6 uS, the worst run below it); a p-value at NORMAL_P is normal and keeps
    the 3-sigma side, one just below it is far from normal and takes the worst run."""
    runs_ = [{"run": k, "gmd_uS": 90.0 if k == 0 else 110.0} for k in range(20)]
    monkeypatch.setattr(mc, "normality", lambda values: p)
    r = mc.reading(SPEC.row("gmd_uS"), runs_)
    assert r["three_sigma"] == pytest.approx(109.0 - 3 * math.sqrt(20.0))
    assert r["normal"] is not far
    assert r["value"] == (90.0 if far else r["three_sigma"])


def test_reading_fails_where_thd_is_off_its_condition():
    """A run whose THD missed its output amplitude: the row's reading is not a number (fails)."""
    runs_ = mc_runs()
    runs_[2]["off_condition"] = ["thd_pct"]
    r = mc.reading(SPEC.row("thd_pct"), runs_)
    assert math.isnan(r["value"]) and not specmod.check(SPEC.row("thd_pct"), r["value"])


def test_reading_fails_where_a_run_has_no_figure():
    """A die whose common-mode loop gain never reaches 1 has no margin: its run reads none, the
    row's reading is not a number (fails) and names the run and why."""
    runs_ = mc_runs()
    runs_[3]["cm_pm_deg"] = None
    runs_[3]["notes"] = {"cm_pm_deg": "the loop gain never reaches 1"}
    r = mc.reading(SPEC.row("cm_pm_deg"), runs_)
    assert math.isnan(r["value"]) and not specmod.check(SPEC.row("cm_pm_deg"), r["value"])
    assert r["by"] == "no figure in run(s) [3]: the loop gain never reaches 1"


MC_GATES = [r.key for r in SPEC.gates if r.view == "sch"]


def test_every_monte_carlo_gate_is_gated_here():
    """Every binding row the spec reads over mismatch, and the two matching rows."""
    assert set(MC_GATES) == {"gmd_sigma_pct", "vocm_3s_mV"} | {
        k + specmod.MC_SUFFIX for k in SPEC.montecarlo["rows"]}


def just(row, past: bool) -> float:
    step = max(abs(row.limit) * 1e-3, 1e-6)
    outward = -step if row.sense == "min" else step
    return row.limit + (outward if past else -outward)


def runs_with(key: str, value: float) -> list[dict]:
    """Stand-in runs whose Monte Carlo figure `key` is `value`, every other comfortably met."""
    if key.endswith(specmod.MC_SUFFIX):
        return mc_runs(**{key[:-len(specmod.MC_SUFFIX)]: value})
    return mc_runs(**{key: value})


@pytest.mark.parametrize("key", MC_GATES)
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_mc_command_gates_each_row(monkeypatch, tmp_path, capsys, key, past):
    """Runs whose Monte Carlo figure sits just past its limit fail `rainv mc` (exit 1, the row
    named), just inside pass (exit 0); every other figure sits well inside. The simulator is
    replaced by a stand-in returning those runs."""
    row = SPEC.row(key)
    assert row.kind == "binding"
    seen = {}

    def simulate(cell, spec, n_runs, seed, corner, temp, jobs, folder, dut=None, vdd=None,
                 ibias=None, levels=None):
        seen.update(runs=n_runs, jobs=jobs, corner=corner, vdd=vdd)
        return {"runs": runs_with(key, just(row, past)), "loads": 1, "processes": 1}

    monkeypatch.setattr(mc, "simulate", simulate)
    monkeypatch.setattr(pdk, "pdk_root", lambda: tmp_path)
    monkeypatch.setattr(pdk, "need_tool", lambda name: name)
    out = tmp_path / "mc.json"
    rc = main(["mc", "inv6", "--runs", "4", "--jobs", "2", "--json", str(out)])
    err = capsys.readouterr().err
    doc = json.loads(out.read_text())
    assert doc["figures"][key] == pytest.approx(just(row, past), rel=1e-9)
    assert seen == {"runs": 4, "jobs": 2, "corner": SPEC.montecarlo["corner"],
                    "vdd": SPEC.conditions["vdd_V"]}
    if past:
        assert rc == 1 and f"spec not met: {key}=" in err
        assert err.count("=") == 1, err                    # the others pass
    else:
        assert rc == 0, err


def test_mc_tuned_point_runs_at_the_tuned_vdd(monkeypatch, tmp_path, capsys):
    """`rainv mc --corner ss --temp -40 --tune`: the runs sit at the VDD the tuning loop of the
    cell without mismatch sets there (a stand-in tuned bench gives 1.9234 V); the matching rows,
    which the spec reads at its [montecarlo] condition, are not held there."""
    seen = {}

    def simulate(cell, spec, n_runs, seed, corner, temp, jobs, folder, dut=None, vdd=None,
                 ibias=None, levels=None):
        seen.update(corner=corner, temp=temp, vdd=vdd)
        return {"runs": mc_runs(gmd_sigma_pct=9.0), "loads": 1, "processes": 1}

    monkeypatch.setattr(mc, "simulate", simulate)
    monkeypatch.setattr(mc, "tuned_settings", lambda cell, spec, points, folder, jobs=None,
                        dut=None: ({p: (1.9234, None) for p in points}, dut))
    monkeypatch.setattr(pdk, "pdk_root", lambda: tmp_path)
    monkeypatch.setattr(pdk, "need_tool", lambda name: name)
    out = tmp_path / "mc.json"
    rc = main(["mc", "inv6", "--runs", "4", "--corner", "ss", "--temp", "-40", "--tune",
               "--json", str(out)])
    assert rc == 0, capsys.readouterr().err
    assert seen == {"corner": "ss", "temp": -40.0, "vdd": 1.9234}
    doc = json.loads(out.read_text())
    assert doc["vdd_tuned"] and doc["result"]["vdd_V"] == 1.9234
    assert "gmd_sigma_pct" not in doc["figures"]                 # 9 % would fail it


def test_tuned_knobs_read_what_the_bench_tuned():
    """The knob of each tuned result: its VDD and, for a bias-tuned cell, its reference current
    in A; fixed and nominal results are not tuned points."""
    results = [{"corner": "tt", "temp_C": 27.0, "vdd_V": 1.8, "ibias_uA": 5.0, "tuned": False},
               {"corner": "ss", "temp_C": -40, "vdd_V": 1.8, "ibias_uA": 6.5, "tuned": True},
               {"corner": "ff", "temp_C": 125.0, "vdd_V": 1.63, "ibias_uA": None, "tuned": True}]
    got = mc.tuned_knobs(results)
    assert got == {("ss", -40.0): (1.8, pytest.approx(6.5e-6)), ("ff", 125.0): (1.63, None)}


def test_levels_of_read_what_the_bench_read_and_reach_the_runs(monkeypatch, tmp_path):
    """The design's levels a bench read at its points (its open outputs across the supply) are
    handed to the Monte Carlo at the same point, which then reads them no second time; a point
    the bench did not read gets none (the Monte Carlo reads them itself)."""
    results = [{"corner": "tt", "temp_C": 27.0, "vdd_V": 1.8, "tuned": False,
                "cm_open_curve": [[1.6, 0.62, 0.62], [1.8, 0.68, 0.68]]},
               {"corner": "ff", "temp_C": 125.0, "vdd_V": 1.6, "tuned": True,
                "cm_open_curve": [[1.6, 0.65, 0.65]]},
               {"corner": "ss", "temp_C": -40.0, "vdd_V": 1.95, "tuned": True}]
    levels = mc.levels_of(results)
    assert levels == {("tt", 27.0, 1.8): {1.6: 0.62, 1.8: 0.68}, ("ff", 125.0, 1.6): {1.6: 0.65}}
    handed = {}

    def fake_simulate(cell, spec, n_runs, seed, corner, temp, jobs, folder, dut=None, vdd=None,
                      ibias=None, levels=None):
        handed[(corner, temp)] = levels
        return {"runs": mc_runs(), "loads": 1, "processes": 1, "vdd_V": vdd, "dut": dut}

    monkeypatch.setattr(mc, "simulate", fake_simulate)
    points = mc.spec_points(SPEC, 4)
    mc.run_points(inv6, SPEC, points, 7, 1, tmp_path, tuned=mc.tuned_knobs(results),
                  dut=tmp_path / "inv6.spice", levels=levels)
    assert handed == {("tt", 27.0): {1.6: 0.62, 1.8: 0.68}, ("ss", -40.0): None,
                      ("ff", 125.0): {1.6: 0.65}}


@pytest.mark.kit
def test_the_benchs_levels_are_the_design_levels(nominal, tmp_path):
    """The levels the nominal bench of inv6 read (the filter benches at its point) are those the
    Monte Carlo reads itself where no bench read them (design_levels, a run of its own)."""
    (r,) = nominal["inv6"][1]["results"]
    dut = tmp_path / "inv6.spice"
    dut.write_text(inv6.netlist())
    own = mc.design_levels(inv6, dut, SPEC, "tt", 27.0, 1.8, None, tmp_path)
    bench = mc.levels_of([r])[("tt", 27.0, 1.8)]
    assert sorted(own) == sorted(bench)
    assert [own[v] for v in sorted(own)] == pytest.approx([bench[v] for v in sorted(own)],
                                                         abs=1e-9)


def test_a_bias_tuned_cell_runs_at_its_tuned_reference_current(monkeypatch, tmp_path):
    """A cell tuned by its reference current (diffpair): at a tuned point the runs take the
    current its tuning loop set there (a stand-in tuned bench gives 6.5 uA at ss -40 C), at the
    spec's VDD; at the [montecarlo] condition its nominal current (None)."""
    seen = []

    def simulate(cell, spec, n_runs, seed, corner, temp, jobs, folder, dut=None, vdd=None,
                 ibias=None, levels=None):
        seen.append((corner, temp, vdd, ibias))
        return {"runs": mc_runs(), "loads": 1, "processes": 1}

    monkeypatch.setattr(mc, "simulate", simulate)
    monkeypatch.setattr(mc, "tuned_settings", lambda cell, spec, points, folder, jobs=None,
                        dut=None: ({p: (1.8, 6.5e-6) for p in points}, dut))
    points = [mc.McPoint("tt", 27.0, 1.8, 4), mc.McPoint("ss", -40.0, None, 4)]
    done = mc.run_points(cells.get("diffpair"), SPEC, points, 7, 1, tmp_path, dut=tmp_path / "d")
    assert seen == [("tt", 27.0, 1.8, None), ("ss", -40.0, 1.8, 6.5e-6)]
    assert [d["ibias_uA"] for d in done] == [None, pytest.approx(6.5)]
    assert "Iref 6.5 uA (tuned)" in mc.point_report(cells.get("diffpair"), SPEC, done[1], 7)


@pytest.mark.kit
def test_mismatch_bounds_against_a_scaled_cell(tmp_path):
    """The hand analysis behind spec/unmet.toml's entry on cmrr_dB@mc (inv6.mismatch_bounds):
    its member s = 2 (W and L of every device x 2) simulated, 40 runs for the CMRR at 3 sigma
    (within 2.5 dB of the hand figure) and the nominal bench for f1deg (within 15 %): f1deg falls
    as 1/s^2, not 1/s (the intrinsic Cgd grows with W L); and the family's laws."""
    from rainv.benches import gm
    from rainv.cells.inverters import Sizing

    b = inv6.mismatch_bounds()
    assert 0.8 < b["slope_cmrr"] < 1.1 and -2.2 < b["slope_f1deg"] < -1.7
    assert b["s_for_cmrr"] > 4 and b["f1deg_at_cmrr_MHz"] < 10 and not b["cmrr_reachable"]
    member = next(r for r in b["table"] if r["s"] == 2.0)
    s0 = inv6.load_sizing()
    sizing = Sizing(s0.wn * 2, s0.ln * 2, s0.wp * 2, s0.lp * 2)
    dut = tmp_path / "inv6.spice"
    dut.write_text(inv6.netlist(sizing))
    # the Gm bench alone in each run (no THD, noise or filter benches): CMRR is all it reads
    gm_only = dataclasses.replace(SPEC, benches=None,
                                  montecarlo={**SPEC.montecarlo, "rows": ["cmrr_dB"]})
    sim = mc.simulate(inv6, gm_only, 40, 7, "tt", 27.0, 2, tmp_path / "mc", dut=dut)
    read = mc.readings(gm_only, sim["runs"])
    assert read["cmrr_dB"]["three_sigma"] == pytest.approx(member["cmrr_3s_dB"], abs=2.5)
    bench = gm.run(inv6, dut, "sch", [gm.nominal_point(SPEC.conditions)], [], SPEC.conditions,
                   tmp_path / "bench")
    (nominal,) = bench.results
    assert nominal["f1deg_MHz"] == pytest.approx(member["f1deg_MHz"], rel=0.15)
    assert nominal["gmd_uS"] == pytest.approx(member["gmd_uS"], rel=0.05)
