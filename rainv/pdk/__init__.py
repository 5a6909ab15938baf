"""Every fact about the SKY130 kit that rainv uses: paths, model names, corners, layers, rules.

Rule values carry the rule id of the SKY130 periphery rules they come from. Nothing else in the
package writes a kit path or a bare rule number.
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
from pathlib import Path

from ..errors import RainvError, UsageError

KIT = "sky130A"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Corner name -> section of the combined model library. Named by what the parameter files do
# (checked by tests/test_kit.py): sf is a FAST nfet with a SLOW pfet, fs the opposite.
CORNERS = {
    "tt": "tt",
    "ss": "ss",
    "ff": "ff",
    "sf": "sf",
    "fs": "fs",
}

# What the benches accept (the command line's options and the spec's conditions alike).
# Temperatures: the military range and 25 C beyond its top (the models are fitted inside it;
# beyond, figures are extrapolations and ngspice stops converging long before 1000 C). VDD: from
# where the inverters of 1.8 V devices still conduct to the top of the specified sweep (the devices
# are rated to 1.95 V).
TEMP_RANGE_C = (-55.0, 150.0)
VDD_RANGE_V = (1.0, 2.0)
TEMP_WHY = "the range the benches accept"
VDD_WHY = "1.8 V devices, rated to 1.95 V; the specified sweep reaches 2.0 V"

# Local mismatch (the kit's continuous/models_global.spice): sigma of a device's threshold is
# MM_VTH0[model] * mismatch_factor / sqrt(L W m) (um) times the model's geometry factors.
MM_VTH0 = {NFET: 3.356e-3, PFET: 5.856e-3}

# Source/drain junction capacitance of the 1.8 V devices at tt (libs.ref/sky130_fd_pr/spice,
# <device>__tt.pm3.spice; F/m2 and F/m, the netlist's um under the library's scale): bottom
# (cjs, graded by mjs over pbs), field sidewall (cjsws) and gate-edge sidewall (cjswgs). The hand
# analyses read a drain's capacitance from them (rainv.cells.inv6.pelgrom).
JUNCTION = {NFET: {"cjs": 1.339749237e-3, "mjs": 0.44, "pbs": 0.729, "cjsws": 3.67354204e-11,
                   "cjswgs": 2.38232788e-10},
            PFET: {"cjs": 7.380194454e-4, "mjs": 0.34629, "pbs": 0.6587, "cjsws": 9.888892e-11,
                   "cjswgs": 2.39155046e-10}}


def drain_junction(model: str, width: float, reverse_V: float) -> float:
    """Capacitance (F) of a single-finger drain W um wide (SD_EXT long) at this reverse bias, by
    hand: the bottom, field-sidewall and gate-edge terms at zero bias, all graded as the bottom."""
    j = JUNCTION[model]
    area, field = width * SD_EXT * 1e-12, 2 * SD_EXT * 1e-6 + width * 1e-6
    zero = j["cjs"] * area + j["cjsws"] * field + j["cjswgs"] * width * 1e-6
    return zero * (1 + max(reverse_V, 0.0) / j["pbs"]) ** -j["mjs"]

# Source/drain diffusion length beyond the gate of a device's end, as drawn by rainv.layout
# (at least licon.11 0.055 + licon 0.17 + licon.5c 0.06 = 0.285, taken as 0.29): the netlist's
# ad/as/pd/ps use the same figure (tests/test_devices.py holds the two together).
SD_EXT = 0.29


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RainvError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RainvError(f"kit {KIT} not found under PDK_ROOT={root}")
    return path


def have_kit() -> bool:
    try:
        pdk_root()
    except RainvError:
        return False
    return True


def model_lib() -> Path:
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def mismatch_section(corner: str) -> str:
    """The section of the combined library with local mismatch on (tt -> tt_mm)."""
    return corner_section(corner) + "_mm"


def corner_library(corner: str, mismatch: bool = False) -> Path:
    """A model library file holding only this corner's section of the combined library.

    Asked for one section of the combined library, ngspice still reads the files of all its
    sections (about 2,200 file opens, 3-4 s a process). This file holds the section's own lines,
    its `.param` lines and its `.include`s made absolute, so the same models load in a fraction of
    the time with the same figures (tests/test_bench.py compares them bit for bit). It is cut from
    the kit's own library and cached under the build root, keyed by that library's path, size and
    time, so a changed kit makes a new cut."""
    from ..runs import build_root, write_atomic

    section = mismatch_section(corner) if mismatch else corner_section(corner)
    combined = model_lib()
    if not combined.is_file():
        raise RainvError(f"model library {combined} not found in kit {KIT}")
    stat = combined.stat()
    key = hashlib.sha1(f"{combined.resolve()}|{stat.st_size}|{stat.st_mtime_ns}".encode())
    folder = build_root() / ".kit" / f"{KIT}-{key.hexdigest()[:12]}"
    path = folder / f"{section}.lib.spice"
    if path.is_file():
        return path.resolve()
    lines = combined.read_text(errors="replace").splitlines()
    start = [k for k, line in enumerate(lines)
             if re.match(rf"^\.lib\s+{re.escape(section)}\s*$", line.strip(), re.I)]
    if len(start) != 1:
        raise RainvError(f"{combined}: no single section '.lib {section}'")
    out = [f"* Section {section} of {combined}, its includes made absolute (cut by rainv)."]
    for line in lines[start[0]:]:
        words = line.strip()
        include = re.match(r'^\.include\s+"?([^"\s]+)"?\s*$', words, re.I)
        if include:
            target = Path(include.group(1))
            target = target if target.is_absolute() else combined.parent / target
            if not target.is_file():
                raise RainvError(f"{combined}: section {section} includes {target}, not found")
            out.append(f'.include "{target.resolve()}"')
        elif re.match(r"^\.lib\b", words, re.I) and out[1:]:
            raise RainvError(f"{combined}: section {section} calls another section ({words})")
        else:
            out.append(line)
        if re.match(r"^\.endl\b", words, re.I):
            break
    else:
        raise RainvError(f"{combined}: section {section} has no .endl")
    write_atomic(path, "\n".join(out) + "\n")
    return path.resolve()


# The kit's own start-up settings for ngspice, as its libs.tech/ngspice/spinit sets them and its
# xschem and CACE set-ups copy beside their decks: model bins and multi-finger devices (nf > 1)
# read as HSPICE reads them, model checks off. On a bin edge (L 0.5, 2, 8 um; W 7 um) the two
# modes pick different bins, and a Monte Carlo seed draws other dies in each. Every deck rainv
# runs gets them through `ngspice` below; tests/test_kit.py holds them to the kit's file.
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck")

# How far ngspice tries before an analysis fails: counts, never time. An operating point takes
# itl1 Newton iterations, then gmin stepping, then source stepping (1: ngspice's adaptive
# ladders; each step itl2 iterations at most), a DC sweep point itl2 and a transient time point
# itl4; every count is ngspice's own default, so a point that converges is solved as before
# (tests/test_kit.py holds one to the last digit). After the source stepping ngspice 45 would
# also try an operating point by a transient of 10 us from zero (optran), which no rainv bench
# needs (no deck of a whole `rainv compare` reached it) and which, on a circuit with no DC
# solution, takes about a second each time the deck asks for an operating point: a step of 0
# deselects it, so such a simulation fails after its counts, in seconds.
SOLVER = ("option itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1", "optran 1 1 1 0 10u 0")


def ngspice(deck: str, folder: Path) -> list[str]:
    """The command that runs `deck` (a file in `folder`, run from there) in the kit's mode:
    writes SPICEINIT and SOLVER into folder/.spiceinit, which ngspice reads after its own spinit
    (a .spiceinit in HOME only where the folder has none, so a user's own settings never reach a
    rainv deck). The one place every ngspice run of rainv and of its tests starts from."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "* rainv: the kit's ngspice settings (its libs.tech/ngspice/spinit)\n"
        + "\n".join(SPICEINIT) + "\n"
        + "* rainv: how far ngspice tries before an analysis fails (rainv.pdk.SOLVER)\n"
        + "\n".join(SOLVER) + "\n")
    return ["ngspice", "-b", str(deck)]


