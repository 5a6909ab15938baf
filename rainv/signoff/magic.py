"""What every Magic run of rainv shares: reading the GDS and loading the top cell safely, and
writing a file name into a Tcl script as one word."""
from __future__ import annotations

import re
from pathlib import Path

# Characters Tcl gives a meaning to inside a word that is not braced.
_TCL_SPECIAL = re.compile(r'([\\\s{}\[\]$";])')


def tcl_word(text: str | Path) -> str:
    """`text` as one Tcl word, read back unchanged: a file name under a build root or a kit whose
    path holds a space (or a bracket, a dollar) stays one argument of a Magic or Netgen command.

    Braced when that is exact (no brace or backslash inside), else every special character
    escaped with a backslash.
    """
    text = str(text)
    if not re.search(r"[{}\\]", text):
        return "{" + text + "}"
    return _TCL_SPECIAL.sub(r"\\\1", text)


def load_script(gds: Path, top: str, error_tag: str) -> str:
    """Tcl that reads `gds` and loads `top`, or prints `<error_tag> no cell ...` and quits.

    `load` of a name that is not in the GDS silently makes an empty cell (which is then clean and
    extracts to nothing), so the cell is looked up first.
    """
    return f"""\
gds read {tcl_word(gds)}
if {{[cellname list exists {top}] == 0}} {{
    puts "{error_tag} no cell {top} in the GDS"
    quit -noprompt
}}
load {top}
select top cell
"""
