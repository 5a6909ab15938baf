"""`rainv signoff inv6`: the clean cell passes every step; each planted fault is caught by the
check named for it. The fault sign-offs take the clean run's schematic bench and Monte Carlo
(flow.signoff's `reuse`: neither depends on the layout) and run every layout step afresh; the
command's exit code with a fault is tested with stubs in tests/test_gates_in_flow.py."""
from __future__ import annotations

import json
import os
from pathlib import Path

import pytest

from rainv import spec as specmod
from rainv.cells import inv6
from rainv.cli import main
from rainv.errors import RainvError
from rainv.signoff import drc, flow

from .support import ROOT, published, recorded, recording_path

pytestmark = pytest.mark.kit


def signoff(tmp_path_factory) -> tuple[int, dict]:
    out = tmp_path_factory.mktemp("signoff") / "signoff.json"
    rc = main(["signoff", "inv6", "--json", str(out)])
    return rc, json.loads(out.read_text())


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return signoff(tmp_path_factory)


def with_fault(clean, fault, capsys) -> tuple[dict, str]:
    """The sign-off of inv6 with `fault` planted, the layout-free steps taken from `clean`:
    (summary, the report it printed)."""
    steps = clean[1]["steps"]
    capsys.readouterr()
    summary = flow.signoff(inv6, specmod.load(specmod.DEFAULT_SPEC), fault=fault,
                           reuse={k: steps[k] for k in flow.LAYOUT_FREE})
    assert summary["fault"] == fault and not summary["ok"]
    assert all(summary["steps"][k]["reused"] for k in flow.LAYOUT_FREE)
    return summary, capsys.readouterr().out


#: What follows a failed LVS: the RC extraction is not run, and the spec step then lacks the
#: extracted figures (and only those: the schematic's and the Monte Carlo's rows hold as in the
#: clean run).
AFTER_LVS = ["pex", "spec"]
NOT_EXTRACTED = "not extracted: the layout does not match its schematic (LVS)"


def caught_by(summary, failed: list[str]) -> None:
    """The sign-off failed exactly at `failed` (in the summary's order); every other step
    passed. A failed LVS is followed by the pex step (not extracted); a failed pex step by the
    spec step, for that reason alone (the schematic's and the Monte Carlo's rows hold)."""
    assert summary["failed"] == failed, summary["failed"]
    for name, step in summary["steps"].items():
        assert step["ok"] == (name not in failed), name
    if "lvs" in failed:
        assert summary["steps"]["pex"]["error"] == NOT_EXTRACTED
    if "pex" in failed:
        assert summary["steps"]["spec"]["problems"] == \
            [f"extraction or its bench failed: {summary['steps']['pex']['error']}"]


def printed(report: str, start: str) -> str:
    """The one line of the printed sign-off report that starts with `start`."""
    (line,) = [x for x in report.splitlines() if x.startswith(start)]
    return line


def test_clean_signoff_passes(clean):
    rc, summary = clean
    assert rc == 0, summary["failed"]
    assert summary["ok"] and summary["failed"] == []
    steps = summary["steps"]
    assert steps["drc"]["klayout"]["count"] == 0
    assert steps["drc"]["magic"]["count"] == 0
    assert steps["lvs"]["ok"] and steps["lvs"]["reasons"] == []


def test_post_layout_figures(clean):
    _, summary = clean
    pex = summary["steps"]["pex"]
    para = pex["parasitics"]
    assert para["c"] > 0 and para["c_fF"] > 1.0, para      # parasitics were extracted
    post = next(r for r in pex["results"] if r["reading"] == "nominal")
    assert post["view"] == "pex"
    # GMD against (gmN + gmP)/2 of the extracted devices' operating point
    assert post["gmd_uS"] == pytest.approx(post["gmd_op_uS"], rel=0.05)
    spec = specmod.load(ROOT / "spec" / "gm100u.toml")
    for row in spec.rows:
        if row.key in post and row.kind == "binding":
            if row.key in post["na"]:               # inv6 has no common-mode loop
                assert post[row.key] is None and post["notes"][row.key] == inv6.CM_LOOP_ABSENT
                continue
            assert specmod.check(row, post[row.key]), (row.key, post[row.key])
    assert summary["steps"]["spec"]["ok"], summary["steps"]["spec"]["problems"]


