"""THD, noise, PSRR, output swing and GMD across VDD: their arithmetic on known curves, and each
figure against an independent simulation or a hand formula at the nominal point and a tuned
extreme point (ss -40 C)."""
from __future__ import annotations

import json
import math
import re
import subprocess

import numpy as np
import pytest
from jinja2 import Template

from rainv import pdk
from rainv import spec as specmod
from rainv.benches import extras as xb
from rainv.benches import gm
from rainv.cells import inv6
from rainv.errors import RainvError

from .support import CASES, ROOT, rainv

SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")
B = SPEC.benches
K_BOLTZMANN = 1.380649e-23
ZERO_C_K = 273.15

# The benches' conditions as the specification states them, written here a second time on
# purpose.
STATED = {"thd_freq_Hz": 1e6, "thd_vpp": 0.8, "thd_load_ohm": 20e3, "thd_harmonics": 9,
          "thd_amp_tol_pct": 2.0, "noise_freq_Hz": 1e6, "psrr_freq_Hz": 1e3,
          "psrr_load_F": 0.5e-12, "swing_gmd_drop_pct": 10.0, "tune_sweep_V": [1.6, 2.0, 0.1],
          "thd_input_vpp": 0.4}


def test_bench_conditions_match_the_specification():
    for key, value in STATED.items():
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
    thd, fund, amps = xb.thd_from_waveform(t, v, 1e6, 8, 9)
    assert fund == pytest.approx(0.4, rel=1e-9)
    assert thd == pytest.approx(math.hypot(0.004, 0.002) / 0.4 * 100, rel=1e-6)
    # the amplitudes of harmonics 1..9, as the plot shows them
    assert amps == pytest.approx([0.4, 0.004, 0.002, 0, 0, 0, 0, 0, 0], abs=1e-12)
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
    density, total, s_in = xb.input_noise(f, s_out, ac_f, gmd, 1e6, [1e3, 1e8])
    assert density == pytest.approx(1e-7, rel=1e-9)        # 100 nV/rtHz
    assert total == pytest.approx(1e-7 * math.sqrt(1e8 - 1e3), rel=1e-9)
    assert s_in == pytest.approx(np.full_like(f, 1e-7), rel=1e-9)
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


def test_psrr_by_hand_where_the_load_matters():
    """Y = [[3, 1], [1, 3]] uS: the differential drive sees Y11 - Y12 = 2 uS, the VDD drive (the
    same on both outputs) Y11 + Y12 = 4 uS. No load: A_dm = 200 uS / 2 uS = 100, A_vdd = 1 uS /
    4 uS = 1/4, PSRR = 20 log10(400) = 52.04 dB. A load of j 2 uS on each output (C = 2 uS /
    (2 pi 1 kHz) at 1 kHz) adds to both: |A_dm| = 200 / |2 + 2j| = 50 sqrt(2), |A_vdd| =
    1 / |4 + 2j| = 1 / (2 sqrt(5)), PSRR = 20 log10(100 sqrt(10)) = 50.00 dB."""
    y = np.array([[3e-6, 1e-6], [1e-6, 3e-6]], dtype=complex)
    g_d = np.array([100e-6, -100e-6], dtype=complex)
    g_s = np.array([1e-6, 1e-6], dtype=complex)
    freq = 1e3
    c_load = 2e-6 / (2 * math.pi * freq)
    assert xb.psrr_db(g_d, g_s, y, freq, 0.0) == pytest.approx(52.0412, abs=1e-4)
    assert xb.psrr_db(g_d, g_s, y, freq, c_load) == pytest.approx(50.0, abs=1e-9)
    # the load counts once a side: twice the capacitance reads otherwise
    # (|A_dm| = 200 / |2 + 4j|, |A_vdd| = 1 / |4 + 4j|)
    assert xb.psrr_db(g_d, g_s, y, freq, 2 * c_load) == \
        pytest.approx(20 * math.log10(200 / math.hypot(2, 4) * math.hypot(4, 4)), abs=1e-9)


