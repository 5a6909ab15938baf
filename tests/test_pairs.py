"""The pair cells (diffpair, vpair): their circuit as drawn, their hand equations, and their
GMD, GCM and CMRR held against a common-mode bench of their own (not rainv's Gm bench)."""
from __future__ import annotations

import math
import re
import subprocess
from dataclasses import replace

import numpy as np
import pytest

from rainv import cells, lut, pdk
from rainv import spec as specmod
from rainv.cells import diffpair, pairs, vpair
from rainv.errors import UsageError

from .support import ROOT

SPEC = specmod.load(ROOT / "spec" / "gm100u.toml")
PAIRS = (diffpair, vpair)


# --- the circuit as drawn (no kit) ---------------------------------------------------------------

@pytest.mark.parametrize("cell", PAIRS, ids=[c.NAME for c in PAIRS])
def test_devices_as_drawn(cell):
    """Mirror ratios and the nets of the circuit in rainv/cells/pairs.py: the tail k times MA,
    each of the feedback's four tails kc/4 times, MQ q times MP, MG kc/k of a load; the pair on
    tn, the loads on pg; each output's sense pair (MSx against MFx, MFx's gate on ref and drain
    on pg) on two tails of its own with a res_high_po between their sources; MR a diode from ref
    to vss with MU (gate on vss) and MQ feeding it; a cap_mim_m3_1 from each output to pg;
    diffpair's bias at its ibias port, vpair's a pmos diode over MA from the supply."""
    s = cell.load_sizing()
    d = {x["name"]: x for x in cell.devices()}

    def width(name):
        return d[name]["w"] * d[name]["m"]

    assert width("B") == pytest.approx(s.k * width("A"), rel=1e-3)
    for tail in ("T1a", "T1b", "T2a", "T2b"):
        assert width(tail) == pytest.approx(s.kc / 4 * width("A"), rel=1e-3)
        assert d[tail]["g"] == d["B"]["g"] and d[tail]["l"] == d["A"]["l"]
    assert width("Q") == pytest.approx(s.q * width("P"), rel=1e-3)
    assert width("G") == pytest.approx(width("3") * s.kc / s.k, rel=1e-3)
    assert (d["2"]["g"], d["2"]["d"], d["2"]["s"]) == ("inm", "outp", "tn")
    assert (d["1"]["g"], d["1"]["d"], d["1"]["s"]) == ("inp", "outm", "tn")
    assert (d["4"]["kind"], d["4"]["g"], d["4"]["d"]) == ("pfet", "pg", "outp")
    for k, out in (("1", "outp"), ("2", "outm")):
        assert (d[f"S{k}"]["g"], d[f"S{k}"]["d"], d[f"S{k}"]["s"]) == (out, "vdd", f"tc{k}a")
        assert (d[f"F{k}"]["g"], d[f"F{k}"]["d"], d[f"F{k}"]["s"]) == ("ref", "pg", f"tc{k}b")
        assert width(f"S{k}") == pytest.approx(width(f"F{k}"), rel=1e-9)
    assert {(r["p"], r["m"], r["l"], r["model"]) for r in pairs.resistors(s)} == {
        ("tc1a", "tc1b", s.lres, "res_high_po_0p35"), ("tc2a", "tc2b", s.lres, "res_high_po_0p35")}
    caps = pairs.capacitors(s)
    assert {(c["c0"], c["c1"]) for c in caps} == {("outp", "pg"), ("outm", "pg")}
    assert all(pairs.mim_fF(c["w"]) == pytest.approx(s.cc_fF, rel=0.01) for c in caps)
    assert (d["R"]["d"], d["R"]["g"], d["R"]["s"]) == ("ref", "ref", "vss")
    assert (d["U"]["kind"], d["U"]["d"], d["U"]["g"], d["U"]["s"]) == ("pfet", "ref", "vss", "vdd")
    assert [u.name for u in cell.UNSATURATED] == ["XMU"]
    if cell is diffpair:
        assert "ibias" in cell.PORTS and (d["A"]["d"], d["A"]["g"]) == ("ibias", "ibias")
        assert d["B"]["g"] == "ibias" and d["N"]["g"] == "ibias"
    else:
        assert "ibias" not in cell.PORTS and "N" not in d
        assert (d["P"]["d"], d["P"]["g"], d["P"]["s"]) == ("nb", "nb", "vdd")
        assert (d["A"]["d"], d["A"]["g"]) == ("nb", "nb") and d["B"]["g"] == "nb"
    assert cell.CM_REF == "ref" and cells.op_devices(cell) == {"n": ("inm", "outp"),
                                                                  "p": ("pg", "outp")}
    assert cells.gmd_kinds(cell) == ("n",)


