"""The Gm bench against independent simulations, and its arithmetic on known curves."""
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
from rainv.cli import main
from rainv.errors import RainvError

from .support import CASES

TAN1 = math.tan(math.radians(1.0))


# --- arithmetic on known curves (no kit) --------------------------------------------------------

def test_phase_deviation_of_a_zero():
    """Iout = gm (1 - j f/fz): the phase moves 1 degree at f = fz tan(1 deg)."""
    freq = np.logspace(3, 10, 281)
    fz = 5e9
    values = 1e-4 * (1 - 1j * freq / fz)
    assert gm.phase_deviation_freq(freq, values) == pytest.approx(fz * TAN1, rel=2e-3)
    # the sense does not matter (a lag and a lead of one degree read alike)
    assert gm.phase_deviation_freq(freq, np.conj(values)) == pytest.approx(fz * TAN1, rel=2e-3)
    # a zero ten times higher gives ten times the frequency: catches an edge or a factor
    values10 = 1e-4 * (1 - 1j * freq / (10 * fz))
    assert gm.phase_deviation_freq(freq, values10) == pytest.approx(10 * fz * TAN1, rel=2e-3)


def test_phase_deviation_never_reached_is_nan():
    freq = np.logspace(3, 6, 31)
    assert math.isnan(gm.phase_deviation_freq(freq, np.ones_like(freq) * (1 + 0j)))


def test_subckt_ports_and_device_lookup():
    text = inv6.netlist()
    assert gm.subckt_ports(text, "inv6") == list(inv6.PORTS)
    assert gm.find_device(text, pdk.NFET, "inm", "outp") == "XMN2"
    assert gm.find_device(text, pdk.PFET, "inm", "outp") == "XMP2"


# --- against independent simulations (kit) ------------------------------------------------------

def independent(tmp_path, corner: str, temp: float, vdd: float) -> dict:
    """vcm, idd, gm, gds and capacitances from other analyses than the bench's."""
    dut = tmp_path / "inv6.spice"
    dut.write_text(inv6.netlist())
    quantities, saves = [], []
    for k, inv in enumerate(inv6.INVERTERS):
        for kind, model in (("n", pdk.NFET), ("p", pdk.PFET)):
            name = inv6.device_name(kind, inv.index).lower()
            for param in ("id", "gm", "gds", "cdg", "cgdo"):
                vec = f"@m.x1.{name}.m{model}[{param}]"
                saves.append(vec)
                quantities.append({"name": f"{kind}{inv.index}_{param}", "vec": vec})
    deck = Template((CASES / "indep_gm.cir.j2").read_text()).render(
        lib=pdk.model_lib(), section=pdk.corner_section(corner), dut=dut, cell="inv6",
        vdd=vdd, temp=temp, saves=" ".join(saves), quantities=quantities)
    (tmp_path / "indep.cir").write_text(deck)
    out = subprocess.run(pdk.ngspice("indep.cir", tmp_path), cwd=tmp_path, capture_output=True,
                         text=True, check=True).stdout
    values = dict(re.findall(r"^INDEP (\S+) (\S+)$", out, re.M))
    return {k: float(v) for k, v in values.items()}


CONDITIONS = [("tt", 27.0, 1.8), ("ss", 125.0, 1.9)]


@pytest.fixture(scope="module")
def bench_results(tmp_path_factory):
    """Fixed points only: the nominal point binds (and passes), the seven others are information
    (tt 125 C at 1.8 V fails CMRR at a fixed supply, and must not fail the run)."""
    out = tmp_path_factory.mktemp("bench") / "bench.json"
    rc = main(["bench", "inv6", "--corners", "tt,ss", "--temp", "27,125", "--vdd", "1.8,1.9",
               "--json", str(out)])
    assert rc == 0
    return json.loads(out.read_text())["results"]


@pytest.mark.kit
def test_bench_json_keys(bench_results):
    assert len(bench_results) == 8
    for r in bench_results:
        # the binding point is also read as the cell runs in a filter (rainv.benches.filter)
        assert set(r) == set(gm.KEYS) | (set(gm.filter_keys()) if r["binding"] else set())
        assert r["view"] == "sch" and not r["tuned"]
        assert r["binding"] == ((r["corner"], r["temp_C"], r["vdd_V"]) == ("tt", 27.0, 1.8))


