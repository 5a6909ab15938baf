"""The cell as it runs in a filter (rainv.benches.filter): its reading arithmetic on known curves,
and each figure against a simulation of these tests' own or a hand formula: the open outputs'
common mode, the start-up, and the common-mode loop's phase margin by double injection and by
the ringing of a step."""
from __future__ import annotations

import dataclasses
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from rainv import cells, pdk
from rainv import spec as specmod
from rainv.benches import filter as fb
from rainv.benches.gm import read_plots
from rainv.errors import BenchFailed

from .support import CASES, ROOT

SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")
B = SPEC.benches
# Short start-up windows, for runs that read the loop only (the start-up does not move the
# loop's figures: each run of the deck starts from its own operating point).
SHORT = dataclasses.replace(SPEC, benches={**B, "startup_stop_s": 3e-6,
                                           "startup_ends_stop_s": 3e-6})
# Every start-up over the long window (the short window no shorter than the ends' long one: the
# ends run the long window at once), to hold the short-first ends against.
FULL = dataclasses.replace(SPEC, benches={**B, "startup_stop_s": B["startup_ends_stop_s"]})
# A short window of 20 us, whose middle (10 us) the RC cell has not settled by (about 14.3 us):
# its ends run the long window as well.
LATE = dataclasses.replace(SPEC, benches={**B, "startup_stop_s": 20e-6})
# Monte Carlo seeds as rainv.mc makes them: run_seed(1, 0) and run_seed(1, 1).
SEED_A, SEED_B = 100003, 100004
VPAIR_NETS = ("nb", "ref", "tn", "pg", "tc1a", "tc1b", "tc2a", "tc2b")  # vpair's own (vpair.sch)


def planted(name: str, ref: str | None = "ref", loop=None):
    """A cell module for a planted netlist of tests/cases (its ports those of inv6)."""
    return SimpleNamespace(NAME=name, KNOB="vdd", CM_REF=ref, CM_LOOP=loop,
                           CM_LOOP_ABSENT="the planted cell has no common-mode loop")


PLANTED_LOOP = planted("filter_loop", loop=("pg", ("XM3", "XM4")))


def point(temp: float, vdd: float, ibias: float | None = None, seed: int | None = None) -> dict:
    out = {"temp_C": temp, "vdd_V": vdd, "ibias_A": ibias}
    if seed is not None:
        out["seed"] = seed
    return out


def ngspice(folder: Path, deck: str) -> str:
    (folder / "own.cir").write_text(deck)
    return subprocess.run(pdk.ngspice("own.cir", folder), cwd=folder, capture_output=True,
                          text=True, check=True).stdout


def library(folder: Path, corner: str) -> str:
    """The `.lib` line of an own deck (named relative to its folder: ngspice 45 ends a .lib
    path at its first space)."""
    lib = os.path.relpath(pdk.corner_library(corner), folder)
    return f".lib {lib} {pdk.corner_section(corner)}"


# --- arithmetic on known curves (no kit) --------------------------------------------------------

def test_figure_keys():
    assert fb.FIGURES == ("cm_open_mV", "cm_open_at_V", "cm_open_tuned_mV", "cm_ref_off_mV",
                          "startup_us", "startup_ends_us", "startup_ends_at_V", "cm_pm_deg",
                          "cm_ugf_MHz", "cm_loop_dc_dB", "cm_pm_int_deg", "cm_pm_ring_deg",
                          "cm_ring_MHz", "cm_ring_cycles")
    assert set(fb.LOOP_FIGURES) <= set(fb.FIGURES)
    assert set(fb.RING_FIGURES) < set(fb.CHECK_FIGURES) <= set(fb.LOOP_FIGURES)


def test_loop_copy_moves_only_the_receivers_gates():
    text = (CASES / "filter_loop.spice").read_text()
    copy, driver, receiver = fb.loop_copy(text, "filter_loop", "pg", ("XM3", "XM4"))
    assert (driver, receiver) == ("pg", "pgr")
    lines = {line.split()[0]: line.split() for line in copy.splitlines() if line.strip()}
    assert lines[".subckt"][1] == "filter_loop_loop"
    assert lines["XM3"][1:4] == ["outm", "pgr", "vdd"]
    assert lines["XM4"][1:4] == ["outp", "pgr", "vdd"]
    # the driver side keeps pg: the diode, its capacitance and the sense's output
    assert lines["RG"][1:3] == ["vdd", "pg"] and lines["CGD"][1] == "pg"
    assert lines["GF"][1] == "pg"
    assert copy.count("pgr") == 2 and "filter_gload" not in lines
    with pytest.raises(BenchFailed, match="no device XM9"):
        fb.loop_copy(text, "filter_loop", "pg", ("XM3", "XM9"))
    with pytest.raises(BenchFailed, match="no terminal 1 on net ref"):
        fb.loop_copy(text, "filter_loop", "ref", ("XM3",))


def test_cell_nodes_of_a_planted_cell():
    text = (CASES / "filter_loop.spice").read_text()
    assert sorted(fb.cell_nodes(text, "filter_loop")) == ["x1.cm", "x1.pg", "x1.ref"]
    text = (CASES / "filter_ring.spice").read_text()
    assert sorted(fb.cell_nodes(text, "filter_ring")) == ["x1.n3", "x1.ref"]


def test_phase_margin_of_a_second_order_loop():
    """PM = 90 - atan(w/p2) degrees for T = A0 / ((1 + s/p1)(1 + s/p2)) with A0 large, read at
    the interpolated crossing; a loop of positive feedback or one that never reaches 1 has none."""
    freq = np.logspace(3, 10, 281)
    s = 2j * np.pi * freq
    a0, p1, p2 = 1e4, 2 * np.pi * 1e3, 2 * np.pi * 10e6
    t = a0 / ((1 + s / p1) * (1 + s / p2))
    # |T| = 1: (1 + x/p1^2)(1 + x/p2^2) = a0^2, x = w^2
    x = max(np.roots([1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2]).real)
    w = math.sqrt(x)
    hand = 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2))
    got, note = fb.phase_margin(freq, t)
    assert note == ""
    assert got["cm_pm_deg"] == pytest.approx(hand, abs=0.05)
    assert got["cm_ugf_MHz"] == pytest.approx(w / 2 / math.pi / 1e6, rel=2e-3)
    assert got["cm_loop_dc_dB"] == pytest.approx(20 * math.log10(abs(t[0])), abs=1e-9)
    none, note = fb.phase_margin(freq, -t)
    assert none["cm_pm_deg"] is None and "not positive" in note
    none, note = fb.phase_margin(freq, t / 1e5)
    assert none["cm_pm_deg"] is None and "below 1" in note


def test_second_order_margin_of_damping():
    """The textbook pairs (zeta, phase margin) of a second-order loop."""
    for zeta, pm in ((0.1, 11.4), (0.3, 33.3), (0.5, 51.8), (0.6, 59.2), (0.7, 65.2)):
        assert fb.pm_of_zeta(zeta) == pytest.approx(pm, abs=0.1)


