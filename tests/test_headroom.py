"""The headroom row: the least VDS - VDSAT over a cell's devices meant to be saturated.

Without the kit: the devices read from a netlist, the declarations found by name and by nets,
the least taken over unequal margins in both orders, a missing vector refused, the note. With
it: the bench's figure and device against the operating point's own vds and vdsat in a deck of
this file's own (vpair at ff 125 C, its feedback's tail in triode), inv6's declarations held to
its schematic, and inv6 with one device planted near the edge of triode just past and just
inside the row (tests/cases/inv6_triode_*.spice): it fails the row alone, naming the device."""
from __future__ import annotations

import json
import re
import subprocess
from types import SimpleNamespace

import pytest

from rainv import cells, pdk
from rainv import spec as specmod
from rainv.benches import gm
from rainv.benches import headroom as hr
from rainv.errors import BenchFailed

from .support import CASES, ROOT, rainv

SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")
ROW = SPEC.row("headroom_mV")
TAIL = "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1"
NETLIST = f"""* a cell of three MOS devices, a resistor and a subckt of another kind
.subckt toy inp inm outp outm vdd vss
XMA outp inp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 {TAIL}
XMB outm inm tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
+ {TAIL}
XMD vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 {TAIL}
XMP outp outp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=3 nf=1 {TAIL}
R1 tail vss 10k
XI outm other sub_other
.ends
"""
# the same cell as an extraction names it: other instance names, nets split into nodes
EXTRACTED = f"""* the toy cell extracted
.subckt toy inp inm outp outm vdd vss
X0 outp.t1 inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1 outm inm tail.n3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X3 outp.t0 outp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
.ends
"""
DUMMY = hr.Unsaturated("XMD", "vss", "vss", "vss", "a dummy")
TOY = SimpleNamespace(NAME="toy", UNSATURATED=(DUMMY,))


def test_the_devices_of_a_netlist():
    got = hr.mos_devices(NETLIST, "toy")
    assert [(d["name"], d["model"], d["d"], d["g"], d["s"]) for d in got] == [
        ("XMA", "sky130_fd_pr__nfet_01v8", "outp", "inp", "tail"),
        ("XMB", "sky130_fd_pr__nfet_01v8", "outm", "inm", "tail"),
        ("XMD", "sky130_fd_pr__nfet_01v8", "vss", "vss", "vss"),
        ("XMP", "sky130_fd_pr__pfet_01v8", "outp", "outp", "vdd")]
    assert hr.mos_devices(NETLIST, "other") == []


def test_a_declared_device_is_found_by_name_and_by_its_nets():
    keep, exempt = hr.held(TOY, NETLIST)
    assert [d["name"] for d in keep] == ["XMA", "XMB", "XMP"] and exempt == {"XMD": "a dummy"}
    keep, exempt = hr.held(TOY, EXTRACTED)
    assert [d["name"] for d in keep] == ["X0", "X1", "X3"] and exempt == {"X2": "a dummy"}
    # drain and source either way round, a net split into nodes counts as its net
    swapped = hr.Unsaturated("XMQ", "inm", "tail", "outm", "a switch")
    keep, exempt = hr.held(SimpleNamespace(NAME="toy", UNSATURATED=(swapped,)), EXTRACTED)
    assert exempt == {"X1": "a switch"}
    # a declaration that finds no device exempts nothing: every device is still held
    lost = hr.Unsaturated("XMZ", "inp", "outm", "vdd", "none")
    keep, exempt = hr.held(SimpleNamespace(NAME="toy", UNSATURATED=(lost,)), NETLIST)
    assert len(keep) == 4 and exempt == {}


def test_a_cell_with_nothing_to_hold_is_refused():
    with pytest.raises(BenchFailed, match="holds no MOS device of the kit"):
        hr.held(TOY, ".subckt toy inp inm outp outm vdd vss\nR1 inp vss 1k\n.ends\n")
    every = tuple(hr.Unsaturated(d["name"], d["g"], d["d"], d["s"], "x")
                  for d in hr.mos_devices(NETLIST, "toy"))
    with pytest.raises(BenchFailed, match="every device is declared not saturated"):
        hr.held(SimpleNamespace(NAME="toy", UNSATURATED=every), NETLIST)