@pytest.mark.parametrize("c_fF", [4.0, 50.0, 100.0, 1000.0])
def test_mim_side_against_the_model(c_fF):
    """The square cap_mim_m3_1 drawn for a capacitance: 2 fF/um2 over (W + 0.15)(L + 0.15), the
    kit model's law (toolchain notes), back to the value within the 0.01 um grid."""
    side = pairs.mim_side(c_fF)
    assert 2e-15 * (side + 0.15) ** 2 * 1e15 == pytest.approx(c_fF, rel=0.01)
    assert pairs.mim_fF(side) == pytest.approx(c_fF, rel=0.01)


def test_a_capacitor_below_the_least_mim_is_refused(tmp_path):
    """capm.1: a side of at least 1 um (a cap_mim_m3_1 of 2.65 fF); 2.6 fF is refused, 2.7 fF
    taken."""
    s = vpair.load_sizing()
    path = tmp_path / "s.toml"
    path.write_text(vpair.sizing_toml(replace(s, cc_fF=2.6)))
    with pytest.raises(UsageError, match="least MIM"):
        vpair.load_sizing(path)
    path.write_text(vpair.sizing_toml(replace(s, cc_fF=2.7)))
    assert vpair.load_sizing(path).cc_fF == 2.7


def test_sizing_files_round_trip_and_refuse_nonsense(tmp_path):
    for cell in PAIRS:
        s = cell.load_sizing()
        path = tmp_path / f"{cell.NAME}.toml"
        path.write_text(cell.sizing_toml(s))
        assert cell.load_sizing(path) == s
    path = tmp_path / "bad.toml"
    path.write_text(diffpair.sizing_toml(replace(diffpair.load_sizing(), k=-1)))
    with pytest.raises(UsageError, match="must be positive"):
        diffpair.load_sizing(path)
    path.write_text("[devices]\nwn = 1\n")
    with pytest.raises(UsageError, match="sizing"):
        diffpair.load_sizing(path)


def test_body_effect_constant():
    """The body effect the hand analysis adds: zero at VSB 0, about 0.12 V at VSB 0.6 V (the
    kit's nfet_01v8 there: 0.1225 V at tt 27 C, measured by test_body_effect_against_the_kit)."""
    assert pairs.body(0.0) == 0.0 and pairs.body(-0.1) == 0.0
    assert pairs.body(0.6) == pytest.approx(0.1225, abs=0.006)


# --- against the kit -----------------------------------------------------------------------------

@pytest.mark.kit
def test_body_effect_against_the_kit(tmp_path):
    """GAMMA and PHI against the kit's nfet_01v8 (W/L 8/0.5 um, tt 27 C): its vth at VSB 0.2, 0.4,
    0.6 and 0.8 V above its vth at 0 within 10 %."""
    lines = [f".lib {pdk.corner_library('tt')} {pdk.corner_section('tt')}", "Vg g 0 0.9",
             "Vd d 0 0.9", "Vb b 0 0", "XM1 d g 0 b sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1",
             ".control", "set num_threads=1"]
    for vsb in (0.0, 0.2, 0.4, 0.6, 0.8):
        lines += [f"alter vb dc = {-vsb}", "op",
                  f"echo VT {vsb} $&@m.xm1.msky130_fd_pr__nfet_01v8[vth]"]
    lines += ["quit", ".endc", ".end"]
    (tmp_path / "b.cir").write_text("\n".join(lines) + "\n")
    out = subprocess.run(pdk.ngspice("b.cir", tmp_path), cwd=tmp_path, capture_output=True,
                         text=True, check=True).stdout
    vt = {float(a): float(b) for a, b in re.findall(r"^VT (\S+) (\S+)$", out, re.M)}
    for vsb in (0.2, 0.4, 0.6, 0.8):
        assert pairs.body(vsb) == pytest.approx(vt[vsb] - vt[0.0], rel=0.10), vsb


