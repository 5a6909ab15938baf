"""Every gate where the flow applies it: the bench command's spec rows (and the tuning gate), and
the sign-off's DRC count, LVS and spec reconciliation. The simulators and tools are replaced by
stubs that return chosen figures, so each gate sees a value just past its limit (must fail) and
one just inside (must pass), on each side and of each kind."""
from __future__ import annotations

import dataclasses
import json

import pytest

from rainv import mc, pdk, runs
from rainv import spec as specmod
from rainv.benches import gm
from rainv.cells import inv6
from rainv.cli import main
from rainv.errors import RainvError
from rainv.signoff import flow

from .support import ROOT, mc_runs

SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")
GOOD = {"vcm_V": 0.72, "idd_uA": 90.0, "gmd_uS": 144.0, "gcm_uS": 6.5, "cmrr_dB": 26.9,
        "a0_dB": 26.9, "adiff_dB": 32.7, "f1deg_MHz": 126.0, "gmd_op_uS": 144.7, "gd_op_uS": 2.4, "thd_pct": 0.2,
        "thd_fourier_pct": 0.2, "thd_fund_vpp": 0.8, "thd_in_vpp": 0.16, "noise_nV": 80.0,
        "noise_int_uV": 400.0, "psrr_dB": 40.0, "swing_Vpp": 1.5, "swing_lo_V": 0.1,
        "swing_hi_V": 1.6, "iout_lo_uA": 6.0, "iout_hi_uA": -8.0, "gmd_tune_ratio": 6.0,
        "gmd_sigma_pct": 3.0, "vocm_3s_mV": 60.0, "ihold_cm_uA": 0.0, "ihold_off_uA": 0.0,
        "ihold_cm_pct": 0.0, "cm_open_mV": 10.0, "startup_us": 3.0, "startup_ends_us": 30.0,
        "cm_pm_deg": 70.0, "thd_in_pct": 0.5, "headroom_mV": 200.0}
# Monte Carlo readings (rows <key>@mc) well inside their limits
GOOD.update({r.key: (r.limit * 1.2 if r.sense == "min" else r.limit * 0.5) for r in SPEC.mc_gates})


def point(corner, temp, vdd, reading, view="sch", **values) -> dict:
    tuned = reading == "tuned"
    return {"corner": corner, "temp_C": temp, "vdd_V": vdd, "view": view, "reading": reading,
            "binding": reading != "fixed", "tuned": tuned, "tune_status": "ok" if tuned else None,
            "tune_solves": 6 if tuned else None, "tune_err_pct": 0.01 if tuned else None,
            **GOOD, **values}


def just(row, past: bool) -> float:
    step = max(abs(row.limit) * 1e-3, 1e-6)
    outward = -step if row.sense == "min" else step
    return row.limit + (outward if past else -outward)


def stub_bench(monkeypatch, results):
    def fake_run(cell_mod, dut, view, fixed, tuned, cond, rundir, jobs=None, tuning=None,
                 lib_of=None, benches=None):
        corners = {r["corner"] for r in results}
        return gm.BenchRun(results=[dict(r) for r in results], target_uS=144.0,
                           processes={c: 1 for c in corners}, solves={c: 6 for c in corners})
    monkeypatch.setattr(gm, "run", fake_run)


MEASURED = list(SPEC.gates)


def test_every_gate_is_measured_here():
    assert {r.key for r in SPEC.gates} <= set(GOOD) | {specmod.TUNE_KEY}