def _second_order_step(zeta: float, fn: float, t_step: float, change: float = 2e-3):
    """The step response of a second-order system (no zero), sampled as a transient would be."""
    wn = 2 * math.pi * fn
    wd, sig = wn * math.sqrt(1 - zeta ** 2), zeta * wn
    t = np.concatenate([np.linspace(0, t_step, 50), t_step + np.linspace(1e-12, 3e-6, 6000)])
    tau = np.maximum(t - t_step, 0)
    y = 1 - np.exp(-sig * tau) * (np.cos(wd * tau) + sig / wd * np.sin(wd * tau))
    return t, 0.9 + change * y, wd, sig


def test_ring_reading_of_a_known_step():
    zeta, fn, t_step = 0.2, 30e6, 100e-9
    t, v, wd, sig = _second_order_step(zeta, fn, t_step)
    got, note = fb.ring_reading(t, v, t_step)
    assert got["cm_pm_ring_deg"] == pytest.approx(fb.pm_of_zeta(zeta), abs=0.2)
    assert got["cm_ring_MHz"] == pytest.approx(wd / 2 / math.pi / 1e6, rel=2e-3)
    # within 1 %: the envelope exp(-sig t) / sqrt(1 - zeta^2) meets 1 % at the last peak above it
    tau = t[t > t_step] - t_step
    dev = np.abs(np.exp(-sig * tau) * (np.cos(wd * tau) + sig / wd * np.sin(wd * tau)))
    last = tau[np.nonzero(dev > 0.01)[0][-1]]
    assert got["cm_ring_cycles"] == pytest.approx(last * wd / 2 / math.pi, abs=0.02)
    # a step of the other sign reads the same
    got_down, _ = fb.ring_reading(t, 1.8 - v, t_step)
    assert got_down["cm_pm_ring_deg"] == pytest.approx(got["cm_pm_ring_deg"], abs=1e-6)
    # a first-order settling has no ringing
    tau = np.maximum(t - t_step, 0)
    none, note = fb.ring_reading(t, 0.9 + 2e-3 * (1 - np.exp(-tau / 20e-9)), t_step)
    assert none["cm_pm_ring_deg"] is None and note == "no ringing"


def test_settle_time_interpolates_the_last_crossing():
    t = np.linspace(0, 10e-6, 1001)
    dev = 1.0 * np.exp(-t / 1e-6)
    assert fb.settle_time(t, dev, 1e-3) == pytest.approx(1e-6 * math.log(1e3), rel=1e-3)
    assert fb.settle_time(t, dev, 1e-6) is None
    # the short window's test: within the tolerance at every point from its middle on
    assert fb.settled_late(t, dev, 1e-3, 7e-6) and not fb.settled_late(t, dev, 1e-3, 6e-6)


def test_plan_runs_the_ends_short_first_and_keys_on_the_seed():
    """Every start-up runs a first window of 10 us, the row's window held in reserve, and the
    ends' the long one behind it (their supplies keep their operating points for the deck's
    test); a point at an end's supply shares its runs. One group a seed (and temperature), those
    without one first; points of one seed share everything."""
    short, long = B["startup_stop_s"], B["startup_ends_stop_s"]
    lo, hi = SPEC.tuning["min_V"], SPEC.tuning["max_V"]
    points = [point(27.0, 1.8, seed=SEED_A), point(27.0, 1.8, seed=SEED_B), point(27.0, 1.8),
              point(27.0, 1.7, seed=SEED_A), point(27.0, lo)]
    groups, where = fb.plan(points, SPEC, None)
    assert [g.seed for g in groups] == [None, SEED_A, SEED_B]
    for g in groups:
        assert [(r.vdd, r.stop, r.long) for r in g.startups if r.long] == \
            [(lo, short, long), (hi, short, long)]
        assert all(r.first == fb.STARTUP_FIRST_S < r.stop for r in g.startups)
        assert {s.vdd for s in g.supplies if s.keep_op} == {r.vdd for r in g.startups}
    # the same seed: one group, its runs shared; another seed: none shared
    (ga, _, (own_a, ends_a), _), (gb, _, (own_b, ends_b), _) = where[0], where[1]
    assert where[3][0] is ga and where[3][2][1] == ends_a and ga is not gb
    assert not {id(r) for r in [own_a, *ends_a]} & {id(r) for r in [own_b, *ends_b]}
    # the point at the low end: its own start-up is that end's short run
    g, _, (own, ends), _ = where[4]
    assert g.seed is None and own is ends[0] and own.long == long
    assert [(r.vdd, r.stop) for r in g.startups] == [(1.8, short), (lo, short), (hi, short)]
    # a long window no longer than the short one runs at once
    groups, where = fb.plan([point(27.0, 1.8)], FULL, None)
    assert all(r.long is None and r.stop == long for r in groups[0].startups)


# --- the bench runs (kit) -----------------------------------------------------------------------

