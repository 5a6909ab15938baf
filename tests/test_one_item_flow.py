"""Each check that reads several items, with exactly one item past its limit (or out of order)
and every other item passing: the verdict fails and names that item, on each side of a limit and
for each term of the verdict.

- The extracted bench over its RC corners (rainv.signoff.flow, step pex): the nominal point on
  the nominal extraction and each tuned sign-off point on the extraction of the RC corner its
  device corner pairs with (the spec's [pex] rc_corners). Terms: a figure past its limit at one
  point (min rows and max rows), one RC corner whose extraction could not run, and a point benched
  on another RC corner's netlist.
- The unmet list over its two parts (spec/unmet.toml): the rows it lists against the sign-off's
  figures (rainv.spec.reconcile: a listed row that passes, a binding row that fails or is not
  measured and is not listed) and the things it names against the code (rainv.unbuilt: a listed
  thing that exists, a name the project gives that is neither built nor listed).

Every tool is a stub (tests/test_gates_in_flow.py's stub_signoff), so each figure is chosen; the
stub extraction writes its RC corner into the netlist, and the stub bench reads it back from the
netlist it is handed, so each point's netlist is known."""
from __future__ import annotations

import dataclasses
import json
import sys
import types
from pathlib import Path

import pytest

from rainv import cli, pdk, unbuilt
from rainv import spec as specmod
from rainv.benches import gm
from rainv.cells import inv6
from rainv.cli import main
from rainv.errors import BenchFailed, RainvError
from rainv.signoff import flow

from .support import CASES, ROOT, published, unaccounted
from .test_gates_in_flow import SPEC, just, point, stub_signoff, unmet_entries, unmet_file
from .test_unmet import REQUIRED

PAIRS = SPEC.pex["rc_corners"]
NOMINAL = gm.nominal_point(SPEC.conditions)
TUNED = [tuple(p) for p in SPEC.tuning["signoff_points"]]
TUNED_VDD = 1.9               # the VDD the stub bench gives every tuned point
# The rows a bench reads at a point, min rows and max rows (the tuning gate among them; the gate
# of the level, which takes every row of its point with it, has a case of its own).
POINT_ROWS = [r for r in SPEC.gates if r.kind == "binding" and not r.view
              and r.key != specmod.HOLD_KEY]
TAG = "* stub extraction at RC corner "
LIST = CASES / "unmet_four_rows_six_unbuilt.toml"


def _id(item) -> str:
    return f"{item[0]}{item[1]:g}C"


def rc_of(netlist: str | Path) -> str:
    """The RC corner the stub extraction wrote into a netlist."""
    first = Path(netlist).read_text().split("\n", 1)[0]
    assert first.startswith(TAG), first
    return first[len(TAG):]


