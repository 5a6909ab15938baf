"""`rainv mc CELL`: local-mismatch Monte Carlo of a cell's schematic, every binding row read.

The kit's mismatch sections (tt_mm, ...) give every device its own threshold draw. Run k of seed S
is drawn after `setseed` with a number made of (S, k) alone and a `reset`, so the same seed gives
the same runs bit for bit, however the runs are split among workers (one ngspice process a worker,
the model library loaded once in each: `loads` counts the library lines of every deck an ngspice
process was started on), and the same draws at every point (corner, temperature, VDD): the same
dies, read at another condition. Each run is the Gm bench of rainv.benches.gm on its own cell and
its own common-mode point, with the THD bench (rainv.benches.extras) after it, and reads:

  gmd_uS, gcm_uS, cmrr_dB, idd_uA, a0_dB, adiff_dB, f1deg_MHz, headroom_mV (headroom_dev)
                                   the Gm bench's figures of the run's cell, at its own level
  thd_pct, thd_fund_vpp            THD into the spec's load at its output amplitude (and
  thd_fourier_pct                  ngspice's `fourier` of the same waveform, a check)
  ihp_uA, ihm_uA                   the DC current into each output hold at vcm
  vos_in_mV                        the input-referred offset: the differential hold current over
                                   2 GMD, with the sign of the input that cancels it
  vocm_open_mV, vocm_load_mV       the output common-mode shift from vcm a filter designer sees:
                                   outputs open, and loaded by thd_load_ohm to vcm each (linear,
                                   from the run's own output admittance)
  vod_load_mV                      the differential output offset with that load
  vth_n_V, vth_p_V                 the thresholds of the devices that drive OUT+ from IN- (the
                                   Pelgrom check)
  cm_open_mV, startup_us, startup_ends_us, cm_pm_deg
                                   the cell as it runs in a filter (rainv.benches.filter) on the
                                   run's own draw, where the spec's [montecarlo] rows name them:
                                   one more ngspice process a worker after its Gm benches, the
                                   same seeds (a row the cell's circuit has no use for, such as
                                   the loop of a cell without one, is not applicable over
                                   mismatch either)

The Monte Carlo reading of each binding row the spec's [montecarlo] `rows` names (`reading`): its
3-sigma side in the row's bad direction (mean - 3 sigma for a min row, mean + 3 sigma for a max
row); for CMRR, whose dB value is far from normal (a run whose GCM nears 0 reads 50 dB), the mean
GMD over |GCM| at its mean + 3 sigma. A row whose distribution (for CMRR: |GCM|'s) is far from
normal (Shapiro-Wilk below NORMAL_P) says so and takes its worst run where that is worse (the
result's `notes` name that run, and the spec's verdict with it). The reading is held against the
row's own limit, as row `<key>@mc` (rainv.spec). Beside them the spec's Monte Carlo rows of
matching, read at the [montecarlo] condition only: GMD spread and the loaded output common mode
at 3 sigma.

Points: one (a corner, temperature and VDD, or the VDD its users' tuning loop sets there), or the
spec's set (`spec_points`): the [montecarlo] condition and each tuned sign-off point.
"""
from __future__ import annotations

import csv
import io
import json
import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import pdk, runs
from . import spec as specmod
from .benches import gm, headroom, plots
from .benches.extras import open_outputs
from .errors import UsageError

FIGS = ("gmd_uS", "gcm_uS", "cmrr_dB", "idd_uA", "a0_dB", "adiff_dB", "f1deg_MHz", "headroom_mV",
        "thd_pct",
        "thd_fund_vpp", "ihp_uA", "ihm_uA", "vos_in_mV", "vocm_open_mV", "vocm_load_mV",
        "vod_load_mV", "vth_n_V", "vth_p_V")
BENCH_FIGS = ("gmd_uS", "gcm_uS", "cmrr_dB", "idd_uA", "a0_dB", "adiff_dB", "f1deg_MHz", "vcm_V",
              "headroom_mV", "headroom_dev", "headroom_exempt")
# The figures of the cell as it runs in a filter that a run reads where [montecarlo] rows names
# one of them (the step check of the loop's margin is left out: it checks the method, not the die).
FILTER_FIGS = ("cm_open_mV", "cm_open_at_V", "startup_us", "startup_ends_us", "cm_pm_deg",
               "cm_ugf_MHz", "cm_loop_dc_dB")