# as rainv.mc runs it: the mismatch section and its library ("mm": the corner's mismatch cut)
MM = {"section": pdk.mismatch_section("tt"), "lib": "mm"}
JOBS = {
    # name: (cell, corner, points, spec[, keyword arguments of run]), the longest first
    "ring": ("filter_ring", "tt", [point(27.0, 1.8)], SPEC),
    "vpair_full": ("vpair", "tt", [point(27.0, 1.8)], FULL, {"checks": False, "first_s": None}),
    # Monte Carlo: two seeds and the same seed again, and a point without one, in one deck;
    # each seed in a deck of its own or in the other order
    "mc_vpair": ("vpair", "tt", [point(27.0, 1.8, seed=SEED_A), point(27.0, 1.8, seed=SEED_B),
                                 point(27.0, 1.8), point(27.0, 1.8, seed=SEED_A)], SPEC,
                 {**MM, "checks": False}),
    "mc_inv6": ("inv6", "tt", [point(27.0, 1.8, seed=SEED_A), point(27.0, 1.8, seed=SEED_B),
                               point(27.0, 1.8), point(27.0, 1.8, seed=SEED_A)], SPEC,
                {**MM, "checks": False}),
    "mc_vpair_ba": ("vpair", "tt", [point(27.0, 1.8, seed=SEED_B), point(27.0, 1.8, seed=SEED_A)],
                    SPEC, {**MM, "checks": False}),
    "mc_vpair_a": ("vpair", "tt", [point(27.0, 1.8, seed=SEED_A)], SPEC,
                   {"section": pdk.mismatch_section("tt"), "checks": False}),
    "mc_inv6_a": ("inv6", "tt", [point(27.0, 1.8, seed=SEED_A)], SPEC, {**MM, "checks": False}),
    "vpair_ff": ("vpair", "ff", [point(125.0, 1.629)], SPEC),
    "vpair_tt": ("vpair", "tt", [point(27.0, 1.8)], SPEC),
    # vpair without its compensation capacitors (XC1, XC2 taken out of a netlist copy)
    "vpair_nocc": ("vpair_nocc", "tt", [point(27.0, 1.8)], SPEC),
    "diffpair_tt": ("diffpair", "tt", [point(27.0, 1.8)], SPEC),
    "inv6_tt": ("inv6", "tt", [point(27.0, 1.8)], SPEC),
    "nauta_tt": ("nauta", "tt", [point(27.0, 1.8)], SHORT),
    "vpair_5pF": ("vpair", "tt", [point(27.0, 1.8)],
                  dataclasses.replace(SHORT, benches={**SHORT.benches, "cm_loop_load_F": 5e-12})),
    # the integrating capacitor as the row's load: its margin is the information figure's
    "vpair_int": ("vpair", "tt", [point(27.0, 1.8)],
                  dataclasses.replace(SHORT, benches={**SHORT.benches,
                                                      "cm_loop_load_F": B["cm_loop_int_F"]})),
    # the PSRR bench's load is not the loop's
    "vpair_psrr5pF": ("vpair", "tt", [point(27.0, 1.8)],
                      dataclasses.replace(SHORT, benches={**SHORT.benches, "psrr_load_F": 5e-12})),
    "vpair_three": ("vpair", "tt", [point(27.0, 1.8), point(27.0, 1.7), point(-40.0, 1.8)],
                    SHORT),
    "vpair_18": ("vpair", "tt", [point(27.0, 1.8)], SHORT),
    "vpair_17": ("vpair", "tt", [point(27.0, 1.7)], SHORT),
    "vpair_m40": ("vpair", "tt", [point(-40.0, 1.8)], SHORT),
    "vpair_18_nochecks": ("vpair", "tt", [point(27.0, 1.8)], SHORT, {"checks": False}),
    "rc": ("filter_rc", "tt", [point(27.0, 1.8)], SPEC),
    "rc_full": ("filter_rc", "tt", [point(27.0, 1.8)], FULL, {"first_s": None}),
    "rc_late": ("filter_rc", "tt", [point(27.0, 1.8)], LATE),
    "latch": ("filter_latch", "tt", [point(27.0, 1.8)], SPEC),
    "nolevel": ("filter_nolevel", "tt", [point(27.0, 1.8)], SHORT),
    "loop": ("filter_loop", "tt", [point(27.0, 1.8)], SPEC),
}


def cell_of(name: str):
    if name == "vpair_nocc":
        return cells.get("vpair")
    if name == "filter_loop":
        return PLANTED_LOOP
    if name.startswith("filter_"):
        return planted(name)
    return cells.get(name)


@pytest.fixture(scope="module")
def duts(tmp_path_factory):
    """Each cell's netlist as xschem writes it, and the planted ones."""
    folder = tmp_path_factory.mktemp("duts")
    out = {}
    for name in cells.TOPOLOGIES:
        path = folder / f"{name}.spice"
        path.write_text(cells.get(name).netlist())
        out[name] = path
    for name in ("filter_rc", "filter_latch", "filter_ring", "filter_loop", "filter_nolevel"):
        out[name] = CASES / f"{name}.spice"
    text = cells.get("vpair").netlist()
    bare = "".join(line for line in text.splitlines(keepends=True) if not line.startswith("XC"))
    assert text.count("\nXC") == 2 and "XC" not in bare
    out["vpair_nocc"] = folder / "vpair_nocc.spice"
    out["vpair_nocc"].write_text(bare)
    return out


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory) -> Path:
    """The runs' folder: each job's deck, log and raw files in <name>/."""
    return tmp_path_factory.mktemp("runs")


@pytest.fixture(scope="module")
def runs(duts, run_folder):
    """Every bench run these tests read, four at a time: name -> its results (or the error)."""

    def one(name: str):
        cell, corner, points, spec, *kw = JOBS[name]
        kw = dict(kw[0]) if kw else {}
        try:
            if kw.get("lib") == "mm":
                kw["lib"] = pdk.corner_library(corner, mismatch=True)
            return fb.run(cell_of(cell), duts[cell], "schematic", corner, points, spec,
                          run_folder / name, **kw)
        except Exception as exc:        # handed to the test that reads it
            return exc

    with ThreadPoolExecutor(max_workers=4) as pool:
        done = dict(zip(JOBS, pool.map(one, JOBS)))
    return done


def result(runs, name: str, k: int = 0) -> dict:
    got = runs[name]
    if isinstance(got, Exception):
        raise got
    assert len(got) == len(JOBS[name][2])
    for r in got:
        assert set(fb.FIGURES) <= set(r) and {"na", "notes", "curves"} <= set(r)
        assert all(r[key] is None or isinstance(r[key], float) for key in fb.FIGURES)
    return got[k]


# --- open outputs -------------------------------------------------------------------------------

OWN_LEVEL = """* vpair's own level at each supply: the holds on its outputs, inputs = outputs = v
{lib}
.include {dut}
Vdd vdd 0 1.8
Vv v 0 {guess}
X1 v v outp outm vdd 0 vpair
Vhp outp v 0
Vhm outm v 0
.control
set num_threads=1
option temp={temp}
{sweeps}
quit 0
.endc
.end
"""
OWN_OPEN = """* vpair's open outputs with its inputs at the levels given, X2 loading them
{lib}
.include {dut}
Vdd vdd 0 1.8
Vin inp 0 0
X1 inp inp outp outm vdd 0 vpair
X2 outp outm hp hm vdd 0 vpair
Vhp hp inp 0
Vhm hm inp 0
.control
set num_threads=1
set filetype=binary
set appendwrite
option temp={temp}
save v(outp) v(outm) v(inp) v(x1.ref)
{ops}
quit 0
.endc
.end
"""


