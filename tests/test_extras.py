"""THD, noise, PSRR, output swing and GMD across VDD: their arithmetic on known curves, and each
figure against an independent simulation or a hand formula at the nominal point and a tuned
extreme point (ss -40 C)."""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest
from jinja2 import Template

from rainv import pdk
from rainv import spec as specmod
from rainv.benches import extras as xb
from rainv.cells import inv6
from rainv.errors import RainvError

from .helpers import CASES, ROOT

SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")
B = SPEC.benches
KT = 1.380649e-23 * 300.15

# The issue's conditions (issue 6), written here a second time on purpose.
ISSUE = {"thd_freq_Hz": 1e6, "thd_vpp": 0.8, "thd_load_ohm": 20e3, "thd_harmonics": 9,
         "thd_amp_tol_pct": 2.0, "noise_freq_Hz": 1e6, "psrr_freq_Hz": 1e3, "psrr_load_F": 0.5e-12,
         "swing_gmd_drop_pct": 10.0, "tune_sweep_V": [1.6, 2.0, 0.1]}


def test_bench_conditions_match_the_issue():
    for key, value in ISSUE.items():
        assert B[key] == value, key
    lo, hi = B["noise_band_Hz"]
    assert lo < B["noise_freq_Hz"] < hi


# --- arithmetic on known curves (no kit) --------------------------------------------------------

def _wave(periods=8, points=256, freq=1e6, harmonics=None):
    n = periods * points
    t = np.arange(n) / (points * freq)
    v = 0.4 * np.sin(2 * np.pi * freq * t)
    for k, a in (harmonics or {}).items():
        v += a * np.sin(2 * np.pi * k * freq * t + 0.3 * k)
    return t, v


def test_thd_of_known_harmonics():
    t, v = _wave(harmonics={2: 0.004, 3: 0.002, 11: 0.01})     # the 11th lies beyond harmonic 9
    thd, fund = xb.thd_from_waveform(t, v, 1e6, 8, 9)
    assert fund == pytest.approx(0.4, rel=1e-9)
    assert thd == pytest.approx(math.hypot(0.004, 0.002) / 0.4 * 100, rel=1e-6)
    # twice the harmonics, twice the THD: catches a power/amplitude mix-up
    t, v = _wave(harmonics={2: 0.008, 3: 0.004})
    assert xb.thd_from_waveform(t, v, 1e6, 8, 9)[0] == pytest.approx(2 * thd, rel=1e-6)


def test_thd_refuses_a_non_coherent_or_non_uniform_record():
    t, v = _wave()
    with pytest.raises(RainvError, match="spans"):
        xb.thd_from_waveform(t[:-7], v[:-7], 1e6, 8, 9)
    bent = t.copy()
    bent[5] += 1e-10
    with pytest.raises(RainvError, match="uniform"):
        xb.thd_from_waveform(bent, v, 1e6, 8, 9)


def test_input_noise_of_a_flat_spectrum():
    f = np.logspace(3, 8, 101)
    s_out = np.full_like(f, 1e-11)                         # A/rtHz
    ac_f = np.logspace(3, 10, 281)
    gmd = np.full_like(ac_f, 1e-4, dtype=complex)          # 100 uS
    density, total = xb.input_noise(f, s_out, ac_f, gmd, 1e6, [1e3, 1e8])
    assert density == pytest.approx(1e-7, rel=1e-9)        # 100 nV/rtHz
    assert total == pytest.approx(1e-7 * math.sqrt(1e8 - 1e3), rel=1e-9)
    # half the transconductance, twice the input noise
    assert xb.input_noise(f, s_out, ac_f, gmd / 2, 1e6, [1e3, 1e8])[0] == pytest.approx(2e-7)


def test_psrr_by_hand():
    """Y = diag(2, 2) uS, no load: v = -g/2uS. A differential g of [+100, -100] uS gives
    A_dm = 100; a VDD drive of 1 uS on each output gives A_vdd = 0.5: PSRR = 20 log10(200)."""
    y = np.diag([2e-6, 2e-6]).astype(complex)
    g_d = np.array([100e-6, -100e-6], dtype=complex)
    g_s = np.array([1e-6, 1e-6], dtype=complex)
    assert xb.psrr_db(g_d, g_s, y, 1e3, 0.0) == pytest.approx(20 * math.log10(200), abs=1e-9)
    # a load capacitor far larger than the output conductance shorts both alike: the ratio stays
    assert xb.psrr_db(g_d, g_s, y, 1e3, 1e-6) == pytest.approx(20 * math.log10(200), abs=1e-6)
    # the VDD gain read from outp, not outm: a drive on outm alone leaves PSRR infinite-ish
    assert xb.psrr_db(g_d, np.array([1e-6, 0], dtype=complex), y, 1e3, 0.0) == \
        pytest.approx(20 * math.log10(200), abs=1e-9)