@pytest.mark.kit
@pytest.mark.parametrize("corner,temp,vdd", CONDITIONS)
def test_bench_against_independent(bench_results, tmp_path, corner, temp, vdd):
    got = next(r for r in bench_results
               if (r["corner"], r["temp_C"], r["vdd_V"]) == (corner, temp, vdd))
    ind = independent(tmp_path, corner, temp, vdd)
    two = inv6.GMD_NETS  # the inverter that drives outp from inm
    i2 = next(inv.index for inv in inv6.INVERTERS if (inv.inp, inv.out) == two)
    gm_i2 = ind[f"n{i2}_gm"] + ind[f"p{i2}_gm"]
    gd_i2 = ind[f"n{i2}_gds"] + ind[f"p{i2}_gds"]
    cdg_i2 = sum(abs(ind[f"{k}{i2}_cdg"]) + ind[f"{k}{i2}_cgdo"] for k in "np")
    idd = sum(ind[f"n{inv.index}_id"] for inv in inv6.INVERTERS)

    # vcm: the replica against a DC sweep for the zero of the hold currents
    assert got["vcm_V"] == pytest.approx(ind["vcm"], abs=2e-3)
    # idd: the supply source against the sum of the nfet drain currents
    assert got["idd_uA"] == pytest.approx(idd * 1e6, rel=0.01)
    # GMD from the AC holds against (gmN + gmP)/2 of the operating point (5 %, as specified)
    assert got["gmd_uS"] == pytest.approx(gm_i2 / 2 * 1e6, rel=0.05)
    assert got["gmd_op_uS"] == pytest.approx(gm_i2 / 2 * 1e6, rel=0.01)
    # GCM = 2 gd (Barthelemy et al. 2008, Sect. 3.2, Eq. 3)
    assert got["gcm_uS"] == pytest.approx(2 * gd_i2 * 1e6, rel=0.10)
    assert got["cmrr_dB"] == pytest.approx(20 * math.log10(gm_i2 / 2 / (2 * gd_i2)), abs=1.0)
    # the differential open-loop gain from the slope of a DC transfer, outputs free
    assert got["adiff_dB"] == pytest.approx(20 * math.log10(abs(ind["a0"])), abs=0.5)
    # A0 as Eq. 6 reads it: GMD R0, R0 = 1 / (gds of I2 and I4) at OUT+
    i4 = next(inv.index for inv in inv6.INVERTERS if (inv.inp, inv.out) == ("a", two[1]))
    gd_out = gd_i2 + ind[f"n{i4}_gds"] + ind[f"p{i4}_gds"]
    assert got["a0_dB"] == pytest.approx(20 * math.log10(gm_i2 / 2 / gd_out), abs=0.3)
    # 1-degree phase: drain-gate transcapacitance against gm
    f1 = TAN1 * gm_i2 / (2 * math.pi * cdg_i2)
    assert got["f1deg_MHz"] == pytest.approx(f1 / 1e6, rel=0.10)


