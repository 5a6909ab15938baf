"""The layout checks that read several items, each with exactly one item just past its limit while
every other passes: the verdict fails and names that item. DRC over its two decks (KLayout, Magic),
LVS over nets, devices, pins and properties, the guard rule check over its two rings and its four
rules. Each check is fed its recorded input (a DRC report or log, a Netgen JSON report in
tests/cases/) and, once at least, runs through the real step of the sign-off on a layout drawn
here, so that the wiring from the tool to the printed line is tested too."""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as db
import pytest

from rainv.cells import inv6
from rainv.layout import draw
from rainv.layout import inv6 as gen
from rainv.layout import prims
from rainv.pdk import layers as L
from rainv.pdk import rules as R
from rainv.signoff import drc, flow, lrc, lvs

from .support import CASES, guarded_group
from .test_gates_in_flow import SPEC, stub_signoff, unmet_entries

# the real tools, kept before any stub replaces them
REAL = {"klayout_drc": drc.klayout_drc, "magic_drc": drc.magic_drc, "lvs": lvs.lvs,
        "lrc": lrc.check, "draw": draw}

DIFFTAP9 = "N-Diffusion spacing to N-well < 0.34um (diff/tap.9)"


def signoff(monkeypatch, tmp_path, capsys, gds: Path | None = None, real=(), **stubs) -> tuple:
    """flow.signoff of inv6 with every tool stubbed (tests/test_gates_in_flow.py's stub_signoff,
    given `stubs`) but those named in `real` ("drc", "lvs", "lrc"), which check the GDS `gds`
    (the stub's placeholder where None). Returns (summary, printed report)."""
    monkeypatch.setenv("RAINV_BUILD", str(tmp_path / "build"))
    stub_signoff(monkeypatch, **stubs)
    if gds is not None:
        def copy(name, target, fault):
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_bytes(gds.read_bytes())
            return target
        monkeypatch.setattr(flow.layout, "draw", copy)
    if "drc" in real:
        monkeypatch.setattr(flow.drc, "klayout_drc", REAL["klayout_drc"])
        monkeypatch.setattr(flow.drc, "magic_drc", REAL["magic_drc"])
    if "lvs" in real:
        monkeypatch.setattr(flow.lvs, "lvs", REAL["lvs"])
    if "lrc" in real:
        monkeypatch.setattr(flow.lrc, "check", REAL["lrc"])
    capsys.readouterr()
    summary = flow.signoff(inv6, SPEC, unmet=unmet_entries(tmp_path))
    return summary, capsys.readouterr().out


def printed(report: str, start: str) -> str:
    """The one line of the printed sign-off report that starts with `start`."""
    (line,) = [x for x in report.splitlines() if x.startswith(start)]
    return line


# --- DRC: two decks ------------------------------------------------------------------------------

@pytest.mark.parametrize("k_count, m_count", [(1, 0), (0, 1), (0, 0)],
                         ids=["klayout_only", "magic_only", "both_clean"])
def test_drc_step_names_the_deck_that_failed(monkeypatch, tmp_path, capsys, k_count, m_count):
    """One deck at 1 (limit 0), the other at 0: the drc step alone fails and the printed line
    names that deck after "failed:" (KLayout with its report; the stub's Magic gives no
    message), the other deck not; both at 0 pass and the line names none."""
    summary, report = signoff(monkeypatch, tmp_path, capsys, drc_klayout=k_count,
                              drc_magic=m_count)
    step = summary["steps"]["drc"]
    assert step["klayout"]["ok"] == (k_count == 0) and step["magic"]["ok"] == (m_count == 0)
    line = printed(report, "DRC:")
    head = f"DRC: KLayout {k_count}, Magic {m_count} (limit 0)"
    if k_count:
        assert summary["failed"] == ["drc"]
        report_file = step["klayout"]["report"]
        assert line == f"{head}; failed: KLayout (report {report_file})"
    elif m_count:
        assert summary["failed"] == ["drc"]
        assert line == f"{head}; failed: Magic"
    else:
        assert summary["failed"] == [] and line == head


