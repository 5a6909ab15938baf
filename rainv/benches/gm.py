"""Current-mode Gm bench: vcm, supply current, GMD, GCM, CMRR, open-loop gain, 1-degree phase.

One ngspice process a corner loads that corner's model section once; inside it every point runs:
fixed points at a given VDD, and tuned points, where a search sets VDD so that GMD equals the
target (the cell's own GMD at the nominal condition), as the cell's users run it with their tuning
loop. One instance X1 of the cell is benched at every point; each point writes one raw file of six
plots, read back with spicelib. Figures (keys are those of spec/gm100u.toml):

  vcm_V      the cell's own level, found on X1 itself: the voltage of inputs = outputs at which the
             output holds' common-mode DC current (the mean of the two) vanishes; both are zero
             there in a symmetric cell. A cell with a common-mode node of its own (CM_NODE: inv6's
             node A) takes the input level at which that node sits at the same level, the same
             point in the schematic and better conditioned over mismatch
  ihold_cm_uA the two holds' DC currents at the level, their mean (the common-mode part; a cell
             read away from its own level shows here)
  ihold_off_uA their difference, outp's less outm's (the cell's offset)
  ihold_cm_pct |ihold_cm_uA| as a percentage of the supply current: the gate of the level
             ([conditions] vcm_hold_max_pct; a point past it does not count). Where no input
             voltage between 0 and VDD zeroes that current the point is read at the least of it
             on the search's grid, and its notes say so
  idd_uA     supply current, inputs and outputs at vcm
  gmd_uS     |Iout+ / (Vin+ - Vin-)| at freq_Hz, outputs held at vcm
  gcm_uS     |Iout+ / Vcm| at freq_Hz, outputs held at vcm
  cmrr_dB    20 log10(gmd / gcm)
  a0_dB      open-loop gain as Barthelemy et al. 2008, Sect. 3.5, Eq. 6 defines it: 20 log10(GMD R0)
             at dc_freq_Hz, R0 the differential-mode output resistance at OUT+, 1 / (Y11 - Y12)
             (OUT- moving opposite)
  adiff_dB   the differential open-loop voltage gain at dc_freq_Hz, both outputs open: -Y^-1 g
             from the transconductances g and the 2x2 output admittance Y (information)
  f1deg_MHz  where the phase of Iout+ has moved 1 degree from its value at ac_start_Hz
  gmd_op_uS  (gmN + gmP) / 2 of the devices that drive outp from inm, from the operating point
             (gm / 2 of the nfet alone for a pair with a pmos load: cells.gmd_kinds)
  gd_op_uS   gdsN + gdsP of the nfet and pfet at outp (the gd of Barthelemy et al. 2008,
             Sect. 3.2, Eq. 3; a pair's output conductance)
  headroom_mV the least VDS - VDSAT (magnitudes for a pfet) over the cell's devices meant to be
             saturated, at the operating point (rainv.benches.headroom); `headroom_dev` names
             the device, `headroom_exempt` the devices the cell declares unsaturated, with why
             ({instance: why}; the row's note says both)
  levels_V   the level every bench of the point read the cell at: {bench: V}, the Gm bench's
             vcm ("gm") and those the extra benches and the filter benches report; one value

A failed point (ngspice's failure lines in the log, a level search that does not converge, a
figure without physical sense) ends the run with one line naming corner, temperature and VDD;
nothing is written. A level no input voltage reaches is no failure of the run but of the cell:
the point is read and the gate of the level fails it.

One level a point: the extra benches (rainv.benches.extras) run on in the same deck with the
inputs where the Gm bench left them, and at every point that runs them the corner's thread then
reads the cell as it runs in a filter (rainv.benches.filter: open outputs, start-up, its
common-mode loop), in one more ngspice process, at the VDD (and reference current) the point was
read at and with its inputs at the Gm bench's level there (the filter deck solves the same level
again, by the same search, at the other supplies of its sweep).
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from .. import cells, pdk, procs
from ..errors import BenchFailed, RainvError
from . import extras as xb
from . import headroom

FIGURES = ("vcm_V", "ihold_cm_uA", "ihold_off_uA", "ihold_cm_pct", "idd_uA", "gmd_uS", "gcm_uS",
           "cmrr_dB", "a0_dB", "adiff_dB", "f1deg_MHz",
           "gmd_op_uS", "gd_op_uS", "headroom_mV")
TUNE_KEYS = ("reading", "binding", "tuned", "tune_status", "tune_solves", "tune_err_pct")
KEYS = ("corner", "temp_C", "vdd_V", "ibias_uA", "view") + TUNE_KEYS + FIGURES + xb.FIGURES + \
    ("headroom_dev", "headroom_exempt", "levels_V", "notes", "thd_corrected", "off_condition")
# The benches of the Gm deck that report the level their inputs sat at (the deck's `rainv: level`
# lines, the cm source's value as each ran): with the Gm bench's own (its operating point's v(cm))
# they form a point's `levels_V`, beside those of the filter benches (rainv.benches.filter).
LEVEL_BENCHES = ("psrr", "noise", "thd", "swing", "thd_in")


def filter_keys() -> tuple[str, ...]:
    """What a point where the cell is also read as it runs in a filter (rainv.benches.filter:
    every point the extra benches run at) adds: its figures, its open outputs across the supply,
    the rows its circuit has no use for ("na") and the notes on them. (The filter benches read
    the Gm bench's raw files with its reader: imported when used.)"""
    from . import filter as fb

    return fb.FIGURES + ("cm_open_curve", "na", "notes")


PHASE_DEG = 1.0
# The model of each kind of device the benches read at the operating point (cells.op_devices).
MODELS = {"n": pdk.NFET, "p": pdk.PFET}

# The level search: a DC sweep on this grid finds the crossing of the holds' common-mode current
# (of the cell's common-mode node against the inputs, where it has one), Illinois refines it to
# the tolerance.
SOLVER = {"vcm_grid_V": 0.025, "vcm_tol_V": 1e-8, "vcm_max_iter": 30}
# The VDD search stops when GMD is this close to its target (relative; the gate is the spec's
# tolerance, 50 times wider).
TUNE_SOLVER_TOL = 1e-4

# Raw-file plots of one point, in the order the deck writes them.
PLOTS = ("op", "sweep", "diff", "cm", "yp", "ym")

# ngspice's own words for a failed analysis. Any of them inside a point fails that point.
FAILURE_LINES = re.compile(
    r"source stepping failed|simulation\(s\) aborted|could not be simulated|DC solution failed"
    r"|Timestep too small|iteration limit reached|singular matrix|no such vector|is not available"
    r"|could not find a valid modelname|^Error\b|^rainv: fail", re.I | re.M)

# Figures must make physical sense: node voltages inside the rails (with this margin).
RAIL_MARGIN_V = 0.1


@dataclass(frozen=True)
class Point:
    """One point of a corner's deck: fixed (at vdd_V) or tuned (VDD searched)."""

    corner: str
    temp_C: float
    vdd_V: float | None
    reading: str                # "nominal", "fixed" or "tuned"
    is_target: bool = False     # its GMD is the tuning target
    extras: bool = False        # the benches of rainv.benches.extras run here too
    thd: bool = False           # the THD bench alone runs here (a Monte Carlo run)
    curve: bool = False         # GMD across the VDD sweep runs here too
    seed: int | None = None     # a Monte Carlo run: setseed + reset before it
    ibias: float | None = None  # a bias-tuned cell's reference current here (A; None: nominal)

    @property
    def tuned(self) -> bool:
        return self.reading == "tuned"

    @property
    def label(self) -> str:
        return f"{self.corner} {self.temp_C:g} C"

    def where(self, vdd: float | str | None = None) -> str:
        vdd = self.vdd_V if vdd is None else vdd
        text = "tuned" if vdd is None else (f"{vdd:g} V" if isinstance(vdd, float) else f"{vdd} V")
        return f"{self.corner}, {self.temp_C:g} C, VDD {text}"


@dataclass
class BenchRun:
    """What a bench run measured and what it cost."""

    results: list[dict]
    target_uS: float | None = None
    processes: dict[str, int] = field(default_factory=dict)   # corner -> ngspice processes
    solves: dict[str, int] = field(default_factory=dict)      # corner -> VDD solves
    traces: list[tuple[dict, dict]] = field(default_factory=list)  # (result, its curves)
    curve: list[tuple[float, float]] = field(default_factory=list)  # (knob, GMD uS), nominal
    knob: str = "vdd_V"                                            # the curve's knob, unit


def joined(text: str) -> str:
    """A netlist with its continuation lines joined to the line they continue."""
    return re.sub(r"\n[ \t]*\+", " ", text)


def subckt_ports(text: str, name: str) -> list[str]:
    """The port names of `.subckt name ...` in a netlist (continuation lines joined)."""
    text = joined(text)
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.I | re.M)
    if not match:
        raise BenchFailed(f"netlist holds no .subckt {name}")
    return [tok for tok in match.group(1).split() if "=" not in tok]


