"""The cells, one module each, and the registry the CLI, the benches and the tests loop over.

A cell module gives: NAME, PORTS, KNOB ("vdd", or "ibias" with knob()), GMD_NETS (the gate and
drain nets of the devices whose (gmN + gmP)/2 is GMD from the operating point), hand(x) (its hand
equations), SIZED_ROWS, SIZING_FILE, SCHEMATIC_FILE, load_sizing(), sizing_toml(), schematic(),
netlist(), and HAS_LAYOUT. Adding a cell: its own files and one line here.
"""
from __future__ import annotations

import importlib

from ..errors import UsageError

TOPOLOGIES = ("inv6", "nauta", "diffpair")


def get(name: str):
    """The module of cell `name`, or a one-line error naming the cells that exist."""
    if name not in TOPOLOGIES:
        raise UsageError(f"unknown topology '{name}': choose from {', '.join(TOPOLOGIES)}")
    return importlib.import_module(f"{__name__}.{name}")


def registry() -> list:
    return [get(name) for name in TOPOLOGIES]