def stub_rc(monkeypatch, values=None, mc_figures=None, broken=None, wrong=None, unmeasured=(),
            unbenched=None):
    """stub_signoff's tools, with an extraction that writes its RC corner into the netlist's first
    line and a bench that records the RC corner of the netlist each call was handed.

    values: (view, corner, temp) -> figures at that point (GOOD's elsewhere); mc_figures: the
    Monte Carlo's figures (stub_signoff's); broken: an RC corner whose extraction could not run;
    wrong: an RC corner whose extraction hands back the nominal netlist instead (an extraction
    that ignores its RC corner); unmeasured: (key, view) pairs: no result of that view
    carries the key; unbenched: an RC corner whose netlist fails its bench (ngspice fails)."""
    calls = stub_signoff(monkeypatch, mc_figures=mc_figures)
    values = values or {}

    def extract(gds, top, rundir, rc="nominal"):
        if rc == broken:
            raise RainvError(f"Magic extraction failed (exit 1), see {rundir / 'magic_pex.log'}: "
                             "segmentation fault")
        calls.append({"extract": rc, "rundir": str(rundir)})
        if rc == wrong:
            return rundir.parent / "pex" / f"{top}.pex.spice"
        rundir.mkdir(parents=True, exist_ok=True)
        out = rundir / f"{top}.pex.spice"
        out.write_text(f"{TAG}{rc}\n{inv6.netlist()}")
        return out

    def fake_run(cell_mod, dut, view, fixed, tuned, cond, rundir, jobs=None, tuning=None,
                 lib_of=None, benches=None, target_uS=None):
        benched_on = rc_of(dut) if view == "pex" else None
        if benched_on is not None and benched_on == unbenched:
            where = (fixed or tuned)[0]
            raise BenchFailed(f"ngspice failed at {where[0]} {where[1]:g} C: singular matrix")
        calls.append({"view": view, "fixed": fixed, "tuned": tuned, "tuning": tuning,
                      "target_uS": target_uS, "dut": str(dut), "rundir": str(rundir),
                      "benched_on": benched_on})
        rows = [point(c, t, v, "nominal", view=view, **values.get((view, c, t), {}))
                for c, t, v in fixed]
        rows += [point(c, t, TUNED_VDD, "tuned", view=view, **values.get((view, c, t), {}))
                 for c, t in tuned]
        for row in rows:
            for key, v in unmeasured:
                if v == view:
                    row.pop(key)
        return gm.BenchRun(results=rows, target_uS=144.0)

    monkeypatch.setattr(flow.pex, "extract", extract)
    monkeypatch.setattr(flow.gm, "run", fake_run)
    monkeypatch.setattr(pdk, "need_kit", lambda *tools: None)   # every tool is a stub
    return calls


def problems(summary) -> list[str]:
    return summary["steps"]["spec"]["problems"]


# --- the extracted bench over its RC corners -------------------------------------------------

# (row, point) with the point's RC corner: the nominal point on the nominal extraction, each
# tuned point on its pair's. The tuning gate reads the tuned points only.
PEX_ITEMS = [(row, NOMINAL[:2]) for row in POINT_ROWS if row.key != specmod.TUNE_KEY] + \
            [(row, p) for p in TUNED for row in POINT_ROWS]


def rc_at(at) -> str:
    return "nominal" if at == NOMINAL[:2] else PAIRS[at[0]]


def pex_line(row, at, value) -> str:
    """The problem line of an extracted row that fails at the point `at`, unlisted."""
    how = f"{NOMINAL[2]:.3f} V fixed" if at == NOMINAL[:2] else f"{TUNED_VDD:.3f} V tuned"
    return (f"{row.key} (pex) fails at {value:.4g} {row.unit} ({at[0]} {at[1]:g} C {how}, "
            f"RC corner {rc_at(at)}) (limit {row.sense} {row.limit:g}) and is not in "
            "spec/unmet.toml")


def one_point_signoff(monkeypatch, tmp_path, view: str, at, row, past: bool) -> dict | None:
    """The sign-off with one point of one view carrying `row` just past (just inside) its limit,
    each point on its RC corner's netlist: just inside, it passes (None); just past, the spec
    step alone fails, and its summary comes back."""
    calls = stub_rc(monkeypatch, values={(view, *at): {row.key: just(row, past)}})
    summary = flow.signoff(inv6, SPEC, unmet=unmet_entries(tmp_path))
    assert benched_on(calls)[at] == rc_at(at)
    if not past:
        assert summary["failed"] == [] and problems(summary) == []
        return None
    assert summary["failed"] == ["spec"]
    return summary


@pytest.mark.parametrize("row,at", PEX_ITEMS, ids=[f"{r.key}-{_id(a)}" for r, a in PEX_ITEMS])
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_one_extracted_point_past_a_limit_fails_the_signoff_naming_it(monkeypatch, tmp_path,
                                                                       row, at, past):
    """One extracted point carries a figure just past (just inside) its row's limit, every other
    point of both views passes: the spec step alone fails, in one problem line naming the row,
    the view, the point and its RC corner (and passes just inside)."""
    summary = one_point_signoff(monkeypatch, tmp_path, "pex", at, row, past)
    if summary is not None:
        assert problems(summary) == [pex_line(row, at, just(row, past=True))]


