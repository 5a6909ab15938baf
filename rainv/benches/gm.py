"""Current-mode Gm bench: vcm, supply current, GMD, GCM, CMRR, open-loop gain, 1-degree phase.

One ngspice process a corner; inside it every (temperature, VDD) condition runs on one loaded
model library. Each condition writes an operating-point raw file and an AC raw file, read back
with spicelib. Figures (keys are those of spec/gm100u.toml):

  vcm_V      the cell's own common-mode voltage (replica X0, all ports tied)
  idd_uA     supply current of X1, inputs and outputs at vcm
  gmd_uS     |Iout+ / (Vin+ - Vin-)| of X1 at freq_Hz, outputs held at vcm
  gcm_uS     |Iout+ / Vcm| of X2 at freq_Hz, outputs held at vcm
  cmrr_dB    20 log10(gmd / gcm)
  a0_dB      20 log10 |(Vout+ - Vout-) / (Vin+ - Vin-)| of X3 at dc_freq_Hz, outputs unloaded
  f1deg_MHz  where the phase of X1's Iout+ has moved 1 degree from its value at ac_start_Hz
  gmd_op_uS  (gmN + gmP) / 2 of the inverter that drives outp from inm, from the operating point
"""
from __future__ import annotations

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from .. import pdk
from ..errors import RainvError
from ..runs import run_tool

FIGURES = ("vcm_V", "idd_uA", "gmd_uS", "gcm_uS", "cmrr_dB", "a0_dB", "f1deg_MHz", "gmd_op_uS")
KEYS = ("corner", "temp_C", "vdd_V", "view") + FIGURES
PHASE_DEG = 1.0


@dataclass(frozen=True)
class Condition:
    temp_C: float
    vdd_V: float


def subckt_ports(text: str, name: str) -> list[str]:
    """The port names of `.subckt name ...` in a netlist (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.I | re.M)
    if not match:
        raise RainvError(f"netlist holds no .subckt {name}")
    return [tok for tok in match.group(1).split() if "=" not in tok]


def net_of(node: str) -> str:
    """The net a node belongs to: Magic's resistance extraction splits net `outp` into nodes
    `outp.t0`, `outp.n1`, ... (terminal and internal nodes)."""
    return re.sub(r"\.[tn]\d+$", "", node)


def find_device(text: str, model: str, gate: str, drain: str) -> str:
    """Instance name of the `model` device with this gate whose drain or source is `drain`."""
    text = re.sub(r"\n\+", " ", text)
    found = []
    for line in text.splitlines():
        toks = line.split()
        if len(toks) < 6 or not toks[0][:1].upper() in "XM" or model not in toks[5:6]:
            continue
        d, g, s = (net_of(t) for t in toks[1:4])
        if g == gate and drain in (d, s):
            found.append(toks[0])
    if len(found) != 1:
        raise RainvError(f"expected one {model} with gate {gate} on {drain}, found {len(found)}")
    return found[0]


def op_vector(instance: str, device: str, model: str, param: str) -> str:
    """ngspice name of a device parameter inside the kit's subckt wrapper of an instance."""
    return f"@m.{instance}.{device}.m{model}[{param}]".lower()


def _env() -> Environment:
    return Environment(loader=FileSystemLoader(Path(__file__).with_name("templates")),
                       undefined=StrictUndefined, keep_trailing_newline=True)


def render(cell: str, dut: Path, view: str, corner: str, conditions: list[Condition],
           spec_conditions: dict, devices: dict[str, str]) -> str:
    """The bench deck of one corner."""
    text = Path(dut).read_text()
    order = subckt_ports(text, cell)

    def ports(**nets: str) -> str:
        missing = [p for p in order if p not in nets]
        if missing or len(order) != len(nets):
            raise RainvError(f"{dut}: subckt {cell} ports {order} differ from {sorted(nets)}")
        return " ".join(nets[p] for p in order)

    vectors = [op_vector("x1", devices[k], model, param)
               for k, model in (("n", pdk.NFET), ("p", pdk.PFET)) for param in ("gm", "gds", "id")]
    return _env().get_template("gm.cir.j2").render(
        cell=cell, view=view, corner=corner, lib=pdk.model_lib(),
        section=pdk.corner_section(corner), dut=Path(dut).resolve(), ports=ports,
        conditions=conditions, op_vectors=vectors,
        ac={"points": int(spec_conditions["ac_points_per_decade"]),
            "start": spec_conditions["ac_start_Hz"], "stop": spec_conditions["ac_stop_Hz"]},
    )