@pytest.mark.kit
def test_bench_conditions_follow_spec(tmp_path):
    """The deck sweeps what the spec says, reads GMD where the spec says and tunes VDD inside the
    spec's range to the spec's count of solves."""
    spec = specmod.load()
    c, t = spec.conditions, spec.tuning
    dut = tmp_path / "inv6.spice"
    dut.write_text(inv6.netlist())
    b = spec.benches
    points = [gm.Point(c["corner"], c["temp_C"], c["vdd_V"], "nominal", is_target=True,
                       extras=True, curve=True),
              gm.Point("ss", -40.0, None, "tuned", extras=True)]
    deck = gm.render("inv6", dut, "sch", c["corner"], points, c, {"n": "XMN2", "p": "XMP2"}, t,
                     benches=b)
    # the extra benches at the spec's conditions
    period = 1 / b["thd_freq_Hz"]
    step = period / b["thd_points_per_period"]
    start = b["thd_settle_periods"] * period
    stop = start + (b["thd_periods"] * b["thd_points_per_period"] - 1) * step
    assert f"tran {step!r} {stop!r} {start!r} {step!r}" in deck
    assert f"alter rlp = {b['thd_load_ohm']}" in deck and f"alter rlm = {b['thd_load_ohm']}" in deck
    assert f"let ampin = {b['thd_vpp'] / 2} / (2 * gthd)" in deck
    assert f"fourier {b['thd_freq_Hz']} vd" in deck
    lo, hi = b["noise_band_Hz"]
    assert f"noise v(nout) vip dec {b['noise_points_per_decade']} {lo} {hi}" in deck
    # PSRR at dc_freq_Hz: the transconductances and the output admittance are the first points of
    # the Gm bench's diff, yp and ym sweeps, so of its four drives only VDD runs, once a point
    assert b["psrr_freq_Hz"] == c["dc_freq_Hz"]
    assert deck.count(f"ac lin 1 {b['psrr_freq_Hz']} {b['psrr_freq_Hz']}") == 2 * 1
    # ... at another frequency all four run at every point with the extra benches
    other = {**b, "psrr_freq_Hz": 2 * c["dc_freq_Hz"]}
    deck_other = gm.render("inv6", dut, "sch", c["corner"], points, c, {"n": "XMN2", "p": "XMP2"},
                           t, benches=other)
    assert deck_other.count(f"ac lin 1 {other['psrr_freq_Hz']} {other['psrr_freq_Hz']}") == 2 * 4
    assert f"dc vhp $&lo $&hi {b['swing_step_V']}" in deck
    assert f"alter vip dc = {b['swing_dvin_V'] / 2}" in deck
    for v in (1.6, 1.7, 1.8, 1.9, 2.0):
        assert f"let vddv = {v}\n" in deck
    assert f"ac dec {int(c['ac_points_per_decade'])} {c['ac_start_Hz']} {c['ac_stop_Hz']}" in deck
    assert f"ac lin 3 {c['dc_freq_Hz']} {c['freq_Hz']}" in deck
    # single AC points at freq_Hz: the search's two range ends and its Illinois step, and one a
    # step of the knob's sweep; the target is the last point of the nominal point's diff sweep,
    # read there, not a fresh analysis of its own
    sweep = xb.sweep_values(b["tune_sweep_V"])
    assert deck.count(f"ac lin 1 {c['freq_Hz']} {c['freq_Hz']}") == 3 + len(sweep)
    assert deck.count("let target = mag(i(vhp)[2])") == 1
    assert "echo $&target > target.ready" in deck
    assert f"option temp={c['temp_C']}" in deck and "option temp=-40.0" in deck
    assert f"let vddv = {c['vdd_V']}" in deck
    assert f"let ta = {t['min_V']}" in deck and f"let tb = {t['max_V']}" in deck
    assert f"while nsolve < {t['max_solves']}" in deck
    assert f'.lib "{pdk.corner_library(c["corner"])}" {c["corner"]}' in deck
    assert "set num_threads=1" in deck


def _lin(cond, **traces):
    freq = np.array([cond["dc_freq_Hz"], (cond["dc_freq_Hz"] + cond["freq_Hz"]) / 2,
                     cond["freq_Hz"]])
    return {"frequency": freq, **{k: np.asarray(v, dtype=complex) for k, v in traces.items()}}