# A figure that names the device it comes from: the keys of that name and of the devices the cell
# does not hold to the figure ({instance: why}) in a run.
DEVICE_OF = {"headroom_mV": ("headroom_dev", "headroom_exempt")}
MAX_RUNS = specmod.MC_MAX_RUNS     # runs a point, and the largest seed (the spec's caps)
MAX_SEED = specmod.MAX_SEED
# Progress: said at every 5 % of a point's runs; the workers' logs read twice a second.
PROGRESS_STEP = 0.05
PROGRESS_POLL_S = 0.5
# The stages of a run that progress counts: its Gm benches, then its filter benches.
STAGES = ("", "filter benches ")
SEED_STRIDE = 100003        # run k of seed S draws after setseed(S * SEED_STRIDE + k)
# A distribution is "far from normal" when the Shapiro-Wilk test rejects normality at this level.
NORMAL_P = 0.01
MC = specmod.MC_SUFFIX


def run_seed(seed: int, k: int) -> int:
    return (seed * SEED_STRIDE + k) % 2147483647 or 1


@dataclass(frozen=True)
class McPoint:
    """Where a Monte Carlo runs: corner, temperature, VDD (None: tuned, as the cell's users run
    it) and the runs."""

    corner: str
    temp_C: float
    vdd_V: float | None
    runs: int

    @property
    def tuned(self) -> bool:
        return self.vdd_V is None

    def tag(self) -> str:
        how = "-tuned" if self.tuned else ""
        return f"mc-{self.corner}-{self.temp_C:g}C{how}"

    def label(self, vdd: float | None = None) -> str:
        v = self.vdd_V if vdd is None else vdd
        volts = "tuned" if v is None else f"{v:.3f} V"
        return f"{self.corner} {self.temp_C:g} C {volts}{' (tuned)' if self.tuned and v else ''}"


def spec_points(spec, runs_: int, tuned_runs: int | None = None) -> list[McPoint]:
    """The spec's Monte Carlo points: its [montecarlo] condition at the spec's VDD, then each
    tuned sign-off point ([tuning] signoff_points) at its tuned VDD."""
    m = spec.montecarlo
    points = [McPoint(m["corner"], float(m["temp_C"]), float(spec.conditions["vdd_V"]), runs_)]
    for corner, temp in (spec.tuning or {}).get("signoff_points", []):
        points.append(McPoint(corner, float(temp), None, tuned_runs or runs_))
    return points


def mc_figures(row: dict, plots: dict, devices: dict, load_ohm: float) -> dict:
    """The run's own offsets from its operating point and admittances at dc_freq_Hz (`plots`: the
    run's raw file, by gm.PLOTS name) and its GMD (`row`: the bench's figures of the run)."""
    op = plots["op"]
    i = np.array([float(np.real(op["i(vhp)"][0])), float(np.real(op["i(vhm)"][0]))])
    yp, ym = plots["yp"], plots["ym"]
    y = np.array([[yp["i(vhp)"][0], ym["i(vhp)"][0]], [yp["i(vhm)"][0], ym["i(vhm)"][0]]])
    y = np.real(y)                       # at dc_freq_Hz the admittance is all conductance
    v_open = open_outputs(i, y)
    v_load = open_outputs(i, y, 1.0 / load_ohm)
    gmd = row["gmd_uS"] * 1e-6

    def vth(kind):
        name = gm.op_vector("x1", devices[kind], gm.MODELS[kind], "vth")
        return float(np.real(op.get(name, op.get(f"v({name})"))[0]))

    return {"ihp_uA": i[0] * 1e6, "ihm_uA": i[1] * 1e6,
            "vos_in_mV": -(i[0] - i[1]) / (2 * gmd) * 1e3,
            "vocm_open_mV": float(np.mean(v_open)) * 1e3,
            "vocm_load_mV": float(np.mean(v_load)) * 1e3,
            "vod_load_mV": float(v_load[0] - v_load[1]) * 1e3,
            "vth_n_V": vth("n"), "vth_p_V": vth("p")}


def stats(values: list[float]) -> dict:
    a = np.asarray(values, dtype=float)
    mean, sigma = float(a.mean()), float(a.std(ddof=1)) if len(a) > 1 else 0.0
    return {"mean": mean, "sigma": sigma, "min": float(a.min()), "max": float(a.max()),
            "minus3s": mean - 3 * sigma, "plus3s": mean + 3 * sigma}


