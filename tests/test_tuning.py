"""The supply-tuned reading, against independent single-VDD runs; one model load a corner; the
cut model library against the kit's combined one; the tuning-range gate where the bench applies
it, on each side."""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from rainv import pdk
from rainv import spec as specmod
from rainv.benches import gm
from rainv.cells import inv6

from .support import ROOT, counting_path

pytestmark = pytest.mark.kit

SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")


def rainv(*args, env=None):
    return subprocess.run([sys.executable, "-m", "rainv", *args], capture_output=True, text=True,
                          env={**os.environ, **(env or {})}, cwd=ROOT)


@pytest.fixture(scope="module")
def tuned(tmp_path_factory):
    """Three corners, cold and hot, tuned: ss -40 C lies above the range and ff 125 C below it,
    so the tuning gate fails (exit 1, and only that row)."""
    tmp = tmp_path_factory.mktemp("tuned")
    env, count = counting_path(tmp)
    out = tmp / "tuned.json"
    proc = rainv("bench", "inv6", "--corners", "tt,ss,ff", "--temp", "-40,125", "--tune",
                 "--json", str(out), env={**env, "RAINV_BUILD": str(tmp / "build")})
    assert proc.returncode == 1, proc.stderr
    assert re.search(r"spec not met: tune_err_pct=[0-9.]+ \(ss -40 C 1\.950 V tuned "
                     r"\(tuning did not reach its target: above\)\)$",
                     proc.stderr.strip()), proc.stderr
    return json.loads(out.read_text()), count.read_text().split(), tmp / "build"


def test_one_model_load_a_corner(tuned):
    doc, starts, build = tuned
    # two ngspice a corner: its Gm bench, then the cell as it runs in a filter (in a folder of
    # the corner's own)
    assert len(starts) == 6 and len(set(starts)) == 6
    corner_of = [Path(s).parent.name if Path(s).name == "filter" else Path(s).name
                 for s in starts]
    # what the bench reports: the processes it started, as the shim counted them in each
    # corner's folders
    assert doc["model_loads"] == dict(Counter(corner_of))
    assert doc["model_loads"] == {"tt": 2, "ss": 2, "ff": 2}
    for corner in ("tt", "ss", "ff"):
        for deck in (build / "inv6" / "bench-sch" / corner / "bench.cir",
                     build / "inv6" / "bench-sch" / corner / "filter" / "filter.cir"):
            text = deck.read_text()
            assert len(re.findall(r"^\.lib\s", text, re.M | re.I)) == 1
            assert not re.search(r"^\s*(reset|source|load)\b", text, re.M)
        assert doc["solves"][corner] >= 4                       # two range ends a tuned point


def test_model_loads_count_the_processes_started(tmp_path, monkeypatch):
    """The count the bench reports is the ngspice processes a corner started (each loads the
    models once): a corner started twice reads 2."""
    dut = tmp_path / "inv6.spice"
    dut.write_text(inv6.netlist())
    job = gm.CornerRun(inv6, dut, "sch", "tt", [gm.Point("tt", 27.0, 1.8, "nominal")],
                       SPEC.conditions, None, tmp_path)
    started = []
    monkeypatch.setattr(gm.procs, "popen", lambda *args, **kwargs: started.append(args))
    assert job.processes == 0
    for _ in range(2):
        job.start(None)
        job.log_handle.close()
    assert job.processes == len(started) == 2


def test_vcm_solved_once_a_knob_value(tuned):
    """A tuned point's measurement runs where its last GMD solve left vcm: its vcm solves (one a
    `rainv: vdd` line of the log) are its GMD solves, and one more where the search ends below the
    range (the last solve ran at the top, the point is measured at the bottom)."""
    doc, _, build = tuned
    seen = set()
    for corner in ("tt", "ss", "ff"):
        log = (build / "inv6" / "bench-sch" / corner / "ngspice.log").read_text()
        sections = re.split(r"^rainv: point (\d+) .*$", log, flags=re.M)
        vcm_solves = {int(k): len(re.findall(r"^rainv: vdd ", text, re.M))
                      for k, text in zip(sections[1::2], sections[2::2])}
        for k, status, solves in re.findall(r"^rainv: tuned (\d+) (\w+) (\d+)$", log, re.M):
            extra = 1 if status == "below" else 0
            assert vcm_solves[int(k)] == int(solves) + extra, (corner, k, status)
            seen.add(status)
    assert {"ok", "above", "below"} <= seen