# A bench of its own: the cell at the Gm bench's level (inputs = outputs = vcm), the DC currents
# of its holds there, the operating point of its pair device and tail, then an AC common-mode drive and an AC
# differential drive with the outputs held, each read at freq_Hz.
OWN = """* {name}: a common-mode bench of its own
.lib {lib} {section}
.include {dut}
Vdd vdd 0 {vdd}
Vc c 0 {vcm}
Vip inp c dc 0 ac {ap}
Vim inm c dc 0 ac {am}
Vhp outp c 0
Vhm outm c 0
{bias}X1 inp inm outp outm vdd 0 {ports}{name}
.control
set num_threads=1
op
echo OP ref $&v(x1.ref)
echo OP ihp $&i(vhp)
echo OP ihm $&i(vhm)
echo OP gds_b $&@m.x1.xmb.msky130_fd_pr__nfet_01v8[gds]
echo OP gm $&@m.x1.xm2.msky130_fd_pr__nfet_01v8[gm]
echo OP gmb $&@m.x1.xm2.msky130_fd_pr__nfet_01v8[gmbs]
echo OP gds $&@m.x1.xm2.msky130_fd_pr__nfet_01v8[gds]
ac lin 1 {freq} {freq}
let ire = real(i(vhp))
let iim = imag(i(vhp))
echo OP i_re $&ire
echo OP i_im $&iim
quit 0
.endc
.end
"""


def own_bench(cell, tmp_path, r: dict, drive: str) -> dict:
    """The cell at the bench result r's point, driven in common mode (1 V on both inputs) or
    differentially (+0.5 / -0.5 V): the operating point and i(Vhp) at freq_Hz."""
    dut = tmp_path / f"{cell.NAME}.spice"
    dut.write_text(cell.netlist())
    ap, am = ("1", "1") if drive == "cm" else ("0.5", "0.5 180")
    ibias = cell.KNOB == "ibias"
    deck = OWN.format(name=cell.NAME, lib=pdk.corner_library("tt"), section=pdk.corner_section("tt"),
                      dut=dut, vdd=r["vdd_V"], vcm=r["vcm_V"], ap=ap, am=am,
                      bias=f"Ib vdd ibias dc {r['ibias_uA'] * 1e-6}\n" if ibias else "",
                      ports="ibias " if ibias else "", freq=SPEC.conditions["freq_Hz"])
    (tmp_path / f"{drive}.cir").write_text(deck)
    out = subprocess.run(pdk.ngspice(f"{drive}.cir", tmp_path), cwd=tmp_path, capture_output=True,
                         text=True, check=True).stdout
    got = {k: float(v) for k, v in re.findall(r"^OP (\S+) (\S+)$", out, re.M)}
    got["i"] = math.hypot(got["i_re"], got["i_im"])
    return got


@pytest.fixture(scope="module")
def benched(nominal):
    """Each pair cell's result row from the one nominal bench of every cell (conftest)."""
    return {cell.NAME: nominal[cell.NAME][1]["results"][0] for cell in PAIRS}


