"""The one list of what is not yet met or built (spec/unmet.toml), held against the specification and the
code both ways: a thing the project names is built or listed, never neither, never both; a listed
thing that exists fails `rainv unmet` (and so CI); every limit stands at the written figure."""
from __future__ import annotations

import sys
import types

import pytest

from rainv import cells, cli, faults, unbuilt
from rainv import spec as specmod
from rainv.cli import main
from rainv.errors import RainvError, UsageError
from rainv.layout import devices

from .support import ROOT, unaccounted

SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")
UNMET = ROOT / "spec" / "unmet.toml"

# What the project names, by kind, with the names rainv gives them (cells and blocks as users type
# them, verbs as `rainv VERB`, the four views of `rainv views`, the two layout primitives by the
# kit device they draw, the sample-and-hold's stretch rows by their spec keys). The specification names
# no planted fault.
REQUIRED = {
    "cell": ("inv6", "nauta", "diffpair", "gyrator", "bpf", "sh_tg", "sh_boot"),
    "verb": ("size", "bench", "mc", "layout", "signoff", "compare", "views"),
    "view": ("symbol", "lef", "veriloga", "datasheet"),
    "primitive": ("cap_mim_m3_1", "res_high_po"),
    "row": ("track_err_mV", "pedestal_mV"),
    "fault": (),
    # the winner of rainv compare, laid out and signed off
    "layout": ("vpair",),
    "signoff": ("vpair",),
}
# The specified binding figures for the Gm cell: row key -> (sense, limit).
REQUIRED_LIMITS = {"gmd_uS": ("min", 100.0), "idd_uA": ("max", 400.0), "cmrr_dB": ("min", 25.0),
                "a0_dB": ("min", 25.0), "thd_pct": ("max", 1.0), "f1deg_MHz": ("min", 100.0),
                # the cell as it runs in a filter
                "cm_open_mV": ("max", 50.0), "startup_us": ("max", 20.0),
                "startup_ends_us": ("max", 200.0), "cm_pm_deg": ("min", 45.0),
                # every device meant to be saturated, 50 mV past its VDSAT
                "headroom_mV": ("min", 50.0)}


def test_every_name_the_project_gives_is_built_or_listed_never_both():
    entries = specmod.load_unbuilt(UNMET)
    assert unaccounted(REQUIRED, entries) == []
    assert unbuilt.problems(entries) == []


def test_every_listed_thing_is_a_name_the_project_gives():
    for u in specmod.load_unbuilt(UNMET):
        assert u.name in REQUIRED[u.kind], (u.kind, u.name)
        assert u.what and u.closes


def test_the_real_list_has_no_problem_and_rainv_unmet_prints_both_parts(capsys):
    assert unbuilt.problems(specmod.load_unbuilt(UNMET)) == []
    assert main(["unmet"]) == 0
    out = capsys.readouterr().out
    rows, things = len(specmod.load_unmet(UNMET, SPEC)), len(specmod.load_unbuilt(UNMET))
    assert out.startswith(f"{specmod.DEFAULT_UNMET}: {rows} binding figure(s) not yet met, "
                          f"{things} thing(s) named not yet built")
    assert "not built: verb views" in out and "No release while this list holds an entry." in out


def entry(kind: str, name: str) -> str:
    return f'[[unbuilt]]\nkind = "{kind}"\nname = "{name}"\nwhat = "w"\ncloses = "c"\n'


@pytest.mark.parametrize("kind, name, build", [
    ("cell", "gyrator", lambda mp: mp.setattr(cells, "TOPOLOGIES", cells.TOPOLOGIES + ("gyrator",))),
    ("verb", "views", lambda mp: mp.setitem(cli.COMMANDS, "views", lambda args: 0)),
    ("view", "lef", lambda mp: mp.setitem(sys.modules, "rainv.views", types.SimpleNamespace(
        WRITERS={"lef": None}, __spec__=object()))),
    ("primitive", "cap_mim_m3_1", lambda mp: mp.setattr(devices, "cap_mim_m3_1", lambda *a: None,
                                                        raising=False)),
    ("fault", "ring_gap", lambda mp: mp.setitem(faults.FAULTS, "ring_gap", ("signoff", "lrc"))),
    ("layout", "vpair", lambda mp: mp.setattr(cells.get("vpair"), "HAS_LAYOUT", True)),
    ("signoff", "vpair", lambda mp: mp.setattr(cells.get("vpair"), "SIGNED_OFF", True,
                                               raising=False)),
])
def test_a_listed_thing_that_exists_fails_rainv_unmet(monkeypatch, tmp_path, capsys, kind, name,
                                                       build):
    """Listed and not built: exit 0. Built (a stand-in registered the way the real one will be)
    and still listed: exit 1, the line names it."""
    path = tmp_path / "unmet.toml"
    path.write_text(entry(kind, name))
    assert main(["unmet", "--unmet", str(path)]) == 0, capsys.readouterr().err
    capsys.readouterr()
    build(monkeypatch)
    assert unbuilt.exists(kind, name)
    assert main(["unmet", "--unmet", str(path)]) == 1
    assert f"{kind} {name} exists now: remove it from spec/unmet.toml" in capsys.readouterr().err


