"""Gm cells, one file a cell. Each module exposes PORTS, a sizing and netlist()."""
from __future__ import annotations

import importlib

from ..errors import UsageError

TOPOLOGIES = ("inv6",)


def get(name: str):
    """The module of cell `name`, or a one-line error naming the cells that exist."""
    if name not in TOPOLOGIES:
        raise UsageError(f"unknown topology '{name}': choose from {', '.join(TOPOLOGIES)}")
    return importlib.import_module(f"{__name__}.{name}")