@pytest.mark.kit
@pytest.mark.parametrize("cell", PAIRS, ids=[c.NAME for c in PAIRS])
def test_gcm_cmrr_and_gmd_against_a_bench_of_its_own(benched, cell, tmp_path):
    """The Gm bench's vcm is the cell's own level (the holds carry no DC current there, in the
    test's own deck; it lies below the feedback's reference ref, by the loop's offset); its GMD,
    GCM and CMRR against a deck of the test's own at that point: GMD = |i(Vhp)| under a differential drive and gm/2 of the pair
    device (within 5 %); GCM = |i(Vhp)| under a common-mode drive (within 5 %) and the hand form
    from the operating point: the tail node follows the input, so GCM = gm gds_B / (2 (gm + gmb
    + gds) + gds_B) (within 15 %, the tail's gds read at the operating point is a small-signal
    estimate); CMRR within 0.5 dB of the deck's."""
    r = benched[cell.NAME]
    cm = own_bench(cell, tmp_path, r, "cm")
    dm = own_bench(cell, tmp_path, r, "dm")
    assert abs(cm["ihp"]) < 1e-10 and abs(cm["ihm"]) < 1e-10       # under 0.1 nA a hold
    assert 0 < cm["ref"] - r["vcm_V"] < 0.05
    assert r["gmd_uS"] == pytest.approx(dm["i"] * 1e6, rel=0.05)
    assert r["gmd_uS"] == pytest.approx(dm["gm"] / 2 * 1e6, rel=0.05)
    assert r["gcm_uS"] == pytest.approx(cm["i"] * 1e6, rel=0.05)
    g = cm["gm"] + cm["gmb"] + cm["gds"]
    hand = cm["gm"] * cm["gds_b"] / (2 * g + cm["gds_b"])
    assert r["gcm_uS"] == pytest.approx(hand * 1e6, rel=0.15)
    assert r["cmrr_dB"] == pytest.approx(20 * math.log10(dm["i"] / cm["i"]), abs=0.5)


@pytest.mark.kit
@pytest.mark.parametrize("cell", PAIRS, ids=[c.NAME for c in PAIRS])
def test_hand_equations_against_the_bench(benched, cell):
    """pairs.hand_at on the gm/ID tables at the nominal point against the bench: GMD and f1deg
    within 5 %, vcm (ref by hand: the loop's offset puts the level some 20 mV below it) within
    0.05 V, A0 within 1.5 dB, CMRR within 4 dB (the tail's gds near its
    saturation edge), IDD within 10 %, the output swing (one output's range) within 15 %, and the
    THD bench against the pair's third harmonic x^2 / 12 within a factor of 1.5."""
    r = benched[cell.NAME]
    pt = ("tt", 27.0)
    lut.build([pt], say=lambda text: None)
    tabs = lut.tables([pt])
    n, p = tabs[("nfet", *pt)], tabs[("pfet", *pt)]
    s = cell.load_sizing()
    h = diffpair.hand_at(n, p, s, 1.8, s.iref_uA * 1e-6) if cell is diffpair else \
        vpair.hand_at(n, p, s, 1.8)
    assert h["gmd_uS"] == pytest.approx(r["gmd_uS"], rel=0.05)
    assert h["f1deg_MHz"] == pytest.approx(r["f1deg_MHz"], rel=0.05)
    assert h["vcm_V"] == pytest.approx(r["vcm_V"], abs=0.05)     # ref by hand, the level benched
    assert h["a0_dB"] == pytest.approx(r["a0_dB"], abs=1.5)
    assert h["cmrr_dB"] == pytest.approx(r["cmrr_dB"], abs=4.0)
    assert h["idd_uA"] == pytest.approx(r["idd_uA"], rel=0.10)
    assert h["swing_Vpp"] == pytest.approx(r["swing_Vpp"], rel=0.15)
    assert 1 / 1.5 < r["thd_pct"] / h["thd_hand_pct"] < 1.5


@pytest.mark.kit
def test_vpair_bias_stack_against_the_kit(benched):
    """vpair's bias current: the stack MP over MA at 1.8 V from the tables (stack_current) times
    the tail ratios, with the reference branch's current from the tables (MR's at ref_node),
    against the bench's supply current (IDD = Ib (1 + k + kc) + I(MR)), within 10 %."""
    pt = ("tt", 27.0)
    lut.build([pt], say=lambda text: None)         # cached: a test of its own builds them too
    tabs = lut.tables([pt])
    n, p = tabs[("nfet", *pt)], tabs[("pfet", *pt)]
    s = vpair.load_sizing()
    ib = pairs.stack_current(n, p, s, 1.8)
    ref = pairs.ref_node(n, p, s, 1.8, s.q * ib)
    i_ref = float(n.at_many("id", s.lr, [ref], [ref], s.wr)[0])
    r = benched["vpair"]
    assert (r["idd_uA"] * 1e-6 - i_ref) / (1 + s.k + s.kc) == pytest.approx(ib, rel=0.10)


