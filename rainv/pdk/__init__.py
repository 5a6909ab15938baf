"""Every fact about the SKY130 kit that rainv uses: paths, model names, corners, layers, rules.

Rule values carry the rule id of the SKY130 periphery rules they come from. Nothing else in the
package writes a kit path or a bare rule number.
"""
from __future__ import annotations

import os
import shutil
from pathlib import Path

from ..errors import RainvError

KIT = "sky130A"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Corner name -> section of the combined model library. Named by what the parameter files do
# (checked by tests/test_kit.py): sf is a FAST nfet with a SLOW pfet, fs the opposite.
CORNERS = {
    "tt": "tt",
    "ss": "ss",
    "ff": "ff",
    "sf": "sf",
    "fs": "fs",
}

# Source/drain diffusion length beyond the gate on a single-finger device, as drawn by
# rainv.layout (licon.11 0.055 + licon 0.17 + licon.5c 0.06 = 0.285, rounded up to the
# 0.005 grid is 0.29): the netlist's ad/as/pd/ps use the same figure.
SD_EXT = 0.29


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RainvError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RainvError(f"kit {KIT} not found under PDK_ROOT={root}")
    return path


def have_kit() -> bool:
    try:
        pdk_root()
    except RainvError:
        return False
    return True


def model_lib() -> Path:
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def magicrc() -> Path:
    return pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"


def netgen_setup() -> Path:
    return pdk_root() / "libs.tech" / "netgen" / "sky130A_setup.tcl"


def klayout_drc_deck() -> Path:
    return pdk_root() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"


def corner_section(corner: str) -> str:
    if corner not in CORNERS:
        raise RainvError(f"unknown corner '{corner}': choose from {', '.join(CORNERS)}")
    return CORNERS[corner]


def need_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise RainvError(f"tool '{name}' not found on PATH")
    return path