def normality(values) -> float:
    """Shapiro-Wilk p-value of the values (1.0 where there are too few or all are equal)."""
    from scipy import stats as sst

    a = np.asarray(values, dtype=float)
    if len(a) < 3 or not np.ptp(a) > 0:
        return 1.0
    return float(sst.shapiro(a).pvalue)


def worse(sense: str, a: float, b: float) -> bool:
    """Whether a is worse than b for a row of this sense."""
    return a < b if sense == "min" else a > b


def reading(row, runs_: list[dict]) -> dict:
    """The Monte Carlo reading of one binding row over the runs (see the module docstring)."""
    key = row.key
    # a run that could not read the figure (a loop whose gain never reaches 1 has no margin)
    # reads NaN: the reading is then no number, and the row fails
    values = np.array([np.nan if r[key] is None else r[key] for r in runs_], dtype=float)
    if key == "cmrr_dB":
        g = stats([r["gmd_uS"] for r in runs_])
        c = stats([abs(r["gcm_uS"]) for r in runs_])
        three = 20 * math.log10(g["mean"] / (c["mean"] + 3 * c["sigma"]))
        basis, basis_name = [abs(r["gcm_uS"]) for r in runs_], "|GCM|"
    else:
        s = stats(values)
        three = s["minus3s"] if row.sense == "min" else s["plus3s"]
        basis, basis_name = values, key
    k = int(np.argmin(values) if row.sense == "min" else np.argmax(values))
    worst = float(values[k])
    p = normality(basis)
    normal = p >= NORMAL_P
    use_worst = not normal and worse(row.sense, worst, three)
    out = {"key": key, "mean": float(values.mean()),
           "sigma": float(values.std(ddof=1)) if len(values) > 1 else 0.0,
           "three_sigma": three, "worst": worst, "worst_run": runs_[k]["run"],
           "normal_p": p, "normal": normal, "basis": basis_name,
           "value": worst if use_worst else three,
           "by": (f"worst run {runs_[k]['run']}, far from normal: Shapiro-Wilk p {p:.2g} on "
                  f"{basis_name}") if use_worst else "3 sigma"}
    off = [r["run"] for r in runs_ if key in r.get("off_condition", ())]
    if off:
        out.update(value=float("nan"), by=f"not read at its condition in run(s) {off[:5]}")
    unread = [r["run"] for r in runs_ if r[key] is None]
    if unread:
        first = next(r for r in runs_ if r[key] is None)
        why = (first.get("notes") or {}).get(key, "")
        out.update(value=float("nan"), by=f"no figure in run(s) {unread[:5]}"
                   + (f": {why}" if why else ""))
    return out


def not_applicable(key: str, runs_: list[dict]) -> str:
    """Why a row does not apply to the cell's circuit, where every run says so ('' otherwise)."""
    if runs_ and all(key in (r.get("na") or ()) for r in runs_):
        return (runs_[0].get("notes") or {}).get(key) or "not applicable"
    return ""


def readings(spec, runs_: list[dict]) -> dict:
    """The Monte Carlo reading of every row the spec's [montecarlo] `rows` names that applies to
    the cell's circuit."""
    return {key: reading(spec.row(key), runs_) for key in spec.montecarlo["rows"]
            if not not_applicable(key, runs_)}


def matching(summary: dict) -> dict:
    """The spec's Monte Carlo rows of matching: GMD spread and the loaded output common mode at
    3 sigma."""
    g, v = summary["gmd_uS"], summary["vocm_load_mV"]
    return {"gmd_sigma_pct": g["sigma"] / g["mean"] * 100,
            "vocm_3s_mV": abs(v["mean"]) + 3 * v["sigma"]}