def net_of(node: str) -> str:
    """The net a node belongs to: Magic's resistance extraction splits net `outp` into nodes
    `outp.t0`, `outp.n1`, ... (terminal and internal nodes)."""
    return re.sub(r"\.[tn]\d+$", "", node)


def find_device(text: str, model: str, gate: str, drain: str) -> str:
    """Instance name of the `model` device with this gate whose drain or source is `drain`."""
    text = joined(text)
    found = []
    for line in text.splitlines():
        toks = line.split()
        if len(toks) < 6 or not toks[0][:1].upper() in "XM" or model not in toks[5:6]:
            continue
        d, g, s = (net_of(t) for t in toks[1:4])
        if g == gate and drain in (d, s):
            found.append(toks[0])
    if len(found) != 1:
        raise BenchFailed(f"expected one {model} with gate {gate} on {drain}, found {len(found)}")
    return found[0]


def op_vector(instance: str, device: str, model: str, param: str) -> str:
    """ngspice name of a device parameter inside the kit's subckt wrapper of an instance."""
    return f"@m.{instance}.{device}.m{model}[{param}]".lower()


def env() -> Environment:
    """The benches' templates (rainv/benches/templates)."""
    return Environment(loader=FileSystemLoader(Path(__file__).with_name("templates")),
                       undefined=StrictUndefined, keep_trailing_newline=True)


STANDARD_NETS = {"inp": "inp", "inm": "inm", "outp": "outp", "outm": "outm", "vdd": "vdd",
                 "vss": "vss", "ibias": "ibias"}


def supply_knob(spec_conditions: dict, tuning: dict | None, benches: dict | None) -> dict:
    """The supply as the deck's tuning knob: the spec's [tuning] range and [benches] sweep."""
    return {"name": "vdd", "var": "vddv", "unit": "V", "nominal": float(spec_conditions["vdd_V"]),
            "min": tuning["min_V"] if tuning else None,
            "max": tuning["max_V"] if tuning else None,
            "sweep": xb.sweep_values(benches["tune_sweep_V"]) if benches else []}


def knob_name(cell_mod) -> str:
    """What tunes the cell, in words: the supply, or the reference current."""
    return "the reference current" if getattr(cell_mod, "KNOB", "vdd") == "ibias" else "VDD"


def knob_of(cell_mod, spec_conditions: dict, tuning: dict | None, benches: dict | None,
            sizing=None) -> dict:
    """The cell's tuning knob as the deck uses it: its ngspice variable, range, nominal value and
    sweep. Supply-tuned cells take the spec's (supply_knob); a cell tuned by its bias current
    gives its own (cell.knob(sizing): the sizing benched, its committed file where None)."""
    name = getattr(cell_mod, "KNOB", "vdd")
    if name == "vdd":
        return supply_knob(spec_conditions, tuning, benches)
    if name == "ibias":
        own = cell_mod.knob(sizing)
        return {"name": "ibias", "var": "kbv", "unit": "A", **own}
    raise RainvError(f"cell {cell_mod.NAME}: unknown knob '{name}'")