@pytest.mark.parametrize("row", MEASURED, ids=lambda r: r.key)
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_bench_command_gates_each_row(monkeypatch, tmp_path, capsys, row, past):
    """The value sits on the third of three binding points (the last tuned one): a binding row
    just past its limit fails the command (exit 1, the row named), just inside passes (exit 0);
    the fixed point away from nominal carries a value far past every limit and is ignored."""
    far = {k: (-1e3 if r.sense == "min" else 1e6) for r in SPEC.rows for k in [r.key] if k in GOOD}
    results = [point("tt", 27.0, 1.8, "nominal"),
               point("ff", 125.0, 1.8, "fixed", **far),
               point("ss", -40.0, 1.92, "tuned"),
               point("ff", 125.0, 1.64, "tuned", **{row.key: just(row, past)})]
    stub_bench(monkeypatch, results)
    out = tmp_path / "r.json"
    rc = main(["bench", "inv6", "--tune", "--json", str(out)])
    err = capsys.readouterr().err
    if past and row.kind == "binding":
        # the gate of the level takes every row of its point with it (none counts there)
        first = "gmd_uS" if row.key == specmod.HOLD_KEY else row.key
        assert rc == 1 and f"spec not met: {first}=" in err and f"{row.key}=" in err
        assert "(ff 125 C 1.640 V tuned" in err
    else:
        assert rc == 0, err
    assert json.loads(out.read_text())["results"][3][row.key] == just(row, past)


def test_stretch_rows_gate_nothing(monkeypatch, tmp_path, capsys):
    stretch = [r for r in SPEC.rows if r.kind == "stretch"]
    assert stretch
    values = {r.key: just(r, past=True) for r in stretch}
    stub_bench(monkeypatch, [point("tt", 27.0, 1.8, "nominal", **values)])
    assert main(["bench", "inv6"]) == 0
    out = capsys.readouterr().out
    for r in stretch:
        assert f"| {r.key} | sch |" in out and "FAIL" in out


# --- the sign-off flow --------------------------------------------------------------------------

MC_KEYS = ("gmd_sigma_pct", "vocm_3s_mV") + tuple(r.key for r in SPEC.mc_gates)


def stub_signoff(monkeypatch, drc_klayout=0, drc_magic=0, lvs_ok=True, sch=None, pex_rows=None,
                 lrc_found=(), mc_figures=None):
    """Replace every tool of the sign-off by a stub; returns the calls gm.run and the Monte Carlo
    received. The Monte Carlo's runs give the figures `mc_figures` (GOOD's by default) through
    the flow's own summary."""
    calls = []

    def draw(name, gds, fault):
        gds.parent.mkdir(parents=True, exist_ok=True)
        gds.write_bytes(b"gds")
        return gds

    def extract(gds, top, rundir, rc="nominal"):
        calls.append({"extract": rc})
        rundir.mkdir(parents=True, exist_ok=True)
        out = rundir / f"{top}.pex.spice"
        out.write_text(inv6.netlist())
        return out

    def fake_run(cell_mod, dut, view, fixed, tuned, cond, rundir, jobs=None, tuning=None,
                 lib_of=None, benches=None, target_uS=None):
        calls.append({"view": view, "fixed": fixed, "tuned": tuned, "tuning": tuning,
                      "target_uS": target_uS, "dut": str(dut), "rundir": str(rundir)})
        if view == "pex":
            rows = pex_rows or ([point("tt", 27.0, 1.8, "nominal", view="pex")] if fixed else
                                [point(c, t, 1.9, "tuned", view="pex") for c, t in tuned])
        else:
            rows = sch or [point("tt", 27.0, 1.8, "nominal"), point("ss", -40.0, 1.95, "tuned"),
                           point("ff", 125.0, 1.6, "tuned")]
        return gm.BenchRun(results=rows, target_uS=144.0)

    monkeypatch.setattr(flow.layout, "draw", draw)
    monkeypatch.setattr(flow.drc, "klayout_drc", lambda gds, top, folder: (drc_klayout, folder / "r"))
    monkeypatch.setattr(flow.drc, "magic_drc", lambda gds, top, folder: (drc_magic, []))
    monkeypatch.setattr(flow.lvs, "lvs", lambda gds, name, folder: (lvs_ok, [] if lvs_ok else ["pins differ"]))
    monkeypatch.setattr(flow.pex, "extract", extract)
    monkeypatch.setattr(flow.pex, "parasitics", lambda path: {"r": 1, "c": 1, "r_ohm": 1.0, "c_fF": 1.0})
    monkeypatch.setattr(flow.gm, "run", fake_run)
    monkeypatch.setattr(flow.lrc, "check", lambda gds, top: list(lrc_found))
    figures = {key.replace(specmod.MC_SUFFIX, ""): value for key, value in (mc_figures or {}).items()}

    def simulate(cell, spec, n_runs, seed, corner, temp, jobs, folder, dut=None, vdd=None,
                 ibias=None, levels=None):
        calls.append({"mc": n_runs, "jobs": jobs, "corner": corner, "temp_C": temp, "vdd": vdd})
        return {"runs": mc_runs(**figures), "loads": 1, "processes": 1}

    monkeypatch.setattr(mc, "simulate", simulate)
    return calls