def test_drc_line_names_magic_with_its_message(monkeypatch, tmp_path, capsys):
    """Magic at 1 with its message, KLayout at 0: the line names Magic and the rule."""
    monkeypatch.setenv("RAINV_BUILD", str(tmp_path / "build"))
    stub_signoff(monkeypatch)
    monkeypatch.setattr(flow.drc, "magic_drc", lambda gds, top, folder: (1, [DIFFTAP9]))
    capsys.readouterr()
    summary = flow.signoff(inv6, SPEC, unmet=unmet_entries(tmp_path))
    assert summary["failed"] == ["drc"]
    assert summary["steps"]["drc"]["klayout"]["ok"] and not summary["steps"]["drc"]["magic"]["ok"]
    assert printed(capsys.readouterr().out, "DRC:") == \
        f"DRC: KLayout 0, Magic 1 (limit 0); failed: Magic ({DIFFTAP9})"


def test_recorded_klayout_report_with_one_item():
    """KLayout's report of one poly line 0.14 um wide (poly.1a asks 0.15): one item, its rule."""
    text = (CASES / "drc_one_item.lyrdb.xml").read_text()
    assert drc.count_lyrdb(text) == 1
    assert drc.lyrdb_categories(text) == {"poly.1a": 1}
    assert drc.lyrdb_top(text) == "one"
    assert not drc.passes(drc.count_lyrdb(text))


def test_recorded_magic_log_with_one_error_box():
    """Magic's log of the same line: one error area, counted 1, the rule named."""
    count, why = drc.parse_magic_drc((CASES / "drc_one_item_magic.txt").read_text())
    assert (count, why) == (1, ["poly width < 0.15um (poly.1a)"])
    assert not drc.passes(count)


def poly_line(path: Path, width_nm: int) -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("one")
    cell.shapes(layout.layer(*L.POLY)).insert(db.Box(0, 0, width_nm, 2000))
    layout.write(str(path))
    return path


@pytest.mark.kit
@pytest.mark.parametrize("width_nm, count", [(140, 1), (150, 0)], ids=["just_past", "just_inside"])
def test_both_decks_name_a_width_error_at_the_cells_edge(tmp_path, width_nm, count):
    """A poly line 5 nm under poly.1a is one error in each deck, named in each; Magic marks it
    just outside the line (past the cell's shapes), where its listing must still find it. At the
    rule's width both decks are clean."""
    gds = poly_line(tmp_path / "one.gds", width_nm)
    k_count, report = drc.klayout_drc(gds, "one", tmp_path)
    assert k_count == count
    assert drc.lyrdb_categories(report.read_text()) == ({"poly.1a": 1} if count else {})
    assert drc.magic_drc(gds, "one", tmp_path) == \
        (count, ["poly width < 0.15um (poly.1a)"][:count])


