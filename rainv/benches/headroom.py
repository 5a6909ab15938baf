"""Headroom: how far each device meant to be saturated sits from the edge of saturation.

A transconductor's figures hold only while its devices stay where its analysis puts them: a tail
or a load that slips into triode loses its output resistance (GCM, A0), a mirror loses its ratio,
a feedback loop its gain. The figure `headroom_mV` (row of the spec) is the least VDS - VDSAT
(|VDS| - |VDSAT| for pfets; ngspice's BSIM4 gives both as magnitudes for a pfet, and as signed
values for an nfet whose source and drain have changed places) over the cell's devices at the
Gm bench's operating point, the cell at its own level; the device that gives it is named beside
it. By default every MOS device of the cell is meant to be saturated. A device whose job holds
out of saturation (a switch, a MOS resistor, a dummy, a device matched to a replica in the same
state) is declared in the cell's file, `UNSATURATED` (a tuple of Unsaturated), with the analysis
that says so; it is left out of the figure and named, with why, beside the row in every table.
A declaration names the instance and its gate, drain and source nets: where the netlist benched
names its devices otherwise (an extracted netlist), the device on those nets (drain and source
either way round; a net split into nodes, such as outp.t0, counts as its net) is the one declared.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from ..errors import BenchFailed

# The kit's MOS devices (nfet_01v8, pfet_01v8 and their flavours), as a netlist names them.
MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)
KEY = "headroom_mV"


def mos_devices(text: str, cell: str) -> list[dict]:
    """Every MOS device of the kit in `.subckt cell`: instance name (as the netlist gives it),
    model, and its drain, gate and source nets (the filter bench's netlist reader,
    rainv.benches.filter, reads the subckt and each element's nodes)."""
    from .filter import _element_nodes, _subckts
    from .gm import net_of

    found = []
    for line in _subckts(text).get(cell.lower(), ((), []))[1]:
        nodes, model = _element_nodes(line)
        toks = line.split()
        if model is None and toks[0][0].lower() == "m" and len(toks) > 5:
            model = toks[5].lower()         # a MOS element line: d g s b model
        if not model or not MOS.match(model) or len(nodes) < 4:
            continue
        d, g, s = (net_of(n) for n in nodes[:3])
        found.append({"name": toks[0], "model": model, "d": d, "g": g, "s": s})
    return found


@dataclass(frozen=True)
class Unsaturated:
    """A device of a cell not meant to be saturated: its instance name in the cell's netlist, its
    gate, drain and source nets (what finds it in a netlist that names it otherwise), and why its
    job holds out of saturation (printed beside the row)."""

    name: str
    gate: str
    drain: str
    source: str
    why: str

    @property
    def signature(self) -> tuple[str, frozenset]:
        return self.gate.lower(), frozenset((self.drain.lower(), self.source.lower()))


def signature(device: dict) -> tuple[str, frozenset]:
    """What finds a device in another netlist of the same cell: its gate and its drain and
    source nets (either way round)."""
    return device["g"], frozenset((device["d"], device["s"]))


def held(cell_mod, text: str) -> tuple[list[dict], dict[str, str]]:
    """(the devices held to the headroom row, {instance: why} of those the cell declares not
    meant to be saturated, its UNSATURATED) in the netlist `text` of the cell: a declared device
    by its name, or where no device of `text` has that name by its terminal nets. A declaration
    that finds no device exempts nothing (every device of `text` is still held: tests/
    test_headroom.py holds each declaration to a device of the cell's schematic); a netlist
    without a MOS device to hold is a BenchFailed."""
    cell = cell_mod.NAME
    devices = mos_devices(text, cell)
    if not devices:
        raise BenchFailed(f"subckt {cell} holds no MOS device of the kit: no headroom to read")
    names = {d["name"].lower(): d for d in devices}
    exempt: dict[str, str] = {}
    for u in getattr(cell_mod, "UNSATURATED", ()):
        if u.name.lower() in names:
            found = [names[u.name.lower()]]
        else:
            found = [d for d in devices if signature(d) == u.signature]
        exempt.update({d["name"]: u.why for d in found})
    keep = [d for d in devices if d["name"] not in exempt]
    if not keep:
        raise BenchFailed(f"{cell}: every device is declared not saturated: no headroom to read")
    return keep, exempt


def vectors(devices: list[dict], instance: str = "x1") -> list[str]:
    """The operating-point vectors the deck saves for the row: vds and vdsat of each device."""
    from .gm import op_vector

    return [op_vector(instance, d["name"], d["model"], p) for d in devices
            for p in ("vds", "vdsat")]


def reading(op: dict, devices: list[dict], instance: str = "x1") -> tuple[float, str]:
    """(the least |vds| - |vdsat| in mV over `devices` at the operating point `op`, the device
    that gives it)."""
    import numpy as np

    from .gm import op_vector

    least, name = None, ""
    for d in devices:
        got = []
        for p in ("vds", "vdsat"):
            key = op_vector(instance, d["name"], d["model"], p)
            value = op.get(key, op.get(f"v({key})"))
            if value is None:
                raise BenchFailed(f"the operating point holds no {key}")
            got.append(abs(float(np.real(value[0]))))
        margin = (got[0] - got[1]) * 1e3
        if least is None or margin < least:
            least, name = margin, d["name"]
    return float(least), name


def unheld(exempt: dict[str, str]) -> str:
    """The devices a cell does not hold to the row, grouped by why ('' where none)."""
    whys: dict[str, list[str]] = {}
    for name, why in exempt.items():
        whys.setdefault(why, []).append(name)
    return "; ".join(f"{', '.join(names)} ({why})" for why, names in whys.items())


def note(device: str, exempt: dict[str, str], run: int | None = None) -> str:
    """What the row's verdict says beside its figure: the device that gives it (in the worst
    run `run` of a Monte Carlo reading), and the devices the cell does not hold to it, with
    why."""
    text = f"least at {device}" + ("" if run is None else f" in the worst run {run}")
    return text + (f"; not held to it: {unheld(exempt)}" if exempt else "")
