"""The cell as it runs in a filter: outputs open, start-up from zero, its common-mode loop.

In a Gm-C filter a transconductor's outputs drive capacitors and the inputs of the next cell, not
a low-impedance hold: their common mode is whatever the cell itself holds them at. This bench
reads one corner's points in one ngspice process (rainv/benches/templates/filter.cir.j2; the
model library loaded once). Instance X1 is the cell under test; its outputs are open, each
loaded by an input of a copy X2 (X2's inputs on X1's outputs, X2's outputs held by 0 V sources
at the level), as the next cell of a filter loads it. X1's inputs sit at the cell's own level,
the one the Gm bench reads every point at (rainv.benches.gm): the voltage of inputs = outputs at
which the output holds' common-mode DC current vanishes (for a cell with a common-mode node of
its own, CM_NODE, the input level at which that node sits at the inputs' level). A cell in a
filter sits there: the next cell's inputs are its outputs, and a capacitor takes no DC current.
At the point's own VDD the Gm bench gives the level ("levels": {VDD: level}, rainv.benches.gm
hands over its vcm); at every other supply (the open-output sweep, the tuning range's ends) the
deck solves it again on X1 by the same search (templates/level.j2, X1's outputs held behind
1 mOhm for it and open after). A supply where no level lies between 0 and VDD is read at the
search's least common-mode current, and each figure read there is marked not read at its
condition (the point's `off_condition`), with a note naming the supply. The Monte Carlo gives
the design's levels at every supply, read without mismatch (rainv.mc.design_levels), so that a
die's open outputs are held against the level its neighbours in a filter expect, not one of its
own. The levels each bench read the cell at are returned as "levels": {"open": the open
outputs' operating point's input, "startup": the start-up's input at its end, "loop": the level
source as the loop's runs began}, all at the point's own VDD.

Figures (FIGURES; each a float, or None where it does not apply or cannot be read: see "na"
and "notes" of a result):
  cm_open_mV        |outputs' common mode - level| (mV), outputs open, inputs at the level: the
                    worst over the point's own VDD and every supply of cm_open_sweep_V (a tuning
                    loop ramps the supply over that range)
  cm_open_at_V      the supply of that worst
  cm_open_tuned_mV  the same at the point's own VDD
  cm_ref_off_mV     the level less the common-mode feedback's reference v(x1.<CM_REF>) at the
                    point's own VDD (information; None for a cell without one): how far the cell
                    sits from where its feedback is designed to hold it
  startup_us        supplies, bias and level ramped from 0 in startup_ramp_s (PWL), every node
                    from 0 V (uic): the time after which every node of X1 (inputs, outputs and
                    every node x1.*) stays within startup_tol_V of its operating point (the op
                    of the same circuit at the final values), over startup_stop_s; never settled:
                    the window's end, with a note
  startup_ends_us   the same at the tuning range's ends [tuning] min_V and max_V: the worse of
                    the two; startup_ends_at_V its supply; over startup_ends_stop_s (never
                    settled: its end, with a note). Each start-up runs shorter windows first
                    (below): where every node stays within startup_tol_V of its operating point
                    over a window's second half, that window's reading is the figure, else the
                    deck (ngspice tests the deviations itself) runs the next
  cm_pm_deg         phase margin of the common-mode loop (pair cells), outputs open with
                    cm_loop_load_F to ground each, X2 off, from Middlebrook's double injection at
                    the loop's break (CM_LOOP: the loads' gates moved to a net of their own)
  cm_ugf_MHz        where |T| crosses 1;  cm_loop_dc_dB  |T| at LOOP_AC["start_Hz"]
  cm_pm_int_deg     the same margin with cm_loop_int_F on each output instead (the gyrator's
                    integrating capacitor; information)
  cm_pm_ring_deg    the same margin read from the ringing of the outputs' common mode after a
                    step of cm_step_A into each output (the loop unbroken, cm_loop_load_F loads):
                    the logarithmic decrement of two successive peaks of one sign gives the
                    damping ratio of the closed loop's poles, the second-order loop its margin
  cm_ring_MHz       the ringing's frequency;  cm_ring_cycles  its cycles until the common mode
                    stays within 1 % of the step's settled change
Cells without a common-mode loop (CM_LOOP None: the inverter cells) report the loop's figures as
None, their keys in "na" and the cell's CM_LOOP_ABSENT in "notes". run(..., checks=False) leaves
the checks out (the Monte Carlo: the step checks the method, not the die, and the integrating
capacitor's margin is information): their figures (CHECK_FIGURES) are None and not in "na", as
they were not read, not inapplicable.

Why half a window tells a settled start-up. Every start-up runs a first window of
STARTUP_FIRST_S (10 us) and the row's window (startup_stop_s, then at the tuning range's ends
startup_ends_stop_s) only where the one before has not settled by its middle. Past the ramp the
sources are constant: the circuit is autonomous, its motion set by its state alone. A circuit
whose every node has sat within startup_tol_V of a stable operating point for half a window (5 us
at least: about 65 periods of the pair cells' common-mode loops, which ring near 10-30 MHz, and
several times the cells' own start-ups of 1-2 us) has arrived: near a stable equilibrium its
motion only decays, so it stays there, and a longer window would read the same crossing (it runs
the same transient to that time: the time step does not depend on the window's end). What could
still leave from there is an operating point that is not stable, a loop growing from within the
tolerance; the stability of the cells' loop is what cm_pm_deg reads, and a cell that never
settles (a latch, an oscillation) shows it in a window's second half and gets the next window
(tests/test_filter.py checks both kinds, and a settled start-up against the full windows). A
mode slower than the window (tens of us) that stays within the tolerance through a whole half
window and leaves it later would be missed; the cells' start-ups, settled in 1 to 8 us, show
none.

Monte Carlo runs. A point may carry a seed ("seed": int; absent or None, no seed) and is then
read on its own mismatch draw: run with the library's mismatch section (section=
pdk.mismatch_section(corner), lib=pdk.corner_library(corner, mismatch=True)). The points of one
seed, temperature and reference current form a group: before anything of the group runs the
deck does `setseed <seed>` and `reset` (the draw) and sets its options and saved vectors again.
Points of different seeds never share a run, so a seed reads the same draw bit for bit, alone or
among others, in any order. Groups without a seed run first, on the draw the deck's parse made
(not reproducible with a mismatch section; the nominal devices with the corner's own). The draw
covers every device of the deck: X1 is its first instance, and its devices draw what the one
instance of a deck of the cell alone (the Gm bench's) draws under the same seed, so a Monte Carlo
run reads the same die in both benches (tests/test_filter.py checks it); X2 draws after it.

Middlebrook's double injection: the loop is broken between its driver side F (x1.<net>, the
diode and the sense device's drain) and its receiver side R (x1.<net>r, the loads' gates) by Vz
(v_R - v_F = vz) and Iz (into R). A voltage injection gives Tv = -v_F / v_R, a current injection
Ti = -i / i_R (i: the current from F to R through Vz, i_R = i + Iz the current into the
receiver). T = (Tv Ti - 1) / (Tv + Ti + 2) is the loop's return ratio whatever the two sides'
impedances (tests/test_filter.py checks it on a loop with a known answer, where Tv alone is
off). Negative feedback: T is positive real at low frequency; the phase margin is 180 degrees
plus the phase of T, unwrapped from there, where |T| crosses 1.

The step check: peaks a1, a3 of one sign one ringing period apart give delta = ln(a1 / a3),
zeta = delta / sqrt(4 pi^2 + delta^2), and the phase margin of the second-order loop with those
closed-loop poles: atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).

Failures (ngspice's failure lines, no level, an early stop) raise BenchFailed with one line
naming the cell, corner, temperature and VDD (and a Monte Carlo point's seed) and the log;
nothing is returned half-read.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from .. import pdk, procs
from ..errors import BenchFailed, RainvError
from .gm import (FAILURE_LINES, SOLVER, env, failed_at, first_failure, joined, knob_of,
                 level_function, net_of, printed_levels, read_plots, subckt_ports)

FIGURES = ("cm_open_mV", "cm_open_at_V", "cm_open_tuned_mV", "cm_ref_off_mV", "startup_us",
           "startup_ends_us", "startup_ends_at_V", "cm_pm_deg", "cm_ugf_MHz", "cm_loop_dc_dB",
           "cm_pm_int_deg", "cm_pm_ring_deg", "cm_ring_MHz", "cm_ring_cycles")
# The figures of the common-mode loop: not applicable to a cell without one.
LOOP_FIGURES = ("cm_pm_deg", "cm_ugf_MHz", "cm_loop_dc_dB", "cm_pm_int_deg", "cm_pm_ring_deg",
                "cm_ring_MHz", "cm_ring_cycles")
# The figures of the checks beside the loop's margin, the step's ringing and the margin at the
# integrating capacitor (run(..., checks=False) leaves them unread: None).
RING_FIGURES = ("cm_pm_ring_deg", "cm_ring_MHz", "cm_ring_cycles")
CHECK_FIGURES = RING_FIGURES + ("cm_pm_int_deg",)
# The benches of this deck that report the level their inputs sat at (a point's levels_V, beside
# the Gm deck's: rainv.benches.gm.LEVEL_BENCHES).
LEVEL_BENCHES = ("open", "startup", "loop")

# Start-up transients: the largest time step. The common-mode loops of the pair cells ring near
# 30 MHz (a period of 33 ns); a step of 5 ns puts 6.7 points in that period, so that a ringing
# of that frequency, however late it lasts, is sampled at no less than cos(pi 5 ns 30 MHz) = 89 %
# of its amplitude (81 % at 40 MHz): a tolerance of 1 mV is not missed by a ringing of 1.2 mV.
# (A step of 50 ns, above half the period, would alias it away.) Where the circuit moves, the
# time-step control takes smaller steps (at TOLERANCES). A 250 us window of two pair cells costs
# 6 to 10 s at this step, a 40 us one 1.2 to 1.5 s: every start-up runs STARTUP_FIRST_S first,
# the row's window only where that one has not settled by its middle, and the ends the long
# window only where the row's has not either (the module docstring says why half a window is
# enough). The cells settle in 1 to 8 us.
STARTUP_MAX_STEP_S = 5e-9
STARTUP_FIRST_S = 10e-6

# The loop's AC sweep (decades, points a decade).
LOOP_AC = {"start_Hz": 1e3, "stop_Hz": 10e9, "points": 40}
# The step check: the step comes after the circuit has sat at its operating point for delay_s,
# with a rise of rise_s; the transient runs window_s past it at a largest step of max_step_s
# (about 70 points a period at 30 MHz: vpair's margin from its ringing moved by 0.01 degree
# from this step to a fifth of it).
STEP = {"delay_s": 100e-9, "rise_s": 100e-12, "window_s": 3e-6, "max_step_s": 0.5e-9}
# A ringing is read only where the overshoot exceeds this fraction of the step's settled change
# (below it: "no ringing"), and its second peak of the same sign this fraction of the first
# (below it the decrement comes from the first overshoot and undershoot, half a period apart).
RING_MIN = 1e-3
# The ringing has died out once the common mode stays within this fraction of the settled change.
RING_SETTLE = 0.01
# X2 taken off the outputs (loop and step runs): its inputs behind this resistance (a 1 mOhm
# link otherwise).
R_OFF = 1e12
R_ON = 1e-3
# The element terminal moved to the receiver side of the break: the gate (d g s b) of a MOS
# device or of a subckt instance with a MOS device's terminal order.
CONTROL_TERMINAL = 1
# The deck's solver tolerances (the template says why): relative and the time-step control's
# factor for the start-up transients (ngspice's defaults elsewhere), Newton's absolute current
# tolerance (A) throughout.
TOLERANCES = {"reltol": 1e-6, "trtol": 1, "abstol": 1e-11, "reltol_default": 1e-3,
              "trtol_default": 7}


@dataclass
class Supply:
    """One supply of a group: its level search, operating point and open-output reading."""

    index: int          # deck-wide: the ngspice vector lv<index> holds its level
    vdd: float
    # the level given (the cell's design level there, read without mismatch), where the deck is
    # not to solve it on this draw
    fixed: float | None = None
    # a start-up at the tuning range's ends runs at this supply: the deck keeps its operating
    # point (vector opv<index>, one value a node) to tell whether the short window has settled
    keep_op: bool = False


@dataclass
class Startup:
    """One start-up transient of a group: over `stop`, and where `long` is set (a start-up at
    the tuning range's ends) over `long` as well when the short window has not settled by its
    middle (the deck decides, and writes that run's plot to sul<index>.raw)."""

    index: int
    vdd: float
    stop: float
    supply: Supply
    long: float | None = None
    # the first window (su<index>f.raw), run before `stop` where it is shorter: a start-up
    # settled by its middle is read there
    first: float | None = None


@dataclass
class Group:
    """The points of one temperature, reference current and Monte Carlo seed: the supplies they
    share. A group with a seed draws its mismatch (setseed, reset) before anything of it runs."""

    index: int
    temp: float
    ibias: float | None
    seed: int | None = None
    supplies: list[Supply] = field(default_factory=list)
    startups: list[Startup] = field(default_factory=list)
    loops: list[Supply] = field(default_factory=list)

    def supply(self, vdd: float) -> Supply:
        for s in self.supplies:
            if abs(s.vdd - vdd) < 1e-9:
                return s
        raise KeyError(vdd)


def _subckts(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """name (lower case) -> (ports, element lines) of every .subckt in a netlist."""
    out, name, ports, lines = {}, None, [], []
    for line in joined(text).splitlines():
        toks = line.split()
        if not toks or toks[0].startswith("*"):
            continue
        head = toks[0].lower()
        if head == ".subckt" and len(toks) > 1:
            name = toks[1].lower()
            ports = [t.lower() for t in toks[2:] if "=" not in t and t.lower() != "params:"]
            lines = []
        elif head == ".ends" and name is not None:
            out[name] = (ports, lines)
            name = None
        elif name is not None and not head.startswith("."):
            lines.append(line)
    return out


def _element_nodes(line: str) -> tuple[list[str], str | None]:
    """(nodes, subckt name or None) of an element line (lower case; parameters left out)."""
    toks = line.split()
    kind = toks[0][0].lower()
    words = []
    for t in toks[1:]:
        if "=" in t or t.startswith("'") or t.startswith("{"):
            break
        words.append(t.lower())
    if kind == "x":
        return words[:-1], (words[-1] if words else None)
    count = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2,
             "m": 4, "q": 3, "j": 3, "e": 4, "g": 4}.get(kind, 0)
    if kind in "eg" and len(words) > 2 and words[2] in ("value", "poly", "vol", "cur", "table"):
        count = 2
    return words[:count], None


def cell_nodes(text: str, cell: str) -> list[str]:
    """Every node of instance X1 of `cell` as ngspice names it (x1.<net>, nested instances of
    subckts of the same file as x1.<inst>.<net>), ports and ground left out."""
    subs = _subckts(text)

    def walk(name: str, prefix: str, depth: int) -> list[str]:
        if name not in subs or depth > 8:
            return []
        ports, lines = subs[name]
        found: list[str] = []
        for line in lines:
            nodes, sub = _element_nodes(line)
            for n in nodes:
                if n not in ports and n not in ("0", "gnd") and prefix + n not in found:
                    found.append(prefix + n)
            if sub in subs:
                inst = line.split()[0].lower()
                found += [n for n in walk(sub, f"{prefix}{inst}.", depth + 1) if n not in found]
        return found

    if cell.lower() not in subs:
        raise BenchFailed(f"netlist holds no .subckt {cell}")
    return walk(cell.lower(), "x1.", 0)


def loop_copy(text: str, cell: str, net: str, devices: tuple[str, ...],
              terminal: int = CONTROL_TERMINAL) -> tuple[str, str, str]:
    """The cell's subckt, renamed <cell>_loop, in which the `terminal` node of each of `devices`
    (the loop's receivers) moves from net `net` to a new net <net>r. Returns (subckt text, the
    driver-side node, the receiver-side node), the nodes as named inside the subckt."""
    lines = joined(text).splitlines()
    out, inside, found, driver = [], False, [], None
    receiver = f"{net}r"
    wanted = {d.lower() for d in devices}
    for line in lines:
        toks = line.split()
        head = toks[0].lower() if toks else ""
        if head == ".subckt" and len(toks) > 1 and toks[1].lower() == cell.lower():
            inside = True
            out.append(" ".join([toks[0], f"{toks[1]}_loop", *toks[2:]]))
            continue
        if not inside:
            continue
        if head == ".ends":
            out.append(line)
            break
        if toks and head in wanted:
            nodes, _ = _element_nodes(line)
            if len(nodes) <= terminal or net_of(nodes[terminal]) != net.lower():
                raise BenchFailed(f"device {toks[0]} of {cell} has no terminal {terminal} on "
                                  f"net {net}: the common-mode loop cannot be broken there")
            driver = driver or toks[terminal + 1]
            toks[terminal + 1] = receiver
            found.append(head)
            line = " ".join(toks)
        out.append(line)
    if not inside:
        raise BenchFailed(f"netlist holds no .subckt {cell}")
    missing = [d for d in devices if d.lower() not in found]
    if missing:
        raise BenchFailed(f"subckt {cell} holds no device {', '.join(missing)} (the common-mode "
                          f"loop's receivers at net {net})")
    return "\n".join(out) + "\n", driver.lower(), receiver


def plan(points: list[dict], spec, ibias_nominal: float | None,
         first_s: float | None = STARTUP_FIRST_S) -> tuple[list[Group], list]:
    """The deck's groups (one a temperature, reference current and seed: points that share them
    share the supply sweep and the start-ups at the tuning range's ends; points of different
    seeds never share a run) and, per point, (its group, its own supply, (its own start-up, the
    ends' start-ups), the sweep's supplies). The groups without a seed come first: they run on
    the draw of the deck's own parse (with a library without mismatch, the nominal devices),
    before any seeded group's `reset` draws another."""
    b, t = spec.benches, spec.tuning
    from ..spec import sweep_of

    sweep = sweep_of(b["cm_open_sweep_V"])
    ends = (float(t["min_V"]), float(t["max_V"]))
    short, long = float(b["startup_stop_s"]), float(b["startup_ends_stop_s"])
    groups: list[Group] = []
    where = []
    n_supply = n_startup = 0
    for p in points:
        temp = float(p["temp_C"])
        ib = None if ibias_nominal is None else float(p.get("ibias_A") or ibias_nominal)
        seed = p.get("seed")
        seed = None if seed is None else int(seed)
        g = next((g for g in groups if g.temp == temp and g.ibias == ib and g.seed == seed),
                 None)
        if g is None:
            g = Group(len(groups), temp, ib, seed)
            groups.append(g)
        vdd = round(float(p["vdd_V"]), 9)

        levels = {round(float(k), 9): float(x) for k, x in (p.get("levels") or {}).items()}

        def supply(v: float) -> Supply:
            nonlocal n_supply
            try:
                s = g.supply(v)
                if s.fixed is None and round(v, 9) in levels:
                    s.fixed = levels[round(v, 9)]    # another point's sweep made it first
                return s
            except KeyError:
                s = Supply(n_supply, v, levels.get(round(v, 9)))
                n_supply += 1
                g.supplies.append(s)
                return s

        def startup(v: float, stop: float, longer: float | None = None) -> Startup:
            nonlocal n_startup
            for r in g.startups:
                if abs(r.vdd - v) < 1e-9 and r.stop == stop:
                    break
            else:
                r = Startup(n_startup, v, stop, supply(v),
                            first=first_s if first_s is not None and first_s < stop else None)
                n_startup += 1
                g.startups.append(r)
                # the deck tests the settling against the operating point it keeps
                r.supply.keep_op = r.supply.keep_op or r.first is not None
            if longer is not None:
                r.long = max(r.long or 0.0, longer)
                r.supply.keep_op = True
            return r

        own = supply(vdd)
        for v in sweep + list(ends):
            supply(v)
        own_run = startup(vdd, short)
        # the ends: the short window first, the long one only where it has not settled by its
        # middle (a long window no longer than the short one runs as it is)
        end_runs = [startup(v, short, long) if long > short else startup(v, long) for v in ends]
        runs = (own_run, end_runs)
        if own not in g.loops:
            g.loops.append(own)
        where.append((g, own, runs, sweep))
    # unseeded groups first (stable: the seeded ones in the order of their points)
    groups.sort(key=lambda g: g.seed is not None)
    return groups, where


def render(cell: str, x1_cell: str, text: str, corner: str, section: str, lib: Path,
           dut: Path, loop_file: Path | None, loop_nodes: tuple[str, str] | None,
           groups: list[Group], spec, ibias_nominal: float | None, saves: list[str],
           level_f: str, view: str, nodes: list[str], checks: bool = True) -> str:
    """The deck. level_f: the function whose zero is the level (gm.level_function); nodes: the
    vectors a start-up is read on (its settling); checks: run the step check of the loop's
    margin and the margin at the integrating capacitor."""
    order = subckt_ports(text, cell)
    b = spec.benches
    x1_nets = {p: p for p in ("inp", "inm", "outp", "outm", "vdd", "vss", "ibias")}
    x2_nets = {"inp": "x2ip", "inm": "x2im", "outp": "x2op", "outm": "x2om", "vdd": "vdd",
               "vss": "vss", "ibias": "x2ib"}
    unknown = [p for p in order if p not in x1_nets]
    if unknown or any(p not in order for p in ("inp", "inm", "outp", "outm", "vdd", "vss")):
        raise BenchFailed(f"{dut}: subckt {cell} ports {order} are not the cell's ports")
    if ("ibias" in order) != (ibias_nominal is not None):
        raise BenchFailed(f"{dut}: subckt {cell} ports {order} do not fit the cell's knob")
    step = STEP
    pulse = [0.0, float(b["cm_step_A"]), step["delay_s"], step["rise_s"], step["rise_s"],
             1.0, 2.0]
    return env().get_template("filter.cir.j2").render(
        cell=cell, x1_cell=x1_cell, view=view, corner=corner, section=section, lib=lib,
        dut=Path(dut).resolve(), loop_file=loop_file, brk=loop_nodes,
        x1_ports=" ".join(x1_nets[p] for p in order), x2_ports=" ".join(x2_nets[p] for p in order),
        ibias=ibias_nominal is not None, ib0=ibias_nominal or 0.0, vdd0=groups[0].supplies[0].vdd,
        groups=groups, saves=saves, level_f=level_f, solver=SOLVER,
        n_supplies=sum(len(g.supplies) for g in groups),
        ramp=repr(float(b["startup_ramp_s"])), tmax=repr(STARTUP_MAX_STEP_S),
        cl=repr(float(b["cm_loop_load_F"])), cl_int=repr(float(b["cm_loop_int_F"])),
        r_on=repr(R_ON), r_off=repr(R_OFF), ac=LOOP_AC,
        tol=TOLERANCES, nodes=nodes, settle_tol=repr(float(b["startup_tol_V"])), checks=checks,
        pulse=" ".join(repr(v) for v in pulse), step=step,
        step_stop=repr(step["delay_s"] + step["window_s"]))


# --- reading ------------------------------------------------------------------------------

def settle_time(time: np.ndarray, dev: np.ndarray, tol: float) -> float | None:
    """The time after which `dev` stays within `tol` (interpolated at the last crossing); None
    where it ends outside."""
    over = np.nonzero(dev > tol)[0]
    if len(over) == 0:
        return float(time[0])
    k = over[-1]
    if k == len(dev) - 1:
        return None
    t0, t1, d0, d1 = time[k], time[k + 1], dev[k], dev[k + 1]
    return float(t0 + (t1 - t0) * (d0 - tol) / (d0 - d1))


def settled_late(time: np.ndarray, dev: np.ndarray, tol: float, since: float) -> bool:
    """Whether `dev` stays within `tol` at every time point from `since` on (the deck's own test
    of a short start-up window, at its middle)."""
    return bool(np.all(dev[time >= since] <= tol))


def startup_reading(op: dict, tran: dict, nodes: list[str], tol: float
                    ) -> tuple[float | None, np.ndarray, np.ndarray]:
    """(settling time in s or None, time, worst deviation over `nodes`) of one start-up."""
    time = np.real(tran["time"])
    worst = np.zeros_like(time)
    for n in nodes:
        final = float(np.real(op[n][0]))
        worst = np.maximum(worst, np.abs(np.real(tran[n]) - final))
    return settle_time(time, worst, tol), time, worst


def middlebrook(vplot: dict, iplot: dict, driver: str, receiver: str, vz: str = "i(vz)"
                ) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """(freq, T, Tv, Ti) from the voltage-injection plot and the current-injection plot (Iz of
    1 A into the receiver side). ngspice's i(vz) is the current into Vz's + node (the receiver
    side) through the source: the current from the driver to the receiver is -i(vz)."""
    freq = np.real(vplot["frequency"])
    tv = -vplot[f"v({driver})"] / vplot[f"v({receiver})"]
    i = -iplot[vz]
    ti = -i / (i + 1.0)
    t = (tv * ti - 1.0) / (tv + ti + 2.0)
    return freq, t, tv, ti


def phase_margin(freq: np.ndarray, t: np.ndarray) -> tuple[dict, str]:
    """{cm_pm_deg, cm_ugf_MHz, cm_loop_dc_dB} of loop gain T(f), and a note ('' or why the
    margin is None)."""
    mag = np.abs(t)
    out = {"cm_pm_deg": None, "cm_ugf_MHz": None,
           "cm_loop_dc_dB": float(20 * math.log10(mag[0])) if mag[0] > 0 else None}
    if np.real(t[0]) <= 0:
        return out, (f"the loop gain at {freq[0]:g} Hz is not positive ({t[0]:.3g}): no "
                     "negative feedback to read a margin of")
    if mag[0] < 1:
        return out, f"|T| is below 1 from {freq[0]:g} Hz on: no crossing"
    below = np.nonzero(mag < 1)[0]
    if len(below) == 0:
        return out, f"|T| stays above 1 to {freq[-1]:g} Hz: no crossing in the sweep"
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360 * round(phase[0] / 360)
    lf, lm = np.log(freq[k - 1:k + 1]), np.log(mag[k - 1:k + 1])
    x = (0 - lm[0]) / (lm[1] - lm[0])
    fc = float(np.exp(lf[0] + x * (lf[1] - lf[0])))
    ph = float(phase[k - 1] + x * (phase[k] - phase[k - 1]))
    out.update(cm_pm_deg=180.0 + ph, cm_ugf_MHz=fc / 1e6)
    return out, ""


def _peaks(time: np.ndarray, dev: np.ndarray) -> list[tuple[float, float]]:
    """Successive extremes (time, value) of dev: a parabola through each local extreme's three
    points gives its height and time."""
    out = []
    for k in range(1, len(dev) - 1):
        a, b, c = dev[k - 1], dev[k], dev[k + 1]
        if (b > a and b >= c) or (b < a and b <= c):
            t0, t1, t2 = time[k - 1], time[k], time[k + 1]
            # parabola through the three points (uneven steps)
            den = (t0 - t1) * (t0 - t2) * (t1 - t2)
            pa = (t2 * (b - a) + t1 * (a - c) + t0 * (c - b)) / den if den else 0.0
            pb = (t2 * t2 * (a - b) + t1 * t1 * (c - a) + t0 * t0 * (b - c)) / den if den else 0.0
            pc = (t1 * t2 * (t1 - t2) * a + t2 * t0 * (t2 - t0) * b
                  + t0 * t1 * (t0 - t1) * c) / den if den else b
            if pa != 0:
                tp = -pb / (2 * pa)
                if t0 <= tp <= t2:
                    out.append((tp, pa * tp * tp + pb * tp + pc))
                    continue
            out.append((t1, b))
    return out


def pm_of_zeta(zeta: float) -> float:
    """Phase margin (deg) of the second-order loop whose closed-loop poles have damping zeta."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4)
                                                       - 2 * zeta ** 2)))


def ring_reading(time: np.ndarray, vcm: np.ndarray, t_step: float) -> tuple[dict, str]:
    """{cm_pm_ring_deg, cm_ring_MHz, cm_ring_cycles} of the outputs' common mode after a step at
    t_step, and a note ('' or why the margin is None)."""
    out = {"cm_pm_ring_deg": None, "cm_ring_MHz": None, "cm_ring_cycles": None}
    before = float(np.interp(t_step, time, vcm))
    tail = time >= time[-1] - 0.1 * (time[-1] - t_step)
    final = float(np.mean(vcm[tail]))
    change = final - before
    if abs(change) == 0:
        return out, "the step moved nothing"
    after = time > t_step
    t, dev = time[after], (vcm[after] - final) / change     # -1 at the step, 0 when settled
    peaks = [(tp, v) for tp, v in _peaks(t, dev)]
    # the overshoot: the first extreme beyond the final value (dev > 0), then the ringing
    first = next((j for j, (_, v) in enumerate(peaks) if v > RING_MIN), None)
    if first is None:
        return out, "no ringing"
    ring = peaks[first:]
    # keep the alternating extremes (a small wiggle can add an extreme of the same sign)
    alt = [ring[0]]
    for tp, v in ring[1:]:
        if (v > 0) != (alt[-1][1] > 0):
            alt.append((tp, v))
        elif abs(v) > abs(alt[-1][1]):
            alt[-1] = (tp, v)
    stay = settle_time(t, np.abs(dev), RING_SETTLE)
    note = ""
    if len(alt) >= 3 and alt[2][1] > RING_MIN * alt[0][1]:
        delta = math.log(alt[0][1] / alt[2][1])
        period = alt[2][0] - alt[0][0]
    elif len(alt) >= 2 and alt[1][1] < 0:
        # the second peak of the sign lost under the floor: half a period, first overshoot
        # against the undershoot
        delta = 2 * math.log(alt[0][1] / -alt[1][1])
        period = 2 * (alt[1][0] - alt[0][0])
        note = "decrement read over half a period (the second peak of one sign too small)"
    else:
        return out, "no ringing (a single overshoot)"
    zeta = delta / math.sqrt(4 * math.pi ** 2 + delta ** 2)
    out.update(cm_pm_ring_deg=pm_of_zeta(zeta), cm_ring_MHz=1 / period / 1e6)
    if stay is None:
        note = (note + "; " if note else "") + "the ringing outlasts the window"
    else:
        out["cm_ring_cycles"] = (stay - t_step) / period
    return out, note


# --- running ------------------------------------------------------------------------------

def _where(cell: str, view: str, corner: str, temp, vdd, seed=None) -> str:
    t = "?" if temp is None else f"{float(temp):g}"
    v = "?" if vdd is None else f"{float(vdd):g}"
    s = "" if seed is None else f", seed {int(seed)}"
    return f"{cell} {view}: filter bench at {corner}, {t} C, VDD {v} V{s}"


def _failure(log: str) -> tuple[str | None, str | None, str | None, str] | None:
    """(temperature, VDD, seed, line) of the first failure in the log, or None."""
    found = first_failure(log)
    if found is None:
        return None
    lines, k = found
    at, vdd = failed_at(lines, k, r"rainv: temp (\S+)(?: seed (\S+))?", r"rainv: vdd (\S+)")
    line = lines[k]
    if line.startswith("Error on line"):
        # the netlist line follows, then what was wrong with it
        why = [w.strip() for w in lines[k + 1:k + 4] if FAILURE_LINES.search(w)]
        line = why[0] if why else line
    return (None if at is None else at.group(1), None if vdd is None else vdd.group(1),
            None if at is None else at.group(2), line.strip())


def run(cell_mod, dut: Path, view: str, corner: str, points: list[dict], spec, folder: Path,
        lib: Path | None = None, *, section: str | None = None, checks: bool = True,
        first_s: float | None = STARTUP_FIRST_S) -> list[dict]:
    """points: [{"temp_C": float, "vdd_V": float, "ibias_A": float | None, "seed": int | None,
    "levels": {VDD: level}}, ...] (one corner; "seed" and "levels" may be left out: no seed, the
    levels solved). A point with a seed is read on its own
    mismatch draw (setseed, reset before anything of it runs): run with a mismatch section.
    section: the library section loaded (the corner's own where None); lib: the library file
    (where None, the corner's cut of the combined library: its mismatch one for the corner's
    mismatch section). checks: run the step check of the loop's margin (False: the ringing's
    figures are None, not read, and not listed in "na"). first_s: the first start-up window (None:
    each start-up runs its row's window at once, as a check of the first window does).
    Returns one dict a point: every key of FIGURES, plus "na": [row keys not applicable],
    "notes": {row key: text}, "off_condition": [row keys read at a supply without a level],
    "levels": {bench: the level it read the cell at, at the point's VDD} (LEVEL_BENCHES; "loop"
    only for a cell with a loop), "curves": {"open": [(vdd, level, vcm_out), ...],
    "startup": (time_us array, worst deviation array), "loop": (freq, T complex array) or None}"""
    if not points:
        return []
    if spec.benches is None or spec.tuning is None:
        raise RainvError("the filter bench needs the spec's [benches] and [tuning] tables")
    cell = cell_mod.NAME
    if section is None:
        section = pdk.corner_section(corner)
    if lib is None:
        lib = pdk.corner_library(corner, mismatch=section == pdk.mismatch_section(corner))
    ib_nom = None
    if getattr(cell_mod, "KNOB", "vdd") == "ibias":
        ib_nom = float(knob_of(cell_mod, spec.conditions, spec.tuning, spec.benches)["nominal"])
    folder = Path(folder)
    try:
        text = Path(dut).read_text()
    except OSError as exc:
        where = _where(cell, view, corner, points[0]["temp_C"], points[0]["vdd_V"],
                       points[0].get("seed"))
        raise BenchFailed(f"{where}: cannot read {dut} ({exc.strerror})") from None
    folder.mkdir(parents=True, exist_ok=True)
    for old in list(folder.glob("*.raw")) + [folder / "filter.cir", folder / "ngspice.log"]:
        old.unlink(missing_ok=True)
    try:
        return _run(cell_mod, dut, text, view, corner, points, spec, folder, Path(lib), section,
                    ib_nom, checks, first_s)
    except BenchFailed as exc:
        # a netlist the bench cannot read fails before any point ran: named at the first
        where = _where(cell, view, corner, points[0]["temp_C"], points[0]["vdd_V"],
                       points[0].get("seed"))
        if str(exc).startswith(f"{cell} {view}: filter bench at "):
            raise
        raise BenchFailed(f"{where}: {exc}") from None


def _run(cell_mod, dut: Path, text: str, view: str, corner: str, points: list[dict], spec,
         folder: Path, lib: Path, section: str, ib_nom: float | None, checks: bool,
         first_s: float | None) -> list[dict]:
    """run, past its checks: the deck written, run and read."""
    cell = cell_mod.NAME
    cm_ref = getattr(cell_mod, "CM_REF", None)
    cm_loop = getattr(cell_mod, "CM_LOOP", None)
    nodes = cell_nodes(text, cell)
    loop_file = loop_nodes = None
    x1_cell = cell
    if cm_loop:
        net, devices = cm_loop
        copy, driver, receiver = loop_copy(text, cell, net, tuple(devices))
        loop_file = folder / "loop_cell.spice"
        loop_file.write_text(f"* {cell} with its common-mode loop broken at {net}: the gates "
                             f"of {', '.join(devices)} on {receiver}\n" + copy)
        loop_nodes = (f"x1.{driver}", f"x1.{receiver}")
        x1_cell = f"{cell}_loop"
        if f"x1.{receiver}" not in nodes:
            nodes.append(f"x1.{receiver}")
    if cm_ref and f"x1.{cm_ref.lower()}" not in nodes:
        raise BenchFailed(f"{dut}: subckt {cell} has no node {cm_ref} (its CM_REF)")
    cm_node = getattr(cell_mod, "CM_NODE", None)
    if cm_node and f"x1.{cm_node.lower()}" not in nodes:
        raise BenchFailed(f"{dut}: subckt {cell} has no node {cm_node} (its CM_NODE)")
    level_f = level_function(cm_node and cm_node.lower(), "v(lev)")
    node_vecs = [f"v({n})" for n in ("inp", "inm", "outp", "outm")] + [f"v({n})" for n in nodes]
    saves = node_vecs + ["v(vdd)", "v(lev)", "i(vhp)", "i(vhm)"] + (["i(vz)"] if cm_loop else [])
    groups, where = plan(points, spec, ib_nom, first_s)
    lib_rel = Path(os.path.relpath(lib, folder))
    deck = render(cell, x1_cell, text, corner, section, lib_rel, dut,
                  loop_file.name if loop_file else None, loop_nodes, groups, spec, ib_nom,
                  saves, level_f, view, node_vecs, checks)
    (folder / "filter.cir").write_text(deck)
    pdk.need_tool("ngspice")
    log_path = folder / "ngspice.log"
    stdbuf = ["stdbuf", "-oL", "-eL"] if shutil.which("stdbuf") else []
    with open(log_path, "w") as log_handle:
        proc = procs.popen(stdbuf + pdk.ngspice("filter.cir", folder), cwd=folder,
                           stdout=log_handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        try:
            rc = procs.wait(proc)
        finally:
            procs.end(proc)
    log = log_path.read_text(errors="replace")
    # where a failure before the first point's marker names the deck's first point
    first = (groups[0].temp, groups[0].supplies[0].vdd, groups[0].seed)
    failed = _failure(log)
    if failed:
        temp, vdd, seed, line = failed
        line = re.sub(r"^rainv: fail ", "", line)
        if temp is None:
            temp, vdd, seed, line = *first, f"the deck did not load: {line}"
        raise BenchFailed(f"{_where(cell, view, corner, temp, vdd, seed)}: {line[:200]} "
                          f"(see {log_path})")
    if rc != 0 or "rainv: done" not in log:
        kind = BenchFailed if rc >= 0 else RainvError
        temp, vdd, seed = first
        for m in re.finditer(r"^rainv: (temp|vdd) (\S+)(?: seed (\S+))?", log, re.M):
            if m.group(1) == "temp":
                temp, vdd, seed = m.group(2), None, m.group(3)
            else:
                vdd = m.group(2)
        raise kind(f"{_where(cell, view, corner, temp, vdd, seed)}: ngspice stopped early "
                   f"(exit {rc}), see {log_path}")

    def where_text(g: Group, vdd: float) -> str:
        return _where(cell, view, corner, g.temp, vdd, g.seed)

    # read every group's plots once
    open_of: dict[int, dict] = {}
    for g in groups:
        plots = read_plots(folder / f"open{g.index}.raw")
        if len(plots) != len(g.supplies):
            raise BenchFailed(f"{where_text(g, g.supplies[0].vdd)}: the deck wrote "
                              f"{len(plots)} operating points, not {len(g.supplies)} "
                              f"(see {log_path})")
        for s, pl in zip(g.supplies, plots):
            open_of[s.index] = pl
    unreached = unreached_levels(log, groups)
    tol = float(spec.benches["startup_tol_V"])
    startup_of: dict[int, tuple] = {}

    def reading(g: Group, r: Startup, path: Path, stop: float) -> tuple:
        tran = read_plots(path)[0]
        t_settle, time, worst = startup_reading(open_of[r.supply.index], tran, node_vecs, tol)
        if time[-1] < stop * (1 - 1e-9):
            raise BenchFailed(f"{where_text(g, r.vdd)}: the start-up transient ended at "
                              f"{time[-1]:g} s, not {stop:g} s (see {log_path})")
        # the level its inputs end at: the last value of v(inp)
        return t_settle, time, worst, float(np.real(tran["v(inp)"][-1]))

    def startup(g: Group, r: Startup) -> tuple:
        """(the window's reading, the long window's reading or None where it did not run): each
        (settling time in s or None, time, worst deviation). Where the first window settled by
        its middle its reading stands for the row's window (which did not run)."""
        if r.index not in startup_of and r.first is not None:
            first = reading(g, r, folder / f"su{r.index}f.raw", r.first)
            path = folder / f"su{r.index}.raw"
            if not path.is_file():
                if not settled_late(first[1], first[2], tol, r.first / 2):
                    raise BenchFailed(f"{where_text(g, r.vdd)}: the deck ran no {r.stop:g} s "
                                      f"start-up though the {r.first:g} s one had not settled "
                                      f"by its middle (see {log_path})")
                startup_of[r.index] = (first, None)
        if r.index not in startup_of:
            short = reading(g, r, folder / f"su{r.index}.raw", r.stop)
            longer = None
            if r.long is not None:
                path = folder / f"sul{r.index}.raw"
                if path.is_file():
                    longer = reading(g, r, path, r.long)
                elif not settled_late(short[1], short[2], tol, r.stop / 2):
                    raise BenchFailed(f"{where_text(g, r.vdd)}: the deck ran no {r.long:g} s "
                                      f"start-up though the {r.stop:g} s one had not settled by "
                                      f"its middle (see {log_path})")
            startup_of[r.index] = (short, longer)
        return startup_of[r.index]

    loop_of: dict[int, tuple] = {}

    def loop(g: Group, s: Supply) -> tuple:
        if s.index not in loop_of:
            lp = read_plots(folder / f"loop{s.index}.raw")
            st = read_plots(folder / f"step{s.index}.raw") if checks else [None]
            if len(lp) != 2 or len(st) != 1:
                raise BenchFailed(f"{where_text(g, s.vdd)}: the loop runs wrote {len(lp)} and "
                                  f"{len(st)} plots, not 2 and 1 (see {log_path})")
            freq, t, _, _ = middlebrook(lp[0], lp[1], *loop_nodes)
            pm, pm_note = phase_margin(freq, t)
            if checks:
                time = np.real(st[0]["time"])
                vcm = (np.real(st[0]["v(outp)"]) + np.real(st[0]["v(outm)"])) / 2
                ring, ring_note = ring_reading(time, vcm, STEP["delay_s"])
                li = read_plots(folder / f"loopi{s.index}.raw")
                if len(li) != 2:
                    raise BenchFailed(f"{where_text(g, s.vdd)}: the loop runs at the "
                                      f"integrating capacitor wrote {len(li)} plots, not 2 "
                                      f"(see {log_path})")
                at_int, _ = phase_margin(*middlebrook(li[0], li[1], *loop_nodes)[:2])
                ring["cm_pm_int_deg"] = at_int["cm_pm_deg"]
            else:
                # not read: the checks' figures are None and not inapplicable
                ring, ring_note = dict.fromkeys(CHECK_FIGURES), ""
            level = printed_levels(log, f"s{s.index}").get("loop")
            if level is None:
                raise BenchFailed(f"{where_text(g, s.vdd)}: the loop runs printed no level "
                                  f"(see {log_path})")
            loop_of[s.index] = (pm, pm_note, ring, ring_note, (freq, t), level)
        return loop_of[s.index]

    results = []
    for p, (g, own, (own_run, end_runs), sweep) in zip(points, where):
        notes: dict[str, str] = {}
        na: list[str] = []
        curve = []
        for s in [own] + [g.supply(v) for v in sweep if abs(v - own.vdd) > 1e-9]:
            op = open_of[s.index]
            level = float(np.real(op["v(inp)"][0]))
            vcm = (float(np.real(op["v(outp)"][0])) + float(np.real(op["v(outm)"][0]))) / 2
            vdd = float(np.real(op["v(vdd)"][0]))
            if not (-0.01 < level < vdd + 0.01):
                raise BenchFailed(f"{where_text(g, s.vdd)}: the level {level:.4g} V lies "
                                  f"outside the rails (see {log_path})")
            curve.append((s.vdd, level, vcm))
        off = [abs(vcm - level) * 1e3 for _, level, vcm in curve]
        worst = int(np.argmax(off))
        fig = {"cm_open_mV": off[worst], "cm_open_at_V": curve[worst][0],
               "cm_open_tuned_mV": off[0], "cm_ref_off_mV": None}
        if cm_ref:
            ref = float(np.real(open_of[own.index][f"v(x1.{cm_ref.lower()})"][0]))
            fig["cm_ref_off_mV"] = (curve[0][1] - ref) * 1e3
        t_own, time, worst_dev, end_level = startup(g, own_run)[0]
        levels = {"open": curve[0][1], "startup": end_level}
        stop_us = own_run.stop * 1e6
        if t_own is None:
            fig["startup_us"] = stop_us
            notes["startup_us"] = f"not settled in {stop_us:g} us"
        else:
            fig["startup_us"] = t_own * 1e6
        ends = []
        for r in end_runs:
            short, longer = startup(g, r)
            # the long window where it ran, else the short one (settled by its middle)
            t_end, stop = (short[0], r.stop) if longer is None else (longer[0], r.long)
            ends.append((stop * 1e6 if t_end is None else t_end * 1e6, r.vdd, t_end is None,
                         stop * 1e6))
        worst_end = max(ends, key=lambda e: e[0])
        fig["startup_ends_us"], fig["startup_ends_at_V"] = worst_end[0], worst_end[1]
        unsettled = [e for e in ends if e[2]]
        if unsettled:
            notes["startup_ends_us"] = "; ".join(
                f"not settled in {w:g} us at {v:g} V" for _, v, _, w in unsettled)
        loop_curve = None
        if cm_loop:
            pm, pm_note, ring, ring_note, loop_curve, levels["loop"] = loop(g, own)
            fig.update(pm)
            fig.update(ring)
            if pm_note:
                notes["cm_pm_deg"] = pm_note
            if ring_note:
                notes["cm_pm_ring_deg"] = ring_note
        else:
            fig.update(dict.fromkeys(LOOP_FIGURES))
            na = list(LOOP_FIGURES)
            why = getattr(cell_mod, "CM_LOOP_ABSENT", "the cell has no common-mode loop")
            notes.update({key: why for key in ("cm_pm_deg", "cm_pm_ring_deg")})
        # a figure read at a supply where no level lies between 0 and VDD is not read at its
        # condition (the cell at its own level): the row fails there, its note says where
        off_condition = []
        reads = {"cm_open_mV": [own.vdd] + list(sweep), "startup_us": [own.vdd],
                 "startup_ends_us": [r.vdd for r in end_runs],
                 "cm_pm_deg": [own.vdd] if cm_loop else []}
        for key, vdds in reads.items():
            lost = sorted({v for v in vdds if any(abs(v - u) < 1e-9 for u in unreached[g.index])})
            if lost:
                off_condition.append(key)
                text = ("no level between 0 and VDD at " + ", ".join(f"{v:g} V" for v in lost)
                        + ": read at the least common-mode current of the search's grid")
                notes[key] = f"{notes[key]}; {text}" if key in notes else text
        fig = {k: (None if v is None else float(v)) for k, v in fig.items()}
        results.append({**{k: fig[k] for k in FIGURES}, "na": na, "notes": notes,
                        "off_condition": off_condition, "levels": levels,
                        "curves": {"open": sorted(curve), "startup": (time * 1e6, worst_dev),
                                   "loop": loop_curve}})
    return results


def unreached_levels(log: str, groups: list[Group]) -> dict[int, list[float]]:
    """group index -> the supplies at which the deck's level search found no crossing between 0
    and VDD (its `rainv: level unreached VDD <V> V` lines, in the part of the log of that group:
    the groups run in order, each after its `rainv: temp` line)."""
    parts = re.split(r"^rainv: temp \S+.*$", log, flags=re.M)[1:]
    out = {g.index: [] for g in groups}
    for g, part in zip(groups, parts):
        out[g.index] = [float(v) for v in
                        re.findall(r"^rainv: level unreached VDD (\S+) V", part, re.M)]
    return out