def test_swing_of_a_known_gmd_curve():
    """GMD(v) = 100 uS (1 - ((v - 0.7) / 0.5)^2): 10 % down at v = 0.7 -+ 0.5 sqrt(0.1)."""
    v = np.linspace(0.0, 1.8, 361)
    gmd = 100e-6 * (1 - ((v - 0.7) / 0.5) ** 2)
    dvin = 1e-3
    iout = 5e-6 * (0.7 - v)
    sw = xb.swing(v, iout + gmd * dvin, iout - gmd * dvin, dvin, 0.7, 10.0)
    half = 0.5 * math.sqrt(0.1)
    assert sw["swing_lo_V"] == pytest.approx(0.7 - half, abs=2e-4)
    assert sw["swing_hi_V"] == pytest.approx(0.7 + half, abs=2e-4)
    assert sw["swing_Vpp"] == pytest.approx(2 * half, abs=4e-4)
    assert sw["iout_lo_uA"] == pytest.approx(5 * half, rel=1e-2)       # out of the cell, low end
    assert sw["iout_hi_uA"] == pytest.approx(-5 * half, rel=1e-2)


def test_thd_timing_is_coherent():
    t = xb.thd_timing(B)
    step, start, stop = (float(t[k]) for k in ("step", "start", "stop"))
    period = 1 / B["thd_freq_Hz"]
    assert start == pytest.approx(B["thd_settle_periods"] * period)
    assert (stop - start + step) == pytest.approx(B["thd_periods"] * period, rel=1e-12)
    assert t["count"] == B["thd_periods"] * B["thd_points_per_period"]


# --- against independent simulations (kit) ------------------------------------------------------

def rainv(*args, env=None):
    return subprocess.run([sys.executable, "-m", "rainv", *args], capture_output=True, text=True,
                          env={**os.environ, **(env or {})}, cwd=ROOT)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """The nominal point and ss -40 C tuned (a tuned extreme): ss -40 C lies above the tuning
    range, so the tuning gate fails (exit 1) and nothing else does."""
    tmp = tmp_path_factory.mktemp("extras")
    out = tmp / "r.json"
    proc = rainv("bench", "inv6", "--corners", "ss", "--temp", "-40", "--tune", "--json", str(out),
                 env={"RAINV_BUILD": str(tmp / "build")})
    assert proc.returncode == 1, proc.stderr
    assert re.search(r"spec not met: tune_err_pct=[0-9.]+ \(ss -40 C 1\.950 V tuned\)$",
                     proc.stderr.strip()), proc.stderr
    doc = json.loads(out.read_text())
    points = {r["reading"]: r for r in doc["results"] if r["binding"]}
    return doc, points, tmp


def independent(tmp_path, r: dict) -> dict:
    dut = tmp_path / "inv6.spice"
    dut.write_text(inv6.netlist())
    order = list(inv6.PORTS)

    def ports(**nets):
        return " ".join(nets[p] for p in order)

    s = inv6.load_sizing()
    lo, hi = B["noise_band_Hz"]
    ppd = B["noise_points_per_decade"]
    k_of = lambda f: round(math.log10(f / lo) * ppd)  # noqa: E731
    deck = Template((CASES / "indep_extras.cir.j2").read_text()).render(
        lib=pdk.model_lib(), section=pdk.corner_section(r["corner"]), dut=dut, cell="inv6",
        vdd=r["vdd_V"], vcm=r["vcm_V"], temp=r["temp_C"], nfet=pdk.NFET, pfet=pdk.PFET,
        n=inv6._device(s.wn, s.ln, s.nfn), p=inv6._device(s.wp, s.lp, s.nfp), cload=B["psrr_load_F"],
        ports_b=ports(inp="ipb", inm="imb", outp="opb", outm="omb", vdd="vddb", vss="0"),
        ports_c=ports(inp="ipc", inm="imc", outp="opc", outm="omc", vdd="vdd", vss="0"),
        ppd=ppd, f_lo=lo, f_hi=hi, f0=B["noise_freq_Hz"], k_f0=k_of(B["noise_freq_Hz"]),
        k_hi=k_of(hi), dvdd=1e-3, dvin=1e-3, freq=SPEC.conditions["freq_Hz"],
        holds=[("vcm", r["vcm_V"]), ("lo", r["swing_lo_V"]), ("hi", r["swing_hi_V"])])
    (tmp_path / "indep.cir").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "indep.cir"], cwd=tmp_path, capture_output=True,
                         text=True, check=True).stdout
    return {k: float(v) for k, v in re.findall(r"^INDEP (\S+) (\S+)$", out, re.M)}


