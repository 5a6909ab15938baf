"""Kit facts rainv relies on, checked against the kit itself (marker `kit`), and how rainv finds
the tools it runs."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from rainv import cli, pdk, runs
from rainv.errors import RainvError

DECK = """* corner direction
.lib {lib} {section}
Vn dn 0 0.9
Vg g 0 0.9
Vp dp 0 0.9
Vdd vdd 0 1.8
Vgp gp 0 0.9
XN dn g 0 0 {nfet} W=2 L=0.5 nf=1
XP dp gp vdd vdd {pfet} W=2 L=0.5 nf=1
.control
set num_threads=1
op
let in = i(vn)
let ip = i(vp)
echo CURRENTS $&in $&ip
quit 0
.endc
.end
"""


def currents(tmp_path, corner):
    deck = tmp_path / f"{corner}.cir"
    deck.write_text(DECK.format(lib=pdk.model_lib(), section=pdk.corner_section(corner),
                                nfet=pdk.NFET, pfet=pdk.PFET))
    out = subprocess.run(pdk.ngspice(deck.name, tmp_path), cwd=tmp_path, capture_output=True, text=True,
                         check=True).stdout
    n, p = re.search(r"^CURRENTS (\S+) (\S+)$", out, re.M).groups()
    return abs(float(n)), abs(float(p))


@pytest.mark.kit
def test_corner_names_follow_the_parameter_files(tmp_path):
    """sf: fast nfet, slow pfet; fs: the opposite (the library's header comment says otherwise)."""
    tt = currents(tmp_path, "tt")
    for corner, (n_sense, p_sense) in {"ss": (-1, -1), "ff": (1, 1),
                                       "sf": (1, -1), "fs": (-1, 1)}.items():
        n, p = currents(tmp_path, corner)
        assert (n - tt[0]) * n_sense > 0, (corner, "nfet", n, tt[0])
        assert (p - tt[1]) * p_sense > 0, (corner, "pfet", p, tt[1])


@pytest.mark.kit
def test_corner_table_names_every_corner_of_the_spec():
    assert set(pdk.CORNERS) == {"tt", "ss", "ff", "sf", "fs"}
    for corner, section in pdk.CORNERS.items():
        assert f".lib {section}" in pdk.model_lib().read_text() or \
            re.search(rf"^\.lib\s+{section}\b", pdk.model_lib().read_text(), re.M)


@pytest.mark.kit
def test_need_kit_checks_the_kit_then_each_tool():
    """The check every command makes before it starts: the kit, then each tool it names."""
    assert pdk.need_kit() == pdk.pdk_root()
    assert pdk.need_kit("ngspice", "xschem") == pdk.pdk_root()
    with pytest.raises(RainvError, match=r"^rainv-no-such-tool not found on PATH \(this command "
                                         r"needs ngspice, rainv-no-such-tool\)$") as info:
        pdk.need_kit("ngspice", "rainv-no-such-tool")
    assert info.value.exit_code == 3


def stubs(folder, *tools):
    """Shell stubs of these tools in `folder`: each appends its own name and arguments to
    folder/calls and exits 0."""
    folder.mkdir(exist_ok=True)
    calls = folder / "calls"
    for tool in tools:
        (folder / tool).write_text(f'#!/bin/sh\necho "{tool} $*" >> "{calls}"\n')
        (folder / tool).chmod(0o755)
    return calls


def test_netgen_is_found_as_netgen_lvs(tmp_path, monkeypatch):
    """Debian's package netgen-lvs installs Netgen as `netgen-lvs` alone. On a PATH that holds
    only stubs (the sign-off's tools, Netgen as netgen-lvs), rainv's one lookup finds it: the tool
    check of `rainv signoff` (cli.TOOLS, pdk.need_kit) passes and the LVS step's call of `netgen`
    runs the netgen-lvs stub. Where `netgen` is there too it is the one run; where neither is,
    the check names netgen."""
    bin_ = tmp_path / "bin"
    calls = stubs(bin_, "ngspice", "xschem", "magic", "klayout", "netgen-lvs")
    monkeypatch.setenv("PATH", str(bin_))
    (tmp_path / "pdk" / pdk.KIT).mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert "netgen" in cli.TOOLS["signoff"]
    assert pdk.find_tool("netgen") == str(bin_ / "netgen-lvs")
    assert pdk.need_kit(*cli.TOOLS["signoff"]) == tmp_path / "pdk" / pdk.KIT
    assert pdk.need_tool("netgen") == str(bin_ / "netgen-lvs")
    lvs = ["netgen", "-batch", "lvs", "lay.spice inv6", "sch.spice inv6", "setup.tcl", "r.txt",
           "-json"]
    runs.run_tool(lvs, cwd=tmp_path / "run", log="netgen.log", what="Netgen LVS")
    assert calls.read_text() == "netgen-lvs -batch lvs lay.spice inv6 sch.spice inv6 setup.tcl " \
                                "r.txt -json\n"
    stubs(bin_, "netgen")
    assert pdk.find_tool("netgen") == str(bin_ / "netgen")
    (bin_ / "netgen").unlink()
    (bin_ / "netgen-lvs").unlink()
    with pytest.raises(RainvError, match=r"^netgen not found on PATH \(this command needs "):
        pdk.need_kit(*cli.TOOLS["signoff"])


# --- the kit's simulator mode -------------------------------------------------------------------

def test_rainv_s_settings_are_the_kit_s_spinit():
    """The `set` lines of the kit's own ngspice start-up file are rainv's, in order."""
    spinit = pdk.pdk_root() / "libs.tech" / "ngspice" / "spinit"
    lines = [line.strip() for line in spinit.read_text().splitlines()
             if line.strip().startswith("set ")]
    assert tuple(lines) == pdk.SPICEINIT
    assert "set ngbehavior=hsa" in pdk.SPICEINIT


def test_every_ngspice_run_starts_from_one_place():
    """rainv and its tests start ngspice through pdk.ngspice alone (which writes the settings
    beside the deck): no other command line names ngspice with its batch flag."""
    root = Path(__file__).resolve().parent.parent
    found = []
    for path in sorted((root / "rainv").rglob("*.py")) + sorted((root / "tests").rglob("*.py")):
        for k, line in enumerate(path.read_text().splitlines(), 1):
            if re.search(r"""["']ngspice["']\s*,\s*["']-b["']""", line):
                found.append(f"{path.relative_to(root)}:{k}")
    assert [place.split(":")[0] for place in found] == ["rainv/pdk/__init__.py"], found


def test_the_settings_sit_beside_the_deck(tmp_path):
    """pdk.ngspice writes them as the deck folder's .spiceinit (ngspice reads that, and a
    .spiceinit in HOME only where the folder has none) and names the deck as given."""
    command = pdk.ngspice("a.cir", tmp_path / "run")
    assert command[0] == "ngspice" and command[1:] == ["-b", "a.cir"]
    text = (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert [line for line in text if not line.startswith("*")] == \
        list(pdk.SPICEINIT) + list(pdk.SOLVER)


def test_the_solver_counts_are_ngspice_s_defaults_and_the_transient_op_is_off():
    """SOLVER states ngspice's own iteration counts (itl1 100, itl2 50, itl4 10, the adaptive
    gmin and source ladders) and deselects the operating point by transient (its step 0)."""
    option, optran = pdk.SOLVER
    got = dict(item.split("=") for item in option.split()[1:])
    assert got == {"itl1": "100", "itl2": "50", "itl4": "10", "gminsteps": "1", "srcsteps": "1"}
    assert optran.split() == ["optran", "1", "1", "1", "0", "10u", "0"]


NO_DC = """* an operating point that cannot converge (tests/cases/inv6_no_converge.spice)
.lib "{lib}" tt
.include "{dut}"
Vdd vdd 0 1.8
Vss vss 0 0
Vc cm 0 0.7
X1 cm cm cm cm vdd vss inv6
.control
set num_threads=1
op
op
quit 0
.endc
.end
"""


@pytest.mark.kit
def test_an_operating_point_without_a_solution_fails_after_its_counts(tmp_path):
    """A deck whose operating point has no solution, run as rainv runs every deck (pdk.ngspice):
    each `op` ends after the source stepping fails, the transient op never starts. The same deck
    with the optran line taken out of its .spiceinit does start it, each time: the line is what
    stops it."""
    from .support import CASES

    def run(folder: Path, drop_optran: bool) -> str:
        command = pdk.ngspice("d.cir", folder)
        (folder / "d.cir").write_text(NO_DC.format(lib=pdk.corner_library("tt"),
                                                   dut=CASES / "inv6_no_converge.spice"))
        if drop_optran:
            init = folder / ".spiceinit"
            init.write_text("".join(line for line in init.read_text().splitlines(True)
                                    if not line.startswith("optran")))
        proc = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        return proc.stdout + proc.stderr

    ours = run(tmp_path / "ours", False)
    assert ours.count("source stepping failed") == 2, ours
    assert "Transient op started" not in ours
    assert ours.count("The operating point could not be simulated") == 2
    without = run(tmp_path / "without", True)
    assert without.count("Transient op started") == 2, without


@pytest.mark.kit
def test_the_solver_counts_leave_a_converging_point_as_it_was(tmp_path):
    """inv6 at the nominal point and vpair at ss -40 C 1.933 V: rainv's Gm deck run again in a
    folder whose .spiceinit holds the kit's settings alone (no SOLVER) gives every figure to the
    last digit."""
    import shutil

    from rainv import cells
    from rainv import spec as specmod
    from rainv.benches import gm

    spec = specmod.load()
    for name, point in (("inv6", ("tt", 27.0, 1.8)), ("vpair", ("ss", -40.0, 1.933))):
        cell = cells.get(name)
        dut = tmp_path / f"{name}.spice"
        dut.write_text(cell.netlist())
        ours = tmp_path / name / "ours"
        (r,) = gm.run(cell, dut, "sch", [point], [], spec.conditions, ours).results
        base = tmp_path / name / "kit-only"
        folder = base / point[0]            # as deep as the bench's (its .lib is relative)
        shutil.copytree(ours / point[0], folder)
        for old in folder.glob("*.raw"):
            old.unlink()
        (folder / ".spiceinit").write_text("\n".join(pdk.SPICEINIT) + "\n")
        subprocess.run([pdk.find_tool("ngspice"), "-b", "bench.cir"], cwd=folder,
                       capture_output=True, text=True, check=True)
        job = gm.CornerRun(cell, dut, "sch", point[0], [gm.Point(*point, "fixed")],
                           spec.conditions, None, base)
        again = job.point_figures(0)[0]
        assert len(again) > 10 and "gmd_uS" in again, again
        for key, value in again.items():
            assert value == r[key], (name, key)


@pytest.mark.kit
def test_vpair_reads_as_under_the_kit_s_own_spinit(tmp_path):
    """vpair at ss -40 C 1.933 V (its devices on model bin edges, where the two modes pick other
    bins): rainv's Gm deck run again in a folder holding a copy of the kit's own spinit as its
    .spiceinit gives every figure to the last digit; run with no start-up file at all (HOME
    empty), the same deck reads GCM 0.1 % or more apart."""
    import shutil

    from rainv import cells
    from rainv import spec as specmod
    from rainv.benches import gm

    spec = specmod.load()
    cell = cells.get("vpair")
    dut = tmp_path / "vpair.spice"
    dut.write_text(cell.netlist())
    point = ("ss", -40.0, 1.933)
    (r,) = gm.run(cell, dut, "sch", [point], [], spec.conditions, tmp_path / "rainv").results

    def again(name: str, spinit: Path | None) -> dict:
        folder = tmp_path / name / "ss"     # as deep as the bench's (its .lib is relative)
        shutil.copytree(tmp_path / "rainv" / "ss", folder)
        for old in list(folder.glob("*.raw")) + [folder / ".spiceinit"]:
            old.unlink(missing_ok=True)
        if spinit is not None:
            shutil.copy(spinit, folder / ".spiceinit")
        home = tmp_path / f"home_{name}"
        home.mkdir()
        # ngspice as it is, with this folder's own start-up file (or none): not pdk.ngspice
        subprocess.run([pdk.find_tool("ngspice"), "-b", "bench.cir"], cwd=folder,
                       capture_output=True, text=True, check=True,
                       env={"HOME": str(home), "PATH": "/usr/bin:/bin"})
        # the bench's own reader of that folder's raw file
        job = gm.CornerRun(cell, dut, "sch", "ss", [gm.Point(*point, "fixed")],
                           spec.conditions, None, tmp_path / name)
        return job.point_figures(0)[0]

    kit = again("kit", pdk.pdk_root() / "libs.tech" / "ngspice" / "spinit")
    for key, value in kit.items():
        assert value == r[key], key
    plain = again("plain", None)
    assert abs(plain["gcm_uS"] / r["gcm_uS"] - 1) > 1e-3