def unmet_file(tmp_path, *keys) -> str:
    """An unmet list of these keys; "key@view" lists the key for one view."""
    path = tmp_path / "unmet.toml"
    text = ""
    for key in keys:
        key, _, view = key.partition("@")
        text += f'[[unmet]]\nkey = "{key}"\nworst = "w"\nreason = "r"\n'
        text += f'view = "{view}"\n\n' if view else "\n"
    path.write_text(text)
    return str(path)


def unmet_entries(tmp_path, *keys) -> list:
    """The entries of that list, read as the CLI reads its file."""
    return specmod.load_unmet(unmet_file(tmp_path, *keys), SPEC)


@pytest.mark.parametrize("tool", ["drc_klayout", "drc_magic"])
@pytest.mark.parametrize("count,ok", [(0, True), (1, False)])
def test_signoff_drc_count_gate(monkeypatch, tmp_path, tool, count, ok):
    """Limit 0: a count of 1 (just past) fails the sign-off's DRC step, 0 passes."""
    stub_signoff(monkeypatch, **{tool: count})
    summary = flow.signoff(inv6, SPEC, unmet=unmet_entries(tmp_path))
    assert ("drc" not in summary["failed"]) == ok
    assert summary["steps"]["drc"][tool.split("_")[1]]["count"] == count


@pytest.mark.parametrize("found,ok", [((), True), (("guard.p.present: no p+ tap",), False)])
def test_signoff_guard_rule_gate(monkeypatch, tmp_path, found, ok):
    """Limit 0: one finding (just past) fails the sign-off's guard rule step, none passes."""
    stub_signoff(monkeypatch, lrc_found=found)
    summary = flow.signoff(inv6, SPEC, unmet=unmet_entries(tmp_path))
    assert ("lrc" not in summary["failed"]) == ok
    assert summary["steps"]["lrc"]["messages"] == list(found)


def test_signoff_extracts_each_tuned_point_at_its_rc_corner(monkeypatch, tmp_path):
    """The device corner -> RC corner pairs the flow uses are the spec's; the tuned extracted
    points take the nominal extraction's GMD as their target."""
    calls = stub_signoff(monkeypatch)
    summary = flow.signoff(inv6, SPEC, unmet=unmet_entries(tmp_path))
    assert summary["failed"] == []
    pairs = SPEC.pex["rc_corners"]
    extracted = [c["extract"] for c in calls if "extract" in c]
    assert extracted[0] == "nominal"
    wanted = {pairs[c] for c, _ in SPEC.tuning["signoff_points"]} - {"nominal"}
    assert set(extracted[1:]) == wanted
    tuned = [c for c in calls if c.get("view") == "pex" and c["tuned"]]
    assert {tuple(c["tuned"][0]) for c in tuned} == {tuple(p) for p in SPEC.tuning["signoff_points"]}
    for c in tuned:
        corner = c["tuned"][0][0]
        folder = "pex" if pairs[corner] == "nominal" else f"pex_{pairs[corner]}"
        assert f"/{folder}/" in c["dut"], (corner, c["dut"])
        assert c["target_uS"] == GOOD["gmd_uS"]
    assert summary["steps"]["pex"]["rc_corners"] == {c: pairs[c] for c, _ in SPEC.tuning["signoff_points"]}


