"""Kit facts rainv relies on, checked against the kit itself."""
from __future__ import annotations

import re
import subprocess

import pytest

from rainv import pdk
from rainv.errors import RainvError

pytestmark = pytest.mark.kit

DECK = """* corner direction
.lib {lib} {section}
Vn dn 0 0.9
Vg g 0 0.9
Vp dp 0 0.9
Vdd vdd 0 1.8
Vgp gp 0 0.9
XN dn g 0 0 {nfet} W=2 L=0.5 nf=1
XP dp gp vdd vdd {pfet} W=2 L=0.5 nf=1
.control
op
let in = i(vn)
let ip = i(vp)
echo CURRENTS $&in $&ip
quit 0
.endc
.end
"""


def currents(tmp_path, corner):
    deck = tmp_path / f"{corner}.cir"
    deck.write_text(DECK.format(lib=pdk.model_lib(), section=pdk.corner_section(corner),
                                nfet=pdk.NFET, pfet=pdk.PFET))
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         check=True).stdout
    n, p = re.search(r"^CURRENTS (\S+) (\S+)$", out, re.M).groups()
    return abs(float(n)), abs(float(p))


def test_corner_names_follow_the_parameter_files(tmp_path):
    """sf: fast nfet, slow pfet; fs: the opposite (the library's header comment says otherwise)."""
    tt = currents(tmp_path, "tt")
    for corner, (n_sense, p_sense) in {"ss": (-1, -1), "ff": (1, 1),
                                       "sf": (1, -1), "fs": (-1, 1)}.items():
        n, p = currents(tmp_path, corner)
        assert (n - tt[0]) * n_sense > 0, (corner, "nfet", n, tt[0])
        assert (p - tt[1]) * p_sense > 0, (corner, "pfet", p, tt[1])


def test_corner_table_names_every_corner_of_the_spec():
    assert set(pdk.CORNERS) == {"tt", "ss", "ff", "sf", "fs"}
    for corner, section in pdk.CORNERS.items():
        assert f".lib {section}" in pdk.model_lib().read_text() or \
            re.search(rf"^\.lib\s+{section}\b", pdk.model_lib().read_text(), re.M)


def test_need_kit_checks_the_kit_then_each_tool():
    """The check every command makes before it starts: the kit, then each tool it names."""
    assert pdk.need_kit() == pdk.pdk_root()
    assert pdk.need_kit("ngspice", "xschem") == pdk.pdk_root()
    with pytest.raises(RainvError, match=r"^rainv-no-such-tool not found on PATH \(this command "
                                         r"needs ngspice, rainv-no-such-tool\)$") as info:
        pdk.need_kit("ngspice", "rainv-no-such-tool")
    assert info.value.exit_code == 3
