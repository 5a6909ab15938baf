"""Test set-up.

Tests that need the SKY130 kit or the EDA tools carry the `kit` marker. Where the kit or a tool is
missing such a test is skipped with a reason that starts with "kit:", unless RAINV_REQUIRE_KIT=1
(CI sets it), in which case the missing kit is a failure.

Every test writes into one build root of the session's own (RAINV_BUILD), never the user's build/.
"""
from __future__ import annotations

import json
import os
import shutil
import tempfile

import pytest

from rainv import pdk

TOOLS = ("ngspice", "magic", "netgen", "klayout", "xschem")

# Set at import, before any test module runs: the session's own build root.
os.environ["RAINV_BUILD"] = tempfile.mkdtemp(prefix="rainv-tests-")


def _missing() -> str:
    if not pdk.have_kit():
        return "sky130A kit not found under PDK_ROOT"
    absent = [tool for tool in TOOLS if pdk.find_tool(tool) is None]   # netgen or netgen-lvs
    return f"tools not on PATH: {', '.join(absent)}" if absent else ""


def pytest_configure(config):
    config.addinivalue_line("markers", "kit: needs the sky130A kit and the EDA tools; "
                            "skipped (reason 'kit: ...') where they are not installed")


def pytest_collection_modifyitems(config, items):
    missing = _missing()
    if not missing:
        return
    if os.environ.get("RAINV_REQUIRE_KIT") == "1":
        raise pytest.UsageError(f"RAINV_REQUIRE_KIT=1 but {missing}")
    for item in items:
        if item.get_closest_marker("kit") is not None:
            item.add_marker(pytest.mark.skip(reason=f"kit: {missing}"))


def pytest_sessionfinish(session, exitstatus):
    shutil.rmtree(os.environ["RAINV_BUILD"], ignore_errors=True)


@pytest.fixture(scope="session")
def nominal(tmp_path_factory):
    """Each cell benched at the nominal point (its knob at its nominal value)."""
    from rainv import cells

    from .support import rainv

    out = {}
    for cell in cells.registry():
        tmp = tmp_path_factory.mktemp(cell.NAME)
        path = tmp / "r.json"
        proc = rainv("bench", cell.NAME, "--json", str(path), env={"RAINV_BUILD": str(tmp / "b")})
        assert proc.returncode in (0, 1), proc.stderr
        out[cell.NAME] = (proc.returncode, json.loads(path.read_text()))
    return out