def _read(path: Path) -> dict[str, np.ndarray]:
    from spicelib import RawRead

    if not path.exists():
        raise RainvError(f"simulation wrote no {path.name}: see {path.parent / 'ngspice.log'}")
    raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
    out = {}
    for name in raw.get_trace_names():
        out[name.lower()] = np.asarray(raw.get_wave(name))
    return out


def _at(freq: np.ndarray, values: np.ndarray, f: float) -> float:
    """|values| at f, interpolated linearly in log-frequency and log-magnitude."""
    if not freq[0] <= f <= freq[-1]:
        raise RainvError(f"{f:g} Hz lies outside the AC sweep {freq[0]:g}..{freq[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(f), np.log(freq), np.log(np.abs(values)))))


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


def figures(op: dict, ac: dict, devices: dict[str, str], spec_conditions: dict) -> dict:
    """The bench's figures of one condition from its operating point and AC plots."""
    freq = np.real(ac["frequency"])
    f0, fdc = float(spec_conditions["freq_Hz"]), float(spec_conditions["dc_freq_Hz"])
    gmd = _at(freq, ac["i(vhp1)"], f0)
    gcm = _at(freq, ac["i(vhp2)"], f0)
    a0 = _at(freq, ac["v(outp3)"] - ac["v(outm3)"], fdc)

    def opv(device: str, model: str, param: str) -> float:
        return float(np.real(op[op_vector("x1", device, model, param)][0]))

    gm_op = opv(devices["n"], pdk.NFET, "gm") + opv(devices["p"], pdk.PFET, "gm")
    return {
        "vcm_V": float(np.real(op["v(trip)"][0])),
        "idd_uA": float(np.real(op["i(vs1)"][0])) * 1e6,
        "gmd_uS": gmd * 1e6,
        "gcm_uS": gcm * 1e6,
        "cmrr_dB": 20 * math.log10(gmd / gcm) if gcm > 0 else float("inf"),
        "a0_dB": 20 * math.log10(a0),
        "f1deg_MHz": phase_deviation_freq(freq, ac["i(vhp1)"]) / 1e6,
        "gmd_op_uS": gm_op / 2 * 1e6,
    }


def run_corner(cell_mod, dut: Path, view: str, corner: str, conditions: list[Condition],
               spec_conditions: dict, rundir: Path) -> list[dict]:
    """Run one corner's deck in its own folder and return one result a condition."""
    text = Path(dut).read_text()
    gate, drain = cell_mod.GMD_NETS
    devices = {"n": find_device(text, pdk.NFET, gate, drain),
               "p": find_device(text, pdk.PFET, gate, drain)}
    folder = rundir / corner
    folder.mkdir(parents=True, exist_ok=True)
    deck = render(cell_mod.NAME, dut, view, corner, conditions, spec_conditions, devices)
    (folder / "bench.cir").write_text(deck)
    run_tool(["ngspice", "-b", "bench.cir"], cwd=folder, log="ngspice.log",
             what=f"ngspice ({cell_mod.NAME} {view} {corner})")
    log = (folder / "ngspice.log").read_text(errors="replace")
    if "rainv: done" not in log:
        raise RainvError(f"ngspice stopped early ({corner}), see {folder / 'ngspice.log'}")
    results = []
    for k, cond in enumerate(conditions):
        fig = figures(_read(folder / f"op{k}.raw"), _read(folder / f"ac{k}.raw"), devices,
                      spec_conditions)
        bad = [key for key, value in fig.items() if not math.isfinite(value)]
        if bad:
            raise RainvError(f"{corner} T={cond.temp_C} VDD={cond.vdd_V}: no value for "
                             f"{', '.join(bad)} (simulation failed?), see {folder}")
        results.append({"corner": corner, "temp_C": cond.temp_C, "vdd_V": cond.vdd_V,
                        "view": view, **fig})
    return results


def run(cell_mod, dut: Path, view: str, corners: list[str], temps: list[float],
        vdds: list[float], spec_conditions: dict, rundir: Path, jobs: int = 1) -> list[dict]:
    """Every corner x temperature x VDD; corners run in parallel up to `jobs` processes."""
    for corner in corners:
        pdk.corner_section(corner)
    conditions = [Condition(t, v) for t in temps for v in vdds]
    done = 0

    def one(corner: str) -> list[dict]:
        nonlocal done
        out = run_corner(cell_mod, dut, view, corner, conditions, spec_conditions, rundir)
        done += 1
        print(f"rainv: bench {cell_mod.NAME} {view}: corner {corner} done ({done}/{len(corners)})",
              file=sys.stderr, flush=True)
        return out

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        per_corner = list(pool.map(one, corners))
    return [r for rows in per_corner for r in rows]