@pytest.mark.parametrize("view", specmod.VIEWS)
@pytest.mark.parametrize("at", [NOMINAL[:2]] + TUNED, ids=_id)
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_one_point_off_its_level_fails_the_signoff_naming_it(monkeypatch, tmp_path, view, at,
                                                             past):
    """One point of one view has its holds carry common-mode current just past (just inside) the
    gate of the level: the spec step alone fails; the gate's problem line names the point (and
    its RC corner, extracted), and every other problem is a row of that same point, not read at
    the cell's own level."""
    hold = SPEC.row(specmod.HOLD_KEY)
    summary = one_point_signoff(monkeypatch, tmp_path, view, at, hold, past)
    if summary is None:
        return
    got = problems(summary)
    line = pex_line(hold, at, just(hold, past=True))
    if view == "sch":
        line = line.replace("(pex)", "(sch)").replace(f", RC corner {rc_at(at)}", "")
    assert line in got
    where = line.split("(", 2)[2].split(")")[0]     # the point (and its RC corner)
    rest = [p for p in got if not p.startswith(hold.key)]
    assert rest and all(f"({where} (not read at the cell's own level" in p for p in rest), rest


@pytest.mark.parametrize("row", [SPEC.row("f1deg_MHz"), SPEC.row("thd_pct")], ids=lambda r: r.key)
def test_the_signoff_command_names_the_extracted_point_and_its_rc_corner(monkeypatch, tmp_path,
                                                                          capsys, row):
    """The same through `rainv signoff`: exit 1, the step named on stderr, the problem line in
    the report; a min row and a max row, each at the tuned point of a slow and a fast RC corner."""
    for at in TUNED:
        stub_rc(monkeypatch, values={("pex", *at): {row.key: just(row, past=True)}})
        out = tmp_path / f"{_id(at)}.json"
        assert main(["signoff", "inv6", "--unmet", unmet_file(tmp_path), "--json", str(out)]) == 1
        std = capsys.readouterr()
        assert std.err.splitlines()[-1] == "rainv: signoff inv6 failed at: spec"
        line = pex_line(row, at, just(row, past=True))
        found = [x for x in std.out.splitlines() if x.startswith("problem: ")]
        assert found == [f"problem: {line}"]
        assert json.loads(out.read_text())["steps"]["spec"]["problems"] == [line]


def last_good(tmp_path, monkeypatch) -> Path:
    """A build root that holds a cell's last good sign-off (see tests/test_robust.py)."""
    root = tmp_path / "build"
    (root / "inv6").mkdir(parents=True)
    for name in ("signoff.json", "signoff.md", "signoff.sch.png", "inv6.pex.spice"):
        (root / "inv6" / name).write_text(f"last good {name}\n")
    monkeypatch.setenv("RAINV_BUILD", str(root))
    return root


def served(rc: str) -> str:
    """The points an extraction serves, as the flow names them."""
    if rc == "nominal":
        return f"for the nominal point {NOMINAL[0]} {NOMINAL[1]:g} C"
    return "for " + ", ".join(f"{c} {t:g} C" for c, t in TUNED if PAIRS[c] == rc)


EXTRACTED = ["nominal"] + list(dict.fromkeys(PAIRS[c] for c, _ in TUNED if PAIRS[c] != "nominal"))