def test_a_listed_row_that_a_spec_now_holds_is_a_problem(monkeypatch, tmp_path):
    specs = tmp_path / "spec"
    specs.mkdir()
    monkeypatch.setattr(specmod, "DEFAULT_SPEC", specs / "gm100u.toml")
    monkeypatch.setattr(specmod, "DEFAULT_UNMET", specs / "unmet.toml")
    listed = [specmod.Unbuilt("row", "pedestal_mV", "w", "c")]
    assert unbuilt.problems(listed) == []
    (specs / "sh.toml").write_text('[[row]]\nkey = "pedestal_mV"\n')
    assert unbuilt.problems(listed) == ["row pedestal_mV exists now: remove it from spec/unmet.toml"]


def test_layout_and_signoff_of_a_cell_that_is_none():
    """The layout and sign-off kinds name a registered cell: another name is never built; inv6
    has its layout and is not signed off (its sign-off misses binding rows)."""
    assert not unbuilt.exists("layout", "nocell") and not unbuilt.exists("signoff", "nocell")
    assert unbuilt.exists("layout", "inv6") and not unbuilt.exists("signoff", "inv6")


@pytest.mark.parametrize("text, needle", [
    (entry("gadget", "x"), "kind must be one of"),
    ('[[unbuilt]]\nkind = "cell"\nname = "bpf"\nwhat = "w"\n', "lacks closes"),
    (entry("cell", "bpf") + entry("cell", "bpf"), "cell bpf is listed twice"),
    ('[[unbuilt]]\nkind = "cell"\nname = "bpf"\nwhat = "w"\ncloses = "c"\nwhen = 1\n',
     "unbuilt entry 1 when is not a known key"),
    ('[[missing]]\nkind = "cell"\n', "unknown table missing"),
    ('unbuilt = 3\n', "unbuilt must be an array of tables"),
])
def test_malformed_unbuilt_entries(tmp_path, text, needle):
    path = tmp_path / "unmet.toml"
    path.write_text(text)
    with pytest.raises(RainvError, match=needle):
        specmod.load_unbuilt(path)


def test_unmet_attempts_are_texts(tmp_path):
    path = tmp_path / "unmet.toml"
    path.write_text('[[unmet]]\nkey = "cmrr_dB@mc"\nworst = "w"\nreason = "r"\nattempts = [1]\n')
    with pytest.raises(RainvError, match="attempts must be a list of texts"):
        specmod.load_unmet(path, SPEC)
    path.write_text('[[unmet]]\nkey = "cmrr_dB@mc"\nworst = "w"\nreason = "r"\n'
                    'attempts = ["1: analysis", "2: area x4"]\n')
    (e,) = specmod.load_unmet(path, SPEC)
    assert e.attempts == ("1: analysis", "2: area x4")


def test_every_failing_row_records_its_attempts():
    """Each row the list holds carries its reason, its best figure and at least one attempt."""
    for e in specmod.load_unmet(UNMET, SPEC):
        assert e.reason and e.worst and e.attempts, e.key
        assert "PENDING" not in e.reason + e.worst


# --- the limits stand at the written figures ----------------------------------------------------

def test_every_written_row_limit_is_its_written_figure():
    """A limit never changes: each written row's sense and limit as written, and its
    Monte Carlo reading held against the same figure."""
    for key, (sense, limit) in REQUIRED_LIMITS.items():
        row = SPEC.row(key)
        assert (row.sense, row.limit, row.kind) == (sense, limit, "binding"), key
        mc = SPEC.row(key + specmod.MC_SUFFIX)
        assert (mc.sense, mc.limit, mc.kind, mc.view) == (sense, limit, "binding", "sch"), key