def summarise(spec, rows: list[dict], point: McPoint, vdd: float) -> dict:
    """The runs' statistics, their readings and the result row the spec's rows are held against
    (a binding schematic point, reading "mc"): `<key>@mc` of every reading, and the matching rows
    where the point is the [montecarlo] condition, whose rows they are."""
    summary = {k: stats([r[k] for r in rows]) for k in FIGS + FILTER_FIGS
               if all(r.get(k) is not None for r in rows)}
    read = readings(spec, rows)
    figures = {f"{key}{MC}": r["value"] for key, r in read.items()}
    # how a reading not taken at its 3-sigma side was taken (its worst run, or not read at its
    # condition): the spec's verdict names it beside the point
    notes = {f"{key}{MC}": r["by"] for key, r in read.items() if r["by"] != "3 sigma"}
    # a figure that names its device names it for the worst run too, with the devices the cell
    # does not hold to it; the result carries the device (compare's table names it)
    devices = {}
    for key, (dev_key, exempt_key) in DEVICE_OF.items():
        if key in read:
            run = next(x for x in rows if x["run"] == read[key]["worst_run"])
            if run.get(dev_key):
                read[key]["worst_dev"] = devices[key + MC] = run[dev_key]
                dev = headroom.note(run[dev_key], run.get(exempt_key) or {}, run["run"])
                notes[key + MC] = f"{notes[key + MC]}; {dev}" if key + MC in notes else dev
    # a row the cell's circuit has no use for is not applicable over mismatch either
    na = {f"{key}{MC}": why for key in spec.montecarlo["rows"]
          if (why := not_applicable(key, rows))}
    notes.update(na)
    info = matching(summary)
    m = spec.montecarlo
    own = (point.corner, point.temp_C) == (m["corner"], float(m["temp_C"])) and not point.tuned
    if own:
        figures.update(info)
    result = {"view": "sch", "binding": True, "corner": point.corner, "temp_C": point.temp_C,
              "vdd_V": float(vdd), "tuned": False, "vdd_tuned": point.tuned, "reading": "mc",
              "runs": len(rows), **figures, "na": sorted(na), "notes": notes, "devices": devices}
    return {"summary": summary, "readings": read, "figures": figures, "matching": info,
            "result": result}


def design_levels(cell, dut: Path, spec, corner: str, temp: float, vdd: float,
                  ibias: float | None, folder: Path) -> dict[float, float]:
    """The cell's own level (the Gm bench's: rainv.benches.gm, templates/level.j2) at each supply
    the filter benches read (rainv.benches.filter: the point's VDD, the open-output sweep, the
    tuning range's ends), read on the schematic without mismatch: a die's filter benches hold
    its inputs at the design's level, where the previous cell of a filter (a design without this
    die's mismatch) puts them, not at a level of its own (solved on that die, it would hide the
    die's offset: at its own level a die's open outputs sit where its held ones do). One filter
    run of the corner's library without mismatch."""
    from .benches import filter as fb

    (nominal,) = fb.run(cell, dut, "sch", corner, [{"temp_C": temp, "vdd_V": vdd,
                                                    "ibias_A": ibias}],
                        spec, folder / "design", checks=False)
    return {float(v): float(level) for v, level, _ in nominal["curves"]["open"]}


def levels_of(results: list[dict]) -> dict[tuple[str, float, float], dict[float, float]]:
    """The design's levels a bench already read at each of its points (its open outputs across
    the supply, `cm_open_curve`): (corner, temperature, VDD) -> {supply: level}."""
    return {(r["corner"], float(r["temp_C"]), round(float(r["vdd_V"]), 9)):
            {float(v): float(level) for v, level, _ in r["cm_open_curve"]}
            for r in results if r.get("cm_open_curve")}