def test_schematic_held_at_nominal_and_extreme_tuned_points(clean):
    """Sign-off benches the schematic at the nominal point and tuned at ss -40 C and ff 125 C;
    every binding row holds there or is listed in spec/unmet.toml (the spec step passed)."""
    _, summary = clean
    rows = summary["steps"]["bench_sch"]["results"]
    got = {(r["corner"], r["temp_C"], r["reading"]) for r in rows}
    assert got == {("tt", 27.0, "nominal"), ("ss", -40.0, "tuned"), ("ff", 125.0, "tuned")}
    # two ngspice a corner: the Gm bench, then the cell as it runs in a filter
    assert summary["steps"]["bench_sch"]["model_loads"] == {"tt": 2, "ss": 2, "ff": 2}
    spec = specmod.load(ROOT / "spec" / "gm100u.toml")
    # the spec's Monte Carlo on the schematic, its rows met
    mc = summary["steps"]["mc"]
    assert mc["runs"] == spec.montecarlo["runs"]
    for key in ("gmd_sigma_pct", "vocm_3s_mV"):
        assert specmod.check(spec.row(key), mc["points"][0]["figures"][key]), key
    listed = {e.key for e in specmod.load_unmet(ROOT / "spec" / "unmet.toml", spec)
              if e.cell in (specmod.ANY_CELL, "inv6")}
    # over mismatch: at the [montecarlo] condition and at each tuned sign-off point, at the VDD
    # the schematic bench tuned there; each row read there holds or is listed
    tuned = {(r["corner"], r["temp_C"]): r["vdd_V"] for r in rows if r["tuned"]}
    points = mc["points"]
    assert [(p["corner"], p["temp_C"]) for p in points] == [("tt", 27.0)] + list(tuned)
    assert all(p["vdd_V"] == tuned[(p["corner"], p["temp_C"])] for p in points[1:])
    for p in points:
        assert p["runs"] == spec.montecarlo["runs"]
        for key, value in p["figures"].items():
            if key not in listed:
                assert specmod.check(spec.row(key), value), (key, p["label"], value)
    for row in spec.rows:
        if row.kind != "binding" or row.key in listed or row.key not in rows[0]:
            continue
        for r in rows:
            if row.key in r.get("na", ()):          # a row inv6's circuit has no use for
                continue
            assert specmod.check(row, r[row.key]), (row.key, r["corner"], r["temp_C"], r[row.key])


def test_extra_benches_on_both_views(clean):
    """THD, noise, PSRR and swing at the three schematic points and at the extracted nominal
    point; GMD across VDD at the nominal point of each; the plots published beside signoff.json."""
    _, summary = clean
    sch = summary["steps"]["bench_sch"]["results"]
    post = next(r for r in summary["steps"]["pex"]["results"] if r["reading"] == "nominal")
    for r in sch + [post]:
        for key in ("thd_pct", "thd_fund_vpp", "noise_nV", "noise_int_uV", "psrr_dB", "swing_Vpp"):
            assert r[key] is not None and r[key] > 0, (r["view"], r["corner"], key)
    nominal = next(r for r in sch if r["reading"] == "nominal")
    assert nominal["gmd_tune_ratio"] > 1 and post["gmd_tune_ratio"] > 1
    # parasitics leave the extracted cell close to its schematic
    for key, rel in (("thd_pct", 0.5), ("noise_nV", 0.1), ("psrr_dB", 0.1), ("swing_Vpp", 0.1)):
        assert post[key] == pytest.approx(nominal[key], rel=rel), key
    folder = Path(os.environ["RAINV_BUILD"]) / "inv6"
    for name in ("signoff.json", "signoff.md", "signoff.layout.png", "signoff.sch.gmd_vs_knob.png",
                 "signoff.pex.gmd_vs_knob.png", "signoff.sch.ss_-40C_tuned.png",
                 "signoff.pex.tt_27C_nominal.png", "inv6.pex.spice"):
        assert (folder / name).is_file(), name