def test_figures_read_at_spec_frequencies():
    """figures() reads GMD/GCM at freq_Hz and A0 at dc_freq_Hz: synthetic plots whose values
    differ between the two frequencies tell which one was read."""
    cond = {"freq_Hz": 1e5, "dc_freq_Hz": 1e3}
    sweep_f = np.logspace(3, 10, 281)
    sweep = {"frequency": sweep_f, "i(vhp)": 150e-6 * (1 - 1j * sweep_f / 5e9)}
    # differential drive: 150 uS at freq_Hz, 160 uS at dc_freq_Hz; outputs in antiphase
    diff = _lin(cond, **{"i(vhp)": [160e-6, 0, 150e-6], "i(vhm)": [-160e-6, 0, -150e-6]})
    cm = _lin(cond, **{"i(vhp)": [9e-6, 0, 7.5e-6], "i(vhm)": [9e-6, 0, 7.5e-6]})
    # output admittance: 4 uS on the diagonal, 1 uS across (at dc_freq_Hz)
    yp = _lin(cond, **{"i(vhp)": [4e-6, 0, 0], "i(vhm)": [1e-6, 0, 0]})
    ym = _lin(cond, **{"i(vhp)": [1e-6, 0, 0], "i(vhm)": [4e-6, 0, 0]})
    # the holds at the level: 0.06 uA out of the cell into each, and 0.04 uA more at outp
    op = {"v(cm)": np.array([0.72]), "i(vdd)": np.array([-90e-6]),
          "i(vhp)": np.array([0.10e-6]), "i(vhm)": np.array([0.06e-6])}
    for kind, model in (("n", pdk.NFET), ("p", pdk.PFET)):
        op[gm.op_vector("x1", f"xm{kind}2", model, "gm")] = np.array([150e-6])
        op[gm.op_vector("x1", f"xm{kind}2", model, "gds")] = np.array([1.5e-6])
    plots = {"op": op, "sweep": sweep, "diff": diff, "cm": cm, "yp": yp, "ym": ym}
    fig = gm.figures(plots, {"n": "XMN2", "p": "XMP2"}, cond)
    assert fig["gmd_uS"] == pytest.approx(150, rel=1e-9)
    assert fig["gcm_uS"] == pytest.approx(7.5, rel=1e-9)
    assert fig["cmrr_dB"] == pytest.approx(20 * math.log10(150 / 7.5), abs=1e-6)
    # open outputs: v = -Y^-1 g; a differential g against a differential admittance 4 - 1 = 3 uS
    assert fig["adiff_dB"] == pytest.approx(20 * math.log10(2 * 160 / 3), abs=1e-6)
    # Eq. 6: GMD at dc_freq_Hz (160 uS) times the differential-mode R0 = 1 / (Y11 - Y12) = 1 / 3 uS
    assert fig["a0_dB"] == pytest.approx(20 * math.log10(160 / 3), abs=1e-6)
    assert fig["idd_uA"] == pytest.approx(90)           # supply current counted positive
    assert fig["vcm_V"] == pytest.approx(0.72)
    assert fig["ihold_cm_uA"] == pytest.approx(0.08)   # the mean of the two holds
    assert fig["ihold_off_uA"] == pytest.approx(0.04)  # outp's less outm's
    assert fig["ihold_cm_pct"] == pytest.approx(0.08 / 90 * 100)
    assert fig["gmd_op_uS"] == pytest.approx(150)
    assert fig["gd_op_uS"] == pytest.approx(3.0)
    assert fig["f1deg_MHz"] == pytest.approx(5e9 * TAN1 / 1e6, rel=2e-3)


def test_open_loop_gain_by_hand():
    """v = -Y^-1 g for a 2x2 case worked by hand: Y = [[2, 0], [0, 4]], g = [2, -4] -> v = [-1, 1]."""
    assert gm.open_loop_gain(np.array([2.0, -4.0]), np.array([[2.0, 0], [0, 4.0]])) == \
        pytest.approx(-2.0)


# --- the sense checks of a point's figures, on each side of each limit (no kit) ------------------

SANE = {"vcm_V": 0.72, "idd_uA": 90.0, "gmd_uS": 144.0, "gcm_uS": 6.5, "cmrr_dB": 26.9,
        "a0_dB": 26.9, "adiff_dB": 32.7, "f1deg_MHz": 126.0, "gmd_op_uS": 144.7, "gd_op_uS": 2.4,
        "ihold_cm_uA": 0.0, "ihold_off_uA": 0.0, "ihold_cm_pct": 0.0, "headroom_mV": 200.0}
VDD = 1.8
MV = 1e-3   # how far past or inside a limit the cases sit


def _op(**nodes: float) -> dict:
    """An operating point of node voltages, the supply at VDD."""
    return {"v(vdd)": np.array([VDD]), **{f"v({k})": np.array([v]) for k, v in nodes.items()}}


def test_sane_figures_pass():
    assert set(SANE) == set(gm.FIGURES)
    assert gm.sanity(SANE, _op(cm=0.72, outp=0.72), VDD) == ""


def test_sanity_reads_nodes_not_device_quantities():
    """A saved device quantity (a threshold, -0.12 V for an lvt pfet at a fast hot corner) is no
    node: it does not fail the rail check; a node at that voltage does."""
    op = _op(cm=0.72)
    op["v(@m.x1.xmp2.msky130_fd_pr__pfet_01v8[vth])"] = np.array([-0.118])
    assert gm.sanity(SANE, op, VDD) == ""
    assert "outside the rails" in gm.sanity(SANE, _op(cm=0.72, x=-0.118), VDD)


