"""`rainv mc CELL`: local-mismatch Monte Carlo of a cell's schematic.

The kit's mismatch sections (tt_mm, ...) give every device its own threshold draw. Run k of seed S
is drawn after `setseed` with a number made of (S, k) alone and a `reset`, so the same seed gives
the same runs bit for bit, however the runs are split among workers (one ngspice process a worker,
the model library loaded once in each: `loads` counts the library lines of every deck an ngspice
process was started on). Each run solves its own cell's common-mode point (the least-squares zero
of its own hold currents) and reads:

  gmd_uS, gcm_uS, cmrr_dB, idd_uA  the Gm bench's figures of the run's cell
  ihp_uA, ihm_uA                   the DC current into each output hold at vcm
  vos_in_mV                        the input-referred offset: the differential hold current over
                                   2 GMD, with the sign of the input that cancels it
  vocm_open_mV, vocm_load_mV       the output common-mode shift from vcm a filter designer sees:
                                   outputs open, and loaded by thd_load_ohm to vcm each (linear,
                                   from the run's own output admittance)
  vod_load_mV                      the differential output offset with that load
  vth_n_V, vth_p_V                 the thresholds of the devices that drive OUT+ from IN- (the
                                   Pelgrom check)
Summary: mean, sigma, min, max and mean -+ 3 sigma of each; histograms of GMD, CMRR and the
loaded output common-mode offset; JSON per run and CSV.
"""
from __future__ import annotations

import csv
import io
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import pdk, runs
from . import spec as specmod
from .benches import gm, plots
from .benches.extras import open_outputs
from .errors import UsageError

FIGS = ("gmd_uS", "gcm_uS", "cmrr_dB", "idd_uA", "ihp_uA", "ihm_uA", "vos_in_mV", "vocm_open_mV",
        "vocm_load_mV", "vod_load_mV", "vth_n_V", "vth_p_V")
MAX_RUNS = 5000
SEED_STRIDE = 100003        # run k of seed S draws after setseed(S * SEED_STRIDE + k)


def run_seed(seed: int, k: int) -> int:
    return (seed * SEED_STRIDE + k) % 2147483647 or 1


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

    def vth(kind, model):
        name = gm.op_vector("x1", devices[kind], model, "vth")
        return float(np.real(op.get(name, op.get(f"v({name})"))[0]))

    return {"ihp_uA": i[0] * 1e6, "ihm_uA": i[1] * 1e6,
            "vos_in_mV": -(i[0] - i[1]) / (2 * gmd) * 1e3,
            "vocm_open_mV": float(np.mean(v_open)) * 1e3,
            "vocm_load_mV": float(np.mean(v_load)) * 1e3,
            "vod_load_mV": float(v_load[0] - v_load[1]) * 1e3,
            "vth_n_V": vth("n", pdk.NFET), "vth_p_V": vth("p", pdk.PFET)}


def stats(values: list[float]) -> dict:
    a = np.asarray(values, dtype=float)
    mean, sigma = float(a.mean()), float(a.std(ddof=1)) if len(a) > 1 else 0.0
    return {"mean": mean, "sigma": sigma, "min": float(a.min()), "max": float(a.max()),
            "minus3s": mean - 3 * sigma, "plus3s": mean + 3 * sigma}


def simulate(cell, spec, n_runs: int, seed: int, corner: str, temp: float, jobs: int | None,
             folder: Path, dut: Path | None = None) -> dict:
    """Every run, split among workers; returns the runs in order and the cost: the ngspice
    processes started and the model library loads (the `.lib` lines of the decks they ran)."""
    cond = spec.conditions
    vdd = float(cond["vdd_V"])
    if dut is None:
        dut = folder / f"{cell.NAME}.sch.spice"
        dut.write_text(cell.netlist())
    lib = pdk.corner_library(corner, mismatch=True)
    workers = max(1, min(jobs or gm.default_jobs(n_runs), n_runs))
    chunks = [list(range(n_runs))[j::workers] for j in range(workers)]
    load = float(spec.benches["thd_load_ohm"]) if spec.benches else 20e3
    done = [0]
    started: list[int] = []         # a deck's model library loads, one entry a process started

    def one(j: int) -> list[dict]:
        points = [gm.Point(corner, temp, vdd, "fixed", seed=run_seed(seed, k)) for k in chunks[j]]
        job = gm.CornerRun(cell, dut, "sch", corner, points, cond, None, folder / f"w{j}", lib=lib,
                           section=pdk.mismatch_section(corner))
        proc = job.start(None)
        deck = (job.folder / "bench.cir").read_text()
        started.append(len(re.findall(r"^\s*\.lib\s", deck, re.M | re.I)))
        rows = job.finish(proc, None)
        out = []
        for n, k in enumerate(chunks[j]):
            raw = dict(zip(gm.PLOTS, gm.read_plots(job.folder / f"p{n}.raw")))
            r = rows[n]
            out.append({"run": k, "seed": run_seed(seed, k),
                        **{key: r[key] for key in ("gmd_uS", "gcm_uS", "cmrr_dB", "idd_uA",
                                                   "vcm_V")},
                        **mc_figures(r, raw, job.devices, load)})
        done[0] += len(points)
        print(f"rainv: mc {cell.NAME}: worker {j} done, {done[0]}/{n_runs} runs", file=sys.stderr,
              flush=True)
        return out

    with ThreadPoolExecutor(max_workers=workers) as pool:
        per = list(pool.map(one, range(workers)))
    rows = sorted((r for chunk in per for r in chunk), key=lambda r: r["run"])
    return {"runs": rows, "loads": sum(started), "processes": len(started)}


