"""The cells, one module each, and the registry the CLI, the benches and the tests loop over.

A cell module gives: NAME, PORTS, KNOB ("vdd", or "ibias" with knob(sizing=None)), GMD_NETS (the
gate and drain nets of the devices whose (gmN + gmP)/2 is GMD from the operating point; a cell
whose output is driven by one kind only gives OP_DEVICES and GMD_KINDS instead, see op_devices),
SIZED_ROWS, size_search(tabs, points, spec, say, narrow) (its `rainv size` search on the gm/ID
tables; with narrow, only the grid's neighbours of its committed sizing),
SIZING_FILE, SCHEMATIC_FILE, load_sizing(), sizing_toml(), schematic(), netlist(), area_um2() and
HAS_LAYOUT (`rainv layout` draws it); SIGNED_OFF, where given, says its sign-off passes every step
and meets every binding row (absent: not signed off). For the benches of the cell as it runs in a
filter (rainv.benches.filter): CM_LOOP, its common-mode feedback loop as (net, devices whose gate
is on it on the loop's receiving side), or None with CM_LOOP_ABSENT saying why the cell has none;
CM_REF, the node whose level that loop is designed to hold the outputs at (the filter bench reports
the cell's own level against it; absent for an inverter cell). CM_NODE (inv6's node A) gives every
bench its level better conditioned than the holds' own current. UNSATURATED
(rainv.benches.headroom) declares the devices not meant to be saturated, with why; by default none.
The inverter cells add hand(x), their figures from one inverter, which the search of rainv.size
reads. Adding a cell: its own files and one line here.
"""
from __future__ import annotations

import importlib
import math

from ..errors import UsageError

TOPOLOGIES = ("inv6", "nauta", "diffpair", "vpair")
# A device up to this wide (um) is drawn as one; a wider one is split into equal parts, each at
# most this wide: fingers of an inverter's device, devices in parallel (mult) for diffpair.
W_PART_MAX = 8.0


def get(name: str):
    """The module of cell `name`, or a one-line error naming the cells that exist."""
    if name not in TOPOLOGIES:
        raise UsageError(f"unknown topology '{name}': choose from {', '.join(TOPOLOGIES)}")
    return importlib.import_module(f"{__name__}.{name}")


def registry() -> list:
    return [get(name) for name in TOPOLOGIES]


def op_devices(cell) -> dict[str, tuple[str, str]]:
    """The devices the benches read at the operating point, by kind ("n", "p"): (gate net, drain
    net) of the nfet and the pfet at OUT+. An inverter cell's are the inverter that drives outp
    from inm (GMD_NETS for both); a pair's are its nfet from inm and its pmos load (OP_DEVICES)."""
    own = getattr(cell, "OP_DEVICES", None)
    return dict(own) if own else {"n": cell.GMD_NETS, "p": cell.GMD_NETS}


def gmd_kinds(cell) -> tuple[str, ...]:
    """The kinds of op_devices whose gm summed and halved is GMD: both for an inverter, whose
    nfet and pfet share the input (GMD = (gmN + gmP)/2); the pair's nfet alone (GMD = gm/2)."""
    return tuple(getattr(cell, "GMD_KINDS", ("n", "p")))


def parts(width: float) -> int:
    """How many equal parts a device `width` um wide is split into."""
    return max(1, math.ceil(width / W_PART_MAX - 1e-9))


def netlister(name: str, schematic_file, schematic):
    """A cell's netlist(sizing=None, lvs=False), from its name, its committed schematic file and
    its schematic(sizing)."""
    def netlist(sizing=None, lvs: bool = False) -> str:
        """The cell's SPICE subckt as xschem netlists its schematic: the committed one (the
        signed-off view) by default, or one drawn from `sizing`."""
        from ..xschem import netlist as xschem_netlist

        text = schematic_file.read_text() if sizing is None else schematic(sizing)
        return xschem_netlist(name, text, lvs=lvs)

    return netlist