@pytest.mark.parametrize("rc", EXTRACTED)
def test_one_rc_corner_that_could_not_be_extracted_publishes_nothing(monkeypatch, tmp_path,
                                                                     capsys, rc):
    """One RC corner's extraction could not run, every other extraction works: the sign-off ends
    in one line naming the step and the RC corner (with the points it serves), exit 3, and every
    published file stands as it was."""
    root = last_good(tmp_path, monkeypatch)
    before = published(root)
    calls = stub_rc(monkeypatch, broken=rc)
    with pytest.raises(RainvError) as info:
        flow.signoff(inv6, SPEC, unmet=unmet_entries(tmp_path))
    folder = root.resolve() / "inv6" / "signoff" / ("pex" if rc == "nominal" else f"pex_{rc}")
    line = (f"signoff inv6: step pex could not run: extraction at RC corner {rc} ({served(rc)}): "
            f"Magic extraction failed (exit 1), see {folder / 'magic_pex.log'}: segmentation "
            "fault; nothing published")
    assert str(info.value) == line and info.value.exit_code == 3
    # the extractions before it ran and worked; none after it was tried
    assert [c["extract"] for c in calls if "extract" in c] == EXTRACTED[:EXTRACTED.index(rc)]
    assert published(root) == before
    stub_rc(monkeypatch, broken=rc)
    assert main(["signoff", "inv6", "--unmet", unmet_file(tmp_path)]) == 3
    assert capsys.readouterr().err.splitlines()[-1] == f"rainv: error: {line}"
    assert published(root) == before


@pytest.mark.parametrize("rc", EXTRACTED)
def test_one_rc_corners_netlist_that_fails_its_bench_fails_the_step_naming_it(monkeypatch,
                                                                              tmp_path, rc):
    """The netlist of one RC corner fails its bench (a finding about that netlist, not a step that
    could not run): the extraction step fails, and its problem line names the point and the RC
    corner."""
    stub_rc(monkeypatch, unbenched=rc)
    summary = flow.signoff(inv6, SPEC, unmet=unmet_entries(tmp_path))
    assert summary["failed"] == ["pex", "spec"]
    (c, t) = NOMINAL[:2] if rc == "nominal" else next(p for p in TUNED if PAIRS[p[0]] == rc)
    what = "the nominal point" if rc == "nominal" else f"{c} {t:g} C"
    assert problems(summary) == [f"extraction or its bench failed: {what} on the RC corner {rc}: "
                                 f"ngspice failed at {c} {t:g} C: singular matrix"]


def benched_on(calls) -> dict:
    """(corner, temperature) -> the RC corner of the netlist the extracted bench was handed."""
    return {(c["fixed"] or c["tuned"])[0][:2]: c["benched_on"] for c in calls
            if c.get("view") == "pex"}


def misbenched(calls, spec) -> list[str]:
    """Each extracted point benched on a netlist of another RC corner than `spec` pairs it with
    (the nominal point: the nominal extraction)."""
    pairs = spec.pex["rc_corners"]
    want = {gm.nominal_point(spec.conditions)[:2]: "nominal"}
    want.update({(c, t): pairs[c] for c, t in spec.tuning["signoff_points"]})
    got = benched_on(calls)
    return [f"{c} {t:g} C was benched on the {got.get((c, t))} extraction, not {rc}"
            for (c, t), rc in want.items() if got.get((c, t)) != rc]


def test_each_extracted_point_is_benched_on_its_rc_corners_netlist(monkeypatch, tmp_path):
    """Every extracted point on the netlist of its RC corner, read from the netlist itself; each
    result and the step's record name that RC corner."""
    calls = stub_rc(monkeypatch)
    summary = flow.signoff(inv6, SPEC, unmet=unmet_entries(tmp_path))
    assert summary["failed"] == []
    assert misbenched(calls, SPEC) == []
    step = summary["steps"]["pex"]
    assert {rc: rc_of(path) for rc, path in step["netlists"].items()} == \
        {rc: rc for rc in EXTRACTED}
    assert {(r["corner"], r["temp_C"]): r["rc"] for r in step["results"]} == benched_on(calls)