def simulate(cell, spec, n_runs: int, seed: int, corner: str, temp: float, jobs: int | None,
             folder: Path, dut: Path | None = None, vdd: float | None = None,
             ibias: float | None = None, levels: dict[float, float] | None = None) -> dict:
    """Every run at (corner, temp, vdd: the spec's VDD where None; ibias: a bias-tuned cell's
    reference current in A, its nominal where None), split among workers; returns
    the runs in order and the cost: the ngspice processes started and the model library loads
    (the `.lib` lines of the decks they ran)."""
    cond = spec.conditions
    vdd = float(cond["vdd_V"]) if vdd is None else float(vdd)
    folder.mkdir(parents=True, exist_ok=True)
    if dut is None:
        dut = folder / f"{cell.NAME}.sch.spice"
        dut.write_text(cell.netlist())
    lib = pdk.corner_library(corner, mismatch=True)
    workers = max(1, min(jobs or gm.default_jobs(n_runs), n_runs))
    chunks = [list(range(n_runs))[j::workers] for j in range(workers)]
    benches = spec.benches
    load = float(benches["thd_load_ohm"]) if benches else 20e3
    started: list[int] = []         # a deck's model library loads, one entry a process started
    where = f"{cell.NAME} {corner} {temp:g} C {vdd:.3f} V"
    in_filter = bool(benches) and any(k in FILTER_FIGS for k in spec.montecarlo["rows"])
    if in_filter and not levels:         # the design's levels, where no bench read them here
        levels = design_levels(cell, dut, spec, corner, temp, vdd, ibias, folder)
        started.append(1)

    def one(j: int) -> list[dict]:
        points = [gm.Point(corner, temp, vdd, "fixed", seed=run_seed(seed, k), thd=bool(benches),
                           ibias=ibias)
                  for k in chunks[j]]
        job = gm.CornerRun(cell, dut, "sch", corner, points, cond, None, folder / f"w{j}", lib=lib,
                           benches=benches, section=pdk.mismatch_section(corner))
        proc = job.start(None)
        deck = (job.folder / "bench.cir").read_text()
        started.append(len(re.findall(r"^\s*\.lib\s", deck, re.M | re.I)))
        rows = job.finish(proc, None)
        used = [{}] * len(chunks[j])
        if in_filter:
            from .benches import filter as fb

            used = fb.run(cell, dut, "sch", corner,
                          [{"temp_C": temp, "vdd_V": vdd, "ibias_A": ibias,
                            "seed": run_seed(seed, k), "levels": levels} for k in chunks[j]],
                          spec, folder / f"w{j}" / "filter", lib=lib,
                          section=pdk.mismatch_section(corner), checks=False)
            started.append(1)
        out = []
        for n, k in enumerate(chunks[j]):
            raw = job.plots(n)          # read once, by the bench's own figures
            r = rows[n]
            thd = ({key: r[key] for key in ("thd_pct", "thd_fund_vpp", "thd_fourier_pct")}
                   if benches else {})
            out.append({"run": k, "seed": run_seed(seed, k),
                        **{key: r[key] for key in BENCH_FIGS}, **thd,
                        **mc_figures(r, raw, job.devices, load),
                        **{key: used[n][key] for key in FILTER_FIGS if key in used[n]},
                        "na": list(used[n].get("na", [])), "notes": dict(used[n].get("notes", {})),
                        "thd_corrected": r.get("thd_corrected"),
                        "off_condition": list(r.get("off_condition") or [])})
        return out

    with Progress(f"mc {where}", n_runs, [folder / f"w{j}" / corner for j in range(workers)]), \
            ThreadPoolExecutor(max_workers=workers) as pool:
        per = list(pool.map(one, range(workers)))
    rows = sorted((r for chunk in per for r in chunk), key=lambda r: r["run"])
    return {"runs": rows, "loads": sum(started), "processes": len(started), "vdd_V": vdd,
            "dut": dut}


class Progress:
    """Runs done, read from the workers' ngspice logs (a run is done when the next one starts,
    or its deck ends) and said on stderr at every PROGRESS_STEP of the runs, so that a long
    Monte Carlo shows it moves, on one worker as on eight; then, where the runs read the cell as
    it runs in a filter, the same for those benches (each worker's filter deck, in the folder
    `filter` beside its Gm deck's: a run is done when the next run's draw starts, or the deck
    ends)."""

    def __init__(self, what: str, total: int, folders: list[Path]):
        self.what, self.total, self.folders = what, total, folders
        self.step = max(1, math.ceil(total * PROGRESS_STEP))
        self.said = {STAGES[0]: 0, STAGES[1]: 0}
        self.stop = threading.Event()
        self.thread = threading.Thread(target=self._watch, daemon=True)

    def _count(self, log_of, start: str) -> int:
        """Runs done over the workers: in each worker's log (log_of(its Gm deck's folder)) the
        lines that start a run, less the one running, and one more where the deck ended."""
        count = 0
        for folder in self.folders:
            try:
                log = log_of(folder).read_text(errors="replace")
            except OSError:
                continue
            count += max(0, len(re.findall(start, log, re.M)) - 1)
            count += bool(re.search(r"^rainv: done$", log, re.M))
        return count

    def done(self) -> int:
        return self._count(lambda folder: folder / "ngspice.log", r"^rainv: point \d+ ")

    def filter_done(self) -> int:
        return self._count(lambda folder: folder.parent / "filter" / "ngspice.log",
                           r"^rainv: temp \S+ seed \S+$")

    def _watch(self) -> None:
        while not self.stop.wait(PROGRESS_POLL_S):
            self.say(self.done())
            self.say_filter(self.filter_done())

    def say(self, count: int, stage: str = "") -> None:
        if count >= self.said[stage] + self.step or (count == self.total > self.said[stage]):
            self.said[stage] = count
            print(f"rainv: {self.what}: {stage}{count}/{self.total} runs", file=sys.stderr,
                  flush=True)

    def say_filter(self, count: int) -> None:
        self.say(count, STAGES[1])

    def __enter__(self):
        self.thread.start()
        return self

    def __exit__(self, kind, value, trace):
        self.stop.set()
        self.thread.join()
        if kind is None:
            self.say(self.total)
            self.say_filter(self.filter_done())     # said only where filter benches ran