@pytest.mark.kit
def test_open_outputs_of_vpair_against_own_dc_deck(runs, duts, tmp_path):
    """vpair at ff 125 C, its tuned 1.629 V and each supply of the sweep, in two decks of this
    test's own: the level, the zero of the holds' common-mode current with inputs = outputs
    (a DC sweep of 20 mV about it in 0.1 mV steps, `meas` between them); then the outputs
    opened, X2 on them, the inputs at that level. The bench solves the same level at every
    supply (to 10 uV), and open there the outputs sit at it (the holds carried no common-mode
    current): under 0.05 mV off at every supply. Its feedback's reference sits 5 to 40 mV above
    the level at 1.629 V (the loop's offset); the bench reports that distance (cm_ref_off_mV)."""
    r = result(runs, "vpair_ff")
    supplies = [1.629] + specmod.sweep_of(B["cm_open_sweep_V"])
    curve = {round(v, 9): (level, vcm) for v, level, vcm in r["curves"]["open"]}
    assert sorted(curve) == sorted(supplies)
    sweeps = "\n".join(
        f"alter vdd dc = {v}\ndc vv {curve[v][0] - 0.01} {curve[v][0] + 0.01} 1e-4\n"
        f"let isum = i(vhp) + i(vhm)\nmeas dc zero when isum=0\necho OWN {v} $&zero\n"
        "destroy all" for v in supplies)
    out = ngspice(tmp_path, OWN_LEVEL.format(lib=library(tmp_path, "ff"), dut=duts["vpair"],
                                             guess=curve[1.629][0], temp=125, sweeps=sweeps))
    own = {float(v): float(x) for v, x in re.findall(r"^OWN (\S+) (\S+)$", out, re.M)}
    assert sorted(own) == sorted(supplies)
    for v in supplies:
        assert curve[v][0] == pytest.approx(own[v], abs=1e-5), v
    ops = "\n".join(f"alter vdd dc = {v}\nalter vin dc = {own[v]}\nop\nwrite open.raw\n"
                     "destroy all" for v in supplies)
    (tmp_path / "open.raw").unlink(missing_ok=True)
    ngspice(tmp_path, OWN_OPEN.format(lib=library(tmp_path, "ff"), dut=duts["vpair"], temp=125,
                                      ops=ops))
    for v, p in zip(supplies, read_plots(tmp_path / "open.raw")):
        vcm = (float(np.real(p["v(outp)"][0])) + float(np.real(p["v(outm)"][0]))) / 2
        assert abs(vcm - own[v]) < 5e-5, v
        assert curve[v][1] - curve[v][0] == pytest.approx(vcm - own[v], abs=2e-5), v
        if v == 1.629:
            ref = float(np.real(p["v(x1.ref)"][0]))
            assert 0.005 < ref - own[v] < 0.04
            assert r["cm_ref_off_mV"] == pytest.approx((own[v] - ref) * 1e3, abs=0.02)
    # the figures: the worst over the sweep and the point's own supply, and the own supply's
    off = {v: abs(vcm - level) * 1e3 for v, (level, vcm) in curve.items()}
    worst = max(off, key=off.get)
    assert r["cm_open_mV"] == pytest.approx(off[worst]) and r["cm_open_mV"] < 0.05
    assert r["cm_open_at_V"] == pytest.approx(worst)
    assert r["cm_open_tuned_mV"] == pytest.approx(off[1.629])
    assert r["off_condition"] == [] and r["levels"]["open"] == pytest.approx(own[1.629], abs=1e-5)


@pytest.mark.kit
def test_open_outputs_of_inv6_sit_at_its_trip_point(runs, duts, tmp_path):
    """inv6 at tt 27 C: an E source holds the inputs at the outputs' common mode, so the op
    solves for the trip point itself; the bench's level there, and no offset."""
    r = result(runs, "inv6_tt")
    deck = "\n".join([
        "* open outputs of inv6, inputs following the outputs", library(tmp_path, "tt"),
        f".include {duts['inv6']}", "Vdd vdd 0 1.8", "Ein inp 0 vol='(v(outp) + v(outm)) / 2'",
        "X1 inp inp outp outm vdd 0 inv6", ".control", "set num_threads=1",
        "set filetype=binary", "option temp=27", "save v(outp) v(outm) v(inp)", "op",
        "write open.raw", ".endc", ".end", ""])
    ngspice(tmp_path, deck)
    p = read_plots(tmp_path / "open.raw")[0]
    trip = float(np.real(p["v(inp)"][0]))
    assert 0.6 < trip < 0.8                          # an nfet/pfet trip point at 1.8 V
    level = {round(v, 9): lv for v, lv, _ in r["curves"]["open"]}[1.8]
    assert level == pytest.approx(trip, abs=1e-5)
    assert r["cm_open_tuned_mV"] < 0.01 and r["cm_open_mV"] < 0.01
    assert r["na"] and "cm_open_mV" not in r["na"]


# --- start-up -----------------------------------------------------------------------------------

@pytest.mark.kit
def test_startup_of_vpair_with_half_the_step(runs, duts, tmp_path):
    """The same start-up in a deck of these tests' own: vpair at tt 27 C, 1.8 V, its inputs at
    the level the bench read it at (test_open_outputs_of_vpair_against_own_dc_deck holds the
    level to a deck of its own), half the bench's largest step. Its
    tolerances are tight (reltol 1e-6, trtol 1): at ngspice's defaults the solution is good to
    about 1 mV, the tolerance the start-up is read to, and the figure wanders by 3 % with the
    step."""
    r = result(runs, "vpair_tt")
    level = {round(v, 9): lv for v, lv, _ in r["curves"]["open"]}[1.8]
    assert r["levels"]["startup"] == pytest.approx(level, abs=1e-12)
    nodes = ["inp", "inm", "outp", "outm"] + [f"x1.{n}" for n in VPAIR_NETS]
    ramp, stop = B["startup_ramp_s"], B["startup_stop_s"]
    step = fb.STARTUP_MAX_STEP_S / 2
    deck = "\n".join([
        "* vpair from zero", library(tmp_path, "tt"), f".include {duts['vpair']}",
        f"Vdd vdd 0 dc 1.8 pwl(0 0 {ramp} 1.8)",
        f"Vlev lev 0 dc {level} pwl(0 0 {ramp} {level})",
        "Vip inp lev 0", "Vim inm lev 0", "X1 inp inm outp outm vdd 0 vpair",
        "X2 outp outm hp hm vdd 0 vpair", "Vhp hp lev 0", "Vhm hm lev 0",
        ".control", "set num_threads=1", "set filetype=binary",
        f"save {' '.join(f'v({n})' for n in nodes)}",
        "option temp=27", "op", "write op.raw", "destroy all",
        "option reltol=1e-6 trtol=1", f"tran {step} {stop} 0 {step} uic", "write tran.raw",
        ".endc", ".end", ""])
    ngspice(tmp_path, deck)
    op, tran = read_plots(tmp_path / "op.raw")[0], read_plots(tmp_path / "tran.raw")[0]
    t = np.real(tran["time"])
    worst = np.max([np.abs(np.real(tran[f"v({n})"]) - np.real(op[f"v({n})"][0]))
                    for n in nodes], axis=0)
    k = np.nonzero(worst > B["startup_tol_V"])[0][-1]
    assert k < len(t) - 1                          # it settles
    own = t[k] + (t[k + 1] - t[k]) * (worst[k] - B["startup_tol_V"]) / (worst[k] - worst[k + 1])
    assert ramp < own < 5e-6
    # within 1 % (the bench's 5 ns step against 2.5 ns, each crossing interpolated)
    assert r["startup_us"] == pytest.approx(own * 1e6, rel=0.01)
    assert "startup_us" not in r["notes"]
    # the curve is the bench's worst deviation on its own time axis (us): the first window's,
    # settled by its middle
    time_us, dev = r["curves"]["startup"]
    assert time_us[-1] == pytest.approx(fb.STARTUP_FIRST_S * 1e6) and dev[-1] < B["startup_tol_V"]


def rc_settle(vdd: float) -> float:
    """The RC cell's start-up time (us) by hand (tests/cases/filter_rc.spice): its outputs follow
    ref, half the supply."""
    rc, tr, tol = 2e-6, B["startup_ramp_s"], B["startup_tol_V"]
    dv = vdd / 2 * rc / tr * (1 - math.exp(-tr / rc))
    return (tr + rc * math.log(dv / tol)) * 1e6