def render(cell: str, dut: Path, view: str, corner: str, points: list[Point],
           spec_conditions: dict, devices: dict[str, str], tuning: dict | None = None,
           target: float | None = None, lib: Path | None = None,
           benches: dict | None = None, knob: dict | None = None,
           section: str | None = None, cm_node: str | None = None,
           held: list[dict] | None = None) -> str:
    """The bench deck of one corner. `lib` is the model library file (default: the corner's own
    section cut from the kit's combined library); `knob` the cell's tuning knob (knob_of; the
    supply when None); `held` the devices whose vds and vdsat the operating point saves for the
    headroom (rainv.benches.headroom.held)."""
    text = Path(dut).read_text()
    order = subckt_ports(text, cell)

    def ports(**nets: str) -> str:
        missing = [p for p in order if p not in nets]
        if missing or len(order) != len(nets):
            raise BenchFailed(f"{dut}: subckt {cell} ports {order} differ from {sorted(nets)}")
        return " ".join(nets[p] for p in order)

    if any(p.tuned for p in points) and not tuning:
        raise RainvError("tuned points need the spec's [tuning] table")
    if any(p.extras or p.thd or p.curve for p in points) and not benches:
        raise RainvError("the extra benches need the spec's [benches] table")
    vectors = [op_vector("x1", devices[k], model, param)
               for k, model in MODELS.items() for param in ("gm", "gds", "id", "vth")]
    vectors += [v for v in headroom.vectors(held or []) if v not in vectors]
    tune = None
    if tuning:
        tune = {"max_solves": int(tuning["max_solves"]), "solver_tol": TUNE_SOLVER_TOL}
    if knob is None:
        knob = supply_knob(spec_conditions, tuning, benches)
    noise_start, noise_stop = xb.noise_span(benches) if benches else (None, None)
    port_nets = {name: STANDARD_NETS[name] for name in order if name in STANDARD_NETS}
    section = section or pdk.corner_section(corner)
    return env().get_template("gm.cir.j2").render(
        cell=cell, view=view, corner=corner, section=section,
        lib=lib or pdk.corner_library(corner), dut=Path(dut).resolve(), ports=ports,
        points=points, op_vectors=vectors, vdd0=spec_conditions["vdd_V"],
        b=benches, r_hold=xb.R_HOLD, thd=xb.thd_timing(benches) if benches else None,
        psrr_shared=bool(benches) and xb.psrr_shared(benches, spec_conditions["dc_freq_Hz"]),
        noise_start=noise_start, noise_stop=noise_stop,
        curve=knob["sweep"], knob=knob, port_nets=port_nets, solver=SOLVER, tuning=tune,
        cm_node=cm_node, level_f=level_function(cm_node, "v(cm)"),
        target=None if target is None else repr(float(target)),
        freq=spec_conditions["freq_Hz"], fdc=spec_conditions["dc_freq_Hz"],
        ac={"points": int(spec_conditions["ac_points_per_decade"]),
            "start": spec_conditions["ac_start_Hz"], "stop": spec_conditions["ac_stop_Hz"]},
    )


def level_function(cm_node: str | None, level: str) -> str:
    """The function whose zero is the cell's own level (templates/level.j2), `level` the level's
    vector: the cell's common-mode node against it, or the output holds' common-mode current."""
    return f"v(x1.{cm_node}) - {level}" if cm_node else "i(vhp) + i(vhm)"


def read_plots(path: Path) -> list[dict[str, np.ndarray]]:
    """Every plot of a raw file, each as {trace name (lower case): values}."""
    from spicelib import RawRead

    if not path.exists():
        raise BenchFailed(f"simulation wrote no {path.name}: see {path.parent / 'ngspice.log'}")
    raw = RawRead(str(path), traces_to_read=None, dialect="ngspice", verbose=False)
    out = []
    for plot in raw.plots:
        names = plot.get_trace_names()
        plot.read_trace_data(names)
        out.append({name.lower(): np.asarray(plot.get_wave(name)) for name in names})
    return out


def phase_deviation_freq(freq: np.ndarray, values: np.ndarray, degrees: float = PHASE_DEG) -> float:
    """First frequency where the unwrapped phase has moved `degrees` from its first value."""
    phase = np.degrees(np.unwrap(np.angle(values)))
    dev = np.abs(phase - phase[0])
    over = np.nonzero(dev >= degrees)[0]
    if len(over) == 0:
        return float("nan")
    k = over[0]
    if k == 0:
        return float(freq[0])
    x = np.log([freq[k - 1], freq[k]])
    return float(np.exp(np.interp(degrees, [dev[k - 1], dev[k]], x)))


def open_loop_gain(g: np.ndarray, y: np.ndarray) -> complex:
    """Differential voltage gain with both outputs open.

    The hold currents of the outputs are i = g vin + Y v (g: currents at vin = 1, v = 0; Y: the
    2x2 output admittance, column j the currents with 1 V on output j). Open outputs: i = 0, so
    v = -Y^-1 g vin and the gain is v+ - v-."""
    v = xb.open_outputs(g, y)
    return complex(v[0] - v[1])