def test_swing_of_a_known_gmd_curve():
    """GMD(v) = 100 uS (1 - ((v - 0.7) / 0.5)^2): 10 % down at v = 0.7 -+ 0.5 sqrt(0.1)."""
    v = np.linspace(0.0, 1.8, 361)
    gmd = 100e-6 * (1 - ((v - 0.7) / 0.5) ** 2)
    dvin = 1e-3
    iout = 5e-6 * (0.7 - v)
    sw, curve_v, curve_gmd = xb.swing(v, iout + gmd * dvin, iout - gmd * dvin, dvin, 0.7, 10.0)
    assert set(sw) == {"swing_lo_V", "swing_hi_V", "swing_Vpp", "iout_lo_uA", "iout_hi_uA"}
    assert curve_v == pytest.approx(v) and curve_gmd == pytest.approx(np.abs(gmd), rel=1e-9)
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
    assert step == pytest.approx(period / B["thd_points_per_period"], rel=1e-12)


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_thd_off_its_amplitude(sign, past):
    """The fundamental 0.01 % of thd_vpp past thd_amp_tol_pct from thd_vpp (above or below) puts
    THD off its condition; 0.01 % inside does not."""
    miss = B["thd_amp_tol_pct"] / 100 + (1e-4 if past else -1e-4)
    fig = {"thd_fund_vpp": B["thd_vpp"] * (1 + sign * miss)}
    assert xb.off_condition(fig, B) == (["thd_pct"] if past else [])


SANE_EXTRAS = {"thd_pct": 0.2, "thd_fund_vpp": 0.8, "noise_nV": 80.0, "noise_int_uV": 400.0,
               "psrr_dB": 40.0, "swing_Vpp": 1.5, "thd_in_pct": 1.2, "thd_in_iout_uApp": 100.0}


@pytest.mark.parametrize("key", ["noise_nV", "swing_Vpp"])
@pytest.mark.parametrize("value,ok", [(-1e-3, False), (0.0, False), (1e-3, True)])
def test_extra_sanity_wants_noise_and_swing(key, value, ok):
    got = xb.sanity({**SANE_EXTRAS, key: value})
    assert got == ("" if ok else "zero noise or zero swing")


@pytest.mark.parametrize("key", list(SANE_EXTRAS))
@pytest.mark.parametrize("value", [None, float("nan"), float("inf")])
def test_extra_sanity_wants_finite_figures(key, value):
    assert xb.sanity(SANE_EXTRAS) == ""
    assert xb.sanity({**SANE_EXTRAS, key: value}) == f"no finite value for {key}"


def _extra_plots(psrr_own: bool) -> dict:
    """Synthetic plots of one point: GMD 100 uS flat, output current noise 10 pA/rtHz flat, a
    0.4 V sine with 1 % third harmonic, the swing curve of test_swing_of_a_known_gmd_curve; PSRR's
    drives as the Gm bench's 3-point sweeps (diff, yp, ym: g = +-100 uS, Y = diag(2, 2) uS) and,
    with psrr_own, as runs of their own at psrr_freq_Hz (g = +-300 uS, Y = [[3, 1], [1, 3]] uS);
    the VDD drive 1 uS on each output."""
    fdc, f0 = SPEC.conditions["dc_freq_Hz"], SPEC.conditions["freq_Hz"]
    lin = lambda p, m: {"frequency": np.array([fdc, (fdc + f0) / 2, f0]),  # noqa: E731
                        "i(vhp)": np.array([p, 0, 0], complex),
                        "i(vhm)": np.array([m, 0, 0], complex)}
    one = lambda p, m: {"frequency": np.array([B["psrr_freq_Hz"]]),  # noqa: E731
                        "i(vhp)": np.array([p], complex), "i(vhm)": np.array([m], complex)}
    ac_f = np.logspace(3, 10, 281)
    noise_f = np.logspace(3, 8, 101)
    t, v = _wave(periods=B["thd_periods"], points=B["thd_points_per_period"],
                 freq=B["thd_freq_Hz"], harmonics={3: 0.004})
    sv = np.linspace(0.0, 1.8, 361)
    gmd = 100e-6 * (1 - ((sv - 0.7) / 0.5) ** 2)
    dvin = B["swing_dvin_V"]
    plots = {"sweep": {"frequency": ac_f, "i(vhp)": np.full_like(ac_f, 1e-4, dtype=complex)},
             "diff": lin(100e-6, -100e-6), "yp": lin(2e-6, 0), "ym": lin(0, 2e-6),
             "pvdd": one(1e-6, 1e-6),
             "noise": {"frequency": noise_f, "onoise_spectrum": np.full_like(noise_f, 1e-11)},
             "thd": {"time": t, "v(outp)": v / 2, "v(outm)": -v / 2},
             "swp": {"v(outp)": sv, "i(vhp)": gmd * dvin},
             "swm": {"v(outp)": sv, "i(vhp)": -gmd * dvin},
             # the held outputs' currents for the input sine: the same wave as 20 uA a side in
             # antiphase, 40 uA of differential fundamental (80 uApp), its 1 % third harmonic
             "thdin": {"time": t, "i(vhp)": v / 0.4 * 20e-6, "i(vhm)": -v / 0.4 * 20e-6}}
    if psrr_own:
        plots.update(pdiff=one(300e-6, -300e-6), pyp=one(3e-6, 1e-6), pym=one(1e-6, 3e-6))
    return plots