def test_tuned_rows_hold_the_nominal_gmd(monkeypatch):
    """pairs.tuned_rows with stand-in hand figures: each point's knob is where GMD crosses the
    nominal GMD (GMD rising with the knob), and a point past the knob's range says so."""
    s = diffpair.load_sizing()

    def fake(pt, s_, value, vdd, supply):
        scale = {"tt": 1.0, "ss": 0.8, "ff": 1.3}[pt[0]]
        return {"gmd_uS": 100.0 * scale * value / 5e-6, "vdd_V": vdd, "ibias_uA": value * 1e6}

    monkeypatch.setattr(pairs, "at_knob", fake)
    pts = [("tt", 27.0, None, None), ("ss", -40.0, None, None), ("ff", 125.0, None, None)]
    rows = pairs.tuned_rows(pts, s, 5e-6, list(np.geomspace(2.5e-6, 10e-6, 9)), 1.8, False)
    assert [r["status"] for r in rows] == ["nominal", "ok", "ok"]
    assert rows[1]["ibias_uA"] == pytest.approx(5 / 0.8, rel=1e-2)
    assert rows[2]["ibias_uA"] == pytest.approx(5 / 1.3, rel=1e-2)
    for r in rows:
        assert r["gmd_uS"] == pytest.approx(100.0, rel=1e-2)


@pytest.mark.parametrize("key, inside, past", [
    ("tail_room_V", pairs.HEADROOM_V + 1e-6, pairs.HEADROOM_V - 1e-6),
    ("load_room_V", pairs.HEADROOM_V + 1e-6, pairs.HEADROOM_V - 1e-6),
    ("fb_tail_room_V", pairs.HEADROOM_V + 1e-6, pairs.HEADROOM_V - 1e-6),
    ("fb_ref_room_V", pairs.HEADROOM_V + 1e-6, pairs.HEADROOM_V - 1e-6),
    ("thd_hand_pct", pairs.THD_HAND_MAX - 1e-6, pairs.THD_HAND_MAX + 1e-6)])
def test_sizing_rules_at_their_edges(key, inside, past):
    """The search's headroom and THD rules (pairs.fits): just inside each passes, just past fails,
    each room alone."""
    ok = {"tail_room_V": 1.0, "load_room_V": 1.0, "fb_tail_room_V": 1.0, "fb_ref_room_V": 1.0,
          "thd_hand_pct": 0.0}
    assert pairs.fits({**ok, key: inside}) and not pairs.fits({**ok, key: past})



@pytest.mark.kit
def test_compensation_and_degeneration_against_the_kit(tmp_path):
    """The passive devices of the committed sizing as the kit's models give them (ngspice, tt
    27 C): each cap_mim_m3_1 drawn for cc_fF holds it within 1 % (an AC current at 1 MHz), and
    each res_high_po_0p35 of lres reads about 50 kOhm, the degeneration vpair.py's analysis is
    sized on (within 10 %)."""
    s = vpair.load_sizing()
    (cap,), (res,) = pairs.capacitors(s)[:1], pairs.resistors(s)[:1]
    lines = [f".lib {pdk.corner_library('tt')} {pdk.corner_section('tt')}",
             "Vc a 0 dc 0 ac 1", f"XC a 0 sky130_fd_pr__{cap['model']} W={cap['w']} L={cap['l']} MF=1",
             "Vr b 0 dc 1", f"XR b 0 0 sky130_fd_pr__{res['model']} L={res['l']} mult=1",
             ".control", "set num_threads=1", "op", "echo R $&i(vr)",
             "ac lin 1 1e6 1e6", "let im = imag(i(vc))", "echo C $&im", "quit", ".endc", ".end"]
    (tmp_path / "p.cir").write_text("\n".join(lines) + "\n")
    out = subprocess.run(pdk.ngspice("p.cir", tmp_path), cwd=tmp_path, capture_output=True,
                         text=True, check=True).stdout
    i_dc = float(re.search(r"^R (\S+)$", out, re.M).group(1))
    i_ac = float(re.search(r"^C (\S+)$", out, re.M).group(1))
    c_fF = abs(i_ac) / (2 * math.pi * 1e6) * 1e15
    assert c_fF == pytest.approx(s.cc_fF, rel=0.01)
    assert 1 / abs(i_dc) == pytest.approx(50e3, rel=0.10)