def test_short_outp_vdd_fails_lvs(clean, capsys):
    """outp shorted to vdd: LVS alone among the layout's checks; one net fewer, and the merged
    net named."""
    summary, report = with_fault(clean, "short_outp_vdd", capsys)
    caught_by(summary, ["lvs"] + AFTER_LVS)
    reasons = summary["steps"]["lvs"]["reasons"]
    assert "net count differs: layout 6, schematic 7" in reasons, reasons
    (badnets,) = [r for r in reasons if "(badnets)" in r]
    assert "schematic outp, outm, vdd" in badnets and "connections differ on vdd" in badnets
    line = printed(report, "LVS:")
    assert line.startswith("LVS: FAIL; ") and all(r in line for r in reasons)


def test_open_outm_fails_lvs_at_the_outm_pin(clean, capsys):
    """The outm track cut off its pin: LVS names the outm pin alone. KLayout's deck sees it too,
    as one item: the pin's met2 stub left floating (m2.x); Magic's deck and the guard rule check
    pass."""
    summary, report = with_fault(clean, "open_outm", capsys)
    caught_by(summary, ["drc", "lvs"] + AFTER_LVS)
    reason = "pin matching failed: layout pins without a match [], schematic pins without a " \
             "match ['outm']"
    assert summary["steps"]["lvs"]["reasons"] == [reason]
    assert printed(report, "LVS:") == f"LVS: FAIL; {reason}"
    klayout, magic = summary["steps"]["drc"]["klayout"], summary["steps"]["drc"]["magic"]
    assert (klayout["count"], magic["count"]) == (1, 0) and magic["ok"]
    assert drc.lyrdb_categories(Path(klayout["report"]).read_text()) == {"m2.x": 1}
    assert printed(report, "DRC:") == \
        f"DRC: KLayout 1, Magic 0 (limit 0); failed: KLayout (report {klayout['report']})"


def test_wide_nfet_fails_lvs_on_its_width(clean, capsys):
    """I2's nfet drawn wider: LVS alone, with one reason naming MN2 and both widths; the DRC
    decks and the guard rule check pass (it is drawn clean)."""
    summary, report = with_fault(clean, "wide_nfet", capsys)
    caught_by(summary, ["lvs"] + AFTER_LVS)
    from rainv.layout import inv6 as gen

    wn = inv6.load_sizing().wn
    wide = f"w {wn + gen.WIDE_NFET_EXTRA:g} (layout) against {wn:g} (schematic)"
    (reason,) = summary["steps"]["lvs"]["reasons"]
    assert "schematic MN2," in reason and wide in reason, reason
    assert printed(report, "LVS:") == f"LVS: FAIL; {reason}"
    assert printed(report, "DRC:") == "DRC: KLayout 0, Magic 0 (limit 0)"


def test_no_guard_ring_fails_the_guard_rule_check(clean, capsys):
    """The p+ ring left out: the guard rule check names guard.p.present alone. With no tap the
    nfets' body is tied to nothing, which the other checks see too: Magic's latch-up rule (the
    n-diffusion beyond a p-tap's reach, LU.2; the KLayout deck has no such rule) and LVS (the
    substrate a net of its own, apart from vss)."""
    summary, report = with_fault(clean, "no_guard_ring", capsys)
    caught_by(summary, ["lrc", "drc", "lvs"] + AFTER_LVS)
    (found,) = summary["steps"]["lrc"]["messages"]
    assert found.startswith("guard.p.present: no p+ tap guards the nfets at x ")
    assert printed(report, "Guard rule check:") == f"Guard rule check: 1 (limit 0); {found}"
    klayout, magic = summary["steps"]["drc"]["klayout"], summary["steps"]["drc"]["magic"]
    assert klayout["count"] == 0 and magic["count"] > 0
    assert magic["messages"] == ["N-diff distance to P-tap must be < 15.0um (LU.2)"]
    assert "failed: Magic (N-diff distance to P-tap" in printed(report, "DRC:")
    (badnets,) = [r for r in summary["steps"]["lvs"]["reasons"] if "(badnets)" in r]
    assert "layout vss, VSUBS against schematic vss" in badnets, badnets