def tuned_knobs(results: list[dict]) -> dict[tuple[str, float], tuple[float, float | None]]:
    """The knob each tuned point of a bench run was read at: (corner, temperature) -> (VDD, the
    reference current in A of a bias-tuned cell, else None)."""
    return {(r["corner"], float(r["temp_C"])):
            (float(r["vdd_V"]), None if r.get("ibias_uA") is None else r["ibias_uA"] * 1e-6)
            for r in results if r.get("tuned")}


def tuned_settings(cell, spec, points: list[tuple[str, float]], folder: Path,
                   jobs: int | None = None, dut: Path | None = None) -> tuple[dict, Path]:
    """The knob the cell's users' tuning loop sets at each (corner, temperature): the tuned bench
    of the schematic without mismatch (rainv.benches.gm), its GMD on the nominal point's, read by
    tuned_knobs; and the netlist it benched (`dut`, or the schematic's, written here)."""
    spec.require("tuning", who="a tuned Monte Carlo point")
    folder.mkdir(parents=True, exist_ok=True)
    if dut is None:
        dut = folder / f"{cell.NAME}.sch.spice"
        dut.write_text(cell.netlist())
    bench = gm.run(cell, dut, "sch", [], points, spec.conditions, folder, jobs=jobs,
                   tuning=spec.tuning)
    return tuned_knobs(bench.results), dut


def run_points(cell, spec, points: list[McPoint], seed: int, jobs: int | None, folder: Path,
               tuned: dict | None = None, dut: Path | None = None,
               levels: dict | None = None) -> list[dict]:
    """Every point's runs and summary, on `dut` (the schematic's netlist, written once, where
    None). `tuned` gives the knob of the tuned points where a bench already tuned them
    (tuned_knobs of the sign-off's or compare's schematic bench); else a tuned bench finds it
    first (tuned_settings). `levels` gives the design's levels a bench already read there
    (levels_of the same bench); else each point reads them first (design_levels)."""
    require_rows(spec)
    tuned = dict(tuned or {})
    need = [(p.corner, p.temp_C) for p in points if p.tuned and (p.corner, p.temp_C) not in tuned]
    if need:
        print(f"rainv: mc {cell.NAME}: tuning {gm.knob_name(cell)} at "
              f"{', '.join(f'{c} {t:g} C' for c, t in need)}", file=sys.stderr, flush=True)
        found, dut = tuned_settings(cell, spec, need, folder / "tune", jobs, dut)
        tuned.update(found)
    done = []
    for point in points:
        vdd, ibias = tuned[(point.corner, point.temp_C)] if point.tuned else (point.vdd_V, None)
        sim = simulate(cell, spec, point.runs, seed, point.corner, point.temp_C, jobs,
                       folder / point.tag(), dut=dut, vdd=vdd, ibias=ibias,
                       levels=(levels or {}).get((point.corner, point.temp_C, round(vdd, 9))))
        dut = sim.get("dut", dut)     # netlisted once, at the latest by the first point
        done.append({"point": point, "vdd_V": vdd, "loads": sim["loads"],
                     "ibias_uA": None if ibias is None else ibias * 1e6,
                     "processes": sim["processes"], "per_run": sim["runs"],
                     **summarise(spec, sim["runs"], point, vdd)})
    return done