def test_tuned_points_hold_gmd_at_the_nominal_target(tuned):
    doc, _, _ = tuned
    results = doc["results"]
    nominal = next(r for r in results if r["reading"] == "nominal")
    assert (nominal["corner"], nominal["temp_C"], nominal["vdd_V"]) == ("tt", 27.0, 1.8)
    assert doc["target_gmd_uS"] == nominal["gmd_uS"]
    tol, lo, hi = (SPEC.tuning[k] for k in ("tol_pct", "min_V", "max_V"))
    rows = {(r["corner"], r["temp_C"]): r for r in results if r["tuned"]}
    assert len(rows) == 6
    for (corner, temp), r in rows.items():
        assert r["binding"] and r["tune_solves"] <= SPEC.tuning["max_solves"]
        assert lo <= r["vdd_V"] <= hi
        if r["tune_status"] == "ok":
            assert abs(r["gmd_uS"] / nominal["gmd_uS"] - 1) * 100 < tol
            assert r["tune_err_pct"] < tol
    # the sense of tuning: a slow corner and cold need more supply than a fast corner and heat
    assert rows[("ss", -40.0)]["tune_status"] == "above"
    assert rows[("ss", -40.0)]["vdd_V"] == hi and rows[("ss", -40.0)]["gmd_uS"] < nominal["gmd_uS"]
    assert rows[("ff", 125.0)]["tune_status"] == "below"
    assert rows[("ff", 125.0)]["vdd_V"] == lo and rows[("ff", 125.0)]["gmd_uS"] > nominal["gmd_uS"]
    for temp in (-40.0, 125.0):
        assert rows[("ss", temp)]["vdd_V"] >= rows[("tt", temp)]["vdd_V"] >= rows[("ff", temp)]["vdd_V"]
    for corner in ("tt", "ss", "ff"):
        assert rows[(corner, -40.0)]["vdd_V"] > rows[(corner, 125.0)]["vdd_V"]
    # the fixed 1.8 V points are information beside them
    fixed = [r for r in results if r["reading"] == "fixed"]
    assert len(fixed) == 6 and all(r["vdd_V"] == 1.8 and not r["binding"] for r in fixed)


def test_tuned_vdd_against_single_vdd_runs(tuned, tmp_path):
    """The tuned VDD of tt -40 C, benched again as a plain fixed point, gives the target GMD;
    20 mV either side gives GMD on either side of it."""
    doc, _, _ = tuned
    r = next(r for r in doc["results"] if r["tuned"] and (r["corner"], r["temp_C"]) == ("tt", -40.0))
    v = round(r["vdd_V"], 6)
    out = tmp_path / "fixed.json"
    proc = rainv("bench", "inv6", "--corners", "tt", "--temp", "-40",
                 "--vdd", f"{v - 0.02},{v},{v + 0.02}", "--json", str(out),
                 env={"RAINV_BUILD": str(tmp_path / "build")})
    assert proc.returncode == 0, proc.stderr
    below, at, above = json.loads(out.read_text())["results"]
    target = doc["target_gmd_uS"]
    assert at["gmd_uS"] == pytest.approx(target, rel=1e-3)
    assert below["gmd_uS"] < target < above["gmd_uS"]
    for key in ("cmrr_dB", "a0_dB", "f1deg_MHz", "idd_uA"):
        assert at[key] == pytest.approx(r[key], rel=1e-3), key