@pytest.mark.kit
def test_startup_of_an_rc_matches_the_hand_formula(runs):
    r = result(runs, "rc")
    assert r["startup_us"] == pytest.approx(rc_settle(1.8), rel=0.005)
    # the ends: the worse of 1.60 V and 1.95 V is the higher supply (its lag dV is larger)
    assert rc_settle(1.95) - rc_settle(1.6) > 0.3
    assert r["startup_ends_at_V"] == pytest.approx(SPEC.tuning["max_V"])
    assert r["startup_ends_us"] == pytest.approx(rc_settle(1.95), rel=0.005)
    assert not r["notes"].get("startup_us") and not r["notes"].get("startup_ends_us")


def _tail(r: dict) -> np.ndarray:
    time_us, dev = r["curves"]["startup"]
    return dev[time_us > 0.9 * time_us[-1]]


@pytest.mark.kit
def long_windows(run_folder: Path, name: str) -> list[str]:
    """The long start-up windows a job's deck ran (the ends' second pass)."""
    return sorted(p.name for p in (run_folder / name).glob("sul*.raw"))


@pytest.mark.kit
def test_a_latch_never_settles(runs, run_folder):
    """The cross-coupled pair wakes in the state the DC solver did not choose and rests there:
    every start-up figure is its window's end, and the row fails by its figure. The ends' short
    windows do not settle: both ran the long one."""
    r = result(runs, "latch")
    assert r["startup_us"] == B["startup_stop_s"] * 1e6
    assert r["startup_ends_us"] == B["startup_ends_stop_s"] * 1e6
    assert r["notes"]["startup_us"] == f"not settled in {B['startup_stop_s'] * 1e6:g} us"
    assert r["notes"]["startup_ends_us"] == (f"not settled in 250 us at {SPEC.tuning['min_V']:g} "
                                             f"V; not settled in 250 us at "
                                             f"{SPEC.tuning['max_V']:g} V")
    assert len(long_windows(run_folder, "latch")) == 2
    tail = _tail(r)
    assert tail.min() > 0.5                       # far from the operating point ...
    assert np.ptp(tail) < 1e-3                    # ... and at rest: another stable state


@pytest.mark.kit
def test_an_oscillator_never_settles(runs, run_folder):
    r = result(runs, "ring")
    assert r["startup_us"] == B["startup_stop_s"] * 1e6
    assert r["startup_ends_us"] == B["startup_ends_stop_s"] * 1e6
    assert "not settled" in r["notes"]["startup_us"]
    assert r["notes"]["startup_ends_us"].count("not settled in 250 us") == 2
    assert len(long_windows(run_folder, "ring")) == 2
    assert np.ptp(_tail(r)) > 0.3                 # still swinging at the window's end


@pytest.mark.kit
@pytest.mark.parametrize("name", ["rc", "vpair_tt"])
def test_settled_ends_read_the_short_window_as_the_long_one(runs, run_folder, name):
    """The RC cell and vpair settle in a few us: every start-up's first window (10 us) has settled
    by its middle, no longer window runs, and the figures are those of every start-up over
    250 us (a run without the first window; they came out equal to the last digit: the transient
    to 10 us does not depend on the window)."""
    short, full = result(runs, name), result(runs, {"rc": "rc_full",
                                                    "vpair_tt": "vpair_full"}[name])
    assert long_windows(run_folder, name) == []
    assert not list((run_folder / name).glob("su[0-9]*[0-9].raw"))     # no row window ran
    assert short["startup_ends_us"] == pytest.approx(full["startup_ends_us"], rel=0.005)
    assert short["startup_ends_at_V"] == full["startup_ends_at_V"]
    assert short["startup_us"] == pytest.approx(full["startup_us"], rel=0.005)
    assert "startup_ends_us" not in short["notes"] and "startup_ends_us" not in full["notes"]
    # the full run's windows are all 250 us
    time_us, _ = full["curves"]["startup"]
    assert time_us[-1] == pytest.approx(B["startup_ends_stop_s"] * 1e6)


@pytest.mark.kit
def test_an_end_settled_late_in_the_short_window_runs_the_long_one(runs, run_folder):
    """A short window of 20 us: the RC cell settles at about 14.3 us, after its middle; both
    ends run the long window and read the hand formula there, as with the 40 us window."""
    r = result(runs, "rc_late")
    assert rc_settle(1.95) > 10 and rc_settle(1.6) > 10
    assert len(long_windows(run_folder, "rc_late")) == 2
    assert r["startup_ends_us"] == pytest.approx(rc_settle(1.95), rel=0.005)
    assert r["startup_ends_us"] == pytest.approx(result(runs, "rc")["startup_ends_us"], rel=1e-6)
    assert r["startup_us"] == pytest.approx(rc_settle(1.8), rel=0.005)
    assert not r["notes"].get("startup_us") and not r["notes"].get("startup_ends_us")


# --- the common-mode loop -----------------------------------------------------------------------

# The planted loop (tests/cases/filter_loop.spice): gml, R0, gmf, gmg, the gate capacitance of
# each load, the diode side's, the output's own; the bench adds cm_loop_load_F to each output.
LOOP = {"gml": 200e-6, "r0": 100e3, "gmf": 200e-6, "gmg": 100e-6, "cg": 0.1e-12,
        "cgd": 0.1e-12, "co": 0.1e-12}


def loop_by_hand(load: float) -> dict:
    """T(s) = gml R0 gmf / ((1 + s R0 Co) (gmg + s (Cgd + 2 Cg))): two real poles. Its margin
    at |T| = 1, and the closed loop's poles s^2 + (p1 + p2) s + p1 p2 (1 + A0) with the step
    response they give the output's common mode (a zero at p2)."""
    c = LOOP
    a0 = c["gml"] * c["r0"] * c["gmf"] / c["gmg"]
    p1 = 1 / (c["r0"] * (c["co"] + load))
    p2 = c["gmg"] / (c["cgd"] + 2 * c["cg"])
    x = max(np.roots([1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2]).real)
    w = math.sqrt(x)
    wn = math.sqrt(p1 * p2 * (1 + a0))
    zeta = (p1 + p2) / (2 * wn)
    wd, sig = wn * math.sqrt(1 - zeta ** 2), zeta * wn
    tau = np.linspace(0, 2e-6, 400001)
    y = (1 - np.exp(-sig * tau) * (np.cos(wd * tau) + sig / wd * np.sin(wd * tau))
         + wn ** 2 / (p2 * wd) * np.exp(-sig * tau) * np.sin(wd * tau))
    last = tau[np.nonzero(np.abs(y - 1) > fb.RING_SETTLE)[0][-1]]
    return {"pm": 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2)),
            "ugf_MHz": w / 2 / math.pi / 1e6, "dc_dB": 20 * math.log10(a0),
            "ring_pm": fb.pm_of_zeta(zeta), "ring_MHz": wd / 2 / math.pi / 1e6,
            "cycles": last * wd / 2 / math.pi}