@pytest.mark.parametrize("psrr_own", [False, True], ids=["shared", "own"])
def test_extra_figures_and_their_curves(psrr_own):
    """figures() on known plots: PSRR from the Gm bench's sweeps when the deck ran none of its own
    (A_dm = 200 / (2 - 0) = 100, A_vdd = 1 / (2 + 0): PSRR 20 log10(200)), from its own runs when
    it did (A_dm = 600 / (3 - 1) = 300, A_vdd = 1 / (3 + 1): 20 log10(1200)); a mix of the two
    reads 20 log10(600) or 20 log10(400). And the curves behind the figures."""
    b = {**B, "psrr_load_F": 0.0}
    fig, curves = xb.figures(_extra_plots(psrr_own), b, 0.7)
    assert fig["psrr_dB"] == pytest.approx(20 * math.log10(1200 if psrr_own else 200), abs=1e-9)
    assert fig["thd_pct"] == pytest.approx(1.0, rel=1e-6)
    assert fig["thd_fund_vpp"] == pytest.approx(0.8, rel=1e-9)
    assert fig["noise_nV"] == pytest.approx(100, rel=1e-9)
    assert fig["swing_Vpp"] == pytest.approx(math.sqrt(0.1), abs=4e-4)
    assert fig["thd_in_pct"] == pytest.approx(1.0, rel=1e-6)
    assert fig["thd_in_iout_uApp"] == pytest.approx(80.0, rel=1e-9)
    assert set(fig) == set(xb.FIGURES) - {"thd_in_vpp", "thd_fourier_pct", "gmd_tune_ratio",
                                          "thd_in_fourier_pct"}
    assert curves["noise_in"] == pytest.approx(np.full(101, 1e-7), rel=1e-9)
    assert list(curves["harmonics"]) == list(range(1, B["thd_harmonics"] + 1))
    assert curves["harmonic_amp"][:3] == pytest.approx([0.4, 0, 0.004], abs=1e-12)
    assert np.interp(0.7, curves["swing_v"], curves["swing_gmd"]) == pytest.approx(100e-6, rel=1e-9)


def test_psrr_shares_the_gm_sweeps_only_at_their_frequency():
    cond = SPEC.conditions
    assert xb.psrr_shared(B, cond["dc_freq_Hz"])
    assert xb.plots_of(B, cond["dc_freq_Hz"]) == ("pvdd", "noise", "thd", "swp", "swm", "thdin")
    assert not xb.psrr_shared(B, 2 * cond["dc_freq_Hz"])
    assert xb.plots_of(B, 2 * cond["dc_freq_Hz"]) == xb.PLOTS


# --- against independent simulations (kit) ------------------------------------------------------

@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """The nominal point and ss -40 C tuned (a tuned extreme): ss -40 C lies above the tuning
    range, so the tuning gate fails (exit 1) and nothing else does."""
    tmp = tmp_path_factory.mktemp("extras")
    out = tmp / "r.json"
    proc = rainv("bench", "inv6", "--corners", "ss", "--temp", "-40", "--tune", "--json", str(out),
                 env={"RAINV_BUILD": str(tmp / "build")})
    assert proc.returncode == 1, proc.stderr
    assert re.search(r"spec not met: tune_err_pct=[0-9.]+ \(ss -40 C 1\.950 V tuned "
                     r"\(tuning did not reach its target: above\)\)$",
                     proc.stderr.strip()), proc.stderr
    doc = json.loads(out.read_text())
    points = {r["reading"]: r for r in doc["results"] if r["binding"]}
    return doc, points, tmp


