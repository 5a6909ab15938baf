"""Test set-up: tests that need the SKY130 kit or the EDA tools carry the `nokit` marker.

Where the kit or a tool is missing such a test is skipped with a reason that starts with "nokit",
unless RAINV_REQUIRE_KIT=1 (CI sets it), in which case the missing kit is a failure.
"""
from __future__ import annotations

import os
import shutil

import pytest

from rainv import pdk

TOOLS = ("ngspice", "magic", "netgen", "klayout")


def _missing() -> str:
    if not pdk.have_kit():
        return "sky130A kit not found under PDK_ROOT"
    absent = [tool for tool in TOOLS if shutil.which(tool) is None]
    return f"tools not on PATH: {', '.join(absent)}" if absent else ""


def pytest_configure(config):
    config.addinivalue_line("markers", "nokit: needs the sky130A kit and the EDA tools; "
                            "skipped (reason 'nokit: ...') where they are not installed")


def pytest_collection_modifyitems(config, items):
    missing = _missing()
    if not missing:
        return
    if os.environ.get("RAINV_REQUIRE_KIT") == "1":
        raise pytest.UsageError(f"RAINV_REQUIRE_KIT=1 but {missing}")
    for item in items:
        if "nokit" in item.keywords:
            item.add_marker(pytest.mark.skip(reason=f"nokit: {missing}"))