def _op(margins: dict[str, tuple[float, float]]) -> dict:
    """An operating point's vds and vdsat of the toy's devices (as ngspice names them)."""
    devices = {d["name"]: d for d in hr.mos_devices(NETLIST, "toy")}
    out = {}
    for name, (vds, vdsat) in margins.items():
        d = devices[name]
        out[gm.op_vector("x1", name, d["model"], "vds")] = [vds]
        out[gm.op_vector("x1", name, d["model"], "vdsat")] = [vdsat]
    return out


@pytest.mark.parametrize("order", ["a_first", "b_first"])
def test_the_least_margin_and_its_device_in_both_orders(order):
    """Unequal margins (XMA 300 mV, XMB 40 mV, the pfet 120 mV as magnitudes), given in either
    order: the least, 40 mV at XMB; the greatest (300 mV) would be a swap of min for max."""
    keep = [d for d in hr.mos_devices(NETLIST, "toy") if d["name"] != "XMD"]
    if order == "b_first":
        keep = keep[::-1]
    op = _op({"XMA": (0.5, 0.2), "XMB": (0.25, 0.21), "XMP": (0.42, 0.3)})
    value, device = hr.reading(op, keep)
    assert (round(value, 9), device) == (40.0, "XMB")


def test_magnitudes_for_a_pfet_and_a_reversed_nfet():
    """BSIM4 gives a pfet's vds and vdsat as magnitudes and a reversed nfet's as signed values:
    the margin is |vds| - |vdsat| either way, and a device in triode reads negative."""
    keep = [d for d in hr.mos_devices(NETLIST, "toy") if d["name"] in ("XMA", "XMP")]
    value, device = hr.reading(_op({"XMA": (-0.3, -0.1), "XMP": (0.05, 0.15)}), keep)
    assert (round(value, 9), device) == (-100.0, "XMP")


def test_a_missing_vector_is_no_reading():
    keep = [d for d in hr.mos_devices(NETLIST, "toy") if d["name"] == "XMA"]
    with pytest.raises(BenchFailed, match=r"the operating point holds no @m\.x1\.xma\."):
        hr.reading({}, keep)


def test_the_note_names_the_device_and_what_is_not_held():
    assert hr.note("XMB", {}) == "least at XMB"
    assert hr.note("XMB", {"XMD": "a dummy", "XME": "a dummy", "XS": "a switch"}) == \
        "least at XMB; not held to it: XMD, XME (a dummy); XS (a switch)"


@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_one_point_of_three_just_past_fails_the_row_naming_it(past):
    from .test_gates_in_flow import just, point

    value = just(ROW, past)
    pts = [point("tt", 27.0, 1.8, "nominal"), point("ss", -40.0, 1.95, "tuned"),
           point("ff", 125.0, 1.6, "tuned", headroom_mV=value,
                 notes={"headroom_mV": "least at XMT"})]
    (v,) = [v for v in specmod.evaluate(SPEC, pts) if v.row.key == "headroom_mV"]
    assert v.ok is (not past) and v.value == pytest.approx(value)
    assert v.at == "ff 125 C 1.600 V tuned (least at XMT)"


# --- with the kit -------------------------------------------------------------------------------

@pytest.mark.kit
def test_inv6_declares_its_dummies_on_their_own_nets():
    """Each declaration of inv6 names a device of its schematic, on the nets it gives; the
    dummies are all it declares, and the bench's table prints them beside the row."""
    from rainv.cells import inv6

    text = inv6.netlist()
    devices = {d["name"]: d for d in hr.mos_devices(text, "inv6")}
    assert [u.name for u in inv6.UNSATURATED] == [f"XM{d.name}" for d in inv6.DUMMIES]
    for u in inv6.UNSATURATED:
        assert hr.signature(devices[u.name]) == u.signature, u.name
    keep, exempt = hr.held(inv6, text)
    assert len(keep) == 16 and sorted(exempt) == sorted(u.name for u in inv6.UNSATURATED)
    assert getattr(cells.get("nauta"), "UNSATURATED", ()) == ()
    for name in ("diffpair", "vpair"):          # MU, ref's pull-up: a MOS resistor
        cell = cells.get(name)
        text = cell.netlist()
        devices = {d["name"]: d for d in hr.mos_devices(text, name)}
        assert [u.name for u in cell.UNSATURATED] == ["XMU"], name
        assert hr.signature(devices["XMU"]) == cell.UNSATURATED[0].signature
        keep, exempt = hr.held(cell, text)
        assert list(exempt) == ["XMU"] and len(keep) == len(devices) - 1