def histograms(cell: str, rows: list[dict]) -> bytes:
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot as plt

    fig, axes = plt.subplots(1, 3, figsize=(13, 3.6))
    for ax, key, label in zip(axes, ("gmd_uS", "cmrr_dB", "vocm_load_mV"),
                              ("GMD (uS)", "CMRR (dB)", "output CM offset, loaded (mV)")):
        ax.hist([r[key] for r in rows], bins=max(10, int(math.sqrt(len(rows))) + 1))
        ax.set_xlabel(label)
        ax.set_ylabel("runs")
        ax.grid(True, alpha=0.3)
    fig.suptitle(f"{cell}: local-mismatch Monte Carlo, {len(rows)} runs")
    fig.tight_layout()
    data = plots.png_bytes(fig)
    plt.close(fig)
    return data


def summary_table(summary: dict) -> str:
    lines = ["| figure | mean | sigma | min | max | mean - 3 sigma | mean + 3 sigma |",
             "|---|---|---|---|---|---|---|"]
    for key, s in summary.items():
        lines.append(f"| {key} | {s['mean']:.4g} | {s['sigma']:.3g} | {s['min']:.4g} | "
                     f"{s['max']:.4g} | {s['minus3s']:.4g} | {s['plus3s']:.4g} |")
    return "\n".join(lines)


def mc_rows(summary: dict) -> dict:
    """The figures the spec's Monte Carlo rows hold: GMD spread and the 3-sigma offsets."""
    g = summary["gmd_uS"]
    v = summary["vocm_load_mV"]
    c = summary["gcm_uS"]
    return {"gmd_sigma_pct": g["sigma"] / g["mean"] * 100,
            "vocm_3s_mV": abs(v["mean"]) + 3 * v["sigma"],
            # CMRR in dB is far from normal (a run whose GCM nears 0 reads 50 dB), so its 3-sigma
            # value is the mean GMD over GCM at 3 sigma: GCM is a magnitude, 2 gd plus a term of
            # either sign, so mean + 3 sigma of |GCM| stands for the 3-sigma cell
            "cmrr_3s_dB": 20 * math.log10(g["mean"] / (c["mean"] + 3 * c["sigma"]))}


def summarise(spec, rows: list[dict], corner: str, temp: float) -> dict:
    """The runs' statistics, the spec's Monte Carlo figures and the result row the spec's rows
    are held against (a binding schematic point at the runs' condition, reading "mc")."""
    summary = {k: stats([r[k] for r in rows]) for k in FIGS}
    figures = mc_rows(summary)
    result = {"view": "sch", "binding": True, "corner": corner, "temp_C": float(temp),
              "vdd_V": float(spec.conditions["vdd_V"]), "tuned": False, "reading": "mc",
              **figures}
    return {"summary": summary, "figures": figures, "result": result}


def write_csv(rows: list[dict]) -> str:
    out = io.StringIO()
    w = csv.DictWriter(out, fieldnames=list(rows[0]))
    w.writeheader()
    w.writerows(rows)
    return out.getvalue()


def run(cell, spec, n_runs: int, seed: int, corner: str, temp: float, jobs: int | None,
        json_path: str | None) -> int:
    if not 2 <= n_runs <= MAX_RUNS:
        raise UsageError(f"--runs {n_runs}: give 2 to {MAX_RUNS} runs")
    if seed < 0:
        raise UsageError("--seed must be 0 or more")
    pdk.corner_section(corner)
    pdk.need_kit("ngspice", "xschem")
    tag = f"mc-{corner}-{temp:g}C"
    folder = runs.run_dir(cell.NAME, tag)
    sim = simulate(cell, spec, n_runs, seed, corner, temp, jobs, folder)
    rows = sim["runs"]
    done = summarise(spec, rows, corner, temp)
    summary, figures = done["summary"], done["figures"]
    verdicts = [v for v in specmod.evaluate(spec, [done["result"]]) if v.row.key in figures]
    report = (f"# rainv mc {cell.NAME}: {n_runs} runs, seed {seed}, {corner} {temp:g} C, "
              f"VDD {spec.conditions['vdd_V']} V ({corner}_mm)\n\n"
              f"Model loads: {sim['loads']} ({sim['processes']} ngspice processes, one a worker); "
              f"runs: {n_runs}.\n\n{summary_table(summary)}\n\n"
              f"GMD spread {figures['gmd_sigma_pct']:.3g} % (sigma/mean); output common-mode "
              f"offset, loaded, at 3 sigma {figures['vocm_3s_mV']:.4g} mV; CMRR at 3 sigma "
              f"{figures['cmrr_3s_dB']:.4g} dB (mean GMD over GCM's mean + 3 sigma; lowest run "
              f"{summary['cmrr_dB']['min']:.4g} dB).\n\n" + specmod.table(verdicts) + "\n")
    doc = {"cell": cell.NAME, "runs": n_runs, "seed": seed, "corner": corner, "temp_C": temp,
           "loads": sim["loads"], "processes": sim["processes"], "summary": summary,
           "figures": figures, "per_run": rows}
    base = runs.build_root() / cell.NAME / tag
    runs.write_atomic(base.with_suffix(".png"), histograms(cell.NAME, rows))
    runs.write_atomic(base.with_suffix(".csv"), write_csv(rows))
    text = json.dumps(doc, indent=1) + "\n"
    runs.write_atomic(base.with_suffix(".json"), text)
    runs.write_atomic(base.with_suffix(".md"), report)
    if json_path:
        runs.write_atomic(json_path, text)
    print(report)
    failed = specmod.failures(verdicts)
    if failed:
        print(f"rainv: mc {cell.NAME}: spec not met: "
              + ", ".join(f"{v.row.key}={v.value:.4g}" for v in failed), file=sys.stderr)
        return 1
    return 0