def test_the_pairs_the_signoff_uses_are_the_specs(monkeypatch, tmp_path):
    """One pair changed in the spec moves that one point to the new RC corner's netlist and
    leaves the others: the flow takes its pairs from the spec. Held against the spec as it
    stands, the check names that one point."""
    corner, temp = TUNED[0]
    other = next(rc for rc in specmod.RC_VARIANTS if rc not in (PAIRS[corner], "nominal"))
    changed = dataclasses.replace(SPEC, pex={"rc_corners": {**PAIRS, corner: other}})
    calls = stub_rc(monkeypatch)
    summary = flow.signoff(inv6, changed, unmet=unmet_entries(tmp_path))
    assert summary["failed"] == [] and misbenched(calls, changed) == []
    assert misbenched(calls, SPEC) == [
        f"{corner} {temp:g} C was benched on the {other} extraction, not {PAIRS[corner]}"]


@pytest.mark.parametrize("rc", EXTRACTED[1:])
def test_a_point_benched_on_another_rc_corners_netlist_is_named(monkeypatch, tmp_path, rc):
    """An extraction that hands back the nominal netlist for one RC corner: the check names the
    one point benched on the wrong corner's netlist, and no other."""
    calls = stub_rc(monkeypatch, wrong=rc)
    flow.signoff(inv6, SPEC, unmet=unmet_entries(tmp_path))
    assert misbenched(calls, SPEC) == [f"{c} {t:g} C was benched on the nominal extraction, not "
                                       f"{rc}" for c, t in TUNED if PAIRS[c] == rc]


def test_where_names_the_rc_corner_of_an_extracted_result():
    r = point("ss", -40.0, 1.95, "tuned", view="pex")
    assert specmod.where(r) == "ss -40 C 1.950 V tuned"
    assert specmod.where({**r, "rc": "hrhc"}) == "ss -40 C 1.950 V tuned, RC corner hrhc"


# --- the unmet list, part 1: the rows it lists against the sign-off's figures ----------------

UNMET = specmod.load_unmet(LIST, SPEC)
UNBUILT = specmod.load_unbuilt(LIST)


def listed_items() -> list[tuple[str, str]]:
    """(row key, view) of each listed row; an entry for every view, once for each view its row
    is read on."""
    out = []
    for e in UNMET:
        row = SPEC.row(e.key)
        views = [row.view] if row.view else list(specmod.VIEWS)
        out += [(e.key, v) for v in views if e.view in (specmod.ANY_VIEW, v)]
    return out


LISTED = listed_items()


def state(passing=None, extra=None):
    """The stubs' figures: each listed row just past its limit (the Monte Carlo rows in the runs,
    the tuning gate at every tuned point of its view), except `passing` (key, view), just inside;
    `extra`: (view, corner, temp) -> figures planted beside them."""
    values, mc_figures = {}, {}
    for key, view in LISTED:
        row = SPEC.row(key)
        value = just(row, past=(key, view) != passing)
        if key.endswith(specmod.MC_SUFFIX):
            mc_figures[key] = value
        else:
            for c, t in TUNED:
                values.setdefault((view, c, t), {})[key] = value
    for where, figures in (extra or {}).items():
        values.setdefault(where, {}).update(figures)
    return {"values": values, "mc_figures": mc_figures}


def test_the_list_is_in_order_when_every_listed_row_fails(monkeypatch, tmp_path, capsys):
    """The starting state of the cases below: every listed row fails, everything else passes,
    nothing listed is built: the sign-off passes with its list, and so does `rainv unmet`."""
    assert len(LISTED) == 5 and len(UNBUILT) == 6
    stub_rc(monkeypatch, **state())
    summary = flow.signoff(inv6, SPEC, unmet=UNMET)
    assert summary["failed"] == [] and problems(summary) == []
    verdicts = specmod.evaluate(SPEC, summary["steps"]["bench_sch"]["results"]
                                + summary["steps"]["mc"]["results"]
                                + summary["steps"]["pex"]["results"])
    failing = {(v.row.key, v.view) for v in specmod.failures(verdicts)}
    assert failing == set(LISTED)
    capsys.readouterr()
    assert main(["unmet", "--unmet", str(LIST)]) == 0
    assert capsys.readouterr().out.startswith(
        f"{LIST}: 4 binding figure(s) not yet met, 6 thing(s) named not yet built")