@pytest.mark.parametrize("key", MC_KEYS)
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_signoff_monte_carlo_gates(monkeypatch, tmp_path, key, past):
    """The Monte Carlo rows where sign-off holds them: the runs' figure just past its limit fails
    the spec step (the row named), just inside passes. The Monte Carlo runs on the sign-off's
    own `jobs`, its runs at the [montecarlo] condition and at each tuned sign-off point, at the
    VDD the schematic bench tuned there."""
    row = SPEC.row(key)
    assert row.kind == "binding"
    calls = stub_signoff(monkeypatch, mc_figures={key: just(row, past)})
    summary = flow.signoff(inv6, SPEC, jobs=3, unmet=unmet_entries(tmp_path))
    assert ("spec" in summary["failed"]) == past
    failing = [p for p in summary["steps"]["spec"]["problems"] if f"{key} (sch) fails" in p]
    assert bool(failing) == past, summary["steps"]["spec"]["problems"]
    step = summary["steps"]["mc"]
    nominal = step["points"][0]
    assert nominal["figures"][key] == pytest.approx(just(row, past), rel=1e-9)
    assert [r["reading"] for r in step["results"]] == ["mc"] * 3 and step["runs"] == 40
    m = SPEC.montecarlo
    runs = [c for c in calls if "mc" in c]
    assert runs == [{"mc": m["runs"], "jobs": 3, "corner": m["corner"], "temp_C": m["temp_C"],
                     "vdd": SPEC.conditions["vdd_V"]},
                    {"mc": m["runs"], "jobs": 3, "corner": "ss", "temp_C": -40.0, "vdd": 1.95},
                    {"mc": m["runs"], "jobs": 3, "corner": "ff", "temp_C": 125.0, "vdd": 1.6}]
    # the matching rows are read at the [montecarlo] condition only
    for p in step["points"][1:]:
        assert "gmd_sigma_pct" not in p["figures"] and key.endswith(specmod.MC_SUFFIX) == (
            key in p["figures"])


def test_signoff_benches_two_points_of_one_corner_apart(monkeypatch, tmp_path):
    """Two tuned sign-off points of one corner are benched extracted in folders of their own."""
    points = [("ss", -40.0), ("ss", 125.0)]
    calls = stub_signoff(monkeypatch, sch=[point("tt", 27.0, 1.8, "nominal")]
                         + [point(c, t, 1.9, "tuned") for c, t in points])
    spec = dataclasses.replace(SPEC, tuning={**SPEC.tuning, "signoff_points": points})
    flow.signoff(inv6, spec, unmet=unmet_entries(tmp_path))
    tuned = [c for c in calls if c.get("view") == "pex" and c["tuned"]]
    assert [tuple(c["tuned"][0]) for c in tuned] == points
    assert len({c["rundir"] for c in tuned}) == 2
    nominal = next(c for c in calls if c.get("view") == "pex" and c["fixed"])
    assert nominal["rundir"] not in {c["rundir"] for c in tuned}


