"""What every Magic run of rainv shares: reading the GDS and loading the top cell safely."""
from __future__ import annotations

from pathlib import Path


def load_script(gds: Path, top: str, error_tag: str) -> str:
    """Tcl that reads `gds` and loads `top`, or prints `<error_tag> no cell ...` and quits.

    `load` of a name that is not in the GDS silently makes an empty cell (which is then clean and
    extracts to nothing), so the cell is looked up first.
    """
    return f"""\
gds read {{{gds}}}
if {{[cellname list exists {top}] == 0}} {{
    puts "{error_tag} no cell {top} in the GDS"
    quit -noprompt
}}
load {top}
select top cell
"""