def test_every_binding_point_row_is_read_over_mismatch():
    """[montecarlo] rows names every binding row a bench reads at a point (no view of its own)."""
    point_rows = {r.key for r in SPEC.rows if r.kind == "binding" and not r.view}
    assert set(SPEC.montecarlo["rows"]) == point_rows == set(REQUIRED_LIMITS)


def test_the_spec_says_a_limit_never_changes():
    head = (ROOT / "spec" / "gm100u.toml").read_text().split("name =", 1)[0]
    assert "A limit never changes" in head and "may change" not in head


# --- the list validated whole: every field, no row twice a view, every key a row of the spec ------

def _unmet(key: str = "cmrr_dB@mc", **fields) -> str:
    """One [[unmet]] entry: key, worst and reason, then `fields` as TOML values."""
    text = f'[[unmet]]\nkey = "{key}"\nworst = "w"\nreason = "r"\n' if key else "[[unmet]]\n"
    return text + "".join(f"{name} = {value}\n" for name, value in fields.items()) + "\n"


def _refused(path, load) -> str:
    with pytest.raises(UsageError) as info:
        load(path)
    message = str(info.value)
    assert "\n" not in message
    return message


def _load_unmet(path):
    return specmod.load_unmet(path, SPEC)


@pytest.mark.parametrize("text,message", [
    (_unmet("cmrr_dB") + _unmet("cmrr_dB@mc", view='"sch"'), None),
    ('[[unmet]]\nkey = 5\nworst = "w"\nreason = "r"\n',
     "entry 1 key must be a non-empty text, not 5"),
    ('[[unmet]]\nkey = "cmrr_dB"\nworst = "w"\nreason = ""\n',
     "entry 1 reason must be a non-empty text, not ''"),
    ('[[unmet]]\nkey = "cmrr_dB"\nworst = 24.9\nreason = "r"\n',
     "entry 1 worst must be a non-empty text, not 24.9"),
    ('[[unmet]]\nkey = "cmrr_dB"\nreason = "r"\n', "entry 1 lacks worst"),
    (_unmet(view="1"), "entry 1 view must be sch or pex, not 1 (or left out for every view)"),
    (_unmet(view='"*"'), "entry 1 view must be sch or pex, not '*' (or left out for every view)"),
    (_unmet(attempts='"tried"'),
     "entry 1 attempts must be a list of texts, none empty, not 'tried'"),
    (_unmet(attempts='["a", ""]'), "entry 1 attempts must be a list of texts, none empty, not "
                                   "['a', '']"),
    (_unmet(attempts='["a", 2]'), "entry 1 attempts must be a list of texts, none empty, not "
                                  "['a', 2]"),
    (_unmet(colour='"red"'), "entry 1 colour is not a known key (known: key, reason, worst, cell, "
                             "view, attempts)"),
    (_unmet("cmrr"), f"entry 1 key 'cmrr' is not a row of spec {SPEC.path}"),
    (_unmet("psrr_dB"), "entry 1 key 'psrr_dB' is a stretch row; the list holds binding rows only"),
    (_unmet("cmrr_dB@mc", view='"pex"'),
     "entry 1 lists cmrr_dB@mc for pex, a row read on sch only"),
    (_unmet("gmd_sigma_pct", view='"pex"'),
     "entry 1 lists gmd_sigma_pct for pex, a row read on sch only"),
    (_unmet("gmd_sigma_pct"), None),
    ("unmet = [1]\n", "entry 1 must be a table, not 1"),
    ("unmet = 3\n", "unmet must be an array of tables, [[unmet]]"),
    # a row once a view: the same (key, view) twice, or a view beside an entry for every view
    (_unmet("cmrr_dB", view='"sch"') + _unmet("cmrr_dB", view='"pex"'), None),
    (_unmet("cmrr_dB", view='"sch"') + _unmet("a0_dB", view='"sch"'), None),
    (_unmet("cmrr_dB", view='"sch"') + _unmet("cmrr_dB", view='"sch"'),
     "entry 2 lists cmrr_dB for sch again (entry 1)"),
    (_unmet("cmrr_dB") + _unmet("a0_dB") + _unmet("cmrr_dB"),
     "entry 3 lists cmrr_dB for every view again (entry 1)"),
    (_unmet("cmrr_dB") + _unmet("cmrr_dB", view='"pex"'),
     "entry 2 lists cmrr_dB for pex and entry 1 for every view: an entry without view holds for "
     "every view"),
    (_unmet("cmrr_dB", view='"sch"') + _unmet("cmrr_dB"),
     "entry 2 lists cmrr_dB for every view and entry 1 for sch: an entry without view holds for "
     "every view"),
])
def test_unmet_entries_at_both_edges(tmp_path, text, message):
    path = tmp_path / "unmet.toml"
    path.write_text(text)
    if message is None:
        assert _load_unmet(path)
    else:
        assert _refused(path, _load_unmet) == f"malformed unmet list {path}: {message}"