def histograms(cell: str, label: str, rows: list[dict]) -> bytes:
    from matplotlib.figure import Figure

    panels = [(k, t) for k, t in (("gmd_uS", "GMD (uS)"), ("cmrr_dB", "CMRR (dB)"),
                                  ("a0_dB", "A0 (dB)"), ("f1deg_MHz", "f1deg (MHz)"),
                                  ("thd_pct", "THD (%)"),
                                  ("vocm_load_mV", "output CM offset, loaded (mV)"),
                                  ("cm_open_mV", "open outputs' CM off its level (mV)"),
                                  ("startup_us", "start-up (us)"),
                                  ("cm_pm_deg", "CM loop phase margin (deg)"))
              if all(r.get(k) is not None for r in rows)]
    rows_ = math.ceil(len(panels) / 3)
    fig = Figure(figsize=(13, 3.3 * rows_))
    axes = fig.subplots(rows_, 3, squeeze=False)
    # margins set once, not fitted to the text (plots.THREE_PANELS says why), in inches: the
    # same at every number of rows
    height = 3.3 * rows_
    fig.subplots_adjust(left=0.055, right=0.98, bottom=0.55 / height, top=1 - 0.6 / height,
                        wspace=0.3, hspace=0.75 / 3.3)
    for ax, (key, title) in zip(axes.flat, panels):
        ax.hist([r[key] for r in rows], bins=max(10, int(math.sqrt(len(rows))) + 1))
        ax.set_xlabel(title)
        ax.set_ylabel("runs")
        ax.grid(True, alpha=0.3)
    for ax in list(axes.flat)[len(panels):]:
        ax.set_visible(False)
    fig.suptitle(f"{cell}: local-mismatch Monte Carlo, {len(rows)} runs, {label}")
    return plots.png_bytes(fig)


def summary_table(summary: dict) -> str:
    lines = ["| figure | mean | sigma | min | max | mean - 3 sigma | mean + 3 sigma |",
             "|---|---|---|---|---|---|---|"]
    for key, s in summary.items():
        lines.append(f"| {key} | {s['mean']:.4g} | {s['sigma']:.3g} | {s['min']:.4g} | "
                     f"{s['max']:.4g} | {s['minus3s']:.4g} | {s['plus3s']:.4g} |")
    return "\n".join(lines)


def readings_table(spec, read: dict, na: dict | None = None) -> str:
    """Each binding row's Monte Carlo reading beside its worst run and its normality; a row the
    cell's circuit has no use for (`na`: row key with its suffix -> why) says so."""
    lines = ["| row | limit | mean | sigma | 3-sigma side | worst run (run) | normal? (Shapiro p) "
             "| reading | by | status |", "|---|---|---|---|---|---|---|---|---|---|"]
    for key, r in read.items():
        row = spec.row(f"{key}{MC}")
        op = ">=" if row.sense == "min" else "<="
        ok = specmod.check(row, r["value"])
        normal = "yes" if r["normal"] else "NO"
        dev = f", {r['worst_dev']}" if r.get("worst_dev") else ""
        lines.append(f"| {key} | {op} {row.limit:g} {row.unit} | {r['mean']:.4g} | "
                     f"{r['sigma']:.3g} | {r['three_sigma']:.4g} | {r['worst']:.4g} "
                     f"({r['worst_run']}{dev}) | {normal} ({r['basis']}, {r['normal_p']:.2g}) | "
                     f"{r['value']:.4g} | {r['by']} | {'pass' if ok else 'FAIL'} |")
    for key, why in (na or {}).items():
        row = spec.row(key)
        op = ">=" if row.sense == "min" else "<="
        lines.append(f"| {key[:-len(MC)]} | {op} {row.limit:g} {row.unit} | - | - | - | - | - | - "
                     f"| {why} | n/a |")
    return "\n".join(lines)


def na_of(done: dict) -> dict:
    """The rows of a point's result that do not apply to the cell's circuit, with why."""
    result = done.get("result") or {}
    return {key: (result.get("notes") or {}).get(key, "not applicable")
            for key in result.get("na", [])}


def point_report(cell, spec, done: dict, seed: int) -> str:
    p: McPoint = done["point"]
    label = p.label(done["vdd_V"])
    if done.get("ibias_uA") is not None:
        label += f", Iref {done['ibias_uA']:.4g} uA (tuned)"
    m = done["matching"]
    section = pdk.mismatch_section(p.corner)
    return (f"## {label}: {p.runs} runs, seed {seed} ({section})\n\n"
            f"Model loads: {done['loads']} ({done['processes']} ngspice processes, one a worker)."
            f"\n\n### Binding rows over mismatch\n\n"
            f"{readings_table(spec, done['readings'], na_of(done))}\n\n"
            f"GMD spread {m['gmd_sigma_pct']:.3g} % (sigma/mean); output common-mode offset, "
            f"loaded, at 3 sigma {m['vocm_3s_mV']:.4g} mV"
            + ("" if "gmd_sigma_pct" in done["figures"] else
               " (information: the matching rows are read at the [montecarlo] condition)")
            + f".\n\n### Every figure\n\n{summary_table(done['summary'])}\n")