@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_sanity_rail_margin(side, past):
    """A node may sit RAIL_MARGIN_V outside the rails and no further: 1 mV beyond fails, 1 mV
    short of it passes, below 0 V and above VDD."""
    reach = gm.RAIL_MARGIN_V + (MV if past else -MV)
    v = -reach if side == "below" else VDD + reach
    why = gm.sanity(SANE, _op(**{"x1.x": v}), VDD)
    if past:
        assert why == f"node v(x1.x) at {v:.4g} V lies outside the rails 0..{VDD:g} V"
    else:
        assert why == ""


@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("where", ["past", "at", "inside"])
def test_sanity_vcm_inside_the_rails(side, where):
    """vcm lies strictly between 0 and VDD (no margin): 1 mV past a rail and the rail itself fail,
    1 mV inside passes. The operating point holds no node there, so only this check can tell."""
    rail, inward = (0.0, 1) if side == "below" else (VDD, -1)
    vcm = rail + inward * {"past": -MV, "at": 0.0, "inside": MV}[where]
    why = gm.sanity({**SANE, "vcm_V": vcm}, _op(), VDD)
    if where == "inside":
        assert why == ""
    else:
        assert why == f"vcm {vcm:.4g} V lies outside the rails"


@pytest.mark.parametrize("key,why", [("idd_uA", "supply current"), ("gmd_uS", "GMD is zero")])
@pytest.mark.parametrize("value,ok", [(-MV, False), (0.0, False), (MV, True)])
def test_sanity_positive_figures(key, why, value, ok):
    """Supply current and GMD must be above zero: zero and below fail, just above passes."""
    got = gm.sanity({**SANE, key: value}, _op(), VDD)
    assert (got == "") if ok else got.startswith(why)


@pytest.mark.parametrize("key", gm.FIGURES)
def test_sanity_wants_finite_figures(key):
    assert gm.sanity({**SANE, key: float("nan")}, _op(), VDD) == f"no finite value for {key}"


# --- THD off its amplitude where the bench command gates it (no simulation) --------------------

EXTRAS = {"thd_pct": 0.2, "thd_fourier_pct": 0.2, "thd_fund_vpp": 0.8, "thd_in_vpp": 0.16,
          "noise_nV": 80.0, "noise_int_uV": 400.0, "psrr_dB": 40.0, "swing_Vpp": 1.5,
          "swing_lo_V": 0.1, "swing_hi_V": 1.6, "iout_lo_uA": 6.0, "iout_hi_uA": -8.0,
          "gmd_tune_ratio": 6.0, "thd_in_pct": 0.9, "thd_in_iout_uApp": 115.0,
          "thd_in_fourier_pct": 0.9}


@pytest.mark.kit          # the command looks for the kit and ngspice before it benches
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_thd_off_its_amplitude_fails_the_bench(monkeypatch, tmp_path, capsys, sign, past):
    """The bench's result for a nominal point whose THD meets its row, its fundamental 0.01 % of
    thd_vpp past thd_amp_tol_pct from thd_vpp (above or below): THD was not read at its condition,
    so the command fails on thd_pct (exit 1, the point named); 0.01 % inside, it passes. gm.run is
    replaced by a stub that builds the row as CornerRun.finish does (xb.off_condition)."""
    spec = specmod.load()
    b = spec.benches
    assert EXTRAS["thd_pct"] < spec.row("thd_pct").limit
    miss = b["thd_amp_tol_pct"] / 100 + (1e-4 if past else -1e-4)
    fig = {**SANE, **EXTRAS, "thd_fund_vpp": b["thd_vpp"] * (1 + sign * miss)}
    row = {"corner": "tt", "temp_C": 27.0, "vdd_V": VDD, "ibias_uA": None, "view": "sch",
           "reading": "nominal", "binding": True, "tuned": False, "tune_status": None,
           "tune_solves": None, "tune_err_pct": None, **fig, "thd_corrected": True,
           "off_condition": xb.off_condition(fig, b), "headroom_dev": "XMN2",
           "headroom_exempt": {},
           "levels_V": {"gm": SANE["vcm_V"]}, "notes": {}}
    assert set(row) == set(gm.KEYS)

    def fake_run(*args, **kwargs):
        return gm.BenchRun(results=[row], processes={"tt": 1}, solves={"tt": 0})

    monkeypatch.setattr(gm, "run", fake_run)
    out = tmp_path / "r.json"
    rc = main(["bench", "inv6", "--json", str(out)])
    err = capsys.readouterr().err
    if past:
        assert rc == 1, err
        assert ("spec not met: thd_pct=nan (tt 27 C 1.800 V fixed (not read at its condition))"
                in err)
    else:
        assert rc == 0, err
    (got,) = json.loads(out.read_text())["results"]
    assert got["off_condition"] == (["thd_pct"] if past else [])


