"""Layouts drawn with klayout.db from rainv's own shapes: one module a cell, primitives in prims."""
from __future__ import annotations

import importlib
from pathlib import Path

from ..errors import RainvError


def draw(cell: str, path: Path | str, fault: str | None = None) -> Path:
    """Write the GDS of `cell` (top cell named like the cell), with a planted fault if asked."""
    try:
        module = importlib.import_module(f"{__name__}.{cell}")
    except ModuleNotFoundError:
        raise RainvError(f"no layout generator for cell '{cell}'") from None
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    module.write_gds(path, fault=fault)
    return path
