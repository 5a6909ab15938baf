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
from rainv.benches import gm
from rainv.cells import inv6
from rainv.cli import main

from .helpers import CASES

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


def test_magnitude_interpolation():
    freq = np.logspace(3, 7, 41)
    values = 1.0 / (1 + 1j * freq / 1e6)
    assert gm._at(freq, values, 1e6) == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert gm._at(freq, values, 2.5e4) == pytest.approx(1.0, rel=1e-3)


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
    out = subprocess.run(["ngspice", "-b", "indep.cir"], cwd=tmp_path, capture_output=True,
                         text=True, check=True).stdout
    values = dict(re.findall(r"^INDEP (\S+) (\S+)$", out, re.M))
    return {k: float(v) for k, v in values.items()}


CONDITIONS = [("tt", 27.0, 1.8), ("ss", 125.0, 1.9)]


@pytest.fixture(scope="module")
def bench_results(tmp_path_factory):
    out = tmp_path_factory.mktemp("bench") / "bench.json"
    rc = main(["bench", "inv6", "--corners", "tt,ss", "--temp", "27,125", "--vdd", "1.8,1.9",
               "--json", str(out)])
    assert rc in (0, 1)
    return json.loads(out.read_text())


@pytest.mark.nokit
def test_bench_json_keys(bench_results):
    assert len(bench_results) == 8
    for r in bench_results:
        assert set(r) == set(gm.KEYS)
        assert r["view"] == "sch"


@pytest.mark.nokit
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
    # GMD from the AC holds against (gmN + gmP)/2 of the operating point (brief: 5 %)
    assert got["gmd_uS"] == pytest.approx(gm_i2 / 2 * 1e6, rel=0.05)
    assert got["gmd_op_uS"] == pytest.approx(gm_i2 / 2 * 1e6, rel=0.01)
    # GCM = 2 gd (Eq. 3 of the reference)
    assert got["gcm_uS"] == pytest.approx(2 * gd_i2 * 1e6, rel=0.10)
    assert got["cmrr_dB"] == pytest.approx(20 * math.log10(gm_i2 / 2 / (2 * gd_i2)), abs=1.0)
    # open-loop gain from the slope of a DC transfer
    assert got["a0_dB"] == pytest.approx(20 * math.log10(abs(ind["a0"])), abs=0.5)
    # 1-degree phase: drain-gate transcapacitance against gm
    f1 = TAN1 * gm_i2 / (2 * math.pi * cdg_i2)
    assert got["f1deg_MHz"] == pytest.approx(f1 / 1e6, rel=0.10)


@pytest.mark.nokit
def test_bench_conditions_follow_spec(tmp_path):
    """The deck sweeps what the spec says and reads GMD where the spec says."""
    spec = specmod.load()
    c = spec.conditions
    dut = tmp_path / "inv6.spice"
    dut.write_text(inv6.netlist())
    deck = gm.render("inv6", dut, "sch", c["corner"], [gm.Condition(c["temp_C"], c["vdd_V"])],
                     c, {"n": "XMN2", "p": "XMP2"})
    assert f"ac dec {int(c['ac_points_per_decade'])} {c['ac_start_Hz']} {c['ac_stop_Hz']}" in deck
    assert f"option temp={c['temp_C']}" in deck
    assert f"alter vdd dc={c['vdd_V']}" in deck
    assert f".lib {pdk.model_lib()} {c['corner']}" in deck
    assert "set num_threads=1" in deck


def test_figures_read_at_spec_frequencies():
    """figures() reads GMD/GCM at freq_Hz and A0 at dc_freq_Hz: a synthetic AC plot with a
    known roll-off tells which frequency was read."""
    freq = np.logspace(3, 10, 281)
    cond = {"freq_Hz": 1e5, "dc_freq_Hz": 1e3}
    pole = 1.0 / (1 + 1j * freq / 1e5)   # |.| = 0.707 at 100 kHz, 1.0 at 1 kHz
    ac = {"frequency": freq, "i(vhp1)": 150e-6 * pole, "i(vhp2)": 7.5e-6 * np.ones_like(pole),
          "v(outp3)": 20 * pole, "v(outm3)": -20 * pole}
    op = {"v(trip)": np.array([0.72]), "i(vs1)": np.array([90e-6])}
    for kind, model in (("n", pdk.NFET), ("p", pdk.PFET)):
        op[gm.op_vector("x1", f"xm{kind}2", model, "gm")] = np.array([150e-6])
    fig = gm.figures(op, ac, {"n": "XMN2", "p": "XMP2"}, cond)
    assert fig["gmd_uS"] == pytest.approx(150 / math.sqrt(2), rel=1e-3)
    assert fig["gcm_uS"] == pytest.approx(7.5, rel=1e-3)
    assert fig["cmrr_dB"] == pytest.approx(20 * math.log10(150 / math.sqrt(2) / 7.5), abs=0.01)
    assert fig["a0_dB"] == pytest.approx(20 * math.log10(40), abs=0.01)
    assert fig["idd_uA"] == pytest.approx(90)
    assert fig["gmd_op_uS"] == pytest.approx(150)


@pytest.mark.nokit
def test_pmos_half_fails_cmrr(tmp_path, capsys):
    out = tmp_path / "fault.json"
    rc = main(["bench", "inv6", "--fault", "pmos_half", "--json", str(out)])
    assert rc == 1
    (r,) = json.loads(out.read_text())
    spec = specmod.load()
    assert not specmod.check(spec.row("cmrr_dB"), r["cmrr_dB"])
    assert "cmrr_dB" in capsys.readouterr().err
