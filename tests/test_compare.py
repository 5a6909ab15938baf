"""`rainv compare`: the three rivals in one table, held against seed 000's findings in current
mode (Table 2, Sect. 3.5) and against each cell's own hand equations from the operating point."""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys

import pytest

from rainv import cells, compare, pdk
from rainv import spec as specmod

from .helpers import ROOT

SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("compare")
    out = tmp / "compare.json"
    proc = subprocess.run([sys.executable, "-m", "rainv", "compare", "--json", str(out)],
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
            "off_condition": [], **figures}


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
                                           "mc": None, "mc_ok": None}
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
    assert list(by) == ["inv6", "nauta", "diffpair"]
    for name in ("compare.md", "compare.csv", "compare.json"):
        assert (build / name).is_file()
    header = text.splitlines()[2]
    for name in by:
        assert (f"{name} nominal" in header and f"{name} worst tuned" in header
                and f"{name} MC 3 sigma" in header)
    for row in compare.table_rows(SPEC):
        assert f"| {row.key} ({row.kind}) |" in text
    # every cell benched at the nominal point and the two extreme tuned points
    for c in by.values():
        got = {(r["corner"], r["temp_C"], r["reading"]) for r in c["results"]}
        assert got == {("tt", 27.0, "nominal"), ("ss", -40.0, "tuned"), ("ff", 125.0, "tuned")}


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
    """Every cell read over mismatch ([montecarlo] runs at its condition), each binding row its
    reading: Nauta's CMRR stays near -6 dB under mismatch (GCM -> gm whatever the draw); inv6's
    CMRR at 3 sigma lies within 3 dB of the hand Pelgrom sum (rainv.cells.inv6.pelgrom)."""
    from rainv.cells import inv6 as inv6_cell

    by, _, _ = compared
    for c in by.values():
        for key in SPEC.montecarlo["rows"]:
            value = c["rows"][key]["mc"]
            assert value is not None and math.isfinite(value), (c["cell"], key)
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


DECK = """* diffpair's tails at its bench's common-mode point
.lib {lib} tt
.include {dut}
Vdd vdd 0 {vdd}
Ib vdd ibias dc {iref}
Vc c 0 {vcm}
Vhp outp c 0
Vhm outm c 0
X1 c c outp outm vdd 0 ibias diffpair
.control
op
echo OP gds_b $&@m.x1.xmb.msky130_fd_pr__nfet_01v8[gds]
echo OP gm_n $&@m.x1.xm2.msky130_fd_pr__nfet_01v8[gm]
echo OP gmb_n $&@m.x1.xm2.msky130_fd_pr__nfet_01v8[gmbs]
echo OP gds_n $&@m.x1.xm2.msky130_fd_pr__nfet_01v8[gds]
echo OP gm_p $&@m.x1.xm4.msky130_fd_pr__pfet_01v8[gm]
echo OP gds_p $&@m.x1.xm4.msky130_fd_pr__pfet_01v8[gds]
echo OP gds_e1 $&@m.x1.xme1.msky130_fd_pr__pfet_01v8[gds]
echo OP gds_e2 $&@m.x1.xme2.msky130_fd_pr__pfet_01v8[gds]
quit 0
.endc
.end
"""


@pytest.mark.kit
def test_diffpair_gcm_against_its_tails(compared, tmp_path):
    """With the outputs held, a common-mode input moves the tail nodes: the tails' output
    conductance carries the common-mode current. A tail node follows the input by
    gm / (gm + gmb + gds) of its pair (the nmos pair's body sits at vss, the pmos pair's at its
    source), so GCM = gds_B/2 gmN/(gmN + gmbN + gdsN) + (gds_E1 + gds_E2)/2 gmP/(gmP + gdsP).
    Eq. 4's gd/2 of the pair assumes tails no better than the pair's own gd; diffpair's long
    tails do better at the nominal point."""
    by, _, _ = compared
    r = nominal(by["diffpair"])
    cell = cells.get("diffpair")
    dut = tmp_path / "diffpair.spice"
    dut.write_text(cell.netlist())
    (tmp_path / "op.cir").write_text(DECK.format(lib=pdk.corner_library("tt"), dut=dut,
                                                 vdd=r["vdd_V"], iref=r["ibias_uA"] * 1e-6,
                                                 vcm=r["vcm_V"]))
    out = subprocess.run(["ngspice", "-b", "op.cir"], cwd=tmp_path, capture_output=True,
                         text=True, check=True).stdout
    op = {k: float(v) for k, v in re.findall(r"^OP (\S+) (\S+)$", out, re.M)}
    n = op["gm_n"] / (op["gm_n"] + op["gmb_n"] + op["gds_n"])
    p = op["gm_p"] / (op["gm_p"] + op["gds_p"])
    hand = op["gds_b"] / 2 * n + (op["gds_e1"] + op["gds_e2"]) / 2 * p
    assert r["gcm_uS"] == pytest.approx(hand * 1e6, rel=0.10)
    assert r["gcm_uS"] <= r["gd_op_uS"] / 2 * 1.05                  # no worse than Eq. 4