def figures(plots: dict[str, dict], devices: dict[str, str], spec_conditions: dict,
            gmd_kinds: tuple[str, ...] = ("n", "p"), held: list[dict] | None = None) -> dict:
    """The bench's figures of one point from its six plots (see PLOTS); GMD from the operating
    point is half the gm of the devices of `gmd_kinds` (cells.gmd_kinds); the headroom over the
    devices `held` (rainv.benches.headroom.held; None: not read), its device as `headroom_dev`."""
    op, sweep = plots["op"], plots["sweep"]
    # the lin plots run from dc_freq_Hz to freq_Hz: read their first and last points
    diff, cm, yp, ym = (plots[k] for k in ("diff", "cm", "yp", "ym"))
    f0, fdc = float(spec_conditions["freq_Hz"]), float(spec_conditions["dc_freq_Hz"])
    for plot in (diff, cm, yp, ym):
        ends = np.real(plot["frequency"][[0, -1]])
        if not np.allclose(ends, [fdc, f0], rtol=1e-9):
            raise RainvError(f"AC plot runs {ends[0]:g}..{ends[1]:g} Hz, not {fdc:g}..{f0:g} Hz")
    gmd = abs(diff["i(vhp)"][-1])
    gcm = abs(cm["i(vhp)"][-1])
    g = np.array([diff["i(vhp)"][0], diff["i(vhm)"][0]])
    y = np.array([[yp["i(vhp)"][0], ym["i(vhp)"][0]], [yp["i(vhm)"][0], ym["i(vhm)"][0]]])
    adiff = abs(open_loop_gain(g, y))
    a0 = abs(g[0]) / abs(y[0, 0] - y[0, 1])

    def opv(device: str, model: str, param: str) -> float:
        return float(np.real(op[op_vector("x1", device, model, param)][0]))

    gm_op = sum(opv(devices[k], MODELS[k], "gm") for k in gmd_kinds)
    gd_op = sum(opv(devices[k], model, "gds") for k, model in MODELS.items())
    freq = np.real(sweep["frequency"])
    idd = -float(np.real(op["i(vdd)"][0]))
    ihp, ihm = (float(np.real(op[f"i({name})"][0])) for name in ("vhp", "vhm"))
    return {
        "vcm_V": float(np.real(op["v(cm)"][0])),
        "ihold_cm_uA": (ihp + ihm) / 2 * 1e6,
        "ihold_off_uA": (ihp - ihm) * 1e6,
        "ihold_cm_pct": abs(ihp + ihm) / 2 / idd * 100 if idd > 0 else float("inf"),
        "idd_uA": idd * 1e6,
        "gmd_uS": gmd * 1e6,
        "gcm_uS": gcm * 1e6,
        "cmrr_dB": 20 * math.log10(gmd / gcm) if gcm > 0 else float("inf"),
        "a0_dB": 20 * math.log10(a0) if a0 > 0 else float("-inf"),
        "adiff_dB": 20 * math.log10(adiff) if adiff > 0 else float("-inf"),
        "f1deg_MHz": phase_deviation_freq(freq, sweep["i(vhp)"]) / 1e6,
        "gmd_op_uS": gm_op / 2 * 1e6,
        "gd_op_uS": gd_op * 1e6,
        **headroom_figures(op, held),
    }


def headroom_figures(op: dict, held: list[dict] | None) -> dict:
    """headroom_mV and headroom_dev at an operating point (nothing where `held` is None)."""
    if held is None:
        return {}
    value, device = headroom.reading(op, held)
    return {"headroom_mV": value, "headroom_dev": device}


def sanity(fig: dict, op: dict, vdd: float) -> str:
    """Why a point's figures make no physical sense ('' when they do)."""
    bad = [k for k, v in fig.items() if isinstance(v, (int, float)) and not math.isfinite(v)]
    if bad:
        return f"no finite value for {', '.join(bad)}"
    # node voltages only: the saved device quantities (v(@m...[vth]) and the like) are not nodes
    nodes = {k: float(np.real(v[0])) for k, v in op.items()
             if k.startswith("v(") and not k.startswith("v(@")}
    lo, hi = -RAIL_MARGIN_V, vdd + RAIL_MARGIN_V
    outside = sorted(k for k, v in nodes.items() if not lo <= v <= hi)
    if outside:
        k = outside[0]
        return f"node {k} at {nodes[k]:.4g} V lies outside the rails 0..{vdd:g} V"
    if not 0 < fig["vcm_V"] < vdd:
        return f"vcm {fig['vcm_V']:.4g} V lies outside the rails"
    if not 0 < fig["idd_uA"]:
        return f"supply current {fig['idd_uA']:.4g} uA is not positive"
    if not fig["gmd_uS"] > 0:
        return "GMD is zero"
    return ""


# ngspice's last way to an operating point, after gmin and source stepping have failed: a
# pseudo-transient from zero. Where it ends well, the operating point it found is a solution and
# the stepping's failure lines before it are no failure of the point.
RECOVERED = re.compile(r"^Note: Transient op finished successfully", re.M)


def recovered(lines: list[str], k: int) -> bool:
    """Whether the failure line k of a log is a stepping failure that ngspice's transient
    operating point recovered from (its success within the next few lines)."""
    if "stepping failed" not in lines[k]:
        return False
    return any(RECOVERED.search(line) for line in lines[k + 1:k + 4])


def first_failure(log: str) -> tuple[list[str], int] | None:
    """(the log's lines, the index of its first failure line) or None: ngspice's failure lines,
    less a stepping failure its transient operating point recovered from."""
    lines = log.splitlines()
    for k, line in enumerate(lines):
        if FAILURE_LINES.search(line) and not recovered(lines, k):
            return lines, k
    return None


def failed_at(lines: list[str], k: int, head: str, inner: str
              ) -> tuple[re.Match | None, re.Match | None]:
    """Where failure line k happened: the last line before it matching `head` (a deck's marker
    of its point), and the last after that one matching `inner` (its marker of the supply)."""
    start, got = 0, None
    for n in range(k - 1, -1, -1):
        got = re.match(head, lines[n])
        if got:
            start = n
            break
    within = None
    for n in range(k - 1, start - 1, -1):
        within = re.match(inner, lines[n])
        if within:
            break
    return got, within


def _failure(log: str, points: list[Point]) -> tuple[Point | None, str, str | None] | None:
    """The first failure in an ngspice log: (point, the line, VDD at the time) or None."""
    found = first_failure(log)
    if found is None:
        return None
    lines, k = found
    point, vdd = failed_at(lines, k, r"rainv: point (\d+) ", r"rainv: vdd (\S+)")
    return (None if point is None else points[int(point.group(1))], lines[k].strip(),
            None if vdd is None else vdd.group(1))


def unreached(log: str, k: int, vdd: float) -> bool:
    """Whether point k's level search found no crossing at the VDD it was read at (the deck's
    `rainv: level unreached` line in that point's part of the log)."""
    part = re.split(r"^rainv: point \d+ .*$", log, flags=re.M)
    if k + 1 >= len(part):
        return False
    return any(abs(float(v) - vdd) < 1e-5 for v in
               re.findall(r"^rainv: level unreached VDD (\S+) V", part[k + 1], re.M))


def printed_levels(log: str, tag: str) -> dict[str, float]:
    """{bench: V}: the level each bench of a deck ran at, as the deck read it from its level
    source when that bench started (templates/level.j2 `report`: a `rainv: level <tag> <bench>`
    line, then the value printed to 12 digits). The Gm deck tags a point's benches with its
    index, the filter deck a supply's loop with s<index>."""
    return {bench: float(v) for bench, v in
            re.findall(rf"^rainv: level {re.escape(tag)} (\w+)\s*\nlvl = (\S+)\s*$", log,
                       re.M)}