def read_at(summary, key: str, view: str, at=None) -> str:
    """Where the sign-off read a row: a Monte Carlo row at the runs of the [montecarlo] condition
    (the first Monte Carlo point: every point gives the same figures here), a row of a point at
    that point (the first tuned point where all are alike)."""
    if key.endswith(specmod.MC_SUFFIX) or SPEC.row(key).view:
        return specmod.where(summary["steps"]["mc"]["results"][0])
    step = summary["steps"]["bench_sch" if view == "sch" else "pex"]
    c, t = at or TUNED[0]
    return specmod.where(next(r for r in step["results"] if (r["corner"], r["temp_C"]) == (c, t)))


@pytest.mark.parametrize("item", LISTED, ids=lambda i: f"{i[0]}-{i[1]}")
def test_one_listed_row_that_passes_fails_naming_it(monkeypatch, tmp_path, item):
    """Every listed row fails but one, which passes just inside its limit: the sign-off's
    reconciliation fails in one line naming that row and view, where it was read, and what to
    do."""
    key, view = item
    row = SPEC.row(key)
    stub_rc(monkeypatch, **state(passing=item))
    summary = flow.signoff(inv6, SPEC, unmet=UNMET)
    assert summary["failed"] == ["spec"]
    assert problems(summary) == [
        f"{key} ({view}) now passes at {just(row, past=False):.4g} {row.unit} "
        f"({read_at(summary, key, view)}): remove it from spec/unmet.toml"]


# (row key, view) of each binding row the list does not hold: the rows read at a point on each
# view, the Monte Carlo rows not listed (the gate of the level, which takes every row of its
# point with it, has a case of its own above).
UNLISTED = [(r.key, v) for r in SPEC.gates if r.kind == "binding" and r.key != specmod.HOLD_KEY
            for v in ([r.view] if r.view else specmod.VIEWS) if (r.key, v) not in LISTED]


@pytest.mark.parametrize("item", UNLISTED, ids=lambda i: f"{i[0]}-{i[1]}")
def test_one_unlisted_row_that_fails_fails_naming_it(monkeypatch, tmp_path, item):
    """Every listed row fails as listed; one binding row the list does not hold fails just past
    its limit at one point (the last tuned point; the Monte Carlo's runs): the reconciliation
    fails in one line naming that row, the view and the point (on pex, with its RC corner)."""
    key, view = item
    row = SPEC.row(key)
    at = TUNED[-1]
    if key.endswith(specmod.MC_SUFFIX) or row.view:
        figures = state()
        figures["mc_figures"][key] = just(row, past=True)
    else:
        figures = state(extra={(view, *at): {key: just(row, past=True)}})
    stub_rc(monkeypatch, **figures)
    summary = flow.signoff(inv6, SPEC, unmet=UNMET)
    assert summary["failed"] == ["spec"]
    where = read_at(summary, key, view, at)
    # a Monte Carlo reading is worked out from its runs: the planted value to rounding
    (value,) = [r["value"] for r in summary["steps"]["spec"]["not_met"]
                if (r["key"], r["view"]) == (key, view)]
    assert value == pytest.approx(just(row, past=True), rel=1e-9)
    assert problems(summary) == [
        f"{key} ({view}) fails at {value:.4g} {row.unit} ({where}) (limit "
        f"{row.sense} {row.limit:g}) and is not in spec/unmet.toml"]
    if view == "pex":
        assert where == f"{at[0]} {at[1]:g} C {TUNED_VDD:.3f} V tuned, RC corner {PAIRS[at[0]]}"


@pytest.mark.parametrize("item", [("thd_pct", "pex"), ("thd_pct", "sch")],
                         ids=lambda i: f"{i[0]}-{i[1]}")