def test_cut_library_gives_bit_identical_figures(tmp_path):
    """The corner's own section against the kit's combined library, tuned search included."""
    dut = tmp_path / "inv6.spice"
    dut.write_text(inv6.netlist())
    fixed, tuned = gm.grid(["tt", "sf"], [27.0, 125.0], [1.8])
    args = (inv6, dut, "sch", fixed, [("sf", -40.0)], SPEC.conditions)
    cut = gm.run(*args, tmp_path / "cut", tuning=SPEC.tuning)
    combined = gm.run(*args, tmp_path / "combined", tuning=SPEC.tuning,
                      lib_of=lambda corner: pdk.model_lib())
    for name, lib in (("combined", pdk.model_lib()), ("cut", pdk.corner_library("sf"))):
        # named from the deck's own folder (ngspice ends a .lib name at a space, quoted or not)
        deck = (tmp_path / name / "sf" / "bench.cir").read_text()
        assert f'.lib "{os.path.relpath(lib, tmp_path / name / "sf")}" sf' in deck
    assert cut.results == combined.results
    assert cut.target_uS == combined.target_uS


def test_corner_library_holds_one_section_with_absolute_includes():
    text = pdk.corner_library("ss").read_text()
    includes = re.findall(r'^\.include\s+"([^"]+)"', text, re.M)
    assert includes and all(os.path.isabs(p) and os.path.isfile(p) for p in includes)
    assert re.findall(r"^\.lib\s+(\S+)", text, re.M) == ["ss"]
    assert "parameters_fet_ss" in text and "parameters_fet_tt" not in text


def spec_with_range(tmp_path, lo: float, hi: float):
    text = (ROOT / "spec" / "gm100u.toml").read_text()
    text = re.sub(r"^min_V = .*$", f"min_V = {lo}", text, flags=re.M)
    text = re.sub(r"^max_V = .*$", f"max_V = {hi}", text, flags=re.M)
    path = tmp_path / f"spec_{lo}_{hi}.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def needed(tmp_path_factory):
    """The VDD that ss -40 C and ff 125 C need, found inside a wide range (1.4 to 2.0 V)."""
    tmp = tmp_path_factory.mktemp("needed")
    out = tmp / "wide.json"
    proc = rainv("bench", "inv6", "--corners", "ss,ff", "--temp", "-40,125", "--tune",
                 "--spec", str(spec_with_range(tmp, 1.4, 2.0)), "--json", str(out),
                 env={"RAINV_BUILD": str(tmp / "build")})
    assert proc.returncode == 0, proc.stderr
    rows = {(r["corner"], r["temp_C"]): r for r in json.loads(out.read_text())["results"]
            if r["tuned"]}
    assert all(r["tune_status"] == "ok" for r in rows.values())
    return rows[("ss", -40.0)]["vdd_V"], rows[("ff", 125.0)]["vdd_V"]


@pytest.mark.parametrize("corner,temp,side", [("ss", -40.0, "max"), ("ff", 125.0, "min")])
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_tuning_range_gate_in_the_bench(needed, tmp_path, corner, temp, side, past):
    """The range end 5 mV short of the VDD a point needs fails the tuning gate (exit 1); 5 mV
    beyond it passes (exit 0). Top of the range for ss -40 C, bottom for ff 125 C."""
    v = needed[0] if corner == "ss" else needed[1]
    step = -0.005 if past else 0.005
    lo, hi = (1.4, v + step) if side == "max" else (v - step, 2.0)
    proc = rainv("bench", "inv6", "--corners", corner, "--temp", str(temp), "--tune",
                 "--spec", str(spec_with_range(tmp_path, round(lo, 4), round(hi, 4))),
                 env={"RAINV_BUILD": str(tmp_path / "build")})
    if past:
        assert proc.returncode == 1, proc.stderr
        assert "spec not met: tune_err_pct=" in proc.stderr
        status = "above" if side == "max" else "below"
        assert f"| {status} |" in proc.stdout
    else:
        assert proc.returncode == 0, proc.stderr