def _where_failed(corner: str, point: Point | None, vdd: str | None) -> str:
    if point is None:
        return f"{corner} (the deck did not load)"
    return point.where(vdd)


def _tune_lines(log: str) -> dict[int, tuple[str, int]]:
    """k -> (status, solves) from the deck's `rainv: tuned k status solves` lines."""
    return {int(k): (status, int(float(n)))
            for k, status, n in re.findall(r"^rainv: tuned (\d+) (\w+) (\S+)$", log, re.M)}


class CornerRun:
    """One corner's deck, run in its own folder by one ngspice process."""

    def __init__(self, cell_mod, dut: Path, view: str, corner: str, points: list[Point],
                 spec_conditions: dict, tuning: dict | None, rundir: Path,
                 lib: Path | None = None, benches: dict | None = None,
                 section: str | None = None, sizing=None, supply_range: dict | None = None):
        self.cell_mod, self.dut, self.view, self.corner = cell_mod, dut, view, corner
        # what the filter benches read: the conditions, the [benches] table and the tuning
        # range (supply_range: the spec's [tuning], also where this deck tunes nothing)
        self.spec = SimpleNamespace(conditions=spec_conditions, benches=benches,
                                    tuning=supply_range or tuning)
        self.section = section
        self.points, self.cond, self.tuning, self.lib = points, spec_conditions, tuning, lib
        self.benches = benches
        self.knob = knob_of(cell_mod, spec_conditions, tuning, benches, sizing)
        self.traces: dict[int, dict] = {}     # point -> curves for the plots
        self.curve: list[tuple[float, float]] = []
        self.processes = 0                    # ngspice processes started (a model load each)
        self._read: dict[int, tuple[dict, dict]] = {}   # point -> its Gm plots and figures
        self.folder = rundir / corner
        text = Path(dut).read_text()
        self.devices = {k: find_device(text, MODELS[k], gate, drain)
                        for k, (gate, drain) in cells.op_devices(cell_mod).items()}
        self.gmd_kinds = cells.gmd_kinds(cell_mod)
        # the devices held to the headroom row, and those the cell declares unsaturated
        self.held, self.exempt = headroom.held(cell_mod, text)

    def _what(self) -> str:
        return f"{self.cell_mod.NAME} {self.view}"

    def start(self, target: float | None) -> subprocess.Popen:
        self.folder.mkdir(parents=True, exist_ok=True)
        # an earlier run's flag in a reused folder must not pass for this run's target
        (self.folder / "target.ready").unlink(missing_ok=True)
        # ngspice 45 ends a `.lib` file name at its first space, quoted or not: the library is
        # named relative to the deck's folder, where ngspice runs
        lib = Path(os.path.relpath(self.lib or pdk.corner_library(self.corner), self.folder))
        deck = render(self.cell_mod.NAME, self.dut, self.view, self.corner, self.points,
                      self.cond, self.devices, self.tuning, target, lib, self.benches,
                      self.knob, self.section, getattr(self.cell_mod, "CM_NODE", None),
                      self.held)
        (self.folder / "bench.cir").write_text(deck)
        pdk.need_tool("ngspice")
        self.log_handle = open(self.folder / "ngspice.log", "w")
        # Line-buffered stdout, so that the deck's markers and ngspice's failure lines (stderr)
        # reach the log in the order they happen.
        stdbuf = ["stdbuf", "-oL", "-eL"] if shutil.which("stdbuf") else []
        self.processes += 1
        return procs.popen(stdbuf + pdk.ngspice("bench.cir", self.folder), cwd=self.folder,
                           stdout=self.log_handle, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL)

    def plots(self, k: int) -> dict[str, dict]:
        """Point k's Gm plots by PLOTS name, as point_figures read and checked them (once)."""
        self.point_figures(k)
        return dict(self._read[k][0])

    def point_figures(self, k: int, with_extras: bool = False) -> tuple[dict, dict]:
        """Figures of point k from p<k>.raw (the Gm bench) and, with_extras, x<k>.raw (the extra
        benches, a file of their own: p<k>.raw is complete once the next point starts), and the
        point's operating point. The Gm bench of a point is read and its sense checked once: the
        nominal point's, read early for the tuning target, is not read again at the end."""
        if k not in self._read:
            plots = read_plots(self.folder / f"p{k}.raw")
            if len(plots) != len(PLOTS):
                raise RainvError(f"{self._what()}: {self.points[k].where()}: the raw file holds "
                                 f"{len(plots)} plots, not {len(PLOTS)}, see {self.folder}")
            named = dict(zip(PLOTS, plots))
            fig = figures(named, self.devices, self.cond, self.gmd_kinds, self.held)
            op = named["op"]
            vdd = float(np.real(op["v(vdd)"][0]))
            why = sanity(fig, op, vdd)
            if why:
                raise BenchFailed(f"{self._what()}: simulation failed at "
                                  f"{self.points[k].where(vdd)}: {why} "
                                  f"(see {self.folder / 'ngspice.log'})")
            self._read[k] = (named, fig)
        named, fig = dict(self._read[k][0]), dict(self._read[k][1])
        if with_extras:
            fig.update(dict.fromkeys(xb.FIGURES), thd_corrected=None)
        point = self.points[k]
        if with_extras and (point.extras or point.thd):
            more = read_plots(self.folder / f"x{k}.raw")
            names = xb.plots_of(self.benches, self.cond["dc_freq_Hz"], thd_only=not point.extras)
            if len(more) != len(names):
                raise RainvError(f"{self._what()}: {self.points[k].where()}: the extra benches "
                                 f"wrote {len(more)} plots, not {len(names)}, see {self.folder}")
            named.update(zip(names, more))
            if point.extras:
                more_fig, self.traces[k] = xb.figures(named, self.benches, fig["vcm_V"])
            else:
                more_fig, _ = xb.thd_figures(named["thd"], self.benches)
            fig.update(more_fig)
        return fig, named["op"]

    def _extra_lines(self, log: str, k: int) -> dict:
        """What the deck printed of point k's THD run: input amplitude, correction, and the THD
        of ngspice's `fourier` on the same waveform."""
        out = {"thd_corrected": bool(re.search(rf"^rainv: thd {k} corrected$", log, re.M))}
        amp = re.search(rf"^rainv: thd {k} input (\S+) fundamental \S+$", log, re.M)
        four = re.search(rf"^rainv: fourier {k}$.*?THD: (\S+) %", log, re.M | re.S)
        if not amp or not four:
            raise RainvError(f"{self._what()}: {self.points[k].where()}: the THD run printed no "
                             f"amplitude or fourier result, see {self.folder / 'ngspice.log'}")
        out["thd_in_vpp"] = 4 * float(amp.group(1))        # two inputs in antiphase, peak to peak
        out["thd_fourier_pct"] = float(four.group(1))
        if self.points[k].extras:
            four_in = re.search(rf"^rainv: fourier_in {k}$.*?THD: (\S+) %", log, re.M | re.S)
            if not four_in:
                raise RainvError(f"{self._what()}: {self.points[k].where()}: the THD run at the "
                                 f"input printed no fourier result, see "
                                 f"{self.folder / 'ngspice.log'}")
            out["thd_in_fourier_pct"] = float(four_in.group(1))
        return out

    def in_filter(self, rows: list[dict]) -> None:
        """The cell as it runs in a filter (rainv.benches.filter), at every point that ran the
        extra benches, at the VDD (and reference current) the point was read at and at the level
        this bench solved there (its vcm; the filter deck solves the same level at its other
        supplies): its figures join the point's row, with the rows its circuit has no use for
        and why, the figures read at a supply without a level (off_condition) and the levels its
        benches read the cell at (levels_V)."""
        mine = [k for k, p in enumerate(self.points) if p.extras and self.benches]
        if not mine or self.spec.tuning is None:    # no tuning range: no range to sweep
            return
        from . import filter as fb

        points = [{"temp_C": self.points[k].temp_C, "vdd_V": rows[k]["vdd_V"],
                   "ibias_A": (None if rows[k].get("ibias_uA") is None
                               else rows[k]["ibias_uA"] * 1e-6),
                   "levels": {rows[k]["vdd_V"]: rows[k]["vcm_V"]}} for k in mine]
        got = fb.run(self.cell_mod, self.dut, self.view, self.corner, points, self.spec,
                     self.folder / "filter", lib=self.lib)
        self.processes += 1
        for k, fig in zip(mine, got):
            rows[k].update({key: fig[key] for key in fb.FIGURES})
            # the open outputs across the supply: [VDD, level, the outputs' common mode] (V)
            rows[k]["cm_open_curve"] = [[float(x) for x in step]
                                        for step in (fig.get("curves") or {}).get("open", [])]
            rows[k]["na"] = list(fig.get("na", []))
            rows[k]["notes"] = {**rows[k].get("notes", {}), **fig.get("notes", {})}
            rows[k]["off_condition"] = list(rows[k].get("off_condition") or []) + \
                [key for key in fig.get("off_condition", [])
                 if key not in (rows[k].get("off_condition") or [])]
            rows[k]["levels_V"] = {**rows[k].get("levels_V", {}), **fig.get("levels", {})}
            self.traces.setdefault(k, {})["filter"] = fig.get("curves")

    def finish(self, proc: subprocess.Popen, target: float | None) -> list[dict]:
        rc = procs.wait(proc)
        self.log_handle.close()
        log_path = self.folder / "ngspice.log"
        log = log_path.read_text(errors="replace")
        failed = _failure(log, self.points)
        if failed:
            point, line, vdd = failed
            where = _where_failed(self.corner, point, vdd)
            raise BenchFailed(f"{self._what()}: simulation failed at {where}: {line[:160]} "
                              f"(see {log_path})")
        if rc != 0 or "rainv: done" not in log:
            # killed (a negative code) is a run that could not finish; an exit of its own is
            # ngspice's verdict on the deck
            kind = BenchFailed if rc >= 0 else RainvError
            raise kind(f"{self._what()}: ngspice stopped early at corner {self.corner} "
                       f"(exit {rc}), see {log_path}")
        tuned = _tune_lines(log)
        results = []
        for k, p in enumerate(self.points):
            fig, op = self.point_figures(k, with_extras=True)
            vdd = float(np.real(op["v(vdd)"][0]))
            if p.extras or p.thd:
                fig.update(self._extra_lines(log, k))
                why = xb.sanity(fig, thd_only=not p.extras)
                if why:
                    raise BenchFailed(f"{self._what()}: simulation failed at "
                                      f"{p.where(vdd)}: {why} (see {log_path})")
            row = {"corner": p.corner, "temp_C": p.temp_C, "vdd_V": round(vdd, 9),
                   "view": self.view, "reading": p.reading, "binding": p.reading != "fixed",
                   "tuned": p.tuned, "tune_status": None, "tune_solves": None,
                   "tune_err_pct": None, **fig,
                   "off_condition": (xb.off_condition(fig, self.benches)
                                     if p.extras or p.thd else [])}
            knob_value = re.search(rf"^rainv: knob {k} (\S+)$", log, re.M)
            row["ibias_uA"] = float(knob_value.group(1)) * 1e6 if knob_value else None
            row["levels_V"] = {"gm": fig["vcm_V"], **printed_levels(log, str(k))}
            row["headroom_exempt"] = dict(self.exempt)
            row["notes"] = {headroom.KEY: headroom.note(fig["headroom_dev"], self.exempt)}
            if unreached(log, k, vdd):
                row["notes"]["ihold_cm_pct"] = ("no input level between 0 and VDD zeroes the "
                                                "holds' common-mode current")
            if p.tuned:
                status, solves = tuned.get(k, ("missing", 0))
                row.update(tune_status=status, tune_solves=solves,
                           tune_err_pct=float(abs(fig["gmd_uS"] / (target * 1e6) - 1) * 100))
            results.append(row)
        curve_points = [p for p in self.points if p.curve]
        if curve_points:
            vdds = self.knob["sweep"]
            plots = read_plots(self.folder / "curve.raw")
            if len(plots) != len(vdds):
                raise RainvError(f"{self._what()}: the VDD sweep wrote {len(plots)} points, "
                                 f"not {len(vdds)}, see {self.folder}")
            self.curve = [(v, abs(complex(pl["i(vhp)"][0])) * 1e6) for v, pl in zip(vdds, plots)]
            k = self.points.index(curve_points[0])
            results[k]["gmd_tune_ratio"] = self.curve[-1][1] / self.curve[0][1]
        return results


