"""Whether a thing the project names exists in rainv yet: the unmet list's second part is held
against the code (a listed thing that exists is an error, `problems`).

Where each kind lives once built:
  cell       a registered cell or block (rainv.cells.TOPOLOGIES, or rainv.blocks.BLOCKS)
  verb       a command of `rainv` (rainv.cli.COMMANDS)
  view       a view writer of `rainv views` (rainv.views.WRITERS)
  primitive  a layout primitive, a function of rainv.layout.devices of that name
  row        a row of a spec under spec/ (by key)
  fault      a planted fault (rainv.faults.FAULTS)
  layout     a registered cell's layout (its module's HAS_LAYOUT: `rainv layout` draws it)
  signoff    a registered cell signed off (its module's SIGNED_OFF: its sign-off passes every
             step and meets every binding row, which a kit test holds)
"""
from __future__ import annotations

import importlib
import importlib.util

from . import spec as specmod


def _module(name: str):
    """The module, or None where it does not exist (yet)."""
    if importlib.util.find_spec(name) is None:
        return None
    return importlib.import_module(name)


def spec_rows() -> set[str]:
    """Every row key of every spec under the project's spec/ folder (its unmet list aside)."""
    keys = set()
    for path in sorted(specmod.DEFAULT_SPEC.parent.glob("*.toml")):
        if path.resolve() == specmod.DEFAULT_UNMET.resolve():
            continue
        data = specmod.read_toml(path)
        keys |= {row.get("key") for row in data.get("row", []) if isinstance(row, dict)}
    return keys


def exists(kind: str, name: str) -> bool:
    """Whether the `kind` called `name` is built (see the module docstring)."""
    if kind == "cell":
        from . import cells

        blocks = _module("rainv.blocks")
        return name in cells.TOPOLOGIES or (blocks is not None and name in getattr(blocks, "BLOCKS", ()))
    if kind == "verb":
        from . import cli

        return name in cli.COMMANDS
    if kind == "view":
        views = _module("rainv.views")
        return views is not None and name in getattr(views, "WRITERS", {})
    if kind == "primitive":
        from .layout import devices

        return callable(getattr(devices, name, None))
    if kind == "row":
        return name in spec_rows()
    if kind == "fault":
        from . import faults

        return name in faults.FAULTS
    if kind in ("layout", "signoff"):
        from . import cells

        if name not in cells.TOPOLOGIES:
            return False
        flag = "HAS_LAYOUT" if kind == "layout" else "SIGNED_OFF"
        return bool(getattr(cells.get(name), flag, False))
    raise ValueError(f"unknown kind {kind}")


def problems(entries: list[specmod.Unbuilt]) -> list[str]:
    """A listed thing that exists now: remove it from the list."""
    return [f"{e.kind} {e.name} exists now: remove it from spec/unmet.toml"
            for e in entries if exists(e.kind, e.name)]
