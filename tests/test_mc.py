"""`rainv mc`: reproducible local-mismatch runs, the Pelgrom check and the Monte Carlo rows."""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from rainv import mc, pdk
from rainv import spec as specmod
from rainv.cells import inv6
from rainv.cli import main

from .helpers import ROOT, counting_path, mc_runs

SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")


def rainv(*args, env=None):
    return subprocess.run([sys.executable, "-m", "rainv", *args], capture_output=True, text=True,
                          env={**os.environ, **(env or {})}, cwd=ROOT)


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
    assert proc.returncode == 0, proc.stderr
    return json.loads(out.read_text()), tmp / "build", count.read_text().split()


def model_loads(build, tag: str) -> int:
    """The model library lines of every worker's deck (each deck is run by one ngspice)."""
    decks = sorted((build / "inv6" / tag).glob("w*/*/bench.cir"))
    return sum(len(re.findall(r"^\s*\.lib\s", d.read_text(), re.M | re.I)) for d in decks)


@pytest.mark.kit
def test_same_seed_same_runs_on_one_worker(ci_runs, tmp_path):
    """One ngspice a worker, the library loaded once in each: the starts counted outside rainv
    and the decks' .lib lines against the reported loads; the runs bit for bit on 1 and 4."""
    doc, build, starts = ci_runs
    assert len(starts) == 4 and len(set(starts)) == 4              # four workers, one start each
    assert doc["loads"] == doc["processes"] == 4 == model_loads(build, "mc-tt-27C")
    env, count = counting_path(tmp_path)
    out = tmp_path / "one.json"
    proc = rainv("mc", "inv6", "--runs", "12", "--seed", str(doc["seed"]), "--jobs", "1",
                 "--json", str(out), env={**env, "RAINV_BUILD": str(tmp_path / "b")})
    assert proc.returncode in (0, 1), proc.stderr
    one = json.loads(out.read_text())
    assert len(count.read_text().split()) == 1
    assert one["loads"] == one["processes"] == 1 == model_loads(tmp_path / "b", "mc-tt-27C")
    assert one["per_run"] == doc["per_run"][:12]          # bit for bit, 1 worker against 4
    other = tmp_path / "other.json"
    rainv("mc", "inv6", "--runs", "12", "--seed", "8", "--jobs", "1", "--json", str(other),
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
    assert doc["figures"]["cmrr_3s_dB"] == pytest.approx(hand["cmrr_3s_dB"], abs=3.0)
    assert doc["figures"]["cmrr_3s_dB"] < sd["cmrr_dB"]["mean"] - 6.0


@pytest.mark.kit
def test_monte_carlo_rows_and_their_hand_limits(ci_runs):
    """The rows are met, and their limits are 1.5 x the hand Pelgrom estimate (as the spec says)."""
    doc, build, _ = ci_runs
    hand = inv6.pelgrom()
    for key in ("gmd_sigma_pct", "vocm_3s_mV"):
        row = SPEC.row(key)
        assert row.limit == pytest.approx(1.5 * hand[key], rel=0.05), key
        assert specmod.check(row, doc["figures"][key]), (key, doc["figures"][key])
    assert doc["summary"]["gmd_uS"]["sigma"] > 0 and doc["runs"] == SPEC.montecarlo["runs"]
    for suffix in (".json", ".csv", ".md", ".png"):
        assert (build / "inv6" / f"mc-tt-27C{suffix}").is_file()


# --- the Monte Carlo rows' limits where `rainv mc` applies them (the exit code) -----------------

def just(row, past: bool) -> float:
    step = max(abs(row.limit) * 1e-3, 1e-6)
    outward = -step if row.sense == "min" else step
    return row.limit + (outward if past else -outward)


@pytest.mark.parametrize("key", ["gmd_sigma_pct", "vocm_3s_mV"])
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_mc_command_gates_each_row(monkeypatch, tmp_path, capsys, key, past):
    """Runs whose Monte Carlo figure sits just past its limit fail `rainv mc` (exit 1, the row
    named), just inside pass (exit 0); the other row sits at half its limit. The simulator is
    replaced by a stand-in returning those runs."""
    rows = {k: SPEC.row(k) for k in ("gmd_sigma_pct", "vocm_3s_mV")}
    values = {k: r.limit / 2 for k, r in rows.items()}
    values[key] = just(rows[key], past)
    assert rows[key].kind == "binding" and rows[key].sense == "max"
    seen = {}

    def simulate(cell, spec, n_runs, seed, corner, temp, jobs, folder, dut=None):
        seen.update(runs=n_runs, jobs=jobs, corner=corner)
        return {"runs": mc_runs(**values), "loads": 1, "processes": 1}

    monkeypatch.setattr(mc, "simulate", simulate)
    monkeypatch.setattr(pdk, "pdk_root", lambda: tmp_path)
    monkeypatch.setattr(pdk, "need_tool", lambda name: name)
    out = tmp_path / "mc.json"
    rc = main(["mc", "inv6", "--runs", "4", "--jobs", "2", "--json", str(out)])
    err = capsys.readouterr().err
    doc = json.loads(out.read_text())
    assert doc["figures"][key] == pytest.approx(values[key], rel=1e-9)
    assert seen == {"runs": 4, "jobs": 2, "corner": SPEC.montecarlo["corner"]}
    if past:
        assert rc == 1 and f"spec not met: {key}=" in err
        other = next(k for k in rows if k != key)
        assert f"{other}=" not in err
    else:
        assert rc == 0, err
