"""Reading a layout back: a GDS's top cell, one layer's shapes merged and its label texts, the
hierarchy flattened. Used by the guard rule check and the layout picture."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ..errors import RainvError


def load(gds: str | Path, top: str) -> tuple[db.Layout, db.Cell]:
    """The layout in `gds` and its cell `top` (RainvError when the file or the cell is missing)."""
    gds = Path(gds)
    if not gds.is_file():
        raise RainvError(f"GDS file not found: {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    if cell is None:
        raise RainvError(f"{gds} has no cell {top}")
    return layout, cell


def region(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    """Every shape of `layer` in `cell` and below it, merged (empty when the layer is absent)."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> list[tuple[str, db.Point]]:
    """The texts of `layer` in `cell` and below it: (string, position in `cell`)."""
    index = layout.find_layer(*layer)
    out: list[tuple[str, db.Point]] = []
    if index is None:
        return out
    it = cell.begin_shapes_rec(index)
    while not it.at_end():
        shape = it.shape()
        if shape.is_text():
            text = shape.text.transformed(it.trans())
            out.append((text.string, db.Point(text.x, text.y)))
        it.next()
    return out