def test_signoff_reuses_the_layout_free_steps(monkeypatch, tmp_path):
    """A sign-off given an earlier run's schematic bench and Monte Carlo runs neither again, marks
    them reused and still holds their figures against the spec (a reused Monte Carlo row just past
    its limit fails the spec step)."""
    calls = stub_signoff(monkeypatch)
    first = flow.signoff(inv6, SPEC, unmet=unmet_entries(tmp_path))
    assert first["failed"] == []
    reuse = {k: json.loads(json.dumps(first["steps"][k])) for k in flow.LAYOUT_FREE}
    calls.clear()
    again = flow.signoff(inv6, SPEC, fault="open_outm", reuse=reuse,
                         unmet=unmet_entries(tmp_path))
    assert again["failed"] == []
    assert not [c for c in calls if c.get("view") == "sch" or "mc" in c]
    assert [c["view"] for c in calls if "view" in c] == ["pex"] * 3      # the layout's steps ran
    for key in flow.LAYOUT_FREE:
        assert again["steps"][key]["reused"] and again["steps"][key]["ok"]
    row = SPEC.row("vocm_3s_mV")
    reuse["mc"]["results"][0]["vocm_3s_mV"] = just(row, past=True)
    bad = flow.signoff(inv6, SPEC, reuse=reuse, unmet=unmet_entries(tmp_path))
    assert "spec" in bad["failed"]
    with pytest.raises(RainvError, match="reuse"):
        flow.signoff(inv6, SPEC, reuse={"lvs": {"ok": True}}, unmet=unmet_entries(tmp_path))


def test_signoff_command_exit_code_with_a_fault(monkeypatch, tmp_path, capsys):
    """`rainv signoff --fault`: a failing step (here LVS) exits 1 and names it; the fault is
    recorded in the summary."""
    out = tmp_path / "s.json"
    for lvs_ok, rc_wanted in ((False, 1), (True, 0)):
        stub_signoff(monkeypatch, lvs_ok=lvs_ok)
        rc = main(["signoff", "inv6", "--fault", "open_outm", "--json", str(out),
                   "--unmet", unmet_file(tmp_path)])
        summary = json.loads(out.read_text())
        assert rc == rc_wanted and summary["fault"] == "open_outm"
        assert ("failed at: lvs" in capsys.readouterr().err) == (not lvs_ok)


def test_signoff_lvs_gate(monkeypatch, tmp_path):
    stub_signoff(monkeypatch, lvs_ok=False)
    summary = flow.signoff(inv6, SPEC, unmet=unmet_entries(tmp_path))
    assert "lvs" in summary["failed"]


def test_signoff_spec_gate_reads_every_point_and_the_unmet_list(monkeypatch, tmp_path):
    """CMRR just past its limit at the last tuned point fails the sign-off unless listed;
    a listed row that passes fails it too."""
    row = SPEC.row("cmrr_dB")
    sch = [point("tt", 27.0, 1.8, "nominal"), point("ss", -40.0, 1.95, "tuned"),
           point("ff", 125.0, 1.6, "tuned", cmrr_dB=just(row, past=True))]
    stub_signoff(monkeypatch, sch=sch)
    summary = flow.signoff(inv6, SPEC, unmet=unmet_entries(tmp_path))
    assert "spec" in summary["failed"]
    assert any("cmrr_dB (sch) fails" in p for p in summary["steps"]["spec"]["problems"])
    summary = flow.signoff(inv6, SPEC, unmet=unmet_entries(tmp_path, "cmrr_dB@sch"))
    assert summary["failed"] == []
    sch[2]["cmrr_dB"] = just(row, past=False)
    summary = flow.signoff(inv6, SPEC, unmet=unmet_entries(tmp_path, "cmrr_dB@sch"))
    assert any("now passes" in p for p in summary["steps"]["spec"]["problems"])


def test_signoff_benches_the_spec_points(monkeypatch, tmp_path):
    """The schematic at the nominal point and the spec's tuned sign-off points with the spec's
    tuning; the extracted netlist at the nominal point."""
    calls = stub_signoff(monkeypatch)
    summary = flow.signoff(inv6, SPEC, unmet=unmet_entries(tmp_path))
    assert summary["failed"] == []
    sch = next(c for c in calls if c.get("view") == "sch")
    post = next(c for c in calls if c.get("view") == "pex")
    nominal = (SPEC.conditions["corner"], SPEC.conditions["temp_C"], SPEC.conditions["vdd_V"])
    assert sch["fixed"] == [nominal] and post["fixed"] == [nominal]
    assert sch["tuned"] == SPEC.tuning["signoff_points"] and post["tuned"] == []
    assert sch["tuning"] == SPEC.tuning