@pytest.fixture(scope="module")
def vpair_ff(tmp_path_factory):
    """vpair at ff 125 C at the 1.634 V its tuning loop sets there, the Gm bench alone."""
    folder = tmp_path_factory.mktemp("vpair_ff")
    cell = cells.get("vpair")
    dut = folder / "vpair.spice"
    dut.write_text(cell.netlist())
    (r,) = gm.run(cell, dut, "sch", [("ff", 125.0, 1.634)], [], SPEC.conditions, folder).results
    return cell, dut, r, folder


@pytest.mark.kit
def test_the_figure_against_the_operating_point_of_a_deck_of_its_own(vpair_ff, tmp_path):
    """This file's own deck: vpair at ff 125 C 1.634 V, inputs and outputs held at the bench's
    level, `print` of every device's vds and vdsat. Over the devices the cell holds to the row,
    the least |vds| - |vdsat| and its device are the bench's (to 1 uV), the row met; the one
    device it declares, MU (ref's pull-up, a MOS resistor), is in triode there, as its
    declaration says, and would be the least were it held."""
    cell, dut, r, _ = vpair_ff
    devices = hr.mos_devices(dut.read_text(), "vpair")
    vectors = [gm.op_vector("x1", d["name"], d["model"], p) for d in devices
               for p in ("vds", "vdsat")]
    lib = pdk.corner_library("ff")
    deck = "\n".join([
        "* vpair's devices at ff 125 C", f'.lib "{lib}" {pdk.corner_section("ff")}',
        f'.include "{dut}"', "Vdd vdd 0 1.634", f"Vc c 0 {r['vcm_V']!r}",
        "X1 c c c c vdd 0 vpair", ".control", "set num_threads=1", "option temp=125",
        f"save {' '.join(vectors)}", "op", "set numdgt=12",
        *[f"print {v}" for v in vectors], "quit 0", ".endc", ".end", ""])
    (tmp_path / "own.cir").write_text(deck)
    out = subprocess.run(pdk.ngspice("own.cir", tmp_path), cwd=tmp_path, capture_output=True,
                         text=True, check=True).stdout
    got = {k.lower(): float(v) for k, v in re.findall(r"^(@\S+) = (\S+)$", out, re.M)}
    margins = {d["name"]: (abs(got[vectors[2 * k]]) - abs(got[vectors[2 * k + 1]])) * 1e3
               for k, d in enumerate(devices)}
    held = {k: v for k, v in margins.items() if k != "XMU"}
    least = min(held, key=held.get)
    assert least == r["headroom_dev"]
    assert r["headroom_mV"] == pytest.approx(held[least], abs=1e-3)
    assert 50 < r["headroom_mV"] < 200
    assert r["notes"]["headroom_mV"] == (f"least at {least}; not held to it: XMU "
                                         f"({cell.UNSATURATED[0].why})")
    assert min(margins, key=margins.get) == "XMU" and margins["XMU"] < 0


@pytest.mark.kit
@pytest.mark.parametrize("case, past", [("just_past", True), ("just_inside", False)])
def test_a_device_planted_near_triode_fails_the_row_alone(tmp_path, case, past):
    """inv6 with a stack planted between its supplies whose lower device XMPLANT sits 49.95 mV
    (just past) or 50.05 mV (just inside) beyond its VDSAT: just past, the nominal bench fails
    the headroom row alone, naming the device (exit 1); just inside, it passes every row (exit
    0). The device is the least of the cell's, the dummies still declared beside it."""
    out = tmp_path / "r.json"
    proc = rainv("bench", "inv6", "--netlist", str(CASES / f"inv6_triode_{case}.spice"),
                 "--json", str(out), env={"RAINV_BUILD": str(tmp_path / "b")})
    (r,) = json.loads(out.read_text())["results"]
    assert r["headroom_dev"] == "XMPLANT"
    assert r["headroom_mV"] == pytest.approx(49.95 if past else 50.05, abs=0.002)
    assert r["notes"]["headroom_mV"].startswith("least at XMPLANT; not held to it: XMDN1, XMDP1, "
                                                "XMDN2, XMDP2 (dummies: ")
    if past:
        assert proc.returncode == 1, proc.stderr
        last = proc.stderr.strip().splitlines()[-1]
        assert last == (f"rainv: bench inv6: spec not met: headroom_mV={r['headroom_mV']:.4g} "
                        f"(tt 27 C 1.800 V fixed (least at XMPLANT; not held to it: XMDN1, "
                        f"XMDP1, XMDN2, XMDP2 (dummies: gate, drain and source on their rail, "
                        f"off)))")
    else:
        assert proc.returncode == 0, proc.stderr