COLUMNS = (("corner", "corner", "{}"), ("temp_C", "T (C)", "{:g}"), ("vdd_V", "VDD (V)", "{:.4f}"),
           ("view", "view", "{}"), ("vcm_V", "vcm (V)", "{:.4f}"),
           ("ihold_cm_uA", "holds cm (uA)", "{:.2g}"), ("ihold_off_uA", "holds +- (uA)", "{:.2g}"),
           ("idd_uA", "IDD (uA)", "{:.2f}"),
           ("gmd_uS", "GMD (uS)", "{:.2f}"), ("gcm_uS", "GCM (uS)", "{:.3f}"),
           ("cmrr_dB", "CMRR (dB)", "{:.2f}"), ("a0_dB", "A0 (dB)", "{:.2f}"),
           ("adiff_dB", "Adiff (dB)", "{:.2f}"),
           ("f1deg_MHz", "f1deg (MHz)", "{:.1f}"), ("gmd_op_uS", "GMD op (uS)", "{:.2f}"),
           ("headroom_mV", "headroom (mV)", "{:.1f}"), ("headroom_dev", "least at", "{}"))


def condition_table(results: list[dict]) -> str:
    """One line a point; tuned points add the search's outcome and GMD's distance to target."""
    tuned = any(r.get("tuned") for r in results)
    head = [title for _, title, _ in COLUMNS] + (["tuning", "solves", "GMD off (%)"] if tuned else [])
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in results:
        cells_ = ["-" if r.get(key) is None else fmt.format(r[key]) for key, _, fmt in COLUMNS]
        if tuned:
            cells_ += [str(r.get("tune_status") or "-"), str(r.get("tune_solves") or "-"),
                       "-" if r.get("tune_err_pct") is None else f"{r['tune_err_pct']:.3f}"]
        lines.append("| " + " | ".join(cells_) + " |")
    return "\n".join(lines)


