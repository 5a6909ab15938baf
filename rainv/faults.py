"""Planted faults. Each is applied to a copy in a run folder, never to committed sources, and
names the check that must catch it."""
from __future__ import annotations

import re

from . import pdk
from .errors import RainvError, UsageError

# fault -> (command that takes it, the check that must catch it)
FAULTS = {
    "pmos_half": ("bench", "cmrr_dB row and the gate of the level"),
    "short_outp_vdd": ("signoff", "lvs"),
    "nwell_spacing": ("signoff", "drc (Magic diff/tap.9)"),
    "open_outm": ("signoff", "lvs (outm pin)"),
    "wide_nfet": ("signoff", "lvs (property W of I2's nfet)"),
    "no_guard_ring": ("signoff", "lrc (guard.p.present)"),
}


def check_fault(fault: str | None, command: str) -> None:
    if fault is None:
        return
    if fault not in FAULTS or FAULTS[fault][0] != command:
        mine = [name for name, (cmd, _) in FAULTS.items() if cmd == command]
        raise UsageError(f"unknown fault '{fault}' for {command}: choose from {', '.join(mine)}")


def apply_netlist_fault(text: str, fault: str, cell_mod) -> str:
    """pmos_half: the pfet at outp that the benches read (the inverter driving outp from inm; a
    pair's load) at half its width."""
    if fault != "pmos_half":
        raise RainvError(f"fault '{fault}' does not apply to a netlist")
    from .benches.gm import find_device
    from .cells import op_devices

    gate, drain = op_devices(cell_mod)["p"]
    name = find_device(text, pdk.PFET, gate, drain)
    lines = text.splitlines(keepends=True)
    for k, line in enumerate(lines):
        if line.split()[:1] == [name]:
            new, count = re.subn(r"(?i)\bW=([0-9.eE+-]+)",
                                 lambda m: f"W={float(m.group(1)) / 2:g}", line)
            if count != 1:
                raise RainvError(f"pmos_half: no single W= on {name}")
            lines[k] = new
            return "".join(lines)
    raise RainvError(f"pmos_half: {name} not found")