# The independent THD transient: a finer time grid than the bench's, settled longer, and ngspice's
# fourier over its last period on a finer interpolation grid than its default.
INDEP_THD = {"points_per_period": 500, "settle_periods": B["thd_settle_periods"] + 2,
             "grid": 1000}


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
    period = 1 / B["thd_freq_Hz"]
    deck = Template((CASES / "indep_extras.cir.j2").read_text()).render(
        lib=pdk.model_lib(), section=pdk.corner_section(r["corner"]), dut=dut, cell="inv6",
        vdd=r["vdd_V"], vcm=r["vcm_V"], temp=r["temp_C"], nfet=pdk.NFET, pfet=pdk.PFET,
        n=inv6._device(s.wn, s.ln, s.nfn), p=inv6._device(s.wp, s.lp, s.nfp), cload=B["psrr_load_F"],
        ports_b=ports(inp="ipb", inm="imb", outp="opb", outm="omb", vdd="vddb", vss="0"),
        ports_c=ports(inp="ipc", inm="imc", outp="opc", outm="omc", vdd="vdd", vss="0"),
        ppd=ppd, f_lo=lo, f_hi=hi, f0=B["noise_freq_Hz"], k_f0=k_of(B["noise_freq_Hz"]),
        dvdd=1e-3, dvin=1e-3, freq=SPEC.conditions["freq_Hz"],
        holds=[("vcm", r["vcm_V"]), ("lo", r["swing_lo_V"]), ("hi", r["swing_hi_V"])],
        ports_d=ports(inp="ipd", inm="imd", outp="opd", outm="omd", vdd="vdd", vss="0"),
        thd_amp=r["thd_in_vpp"] / 4, thd_freq=B["thd_freq_Hz"], thd_load=B["thd_load_ohm"],
        thd_harmonics=B["thd_harmonics"], thd_grid=INDEP_THD["grid"],
        thd_tmax=period / INDEP_THD["points_per_period"],
        thd_stop=(INDEP_THD["settle_periods"] + 1) * period)
    (tmp_path / "indep.cir").write_text(deck)
    out = subprocess.run(pdk.ngspice("indep.cir", tmp_path), cwd=tmp_path, capture_output=True,
                         text=True, check=True).stdout
    values = {k: float(v) for k, v in re.findall(r"^INDEP (\S+) (\S+)$", out, re.M)}
    four = re.search(r"^INDEP fourier$.*?THD: (\S+) %.*?^\s*1\s+\S+\s+(\S+)", out, re.M | re.S)
    values["thd_pct"], values["fund_amp"] = float(four.group(1)), float(four.group(2))
    return values


def rainv_noise_spectrum(build, r: dict) -> tuple[np.ndarray, np.ndarray]:
    """The output current noise of the point, as ngspice wrote it into the bench's raw file (the
    one point of its corner that ran the extra benches in this run)."""
    (raw,) = (build / "inv6" / "bench-sch" / r["corner"]).glob("x*.raw")
    noise = next(p for p in gm.read_plots(raw) if "onoise_spectrum" in p)
    return np.real(noise["frequency"]), np.real(noise["onoise_spectrum"])