EXTRA_COLUMNS = (("corner", "corner", "{}"), ("temp_C", "T (C)", "{:g}"), ("vdd_V", "VDD (V)", "{:.4f}"),
                 ("view", "view", "{}"), ("thd_pct", "THD (%)", "{:.4f}"),
                 ("thd_fourier_pct", "THD fourier (%)", "{:.4f}"),
                 ("thd_fund_vpp", "out (Vpp)", "{:.4f}"), ("thd_in_vpp", "in (Vpp)", "{:.4f}"),
                 ("noise_nV", "noise (nV/rtHz)", "{:.2f}"), ("noise_int_uV", "noise int (uV)", "{:.1f}"),
                 ("psrr_dB", "PSRR (dB)", "{:.2f}"), ("swing_Vpp", "swing (Vpp)", "{:.3f}"),
                 ("swing_lo_V", "from (V)", "{:.3f}"), ("swing_hi_V", "to (V)", "{:.3f}"),
                 ("iout_lo_uA", "Iout lo (uA)", "{:.2f}"), ("iout_hi_uA", "Iout hi (uA)", "{:.2f}"),
                 ("gmd_tune_ratio", "GMD top/bottom VDD", "{:.3f}"))


FILTER_COLUMNS = (("corner", "corner", "{}"), ("temp_C", "T (C)", "{:g}"),
                  ("vdd_V", "VDD (V)", "{:.4f}"), ("view", "view", "{}"),
                  ("cm_open_mV", "open cm off (mV)", "{:.1f}"), ("cm_open_at_V", "at (V)", "{:.2f}"),
                  ("cm_open_tuned_mV", "at VDD (mV)", "{:.1f}"),
                  ("cm_ref_off_mV", "level - ref (mV)", "{:.1f}"),
                  ("startup_us", "start-up (us)", "{:.2f}"),
                  ("startup_ends_us", "at the ends (us)", "{:.2f}"),
                  ("startup_ends_at_V", "worst end (V)", "{:.2f}"),
                  ("cm_pm_deg", "cm loop PM (deg)", "{:.1f}"),
                  ("cm_pm_ring_deg", "from ringing (deg)", "{:.1f}"),
                  ("cm_ugf_MHz", "crossing (MHz)", "{:.1f}"),
                  ("cm_loop_dc_dB", "loop gain (dB)", "{:.1f}"),
                  ("cm_pm_int_deg", "PM at the int. C (deg)", "{:.1f}"),
                  ("thd_in_pct", "THD at 0.4 Vpp in (%)", "{:.3f}"))


def filter_table(results: list[dict]) -> str:
    """The cell as it runs in a filter, at every point that read it: open-output common mode,
    start-up, the common-mode loop's phase margin (n/a where the cell has none) and THD at the
    filter's input."""
    rows = [r for r in results if r.get("startup_us") is not None]
    head = [title for _, title, _ in FILTER_COLUMNS]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    loop = ("cm_pm_deg", "cm_pm_ring_deg", "cm_ugf_MHz", "cm_loop_dc_dB", "cm_pm_int_deg")
    for r in rows:
        no_loop = "cm_pm_deg" in (r.get("na") or ())
        lines.append("| " + " | ".join(
            ("n/a" if no_loop and k in loop else "-") if r.get(k) is None else fmt.format(r[k])
            for k, _, fmt in FILTER_COLUMNS) + " |")
    return "\n".join(lines) if rows else ""


def extras_table(results: list[dict]) -> str:
    """The extra benches of every point that ran them."""
    rows = [r for r in results if r.get("thd_pct") is not None]
    head = [title for _, title, _ in EXTRA_COLUMNS]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in rows:
        lines.append("| " + " | ".join("-" if r.get(k) is None else fmt.format(r[k])
                                       for k, _, fmt in EXTRA_COLUMNS) + " |")
    return "\n".join(lines) if rows else ""


def nominal_point(spec_conditions: dict) -> tuple[str, float, float]:
    c = spec_conditions
    return c["corner"], float(c["temp_C"]), float(c["vdd_V"])


def grid(corners: list[str], temps: list[float], vdds: list[float]
         ) -> tuple[list[tuple[str, float, float]], list[tuple[str, float]]]:
    """Fixed points corner x temperature x VDD and tuned points corner x temperature."""
    fixed = [(c, t, v) for c in corners for t in temps for v in vdds]
    return fixed, [(c, t) for c in corners for t in temps]