@pytest.mark.kit
@pytest.mark.parametrize("reading", ["nominal", "tuned"])
def test_extras_against_independent(run, tmp_path, reading):
    _, points, _ = run
    r = points[reading]
    ind = independent(tmp_path, r)
    gmd = r["gmd_uS"] * 1e-6
    # noise: outp carries I2 and I4 whole and a quarter of each of I1, I3, I5, I7 through node A
    # (RA = 1 / 2gm, I4 reads it with gm): 3 inverters' noise, over GMD
    hand = math.sqrt(3 * ind["s_inv_f0"] ** 2) / gmd
    assert r["noise_nV"] == pytest.approx(hand * 1e9, rel=0.05)
    # ... and the thermal floor at the band's top against 4kT gamma gm of those devices:
    # between gamma 2/3 (long channel) and 2.5 (short-channel excess noise)
    floor = math.sqrt(3) * ind["s_inv_top"]
    thermal = 4 * KT * 3 * ind["gm_inv"]
    assert 2 / 3 <= floor ** 2 / thermal <= 2.5
    # PSRR: against DC finite differences of the open outputs (the load does nothing at DC)
    psrr_dc = 20 * math.log10(abs(ind["adm"]) / abs(ind["avdd"]))
    assert r["psrr_dB"] == pytest.approx(psrr_dc, abs=0.5)
    # swing: GMD by AC at the reported ends is 10 % below GMD at vcm
    drop = 1 - B["swing_gmd_drop_pct"] / 100
    assert ind["gmd_lo"] / ind["gmd_vcm"] == pytest.approx(drop, abs=0.02)
    assert ind["gmd_hi"] / ind["gmd_vcm"] == pytest.approx(drop, abs=0.02)
    assert ind["gmd_vcm"] == pytest.approx(gmd, rel=1e-3)
    # THD: ngspice's own fourier on the same waveform, and the fundamental where the spec asks
    assert r["thd_pct"] == pytest.approx(r["thd_fourier_pct"], rel=0.05)
    assert r["thd_fund_vpp"] == pytest.approx(B["thd_vpp"], rel=B["thd_amp_tol_pct"] / 100)


@pytest.mark.kit
def test_thd_falls_at_half_amplitude(run, tmp_path):
    """A weakly nonlinear cell: THD at half the output amplitude is well below THD at full."""
    doc, points, _ = run
    text = (ROOT / "spec" / "gm100u.toml").read_text()
    half = tmp_path / "half.toml"
    half.write_text(re.sub(r"^thd_vpp = .*$", f"thd_vpp = {B['thd_vpp'] / 2}", text, flags=re.M))
    out = tmp_path / "half.json"
    proc = rainv("bench", "inv6", "--corners", "ss", "--temp", "-40", "--tune", "--spec", str(half),
                 "--json", str(out), env={"RAINV_BUILD": str(tmp_path / "build")})
    assert proc.returncode == 1, proc.stderr
    small = {r["reading"]: r for r in json.loads(out.read_text())["results"] if r["binding"]}
    for reading, r in points.items():
        assert small[reading]["thd_fund_vpp"] == pytest.approx(B["thd_vpp"] / 2, rel=0.02)
        assert small[reading]["thd_in_vpp"] == pytest.approx(r["thd_in_vpp"] / 2, rel=0.03)
        assert small[reading]["thd_pct"] < 0.6 * r["thd_pct"], reading


@pytest.mark.kit
def test_tune_ratio_against_two_single_vdd_runs(run, tmp_path):
    doc, points, _ = run
    start, stop, _ = B["tune_sweep_V"]
    gmd = {}
    for vdd in (start, stop):
        out = tmp_path / f"{vdd}.json"
        proc = rainv("bench", "inv6", "--vdd", str(vdd), "--json", str(out),
                     env={"RAINV_BUILD": str(tmp_path / "build")})
        assert proc.returncode == 0, proc.stderr
        (r,) = json.loads(out.read_text())["results"]
        gmd[vdd] = r["gmd_uS"]
    assert points["nominal"]["gmd_tune_ratio"] == pytest.approx(gmd[stop] / gmd[start], rel=1e-6)
    curve = dict(map(tuple, doc["gmd_vs_knob"]))
    assert curve[start] == pytest.approx(gmd[start], rel=1e-6)
    assert curve[stop] == pytest.approx(gmd[stop], rel=1e-6)
    assert curve[1.8] == pytest.approx(points["nominal"]["gmd_uS"], rel=1e-9)


@pytest.mark.kit
def test_plots_and_curve_written_beside_the_results(run):
    _, _, tmp = run
    folder = tmp / "build" / "inv6"
    for name in ("bench-sch.json", "bench-sch.md", "bench-sch.gmd_vs_knob.png",
                 "bench-sch.gmd_vs_knob.csv", "bench-sch.tt_27C_nominal.png",
                 "bench-sch.ss_-40C_tuned.png"):
        assert (folder / name).is_file(), name
    assert (folder / "bench-sch.tt_27C_nominal.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    rows = (folder / "bench-sch.gmd_vs_knob.csv").read_text().split()
    assert rows[0] == "vdd_V,gmd_uS" and len(rows) == 6
