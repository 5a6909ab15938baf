"""Bad input ends in one line on stderr, a non-zero exit and no half-written result."""
from __future__ import annotations

import os
import subprocess
import sys

import pytest

from rainv.cli import parse_floats
from rainv.errors import RainvError

from .helpers import CASES, ROOT


def rainv(*args, env=None, cwd=None):
    full = {**os.environ, **(env or {})}
    return subprocess.run([sys.executable, "-m", "rainv", *args], capture_output=True, text=True,
                          env=full, cwd=cwd or ROOT)


def one_line_error(proc):
    assert proc.returncode != 0
    lines = [line for line in proc.stderr.splitlines() if line.strip()]
    assert len(lines) == 1, proc.stderr
    assert lines[0].startswith("rainv: error:")
    return lines[0]


def test_parse_floats():
    assert parse_floats("1.6:2.0:0.1", "VDD") == [1.6, 1.7, 1.8, 1.9, 2.0]
    assert parse_floats("-40,27,125", "T") == [-40, 27, 125]
    assert parse_floats("27", "T") == [27]
    for bad in ("1.6:2.0", "2.0:1.6:0.1", "1.6:2.0:0", "a,b", ""):
        with pytest.raises(RainvError):
            parse_floats(bad, "VDD")


def test_unknown_topology(tmp_path):
    out = tmp_path / "x.spice"
    line = one_line_error(rainv("netlist", "inv7", "-o", str(out)))
    assert "unknown topology 'inv7'" in line and not out.exists()


def test_unknown_option():
    assert "unrecognized arguments" in one_line_error(rainv("bench", "inv6", "--colour", "red"))


def test_unknown_command():
    one_line_error(rainv("frobnicate"))


def test_malformed_spec(tmp_path):
    out = tmp_path / "r.json"
    line = one_line_error(rainv("bench", "inv6", "--spec", str(CASES / "spec_bad_sense.toml"),
                                "--json", str(out)))
    assert "sense" in line and not out.exists()


def test_unknown_corner(tmp_path):
    out = tmp_path / "r.json"
    line = one_line_error(rainv("bench", "inv6", "--corners", "tt,xx", "--json", str(out)))
    assert "unknown corner 'xx'" in line and not out.exists()


def test_bad_temperature_and_vdd():
    assert "bad temperature" in one_line_error(rainv("bench", "inv6", "--temp", "hot"))
    assert "VDD must lie" in one_line_error(rainv("bench", "inv6", "--vdd", "3.3"))


def test_unknown_fault():
    assert "unknown fault" in one_line_error(rainv("bench", "inv6", "--fault", "short_outp_vdd"))
    assert "unknown fault" in one_line_error(rainv("signoff", "inv6", "--fault", "pmos_half"))


def test_missing_kit(tmp_path):
    out = tmp_path / "r.json"
    line = one_line_error(rainv("bench", "inv6", "--json", str(out),
                                env={"PDK_ROOT": str(tmp_path / "nokit"),
                                     "RAINV_BUILD": str(tmp_path / "build")}))
    assert "sky130A not found" in line and not out.exists()


@pytest.mark.nokit
def test_missing_tool(tmp_path):
    out = tmp_path / "r.json"
    line = one_line_error(rainv("bench", "inv6", "--json", str(out),
                                env={"PATH": os.path.dirname(sys.executable),
                                     "RAINV_BUILD": str(tmp_path / "build")}))
    assert "'ngspice' not found" in line and not out.exists()


@pytest.mark.nokit
def test_failed_simulation(tmp_path):
    """A netlist whose device has no model: ngspice fails, no result is written."""
    bad = tmp_path / "bad.spice"
    bad.write_text((CASES / "inv6_no_model.spice").read_text())
    out = tmp_path / "r.json"
    line = one_line_error(rainv("bench", "inv6", "--netlist", str(bad), "--json", str(out),
                                env={"RAINV_BUILD": str(tmp_path / "build")}))
    assert "ngspice" in line and not out.exists()
    assert not (tmp_path / "build" / "inv6" / "bench-sch" / "results.json").exists()


def test_missing_netlist(tmp_path):
    line = one_line_error(rainv("bench", "inv6", "--netlist", str(tmp_path / "none.spice"),
                                env={"RAINV_BUILD": str(tmp_path / "build")}))
    assert "netlist not found" in line


@pytest.mark.nokit
def test_netlist_command(tmp_path):
    out = tmp_path / "inv6.spice"
    proc = rainv("netlist", "inv6", "-o", str(out))
    assert proc.returncode == 0, proc.stderr
    text = out.read_text()
    assert ".subckt inv6 inp inm outp outm vdd vss" in text
    devices = [line for line in text.splitlines() if line.startswith("XM")]
    assert len(devices) == 16
    for line in devices:
        for key in ("ad=", "as=", "pd=", "ps=", "nf=1"):
            assert key in line, line