def plan(fixed: list[tuple[str, float, float]], tuned: list[tuple[str, float]],
         spec_conditions: dict, extras: bool = False, own_target: bool = True
         ) -> dict[str, list[Point]]:
    """The points of every corner's deck, fixed points first. With tuned points, the nominal
    point comes first in the nominal corner's deck (added if the fixed points lack it, in a deck
    of its own if that corner is not asked for), and that deck runs first: the nominal point's
    GMD is the target of every search."""
    nom = nominal_point(spec_conditions)
    decks: dict[str, list[Point]] = {}
    for corner, temp, vdd in fixed:
        reading = "nominal" if (corner, temp, vdd) == nom else "fixed"
        decks.setdefault(corner, []).append(
            Point(corner, temp, vdd, reading, extras=extras and reading == "nominal",
                  curve=extras and reading == "nominal"))
    for corner, temp in tuned:
        decks.setdefault(corner, []).append(Point(corner, temp, None, "tuned", extras=extras))
    if tuned and own_target:
        target = Point(*nom, reading="nominal", is_target=True, extras=extras, curve=extras)
        mine = decks.pop(nom[0], [])
        mine = [target] + [p for p in mine if (p.corner, p.temp_C, p.vdd_V) != nom]
        decks = {nom[0]: mine, **decks}
    return decks


def default_jobs(n: int) -> int:
    """Corners side by side up to the cores this process may use."""
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
    return max(1, min(n, cores or 1))


def run(cell_mod, dut: Path, view: str, fixed: list[tuple[str, float, float]],
        tuned: list[tuple[str, float]], spec_conditions: dict, rundir: Path,
        jobs: int | None = None, tuning: dict | None = None, lib_of=None,
        benches: dict | None = None, target_uS: float | None = None,
        sizing=None) -> BenchRun:
    """The fixed points (corner, temperature, VDD) and the tuned points (corner, temperature);
    corners run side by side, up to `jobs` ngspice processes at once (default: one a corner, up
    to the cores). `lib_of(corner)` names the model library file (default: the corner's own
    section). With `benches` (the spec's [benches] table) the extra benches run at every binding
    point and GMD across the VDD sweep at the nominal point. With `target_uS` the tuned points
    take that target (another netlist's nominal GMD, e.g. an RC corner's) and no nominal point of
    their own. `sizing` is the sizing that `dut` was netlisted from, where it is not the cell's
    committed file (`rainv size` benches a new one): a bias-tuned cell's reference current
    follows it."""
    for corner in {p[0] for p in fixed + tuned}:
        pdk.corner_section(corner)
    supply_range = tuning
    tuning = tuning if tuned else None
    decks = plan(fixed, tuned, spec_conditions, extras=benches is not None,
                 own_target=target_uS is None)
    runs = {c: CornerRun(cell_mod, dut, view, c, pts, spec_conditions, tuning, rundir,
                         lib_of(c) if lib_of else None, benches, sizing=sizing,
                         supply_range=supply_range)
            for c, pts in decks.items()}
    first = next(iter(runs))
    ready = threading.Event()
    state: dict = {"target": None if target_uS is None else target_uS * 1e-6, "error": None}
    if target_uS is not None:
        ready.set()
    done = 0
    lock = threading.Lock()

    def say(text: str) -> None:
        print(f"rainv: bench {cell_mod.NAME} {view}: {text}", file=sys.stderr, flush=True)

    def target_from(job: CornerRun, proc: subprocess.Popen) -> None:
        """Wait for the nominal point of the first deck and take its GMD as the target."""
        flag = job.folder / "target.ready"
        while proc.poll() is None and not flag.exists():
            time.sleep(0.02)
        if not flag.exists():
            job.finish(proc, None)   # raises the failure that stopped it
            raise RainvError(f"{cell_mod.NAME} {view}: the nominal point wrote no target, "
                             f"see {job.folder / 'ngspice.log'}")
        fig, _ = job.point_figures(0)      # read and checked here once; finish() reuses it
        state["target"] = fig["gmd_uS"] / 1e6
        say(f"tuning target GMD {fig['gmd_uS']:.3f} uS (the nominal point)")

    def one(corner: str) -> list[dict]:
        nonlocal done
        job = runs[corner]
        leader = tuning is not None and corner == first and target_uS is None
        if tuning is not None and not leader:
            ready.wait()
            if state["target"] is None:
                raise RainvError(f"{cell_mod.NAME} {view}: no tuning target ({state['error']})")
        proc = None
        try:
            proc = job.start(state["target"])
            if leader:
                target_from(job, proc)
                ready.set()
            out = job.finish(proc, state["target"])
            procs.end(proc)
            proc = None
            job.in_filter(out)
        except BaseException as exc:
            if leader and not ready.is_set():
                state["error"] = str(exc)
                ready.set()
            raise
        finally:
            if proc is not None:
                procs.end(proc)
        with lock:
            done += 1
            solves = sum(r["tune_solves"] or 0 for r in out)
            say(f"corner {corner} done ({done}/{len(runs)}): {len(out)} points"
                + (f", {solves} VDD solves" if tuning is not None else ""))
        return out

    workers = jobs or default_jobs(len(runs))
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(one, c) for c in runs]
        per_corner, first_error = [], None
        for f in futures:
            try:
                per_corner.append(f.result())
            except BaseException as exc:
                first_error = first_error or exc
                ready.set()
        if first_error:
            raise first_error
    results = [r for rows in per_corner for r in rows]
    traces = [(rows[k], job.traces[k]) for job, rows in zip(runs.values(), per_corner)
              for k in sorted(job.traces)]
    curve = next((job.curve for job in runs.values() if job.curve), [])
    first_job = next(iter(runs.values()))
    knob = f"{first_job.knob['name']}_{first_job.knob['unit']}"
    return BenchRun(results=results, traces=traces, curve=curve, knob=knob,
                    target_uS=None if state["target"] is None else state["target"] * 1e6,
                    processes={c: job.processes for c, job in runs.items()},
                    solves={c: sum(r["tune_solves"] or 0 for r in rows)
                            for c, rows in zip(runs, per_corner)})