@pytest.mark.kit
@pytest.mark.parametrize("reading", ["nominal", "tuned"])
def test_extras_against_independent(run, tmp_path, reading):
    _, points, tmp = run
    r = points[reading]
    ind = independent(tmp_path, r)
    gmd = r["gmd_uS"] * 1e-6
    # noise: outp carries I2 and I4 whole and a quarter of each of I1, I3, I5, I7 through node A
    # (RA = 1 / 2gm, I4 reads it with gm): 3 inverters' noise, over GMD
    hand = math.sqrt(3 * ind["s_inv_f0"] ** 2) / gmd
    assert r["noise_nV"] == pytest.approx(hand * 1e9, rel=0.05)
    # ... integrated over the band by ngspice itself, over GMD (flat across the band)
    assert r["noise_int_uV"] == pytest.approx(math.sqrt(3) * ind["s_inv_int"] / gmd * 1e6, rel=0.05)
    # ... and the thermal floor of the bench's own spectrum at the band's top against 4kT gamma gm
    # of those devices: between gamma 2/3 (long channel) and 2.5 (short-channel excess noise)
    freq, s_out = rainv_noise_spectrum(tmp / "build", r)
    assert freq[-1] == pytest.approx(B["noise_band_Hz"][1], rel=1e-9)
    thermal = 4 * K_BOLTZMANN * (ZERO_C_K + r["temp_C"]) * 3 * ind["gm_inv"]
    assert 2 / 3 <= s_out[-1] ** 2 / thermal <= 2.5
    # PSRR: against DC finite differences of the open outputs (the load does nothing at DC)
    psrr_dc = 20 * math.log10(abs(ind["adm"]) / abs(ind["avdd"]))
    assert r["psrr_dB"] == pytest.approx(psrr_dc, abs=0.5)
    # swing: GMD by AC at the reported ends is 10 % below GMD at vcm
    drop = 1 - B["swing_gmd_drop_pct"] / 100
    assert ind["gmd_lo"] / ind["gmd_vcm"] == pytest.approx(drop, abs=0.02)
    assert ind["gmd_hi"] / ind["gmd_vcm"] == pytest.approx(drop, abs=0.02)
    assert ind["gmd_vcm"] == pytest.approx(gmd, rel=1e-3)
    # ... and the outp current there, out of the cell, by an operating point at each end (a factor
    # of 2, the sign or the two ends swapped would miss by far more)
    assert r["iout_lo_uA"] == pytest.approx(ind["iout_lo"] * 1e6, rel=0.01)
    assert r["iout_hi_uA"] == pytest.approx(ind["iout_hi"] * 1e6, rel=0.01)
    # THD: an independent transient (finer grid, longer settling, another copy of the cell) at
    # the input amplitude the bench found, by ngspice's fourier: THD and the fundamental
    assert r["thd_pct"] == pytest.approx(ind["thd_pct"], rel=0.02)
    assert r["thd_fund_vpp"] == pytest.approx(2 * ind["fund_amp"], rel=0.01)
    # THD: ngspice's own fourier on the same waveform, and the fundamental where the spec asks
    assert r["thd_pct"] == pytest.approx(r["thd_fourier_pct"], rel=0.05)
    assert r["thd_fund_vpp"] == pytest.approx(B["thd_vpp"], rel=B["thd_amp_tol_pct"] / 100)
    # THD at the filter's input: ngspice's fourier of the same current, and its fundamental
    # against the small-signal hand figure 2 GMD vin (inv6 is near linear at 0.4 Vpp: THD about
    # 1 %; its gm rises with the swing, so the fundamental lands a few % above)
    assert r["thd_in_pct"] == pytest.approx(r["thd_in_fourier_pct"], rel=0.05)
    assert r["thd_in_iout_uApp"] == pytest.approx(2 * gmd * B["thd_input_vpp"] * 1e6, rel=0.08)


@pytest.mark.kit
def test_thd_falls_at_half_amplitude(run, tmp_path):
    """A weakly nonlinear cell: THD at half the output amplitude is well below THD at full."""
    doc, points, _ = run
    text = (ROOT / "spec" / "gm100u.toml").read_text()
    half = tmp_path / "half.toml"
    text = re.sub(r"^thd_vpp = .*$", f"thd_vpp = {B['thd_vpp'] / 2}", text, flags=re.M)
    half.write_text(re.sub(r"^thd_input_vpp = .*$", f"thd_input_vpp = {B['thd_input_vpp'] / 2}",
                           text, flags=re.M))
    out = tmp_path / "half.json"
    proc = rainv("bench", "inv6", "--corners", "ss", "--temp", "-40", "--tune", "--spec", str(half),
                 "--json", str(out), env={"RAINV_BUILD": str(tmp_path / "build")})
    assert proc.returncode == 1, proc.stderr
    small = {r["reading"]: r for r in json.loads(out.read_text())["results"] if r["binding"]}
    for reading, r in points.items():
        assert small[reading]["thd_fund_vpp"] == pytest.approx(B["thd_vpp"] / 2, rel=0.02)
        assert small[reading]["thd_in_vpp"] == pytest.approx(r["thd_in_vpp"] / 2, rel=0.03)
        assert small[reading]["thd_pct"] < 0.6 * r["thd_pct"], reading
        # at the input: at half the drive the current's fundamental nears the small-signal
        # 2 GMD vin (inv6's gm grows with the swing: at full drive it lands 4 % above), and the
        # third harmonic (a weakly nonlinear cell: HD3 as the amplitude squared) takes THD to
        # about a quarter
        linear = 2 * r["gmd_uS"] * B["thd_input_vpp"] / 2
        assert small[reading]["thd_in_iout_uApp"] == pytest.approx(linear, rel=0.03)
        assert small[reading]["thd_in_iout_uApp"] < r["thd_in_iout_uApp"] / 2
        assert 0.15 < small[reading]["thd_in_pct"] / r["thd_in_pct"] < 0.4, reading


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
