"""Netlisting xschem schematics headless, with the kit's xschemrc.

`xschem -n -s -q -x --rcfile <kit xschemrc>` writes a real `.subckt` (top_is_subckt); for LVS the
kit symbols' lvs_format (device lines with L W nf m only). Netlists are cached under the build root
by the text of the schematic, so a bench, LVS and sign-off netlist a schematic once.
"""
from __future__ import annotations

import hashlib
import re
import uuid

from . import pdk
from .errors import RainvError
from .runs import build_root, run_tool, write_atomic


def xschemrc():
    return pdk.pdk_root() / "libs.tech" / "xschem" / "xschemrc"


def netlist(cell: str, schematic: str, lvs: bool = False) -> str:
    """The SPICE netlist xschem writes for `schematic` (the text of cell.sch)."""
    rc = xschemrc()
    if not rc.is_file():
        raise RainvError(f"xschemrc not found in the kit: {rc}")
    key = hashlib.sha1(f"{rc}|{lvs}|{schematic}".encode()).hexdigest()[:16]
    folder = (build_root() / ".xschem" / key).resolve()
    out = folder / f"{cell}.spice"
    if out.is_file():
        return out.read_text()
    folder.mkdir(parents=True, exist_ok=True)
    write_atomic(folder / f"{cell}.sch", schematic)
    tcl = "set top_is_subckt 1" + ("; set lvs_netlist 1" if lvs else "")
    # a name of this call's own: two steps may netlist the same schematic at once
    part = f"{cell}.{uuid.uuid4().hex[:12]}.spice.part"
    run_tool(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", tcl,
              "-o", str(folder), "-N", part, f"{cell}.sch"], cwd=folder, log=f"{part}.log",
             what=f"xschem netlisting of {cell}")
    text = (folder / part).read_text() if (folder / part).is_file() else ""
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I) or "IS MISSING" in text:
        raise RainvError(f"xschem wrote no clean .subckt {cell}, see {folder / (part + '.log')}")
    write_atomic(out, text)
    (folder / part).unlink()
    (folder / f"{part}.log").unlink(missing_ok=True)
    return text