@pytest.mark.kit
def test_double_injection_on_a_loop_with_a_known_margin(runs):
    hand = loop_by_hand(B["cm_loop_load_F"])
    assert 30 < hand["pm"] < 50
    r = result(runs, "loop")
    assert r["cm_pm_deg"] == pytest.approx(hand["pm"], abs=1.0)
    assert r["cm_ugf_MHz"] == pytest.approx(hand["ugf_MHz"], rel=0.01)
    assert r["cm_loop_dc_dB"] == pytest.approx(hand["dc_dB"], abs=0.05)
    # the step: the closed loop's poles, read from the ringing
    assert r["cm_pm_ring_deg"] == pytest.approx(hand["ring_pm"], abs=1.0)
    assert r["cm_ring_MHz"] == pytest.approx(hand["ring_MHz"], rel=0.02)
    assert r["cm_ring_cycles"] == pytest.approx(hand["cycles"], abs=0.15)
    assert r["na"] == [] and r["notes"] == {}
    freq, t = r["curves"]["loop"]
    assert len(freq) >= 7 * 40 and np.real(t[0]) > 0


@pytest.mark.kit
def test_a_voltage_injection_alone_misses_the_margin(runs, tmp_path):
    """The same loop broken by this test's own copy (the loads' gates on pgr) and a voltage
    injection alone: Tv = -v(pg)/v(pgr) counts the gates' admittance against the diode's, which
    are comparable near the crossing, and overstates the margin by tens of degrees."""
    hand = loop_by_hand(B["cm_loop_load_F"])
    text = (CASES / "filter_loop.spice").read_text()
    text = text.replace("XM3 outm pg ", "XM3 outm pgr ").replace("XM4 outp pg ", "XM4 outp pgr ")
    (tmp_path / "broken.spice").write_text(text.replace(".subckt filter_loop ",
                                                        ".subckt broken "))
    deck = "\n".join([
        "* the planted loop, voltage injection alone", ".include broken.spice", "Vdd vdd 0 1.8",
        "Ein inp 0 x1.ref 0 1", "X1 inp inp outp outm vdd 0 broken",
        f"CLP outp 0 {B['cm_loop_load_F']}", f"CLM outm 0 {B['cm_loop_load_F']}",
        "Vz x1.pgr x1.pg dc 0 ac 1", ".control", "set num_threads=1", "set filetype=binary",
        "ac dec 40 1k 10G", "write ac.raw", ".endc", ".end", ""])
    ngspice(tmp_path, deck)
    p = read_plots(tmp_path / "ac.raw")[0]
    freq = np.real(p["frequency"])
    tv = -p["v(x1.pg)"] / p["v(x1.pgr)"]
    k = np.nonzero(np.abs(tv) < 1)[0][0]
    phase = np.degrees(np.unwrap(np.angle(tv)))
    single = 180 + np.interp(0, -np.log(np.abs(tv[k - 1:k + 1])), phase[k - 1:k + 1])
    assert single - hand["pm"] > 20
    assert result(runs, "loop")["cm_pm_deg"] == pytest.approx(hand["pm"], abs=1.0)


@pytest.mark.kit
def test_a_loop_that_rings_against_its_ringing(runs):
    """vpair without its compensation capacitors (a netlist copy, XC1 and XC2 taken out): its two
    poles close under 37 dB of loop gain leave 35 to 50 degrees (42 to 44 in earlier
    measurements), and the loop rings. Both readings of the loop: the ringing maps the closed
    loop's damping to the margin of a second-order loop; the cell's loop has a third pole (the
    sense pairs' tails, the pair's tail) that damps the closed loop less than the margin at the
    crossing says: the two agree within 25 % (the planted two-pole loop, where the mapping is
    exact but for the finite DC gain, within 1 degree). A factor of 2 or a sign is far
    outside."""
    r = result(runs, "vpair_nocc")
    assert 35 < r["cm_pm_deg"] < 50 and 30 < r["cm_pm_ring_deg"] < 55
    assert r["cm_pm_ring_deg"] == pytest.approx(r["cm_pm_deg"], rel=0.25)
    # the ringing's frequency is the crossing's (a loop with little margin rings at it)
    assert r["cm_ring_MHz"] == pytest.approx(r["cm_ugf_MHz"], rel=0.2)
    assert 30 < r["cm_loop_dc_dB"] < 42
    assert r["cm_ring_cycles"] > 1 and r["na"] == []


@pytest.mark.kit
@pytest.mark.parametrize("name", ["vpair_tt", "diffpair_tt"])
def test_the_compensation_raises_the_margin(runs, name):
    """The pair cells' loops with their capacitors from each output to pg (rainv/cells/vpair.py):
    over 80 degrees at tt 27 C (86.9 at least over the 15 tuned points in `rainv compare`),
    vpair's above the same cell's without them by over 30 degrees at the same loop gain and
    crossing within 30 % (the capacitors add a zero below the crossing, not gain); a
    common-mode step then settles within 1 % before a tenth of its residue's cycle, where the
    bare loop rings for more than one."""
    r = result(runs, name)
    assert 80 < r["cm_pm_deg"] < 100
    assert r["cm_pm_ring_deg"] > 60 and r["cm_ring_cycles"] < 0.1
    if name == "vpair_tt":
        bare = result(runs, "vpair_nocc")
        assert r["cm_pm_deg"] > bare["cm_pm_deg"] + 30
        assert r["cm_loop_dc_dB"] == pytest.approx(bare["cm_loop_dc_dB"], abs=0.1)
        assert r["cm_ugf_MHz"] == pytest.approx(bare["cm_ugf_MHz"], rel=0.3)


@pytest.mark.kit
def test_vpair_loop_at_ff_125(runs):
    """At ff 125 C (1.629 V, by its tuned 1.624 V) vpair's feedback keeps its devices saturated
    (its level some 20 mV below ref): its loop gain 2 to 10 dB under that at tt 27 C (31.5 against
    36.8 dB in `rainv compare`) and its margin above 80 degrees."""
    r = result(runs, "vpair_ff")
    tt = result(runs, "vpair_tt")
    assert 80 < r["cm_pm_deg"] < 100
    assert tt["cm_loop_dc_dB"] - 10 < r["cm_loop_dc_dB"] < tt["cm_loop_dc_dB"] - 2


@pytest.mark.kit
def test_a_larger_load_keeps_the_margin(runs):
    """cm_loop_load_F 5 pF on each output instead of 0.5 pF puts the outputs' pole ten times
    lower; the compensated loop keeps its margin (80 to 100 degrees) and its loop gain, and
    crosses lower."""
    small, large = result(runs, "vpair_tt"), result(runs, "vpair_5pF")
    assert 80 < large["cm_pm_deg"] < 100
    assert large["cm_ugf_MHz"] < small["cm_ugf_MHz"]
    assert large["cm_loop_dc_dB"] == pytest.approx(small["cm_loop_dc_dB"], abs=0.1)