def test_signoff_ends_saying_what_passed_what_did_not_and_where(monkeypatch, tmp_path, capsys):
    """`rainv signoff` ends in what passed (its steps, DRC counts), what did not (the binding
    rows not met, by name, each held in the unmet list or not; the stretch rows short of their
    figure) and where the results are (the published JSON and Markdown, --json, the extracted
    netlist)."""
    gmd, cmrr, noise = SPEC.row("gmd_uS"), SPEC.row("cmrr_dB"), SPEC.row("noise_nV")
    sch = [point("tt", 27.0, 1.8, "nominal", cmrr_dB=cmrr.limit - 1, noise_nV=noise.limit + 5),
           point("ss", -40.0, 1.95, "tuned"), point("ff", 125.0, 1.6, "tuned")]
    pex_rows = [point("tt", 27.0, 1.8, "nominal", view="pex", gmd_uS=gmd.limit - 1)]
    stub_signoff(monkeypatch, sch=sch, pex_rows=pex_rows)
    monkeypatch.setattr(pdk, "need_kit", lambda *tools: None)
    unmet = unmet_file(tmp_path, "cmrr_dB@sch")
    out = tmp_path / "s.json"
    assert main(["signoff", "inv6", "--unmet", unmet, "--json", str(out)]) == 1
    got = capsys.readouterr()
    lines = [x for x in got.out.splitlines() if x.startswith("rainv: signoff inv6: ")]
    root = runs.build_root() / "inv6"
    assert lines[0] == ("rainv: signoff inv6: steps passed: layout, guard rings (0), DRC "
                        "(KLayout 0, Magic 0), LVS, extraction and its bench, schematic bench, "
                        "Monte Carlo")
    assert lines[1] == "rainv: signoff inv6: steps failed: spec"
    assert lines[2] == (f"rainv: signoff inv6: binding rows not met, held in {unmet}: "
                        f"cmrr_dB (sch, {cmrr.limit - 1:.4g} dB at tt 27 C 1.800 V fixed)")
    assert lines[3] == (f"rainv: signoff inv6: binding rows not met and NOT in {unmet}: gmd_uS "
                        f"(pex, {gmd.limit - 1:.4g} uS at tt 27 C 1.800 V fixed, RC corner "
                        "nominal)")
    assert lines[4].startswith("rainv: signoff inv6: stretch rows short of their figure (not "
                               f"binding): noise_nV (sch, {noise.limit + 5:.4g} nV/rtHz")
    assert lines[5] == (f"rainv: signoff inv6: results: {root / 'signoff.json'}, "
                        f"{root / 'signoff.md'}, {out}, extracted netlist "
                        f"{root / 'inv6.pex.spice'}")
    assert got.err.strip().splitlines()[-1] == "rainv: signoff inv6 failed at: spec"
    # every binding row met: "none", and the last line says so
    sch[0]["cmrr_dB"], pex_rows[0]["gmd_uS"] = cmrr.limit + 1, gmd.limit + 1
    empty = tmp_path / "empty"
    empty.mkdir()
    assert main(["signoff", "inv6", "--unmet", unmet_file(empty)]) == 0
    out_lines = capsys.readouterr().out.strip().splitlines()
    assert f"rainv: signoff inv6: binding rows not met, held in {unmet_file(empty)}: none" \
        in out_lines, out_lines
    assert out_lines[-1] == "rainv: signoff inv6 passed: every step passed; every binding row met"
    # listed and not met: the step passes, and the last line counts the rows held
    sch[0]["cmrr_dB"] = cmrr.limit - 1
    assert main(["signoff", "inv6", "--unmet", unmet]) == 0
    out_lines = capsys.readouterr().out.strip().splitlines()
    assert out_lines[-1] == ("rainv: signoff inv6 passed: every step passed; 1 binding row(s) "
                             "not met, each held in the unmet list (named above)")