def test_nwell_spacing_fails_drc(clean, capsys):
    """An n+ diffusion too near the nwell: of the two decks Magic's alone (difftap.9, which
    KLayout's deck lacks), one rule; LVS and the guard rule check pass. The diffusion is tied to
    nothing, a node of the extracted netlist with no DC path, on which the extracted bench's
    operating point fails (singular matrix): the pex step fails too, and the spec step for want
    of extracted figures."""
    summary, report = with_fault(clean, "nwell_spacing", capsys)
    caught_by(summary, ["drc", "pex", "spec"])
    assert "singular matrix" in summary["steps"]["pex"]["error"]
    klayout, magic = summary["steps"]["drc"]["klayout"], summary["steps"]["drc"]["magic"]
    assert klayout["count"] == 0 and magic["count"] > 0
    why = "N-Diffusion spacing to N-well < 0.34um (diff/tap.9)"
    assert magic["messages"] == [why]
    assert printed(report, "DRC:") == \
        f"DRC: KLayout 0, Magic {magic['count']} (limit 0); failed: Magic ({why})"


def test_bench_view_pex_after_signoff(clean, tmp_path):
    """`rainv bench inv6 --view pex` benches the extracted netlist of the last clean sign-off:
    its GMD is the sign-off's at the nominal point. (The Gm bench alone: the spec is the
    project's without its [benches] table, so no THD, noise or filter bench runs; GMD is all this
    test reads.)"""
    text = (ROOT / "spec" / "gm100u.toml").read_text()
    start = text.index("\n[benches]\n")
    gm_only = tmp_path / "gm_only.toml"
    gm_only.write_text(text[:start] + text[text.index("\n[", start + 1):])
    assert specmod.load(gm_only).benches is None
    out = tmp_path / "pex.json"
    assert main(["bench", "inv6", "--view", "pex", "--spec", str(gm_only), "--json",
                 str(out)]) == 0
    (row,) = json.loads(out.read_text())["results"]
    signed = next(r for r in clean[1]["steps"]["pex"]["results"] if r["reading"] == "nominal")
    assert row["view"] == "pex"
    assert row["gmd_uS"] == pytest.approx(signed["gmd_uS"], rel=1e-6)


def test_bench_view_pex_without_signoff_is_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("RAINV_BUILD", str(tmp_path / "empty"))
    assert main(["bench", "inv6", "--view", "pex"]) == 2
    assert "run `rainv signoff inv6` first" in capsys.readouterr().err


def test_a_step_that_could_not_run_publishes_nothing(clean, tmp_path, monkeypatch):
    """Magic present but failing at once: its DRC and LVS's extraction could not run, which is
    no verdict on the layout (nor is the RC extraction, which follows LVS); the sign-off ends
    with the steps named (exit 3) and the last good sign-off stands, every file of it."""
    env, pids = recording_path(tmp_path, broken=("magic",))
    monkeypatch.setenv("PATH", env["PATH"])
    root = Path(os.environ["RAINV_BUILD"])
    before = published(root)
    steps = clean[1]["steps"]
    with pytest.raises(RainvError, match=r"^signoff inv6: step drc_magic \(and lvs\) could "
                                         r"not run: Magic DRC failed \(exit 1\).*; nothing "
                                         r"published$") as info:
        flow.signoff(inv6, specmod.load(specmod.DEFAULT_SPEC),
                     reuse={k: steps[k] for k in flow.LAYOUT_FREE})
    assert info.value.exit_code == 3
    assert len(recorded(pids)["magic"]) == 2            # DRC and LVS's extraction
    assert published(root) == before