@pytest.mark.kit
def test_the_margin_at_the_integrating_capacitor_and_the_loop_s_own_load(runs):
    """The margin at the gyrator's integrating capacitor (cm_loop_int_F, information) is the
    row's margin of a run whose loop load is that capacitor, to the digit; the row's own load
    is cm_loop_load_F, not the PSRR bench's psrr_load_F (moving it to 5 pF moves no loop
    figure). 10 pF a side lowers the outputs' pole twenty times: the compensated loop keeps
    more than 60 degrees there too."""
    own, at_int = result(runs, "vpair_18"), result(runs, "vpair_int")
    assert own["cm_pm_int_deg"] == pytest.approx(at_int["cm_pm_deg"], abs=1e-6)
    assert at_int["cm_pm_deg"] > 60 and own["cm_pm_deg"] > 60
    psrr = result(runs, "vpair_psrr5pF")
    for key in ("cm_pm_deg", "cm_ugf_MHz", "cm_loop_dc_dB", "cm_pm_ring_deg", "cm_pm_int_deg"):
        assert psrr[key] == pytest.approx(own[key], abs=1e-6), key


@pytest.mark.kit
@pytest.mark.parametrize("name", ["inv6_tt", "nauta_tt"])
def test_inverter_cells_have_no_loop(runs, name):
    r = result(runs, name)
    cell = cells.get(name.split("_")[0])
    assert cell.CM_LOOP is None
    for key in fb.LOOP_FIGURES:
        assert r[key] is None and key in r["na"]
    assert r["notes"]["cm_pm_deg"] == cell.CM_LOOP_ABSENT
    assert r["curves"]["loop"] is None
    for key in ("cm_open_mV", "startup_us", "startup_ends_us"):
        assert r[key] is not None and key not in r["na"]


@pytest.mark.kit
def test_points_of_one_deck_read_as_in_decks_of_their_own(runs):
    """Three points in one deck (two temperatures, two supplies) against each in its own."""
    for k, alone in enumerate(("vpair_18", "vpair_17", "vpair_m40")):
        shared, own = result(runs, "vpair_three", k), result(runs, alone)
        for key in fb.FIGURES:
            assert shared[key] == pytest.approx(own[key], rel=1e-4, abs=1e-6), (alone, key)
        assert np.asarray(shared["curves"]["open"]) == pytest.approx(
            np.asarray(own["curves"]["open"]), abs=1e-7)
    # the first point's loop as in the run with the full start-up windows
    assert result(runs, "vpair_18")["cm_pm_deg"] == \
        pytest.approx(result(runs, "vpair_tt")["cm_pm_deg"], abs=1e-4)


# --- Monte Carlo runs ---------------------------------------------------------------------------

def same(a: dict, b: dict) -> None:
    """Bit for bit: every figure, "na", "notes" and the curves."""
    assert {k: a[k] for k in fb.FIGURES} == {k: b[k] for k in fb.FIGURES}
    assert a["na"] == b["na"] and a["notes"] == b["notes"]
    assert np.array_equal(np.asarray(a["curves"]["open"]), np.asarray(b["curves"]["open"]))
    for x, y in zip(a["curves"]["startup"], b["curves"]["startup"]):
        assert np.array_equal(x, y)
    if a["curves"]["loop"] is None:
        assert b["curves"]["loop"] is None
    else:
        for x, y in zip(a["curves"]["loop"], b["curves"]["loop"]):
            assert np.array_equal(x, y)


def levels(r: dict) -> np.ndarray:
    """The level and the outputs' common mode at each supply of the open-output sweep."""
    return np.asarray(r["curves"]["open"])[:, 1:]


@pytest.mark.kit
@pytest.mark.parametrize("cell", ["vpair", "inv6"])
def test_each_seed_reads_its_own_draw(runs, run_folder, cell):
    """tt 27 C 1.8 V with the mismatch section: seeds A and B, no seed, and A again in one deck.
    Two seeds read two dies, neither the one a point without a seed reads (the draw of the deck's
    parse): their levels and open outputs move by millivolts. The same seed twice reads the
    same die, bit for bit: in one deck (the two points share its runs), alone in a deck of its
    own (run without `lib`: the default is the mismatch section's library), and read after
    another seed (vpair, B then A)."""
    a, b, none, a_again = (result(runs, f"mc_{cell}", k) for k in range(4))
    for x, y in ((a, b), (a, none), (b, none)):
        assert np.max(np.abs(levels(x) - levels(y))) > 1e-4
        assert x["startup_us"] != y["startup_us"]
    same(a, a_again)
    same(a, result(runs, f"mc_{cell}_a"))
    if cell == "vpair":
        assert a["cm_pm_deg"] != b["cm_pm_deg"] and a["cm_open_mV"] != b["cm_open_mV"]
        same(b, result(runs, "mc_vpair_ba", 0))
        same(a, result(runs, "mc_vpair_ba", 1))
    # the deck: the point without a seed first, then one draw a seed, each before its runs
    deck = (run_folder / f"mc_{cell}" / "filter.cir").read_text()
    marks = re.findall(r"^echo rainv: temp \S+(?: seed (\d+))?$", deck, re.M)
    assert marks == ["", str(SEED_A), str(SEED_B)]
    assert deck.count("\nsetseed ") == 2 and deck.count("\nreset\n") == 2
    alone = (run_folder / f"mc_{cell}_a" / "filter.cir").read_text()
    assert re.search(rf"^\.lib \S+{pdk.mismatch_section('tt')}\.lib\.spice\" "
                     rf"{pdk.mismatch_section('tt')}$", alone, re.M)


@pytest.mark.kit
def test_the_seed_draws_the_gm_benchs_die_for_x1(runs, duts, tmp_path):
    """X1 is the deck's first instance: under one seed its devices draw what the one instance
    of a deck holding the cell alone (as the Gm bench's) draws, so a Monte Carlo run reads the
    same die in both benches. The level the filter bench solved on seed A's die at 1.8 V is the
    zero of the holds' common-mode current of this test's own deck of X1 alone under seed A (to
    10 uV, its sweep's 0.1 mV steps with `meas` between them); seed B's level is tenths of a mV
    or more away from it."""

    def level(r: dict) -> float:
        return {round(v, 9): lv for v, lv, _ in r["curves"]["open"]}[1.8]

    a, b = result(runs, "mc_vpair", 0), result(runs, "mc_vpair", 1)
    mm = pdk.mismatch_section("tt")
    lib = os.path.relpath(pdk.corner_library("tt", mismatch=True), tmp_path)
    deck = "\n".join([
        "* vpair alone under seed A", f".lib {lib} {mm}", f".include {duts['vpair']}",
        "Vdd vdd 0 1.8", f"Vv v 0 {level(a)}", "X1 v v outp outm vdd 0 vpair", "Vhp outp v 0",
        "Vhm outm v 0", ".control", "set num_threads=1", f"setseed {SEED_A}", "reset",
        "option temp=27", f"dc vv {level(a) - 0.01} {level(a) + 0.01} 1e-4",
        "let isum = i(vhp) + i(vhm)", "meas dc zero when isum=0", "echo OWN $&zero",
        ".endc", ".end", ""])
    own = float(re.search(r"^OWN (\S+)$", ngspice(tmp_path, deck), re.M).group(1))
    assert level(a) == pytest.approx(own, abs=1e-5)
    assert abs(level(b) - own) > 1e-4