def magicrc() -> Path:
    return pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"


def netgen_setup() -> Path:
    return pdk_root() / "libs.tech" / "netgen" / "sky130A_setup.tcl"


def klayout_drc_deck() -> Path:
    return pdk_root() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"


def corner_section(corner: str) -> str:
    if corner not in CORNERS:
        raise UsageError(f"unknown corner '{corner}': choose from {', '.join(CORNERS)}")
    return CORNERS[corner]


# A tool rainv names by one word may be installed under another: Debian's package netgen-lvs
# installs Netgen as `netgen-lvs` (its package `netgen` is an unrelated mesher). Each name is
# looked for in this order; the first found on PATH is the one run.
TOOL_NAMES = {"netgen": ("netgen", "netgen-lvs")}


def find_tool(name: str, path: str | None = None) -> str | None:
    """The path of the tool rainv calls `name` (under TOOL_NAMES' other names where the first is
    absent) on PATH (or on `path`, a PATH string), None where none is there. Every tool rainv
    starts (procs.popen), every tool check (need_tool, need_kit) and the tests' kit check look
    tools up here."""
    for candidate in TOOL_NAMES.get(name, (name,)):
        found = shutil.which(candidate, path=path)
        if found:
            return found
    return None


def need_tool(name: str) -> str:
    path = find_tool(name)
    if not path:
        raise RainvError(f"tool '{name}' not found on PATH")
    return path


def need_kit(*tools: str) -> Path:
    """Fail before any work starts when the kit or one of these tools is missing (exit 3),
    naming every tool that is not on PATH."""
    root = pdk_root()
    missing = [tool for tool in tools if not find_tool(tool)]
    if missing:
        raise RainvError(f"{', '.join(missing)} not found on PATH (this command needs "
                         f"{', '.join(tools)})")
    return root


def within(values: list[float], span: tuple[float, float], what: str, unit: str, why: str) -> None:
    """Every value inside `span` (ends included), else a UsageError naming the first outside."""
    lo, hi = span
    out = [v for v in values if not lo <= v <= hi]
    if out:
        raise UsageError(f"{what} {out[0]:g} {unit} lies outside {lo:g}..{hi:g} {unit} ({why})")


def check_temps(values: list[float], what: str = "temperature") -> None:
    within(values, TEMP_RANGE_C, what, "C", TEMP_WHY)


def check_vdds(values: list[float], what: str = "VDD") -> None:
    within(values, VDD_RANGE_V, what, "V", VDD_WHY)