def test_one_unlisted_row_not_measured_fails_naming_it(monkeypatch, tmp_path, item):
    """One binding row that no point of one view reads, unlisted: one line naming it."""
    key, view = item
    stub_rc(monkeypatch, unmeasured=[item], **state())
    summary = flow.signoff(inv6, SPEC, unmet=UNMET)
    assert summary["failed"] == ["spec"]
    assert problems(summary) == [f"{key} ({view}) is not measured and not in spec/unmet.toml"]


def test_the_commands_on_a_listed_row_that_passes(monkeypatch, tmp_path, capsys):
    """Through the commands: `rainv signoff --unmet` fails naming the row; `rainv unmet` reads no
    figure (it holds the list against the spec and the code), so it passes on the same list."""
    item = ("cmrr_dB@mc", "sch")
    stub_rc(monkeypatch, **state(passing=item))
    out = tmp_path / "s.json"
    assert main(["signoff", "inv6", "--unmet", str(LIST), "--json", str(out)]) == 1
    std = capsys.readouterr()
    assert std.err.splitlines()[-1] == "rainv: signoff inv6 failed at: spec"
    (line,) = [x for x in std.out.splitlines() if x.startswith("problem: ")]
    row = SPEC.row("cmrr_dB@mc")
    assert line.startswith(f"problem: cmrr_dB@mc (sch) now passes at {just(row, past=False):.4g} "
                           "dB (MC ")
    assert main(["unmet", "--unmet", str(LIST)]) == 0


# --- the unmet list, part 2: the things it names against the code ------------------------------

def _views(monkeypatch):
    """A view writer registered the way `rainv views` will register one (rainv.views.WRITERS)."""
    monkeypatch.setitem(sys.modules, "rainv.views", types.SimpleNamespace(
        WRITERS={"symbol": None}, __spec__=object()))


# A thing of each kind that exists, by the name rainv gives it (the view: a stand-in writer).
BUILT = [("cell", "inv6", None), ("verb", "bench", None), ("view", "symbol", _views),
         ("primitive", "guard_ring", None), ("row", "gmd_uS", None),
         ("fault", "open_outm", None)]


def with_entry(tmp_path, kind: str, name: str) -> Path:
    path = tmp_path / "unmet.toml"
    path.write_text(LIST.read_text() + f'\n[[unbuilt]]\nkind = "{kind}"\nname = "{name}"\n'
                    'what = "w"\ncloses = "c"\n')
    return path


@pytest.mark.parametrize("kind,name,build", BUILT, ids=lambda x: x if isinstance(x, str) else "")
def test_one_listed_thing_that_exists_fails_rainv_unmet_naming_it(monkeypatch, tmp_path, capsys,
                                                                  kind, name, build):
    """The four listed rows as listed, the six stand-ins unbuilt, and one entry more whose thing
    exists: `rainv unmet` exits 1 in one line naming it (the kind and the name)."""
    if build:
        build(monkeypatch)
    path = with_entry(tmp_path, kind, name)
    assert unbuilt.problems(UNBUILT) == []
    assert main(["unmet", "--unmet", str(path)]) == 1
    err = capsys.readouterr().err.splitlines()
    assert err == [f"rainv: unmet: {kind} {name} exists now: remove it from spec/unmet.toml"]


REAL = specmod.load_unbuilt(specmod.DEFAULT_UNMET)


@pytest.mark.parametrize("left", REAL, ids=lambda e: f"{e.kind}-{e.name}")
def test_one_name_neither_built_nor_listed_is_named(left):
    """The project's names against the real list with one entry left out (its thing unbuilt):
    exactly that name is neither built nor listed."""
    rest = [e for e in REAL if e != left]
    assert unaccounted(REQUIRED, REAL) == []
    assert unaccounted(REQUIRED, rest) == [
        f"{left.kind} {left.name} is named but neither built nor listed in spec/unmet.toml"]