@pytest.mark.kit
def test_without_checks_the_ringing_is_not_read(runs, run_folder):
    """checks=False: no step runs, no loop at the integrating capacitor; their figures are None
    and not in "na" (not read, not inapplicable), every other figure as with the checks. A cell
    without a loop still lists all its loop keys in "na"."""
    r, full = result(runs, "vpair_18_nochecks"), result(runs, "vpair_18")
    for key in fb.CHECK_FIGURES:
        assert r[key] is None and full[key] is not None
    assert r["na"] == [] and "cm_pm_ring_deg" not in r["notes"]
    assert {k: r[k] for k in fb.FIGURES if k not in fb.CHECK_FIGURES} == \
        {k: full[k] for k in fb.FIGURES if k not in fb.CHECK_FIGURES}
    assert not list((run_folder / "vpair_18_nochecks").glob("step*.raw"))
    assert not list((run_folder / "vpair_18_nochecks").glob("loopi*.raw"))
    inv6 = result(runs, "mc_inv6")
    assert inv6["na"] == list(fb.LOOP_FIGURES)
    assert all(inv6[key] is None for key in fb.LOOP_FIGURES)


# --- bad input ----------------------------------------------------------------------------------

@pytest.mark.kit
@pytest.mark.parametrize("name, dut, why", [
    ("filter_nomodel", "filter_nomodel", "could not find a valid modelname"),
    ("filter_absent", "filter_rc", "netlist holds no .subckt filter_absent"),
])
def test_a_failed_point_is_one_line(tmp_path, name, dut, why):
    """A deck ngspice cannot load, a netlist without the cell: one line naming the cell, the
    corner, temperature and VDD, and the log where there is one."""
    with pytest.raises(BenchFailed) as err:
        fb.run(planted(name), CASES / f"{dut}.spice", "schematic", "tt", [point(27.0, 1.8)],
               SPEC, tmp_path / "run")
    text = str(err.value)
    assert "\n" not in text
    assert text.startswith(f"{name} schematic: filter bench at tt, 27 C, VDD 1.8 V: ")
    assert why in text
    if name != "filter_absent":
        assert str(tmp_path / "run" / "ngspice.log") in text


@pytest.mark.kit
def test_a_failed_monte_carlo_point_names_its_seed(tmp_path):
    with pytest.raises(BenchFailed) as err:
        fb.run(planted("filter_nomodel"), CASES / "filter_nomodel.spice", "schematic", "tt",
               [point(27.0, 1.8, seed=SEED_A)], SPEC, tmp_path / "run",
               section=pdk.mismatch_section("tt"))
    text = str(err.value)
    assert "\n" not in text and "could not find a valid modelname" in text
    assert text.startswith(f"filter_nomodel schematic: filter bench at tt, 27 C, VDD 1.8 V, "
                           f"seed {SEED_A}: ")


@pytest.mark.kit
def test_a_supply_without_a_level_marks_what_it_read(runs, run_folder):
    """The planted cell whose outputs are pulled to 1.2 VDD: no input = output voltage zeroes the
    holds' current at any supply. The deck says so at each supply and goes on at the least
    current of its grid; every figure read at such a supply (the open outputs over the sweep,
    both start-ups) is not read at its condition, and its note names the supplies. Nothing
    stops the run: a point's rows fail there (rainv.spec: a figure off its condition)."""
    r = result(runs, "nolevel")
    sweep = [1.8] + specmod.sweep_of(B["cm_open_sweep_V"])
    log = (run_folder / "nolevel" / "ngspice.log").read_text()
    unreached = {float(v) for v in re.findall(r"^rainv: level unreached VDD (\S+) V", log, re.M)}
    assert unreached == set(sweep) | {SPEC.tuning["min_V"], SPEC.tuning["max_V"]}
    assert r["off_condition"] == ["cm_open_mV", "startup_us", "startup_ends_us"]
    assert r["notes"]["startup_us"] == ("no level between 0 and VDD at 1.8 V: read at the least "
                                        "common-mode current of the search's grid")
    assert r["notes"]["startup_ends_us"].startswith(
        f"no level between 0 and VDD at {SPEC.tuning['min_V']:g} V, {SPEC.tuning['max_V']:g} V")
    assert all(f"{v:g} V" in r["notes"]["cm_open_mV"] for v in sweep)
    # the level read: the grid's least current, the top of the sweep (the pull is upward)
    assert {round(v, 9): lv for v, lv, _ in r["curves"]["open"]}[1.8] == pytest.approx(1.8)
    verdicts = {v.row.key: v for v in specmod.evaluate(SPEC, [{**r, "view": "sch"}])
                if v.row.key in r["off_condition"]}
    assert all(not v.ok and "not read at its condition" in v.at for v in verdicts.values())


@pytest.mark.kit
def test_levels_given_are_read_as_given(runs, duts, tmp_path):
    """A point that gives its levels (the Monte Carlo gives the design's) is read there: the deck
    solves none, the open outputs are held against the levels given, and given the levels the
    bench found itself the figures are the same; given 2 mV above them, the inputs of inv6 sit
    there while node A cancels most of their common mode at the outputs (what it leaves, a few
    % of it, comes out gm / (2 gd), about 47 times, larger): a few mV off, the 2 mV given and
    about as much again."""
    solved = result(runs, "inv6_tt")
    levels = {v: lv for v, lv, _ in solved["curves"]["open"]}
    cell = cells.get("inv6")
    same = fb.run(cell, duts["inv6"], "sch", "tt", [{**point(27.0, 1.8), "levels": levels}],
                  SPEC, tmp_path / "same")[0]
    deck = (tmp_path / "same" / "filter.cir").read_text()
    assert "dc vlev" not in deck and deck.count("the level given") == len(levels)
    assert [lv for _, lv, _ in same["curves"]["open"]] == pytest.approx(
        [levels[v] for v, _, _ in same["curves"]["open"]], abs=1e-12)
    assert same["cm_open_mV"] == pytest.approx(solved["cm_open_mV"], abs=1e-3)
    assert same["startup_us"] == pytest.approx(solved["startup_us"], rel=1e-3)
    up = fb.run(cell, duts["inv6"], "sch", "tt",
                [{**point(27.0, 1.8), "levels": {v: lv + 2e-3 for v, lv in levels.items()}}],
                SPEC, tmp_path / "up")[0]
    assert 1.5 < up["cm_open_tuned_mV"] < 10