def test_lin_plot_at_other_frequencies_is_refused():
    cond = {"freq_Hz": 1e5, "dc_freq_Hz": 1e3}
    bad = {"frequency": np.array([1e3, 2e3, 1e4]), "i(vhp)": np.ones(3, complex),
           "i(vhm)": np.ones(3, complex)}
    plots = {"op": {}, "sweep": {}, "diff": bad, "cm": bad, "yp": bad, "ym": bad}
    with pytest.raises(RainvError, match="runs 1000..10000 Hz, not 1000..100000 Hz"):
        gm.figures(plots, {"n": "XMN2", "p": "XMP2"}, cond)


@pytest.mark.kit
def test_pmos_half_fails_cmrr_and_the_gate_of_the_level(tmp_path, capsys):
    """The fault halves I2's pfet: it breaks the common-mode cancellation of outp (CMRR fails),
    and no input level holds both outputs at once. vcm is found on the benched copy itself (node
    A's inverters are intact, so it stays where the clean cell's is), and there outp's hold
    carries I2's imbalance: a common-mode DC current of half of it (the mean of the two holds)
    and an offset of all of it (their difference), about 2.7 % of the supply current, past the
    gate of the level. The point does not count: the gate and every row fail, each named as not
    read at the cell's own level; the supply current and the gain read there stay near the clean
    cell's, GMD drops with the halved pfet's gm, as it should."""
    out = tmp_path / "fault.json"
    rc = main(["bench", "inv6", "--fault", "pmos_half", "--json", str(out)])
    assert rc == 1
    (r,) = json.loads(out.read_text())["results"]
    err = capsys.readouterr().err
    clean = tmp_path / "clean.json"
    assert main(["bench", "inv6", "--json", str(clean)]) == 0
    (c,) = json.loads(clean.read_text())["results"]
    spec = specmod.load()
    assert not specmod.check(spec.row("cmrr_dB"), r["cmrr_dB"])
    assert r["ihold_off_uA"] == pytest.approx(2 * r["ihold_cm_uA"], rel=1e-3)  # outp's alone
    assert r["ihold_cm_uA"] < 0 and not specmod.check(spec.row(specmod.HOLD_KEY),
                                                      r["ihold_cm_pct"])
    assert abs(c["ihold_cm_uA"]) < 1e-4 and abs(c["ihold_off_uA"]) < 1e-4
    failed = err.split("spec not met:")[1]
    assert f"{specmod.HOLD_KEY}={r['ihold_cm_pct']:.4g}" in failed
    for key in ("gmd_uS", "idd_uA", "cmrr_dB", "a0_dB", "f1deg_MHz"):
        assert f"{key}=nan" in failed, key
    assert failed.count("not read at the cell's own level") >= 5
    for key in ("idd_uA", "a0_dB", "f1deg_MHz"):        # what was read there stays sane
        assert specmod.check(spec.row(key), r[key]), key
    assert r["idd_uA"] == pytest.approx(c["idd_uA"], rel=0.10)
    assert r["a0_dB"] == pytest.approx(c["a0_dB"], abs=1.5)
    assert r["vcm_V"] == pytest.approx(c["vcm_V"], abs=1e-6)


def test_a_stepping_failure_that_the_transient_op_recovers_is_no_failure():
    """ngspice's last way to an operating point (a pseudo-transient from zero) found one: the
    stepping's failure lines before it fail nothing; where it did not, the point fails."""
    points = [gm.Point("tt", 27.0, 1.8, "nominal")]
    head = "rainv: point 0 tt 27 C\nrainv: vdd 1.8\n"
    steps = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
             "Note: Starting source stepping\nWarning: source stepping failed\n"
             "Note: Transient op started\n")
    assert gm._failure(head + steps + "Note: Transient op finished successfully\n", points) is None
    failed = gm._failure(head + steps + "doAnalyses: iteration limit reached\n", points)
    assert failed == (points[0], "Warning: source stepping failed", "1.8")