def write_csv(rows: list[dict]) -> str:
    out = io.StringIO()
    w = csv.DictWriter(out, fieldnames=list(rows[0]))
    w.writeheader()
    for r in rows:
        w.writerow({k: (" ".join(v) if isinstance(v, list) else v) for k, v in r.items()})
    return out.getvalue()


def point_doc(cell, done: dict, seed: int) -> dict:
    p: McPoint = done["point"]
    return {"cell": cell.NAME, "runs": p.runs, "seed": seed, "corner": p.corner,
            "temp_C": p.temp_C, "vdd_V": done["vdd_V"], "vdd_tuned": p.tuned,
            "ibias_uA": done.get("ibias_uA"), "loads": done["loads"], "processes": done["processes"], "summary": done["summary"],
            "readings": done["readings"], "matching": done["matching"],
            "figures": done["figures"], "result": done["result"], "per_run": done["per_run"]}


def check(points: list[McPoint], seed: int) -> None:
    """The points' runs and corners and the seed, before anything runs (`rainv mc`)."""
    for p in points:
        if not 2 <= p.runs <= MAX_RUNS:
            raise UsageError(f"--runs {p.runs}: give 2 to {MAX_RUNS} runs")
        pdk.corner_section(p.corner)
    if not 0 <= seed <= MAX_SEED:
        raise UsageError(f"--seed {seed}: give 0 to {MAX_SEED}")


def run(cell, spec, points: list[McPoint], seed: int, jobs: int | None,
        json_path: str | None, name: str | None = None) -> int:
    """`rainv mc`: the points' runs, published per point (JSON, CSV, Markdown, histograms) and,
    for a set of points, as one report `name`; the exit code from the spec's rows over them.
    The points and seed are held by `check` first."""
    folder = runs.run_dir(cell.NAME, name or points[0].tag())
    done = run_points(cell, spec, points, seed, jobs, folder)
    results = [d["result"] for d in done]
    keys = {k for d in done for k in d["figures"]}
    verdicts = [v for v in specmod.evaluate(spec, results) if v.row.key in keys]
    head = (f"# rainv mc {cell.NAME}: seed {seed}, "
            + ", ".join(f"{d['point'].label(d['vdd_V'])} ({d['point'].runs} runs)" for d in done)
            + "\n\nEach binding row over local mismatch: its 3-sigma side in its bad direction "
            "(CMRR: mean GMD over |GCM| at its mean + 3 sigma), the worst run where the "
            "distribution is far from normal and that run is worse.\n\n")
    report = head + "\n".join(point_report(cell, spec, d, seed) for d in done) + \
        "\n## The spec's rows over the points\n\n" + specmod.table(verdicts) + "\n"
    docs = [point_doc(cell, d, seed) for d in done]
    doc = docs[0] if len(docs) == 1 else {"cell": cell.NAME, "seed": seed, "points": docs}
    root = runs.build_root() / cell.NAME
    out = runs.Publication()
    for d, one_doc in zip(done, docs):
        base = root / d["point"].tag()
        label = d["point"].label(d["vdd_V"])
        out.add(base.with_suffix(".png"), histograms(cell.NAME, label, d["per_run"]))
        out.add(base.with_suffix(".csv"), write_csv(d["per_run"]))
        out.add(base.with_suffix(".json"), json.dumps(one_doc, indent=1) + "\n")
        if len(done) == 1:
            out.add(base.with_suffix(".md"), report)
    text = json.dumps(doc, indent=1) + "\n"
    if len(done) > 1:
        out.add(root / f"{name}.json", text)
        out.add(root / f"{name}.md", report)
    if json_path:
        out.add(json_path, text)
    print(report)
    out.commit()
    failed = specmod.failures(verdicts)
    if failed:
        print(f"rainv: mc {cell.NAME}: spec not met: "
              + ", ".join(f"{v.row.key}={v.value:.4g} ({v.at})" for v in failed), file=sys.stderr)
        return 1
    return 0


def require_rows(spec) -> None:
    """The rows a Monte Carlo reads must be figures a run gives."""
    for key in spec.montecarlo["rows"]:
        if key not in FIGS + FILTER_FIGS:
            raise UsageError(f"{spec.path}: [montecarlo] rows names {key}, which a Monte Carlo "
                             f"run does not read")