def n_diff_beside_nwell(path: Path, space_um: float) -> Path:
    """A small layout named inv6 (the sign-off's top): a guarded pfet group in its nwell, an n+
    diffusion `space_um` right of that nwell (difftap.9 asks 0.34, which only Magic's deck
    checks), and a guarded nfet group beyond it (its p+ ring the diffusion's substrate tap).
    The diffusion's nsdm runs on into the n+ ring's (one implant, as inv6's nwell_spacing
    fault draws it)."""
    layout = db.Layout()
    layout.dbu = prims.DBU
    cell = layout.create_cell("inv6")
    tie = guarded_group(cell, "p", 1.0, 0.15, 1, 0, 0)
    nwell_right = tie.right + max(prims.nm(R.NWELL_ENC_PDIFF), prims.nm(R.NWELL_ENC_NTAP))
    side, imp = prims.nm(R.IMPLANT_WIDTH), prims.nm(R.IMPLANT_ENC_DIFF)
    xa = nwell_right + prims.nm(space_um)
    yc = prims.snap_down((tie.bottom + tie.top) // 2)
    prims.rect(cell, L.DIFF, xa, yc - side // 2, xa + side, yc + side // 2)
    prims.rect(cell, L.NSDM, tie.right + imp - prims.GRID, yc - side // 2 - imp,
               xa + side + imp, yc + side // 2 + imp)
    guarded_group(cell, "n", 1.0, 0.15, 1, xa + side + prims.nm(2.0), 0)
    layout.write(str(path))
    return path


@pytest.mark.kit
@pytest.mark.parametrize("space_um, past", [(0.335, True), (0.34, False)],
                         ids=["just_past", "just_inside"])
def test_drc_step_on_both_real_decks_names_magic_only(monkeypatch, tmp_path, capsys, space_um,
                                                      past):
    """One violation that Magic's deck catches and KLayout's lacks (difftap.9), through the
    sign-off's own DRC steps on both real decks: one grid step past the rule the drc step alone
    fails, KLayout at 0 and passing, Magic over 0 with that one rule, and the printed line names
    Magic and the rule only; at the rule both decks are clean."""
    gds = n_diff_beside_nwell(tmp_path / "small.gds", space_um)
    summary, report = signoff(monkeypatch, tmp_path, capsys, gds=gds, real=("drc",))
    step = summary["steps"]["drc"]
    assert step["klayout"]["count"] == 0 and step["klayout"]["ok"]
    line = printed(report, "DRC:")
    if past:
        assert summary["failed"] == ["drc"]
        magic = step["magic"]
        assert magic["count"] > 0 and not magic["ok"]
        assert magic["messages"] == [DIFFTAP9]
        assert line == (f"DRC: KLayout 0, Magic {magic['count']} (limit 0); "
                        f"failed: Magic ({DIFFTAP9})")
        assert "KLayout (" not in line
    else:
        assert summary["failed"] == []
        assert step["magic"]["count"] == 0
        assert line == "DRC: KLayout 0, Magic 0 (limit 0)"


# --- LVS: nets, devices, pins, properties ------------------------------------------------------

def case(name: str):
    return json.loads((CASES / f"lvs_{name}.json").read_text())


@pytest.mark.parametrize("name, words", [
    # recorded from Netgen on inv6: clean; the wide_nfet layout (I2's nfet 0.05 um wider); the
    # open_outm layout (the outm pin cut off); one pfet's drain moved from a to outp in the
    # schematic (one group of nets)
    ("inv6_clean", None),
    ("one_property", ["1 property mismatch(es) (properties): schematic MN2, layout 8, "
                      "w 4.045 (layout) against 3.995 (schematic)"]),
    ("one_pin", ["pin matching failed: layout pins without a match [], "
                 "schematic pins without a match ['outm']"]),
    ("one_net_group", ["1 nets mismatch(es) (badnets): layout outm, outp, a against schematic "
                       "outm, outp, a, connections differ on outp, a"]),
    # the recorded clean report with one count changed
    ("one_net_count", ["net count differs: layout 8, schematic 7"]),
    ("one_device_class", ["device counts differ: sky130_fd_pr__nfet_01v8 layout 8, "
                          "schematic 9"]),
    # written by hand
    ("clean", None),
    ("property_mismatch", ["1 property mismatch(es) (properties): schematic MN3, layout 1, "
                           "w 3.4 (layout) against 3.5 (schematic)"]),
    ("pin_mismatch", ["pin matching failed: layout pins without a match [], "
                      "schematic pins without a match ['outp']"]),
    ("net_count_mismatch", ["net count differs: layout 6, schematic 7"]),
])
def test_judge_names_the_one_item_that_fails(name, words):
    """Each case holds one failing item (a property of one device, one pin, one group of nets,
    the net count, one device class's count) beside matching others: judge fails with exactly
    one reason, naming that item; the clean cases pass."""
    ok, reasons = lvs.judge(case(name), "inv6")
    if words is None:
        assert (ok, reasons) == (True, [])
    else:
        assert ok is False and reasons == words


def test_judge_names_only_the_device_class_that_differs():
    ok, (reason,) = lvs.judge(case("one_device_class"), "inv6")
    assert not ok and "pfet" not in reason


def test_judge_names_each_property_mismatch_up_to_its_cap():
    """Several devices off: one reason, each named up to lvs.PLACES_SHOWN, then how many more."""
    report = case("one_property")
    (pair,) = report[-1]["properties"]
    many = lvs.PLACES_SHOWN + 2
    report[-1]["properties"] = [pair] * many
    ok, (reason,) = lvs.judge(report, "inv6")
    assert not ok and reason.startswith(f"{many} property mismatch(es) (properties): ")
    assert reason.count("schematic MN2, layout 8, ") == lvs.PLACES_SHOWN
    assert reason.endswith("; 2 more")


@pytest.mark.kit
def test_lvs_step_on_real_tools_names_the_one_wide_device(monkeypatch, tmp_path, capsys):
    """Through the sign-off's LVS step with Magic and Netgen: the wide_nfet layout (I2's nfet
    drawn wider, nothing else changed) against the cell's schematic. The LVS step fails (and
    the extraction that follows it is not run), every other layout step passes; the printed LVS
    line holds one reason, naming MN2 and its width on both sides."""
    gds = REAL["draw"]("inv6", tmp_path / "wide.gds", "wide_nfet")
    summary, report = signoff(monkeypatch, tmp_path, capsys, gds=gds, real=("drc", "lvs", "lrc"))
    wn = inv6.load_sizing().wn
    reason = (f"1 property mismatch(es) (properties): schematic MN2, layout 8, "
              f"w {wn + gen.WIDE_NFET_EXTRA:g} (layout) against {wn:g} (schematic)")
    assert summary["steps"]["lvs"]["reasons"] == [reason]
    assert summary["failed"] == ["lvs", "pex", "spec"]
    assert "(LVS)" in summary["steps"]["pex"]["error"]
    assert printed(report, "LVS:") == f"LVS: FAIL; {reason}"
    assert printed(report, "DRC:") == "DRC: KLayout 0, Magic 0 (limit 0)"


# --- the guard rule check: two rings, four rules -------------------------------------------------

@pytest.fixture(scope="module")
def inv6_gds(tmp_path_factory):
    return REAL["draw"]("inv6", tmp_path_factory.mktemp("inv6") / "inv6.gds")


def region(layout, cell, layer) -> db.Region:
    return db.Region(cell.shapes(layout.layer(*layer))).merged()


def ring_tap(layout, cell, kind: str) -> db.Region:
    """The tap of one ring: p+ outside the nwell (round the nfets), n+ inside it (the pfets)."""
    tap, nwell = region(layout, cell, L.TAP), region(layout, cell, L.NWELL)
    if kind == "p":
        return (tap & region(layout, cell, L.PSDM)) - nwell
    return tap & region(layout, cell, L.NSDM) & nwell


def gates(layout, cell, kind: str) -> db.Box:
    """The box of the gates one ring guards (nfets in the p ring, pfets in the n ring)."""
    poly_diff = region(layout, cell, L.POLY) & region(layout, cell, L.DIFF)
    nwell = region(layout, cell, L.NWELL)
    if kind == "p":
        return ((poly_diff & region(layout, cell, L.NSDM)) - nwell).bbox()
    return (poly_diff & region(layout, cell, L.PSDM) & nwell).bbox()


def replace(layout, cell, layer, new: db.Region) -> None:
    shapes = cell.shapes(layout.layer(*layer))
    shapes.clear()
    shapes.insert(new)


def um(value: int) -> str:
    return f"{value / 1000:.3f}"


def no_tap(layout, cell, kind):
    """The ring's tap taken out (its contacts and metal left): guard.<kind>.present."""
    replace(layout, cell, L.TAP, region(layout, cell, L.TAP) - ring_tap(layout, cell, kind))
    g = gates(layout, cell, kind)
    dev = "nfets" if kind == "p" else "pfets"
    return (f"guard.{kind}.present: no {kind}+ tap guards the {dev} "
            f"at x {um(g.left)}..{um(g.right)} um")


def cut_in_two(layout, cell, kind):
    """The ring cut across both its long sides at mid-row (0.3 um gaps): two pieces."""
    ring = ring_tap(layout, cell, kind).bbox()
    xm = (ring.left + ring.right) // 2
    gap = db.Region(db.Box(xm - 150, ring.bottom, xm + 150, ring.top))
    replace(layout, cell, L.TAP, region(layout, cell, L.TAP) - gap)
    return (f"guard.{kind}.continuous: the {kind}+ tap is cut open (2 pieces, a gap at "
            f"x {um(xm - 150)} um)")


def stray_gate(layout, cell, kind):
    """One more gate of the ring's device kind drawn 1 um right of the closed ring: outside its
    span along the row."""
    ring = ring_tap(layout, cell, kind).bbox()
    x, y = ring.right + 1000, (ring.bottom + ring.top) // 2
    cell.shapes(layout.layer(*L.DIFF)).insert(db.Box(x, y - 500, x + 1000, y + 500))
    cell.shapes(layout.layer(*L.POLY)).insert(db.Box(x + 425, y - 700, x + 575, y + 700))
    implant = L.NSDM if kind == "p" else L.PSDM
    cell.shapes(layout.layer(*implant)).insert(db.Box(x - 125, y - 625, x + 1125, y + 625))
    if kind == "n":
        cell.shapes(layout.layer(*L.NWELL)).insert(db.Box(x - 500, y - 1000, x + 1500, y + 1000))
    article, dev = ("an", "nfet") if kind == "p" else ("a", "pfet")
    return (f"guard.{kind}.covers: {article} {dev} gate at x {um(x + 425)} um lies outside its "
            f"{kind}+ tap ({um(ring.left)}..{um(ring.right)} um)")


def untied(layer):
    def edit(layout, cell, kind):
        """The ring closed, but the contacts of `layer` on it taken out: not tied."""
        cuts = region(layout, cell, layer)
        replace(layout, cell, layer, cuts - cuts.interacting(ring_tap(layout, cell, kind)))
        g = gates(layout, cell, kind)
        dev, supply = ("nfets", "vss") if kind == "p" else ("pfets", "vdd")
        return (f"guard.{kind}.tied: the {kind}+ tap under the {dev} "
                f"at x {um(g.left)}..{um(g.right)} um does not reach the {supply} pin through "
                "licon, li1, mcon and met1")
    return edit


EDITS = {"present": no_tap, "continuous": cut_in_two, "covers": stray_gate,
         "tied_no_licon": untied(L.LICON), "tied_no_mcon": untied(L.MCON)}


def edited(gds: Path, out: Path, edit, kind) -> tuple[Path, str]:
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("inv6")
    wanted = edit(layout, cell, kind) if edit else None
    layout.write(str(out))
    return out, wanted


def test_rings_clean_copy_passes(inv6_gds, tmp_path):
    """inv6 read and written back unchanged: no finding (count 0, the limit)."""
    gds, _ = edited(inv6_gds, tmp_path / "copy.gds", None, None)
    assert lrc.check(gds, "inv6") == []


@pytest.mark.parametrize("term", list(EDITS))
@pytest.mark.parametrize("kind", ["p", "n"], ids=["p_ring", "n_ring"])
def test_one_ring_fails_one_rule(inv6_gds, tmp_path, kind, term):
    """One ring of inv6 edited so that one rule fails, the other ring and the other rules
    untouched: exactly one finding, naming that rule, that ring and the place."""
    gds, wanted = edited(inv6_gds, tmp_path / f"{kind}_{term}.gds", EDITS[term], kind)
    found = lrc.check(gds, "inv6")
    assert found == [wanted]
    rule = term.split("_")[0]
    assert found[0].startswith(f"guard.{kind}.{rule}: ") and f"{kind}+ tap" in found[0]
    assert not drc.passes(len(found), lrc.LRC_LIMIT)


def test_guard_rule_step_names_the_one_ring(monkeypatch, tmp_path, capsys, inv6_gds):
    """Through the sign-off's guard rule step: the n ring not tied (its mcons out), the p ring
    whole. The lrc step alone fails and the printed line names the rule, the ring and where."""
    gds, wanted = edited(inv6_gds, tmp_path / "n_untied.gds", untied(L.MCON), "n")
    summary, report = signoff(monkeypatch, tmp_path, capsys, gds=gds, real=("lrc",))
    assert summary["failed"] == ["lrc"]
    assert summary["steps"]["lrc"]["messages"] == [wanted]
    assert printed(report, "Guard rule check:") == f"Guard rule check: 1 (limit 0); {wanted}"


def test_guarded_group_rings_one_rule_each(tmp_path):
    """The same on the small layouts rainv's device primitives draw: a guarded nfet group and a
    guarded pfet group side by side; the pfet group's ring cut in two fails guard.n.continuous
    alone."""
    layout = db.Layout()
    layout.dbu = prims.DBU
    cell = layout.create_cell("t")
    p_tie = guarded_group(cell, "n", 1.0, 0.15, 2, 0, 0)
    n_tie = guarded_group(cell, "p", 1.0, 0.15, 2, p_tie.right + prims.nm(3.0), 0)
    for name, tie in (("vss", p_tie), ("vdd", n_tie)):       # each ring's supply pin, on its met1
        cell.shapes(layout.layer(*L.MET1_LABEL)).insert(
            db.Text(name, (tie.left + tie.right) // 2, tie.bottom + prims.TAP_HEIGHT // 2))
    whole = tmp_path / "whole.gds"
    layout.write(str(whole))
    assert lrc.check(whole, "t") == []
    xm = (n_tie.left + n_tie.right) // 2
    tap = region(layout, cell, L.TAP) - db.Region(db.Box(xm - 150, n_tie.bottom, xm + 150,
                                                         n_tie.top))
    replace(layout, cell, L.TAP, tap)
    cut = tmp_path / "cut.gds"
    layout.write(str(cut))
    assert lrc.check(cut, "t") == [f"guard.n.continuous: the n+ tap is cut open (2 pieces, "
                                   f"a gap at x {um(xm - 150)} um)"]