def test_an_entry_for_every_view_beside_one_for_a_view_is_refused():
    path = ROOT / "tests" / "cases" / "unmet_every_view_and_sch.toml"
    assert _refused(path, _load_unmet) == (
        f"malformed unmet list {path}: entry 2 lists tune_err_pct for sch and entry 1 for every "
        "view: an entry without view holds for every view")


def test_without_a_spec_the_keys_are_not_held_to_a_spec(tmp_path):
    path = tmp_path / "unmet.toml"
    path.write_text(_unmet("cmrr"))
    (e,) = specmod.load_unmet(path)
    assert (e.key, e.view) == ("cmrr", specmod.ANY_VIEW)


@pytest.mark.parametrize("text,message", [
    ('[[unbuilt]]\nkind = 5\nname = "bpf"\nwhat = "w"\ncloses = "c"\n',
     "unbuilt entry 1 kind must be one of cell, verb, view, primitive, row, fault, layout, signoff, not 5"),
    ('[[unbuilt]]\nkind = "cell"\nname = ""\nwhat = "w"\ncloses = "c"\n',
     "unbuilt entry 1 name must be a non-empty text, not ''"),
    ('[[unbuilt]]\nkind = "cell"\nname = "bpf"\nwhat = ["w"]\ncloses = "c"\n',
     "unbuilt entry 1 what must be a non-empty text, not ['w']"),
    ("unbuilt = [true]\n", "unbuilt entry 1 must be a table, not true"),
    (entry("cell", "bpf") + entry("view", "bpf"), None),
])
def test_unbuilt_entries_at_both_edges(tmp_path, text, message):
    path = tmp_path / "unmet.toml"
    path.write_text(text)
    if message is None:
        assert len(specmod.load_unbuilt(path)) == 2
    else:
        assert _refused(path, specmod.load_unbuilt) == f"malformed unmet list {path}: {message}"


def test_the_list_is_read_as_text_through_read_input(tmp_path):
    path = tmp_path / "none.toml"
    missing = f"cannot read unmet list {path}: No such file or directory"
    assert _refused(path, _load_unmet) == missing
    assert _refused(path, specmod.load_unbuilt) == missing
    path.write_bytes(b"\xff\xfe")
    assert _refused(path, _load_unmet) == f"cannot read unmet list {path}: not UTF-8 text (byte 0)"
    path.write_text("[[unmet]\n")
    assert _refused(path, _load_unmet).startswith(f"malformed unmet list {path}: not TOML: ")


# --- the candidates' misses, listed for them ----------------------------------------------------

@pytest.mark.kit
@pytest.mark.parametrize("name", ["vpair", "diffpair"])
def test_the_candidates_misses_are_their_entries(tmp_path, name):
    """vpair (the winner of rainv compare) and diffpair (its bias-tuned form) read with every
    bench of the spec at the nominal point and the tuned sign-off points: each binding row a
    cell misses there is an entry of the list naming it, and each entry naming it that these
    points read still fails. Its Monte Carlo rows and its other tuned points are rainv
    compare's (tests/test_compare.py holds those entries to its table). An entry naming another
    cell is none of its."""
    from rainv.benches import gm

    cell = cells.get(name)
    dut = tmp_path / f"{name}.spice"
    dut.write_text(cell.netlist())
    bench = gm.run(cell, dut, "sch", [gm.nominal_point(SPEC.conditions)],
                   SPEC.tuning["signoff_points"], SPEC.conditions, tmp_path, jobs=2,
                   tuning=SPEC.tuning, benches=SPEC.benches)
    measured = [v for v in specmod.evaluate(SPEC, bench.results)
                if v.value is not None or v.na]
    read = {v.row.key for v in measured}
    mine = [e for e in specmod.load_unmet(UNMET, SPEC) if e.cell == name and e.key in read]
    assert specmod.reconcile(measured, mine, name) == []
