"""Test set-up.

Tests that need the SKY130 kit or the EDA tools carry the `kit` marker. Where the kit or a tool is
missing such a test is skipped with a reason that starts with "kit:", unless RAINV_REQUIRE_KIT=1
(CI sets it), in which case the missing kit is a failure.

Every test writes into one build root of the session's own (RAINV_BUILD), never the user's build/.

`make test` runs the tests side by side (pytest-xdist, one worker a core, `--dist loadgroup`).
A result that several tests share (a fixture of module or session scope: a compare, a sign-off,
a Monte Carlo, a sizing) is built once a run: every test that uses it, and every test that shares
another such result with one of those, joins one group (shared_groups), and a group runs on one
worker, which builds the result into that fixture's own build root. No test depends on another's
order.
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


def shared_groups(uses: dict[str, set[str]]) -> dict[str, str]:
    """test -> group, from test -> the shared results (module or session fixtures) it uses: the
    tests linked by the results they share, directly or through one another, form one group,
    named after the first of its results by name; a test that shares none is in no group."""
    parent: dict[str, str] = {}

    def root(key: str) -> str:
        while parent.setdefault(key, key) != key:
            key = parent[key]
        return key

    for keys in uses.values():
        if not keys:
            continue
        first, *rest = sorted(keys)
        for key in rest:
            a, b = sorted((root(first), root(key)))
            parent[b] = a
    return {test: root(min(keys)) for test, keys in uses.items() if keys}


def _shared_results(item) -> set[str]:
    """The project's fixtures of module or session scope that a test uses (directly or through
    other fixtures): a module fixture by its module and name, a session fixture by its name."""
    out = set()
    defs = getattr(item, "_fixtureinfo", None)
    for name in getattr(item, "fixturenames", ()):
        chain = defs.name2fixturedefs.get(name) if defs else None
        if not chain:
            continue
        fixture = chain[-1]
        if fixture.scope not in ("module", "package", "session") or \
                not getattr(fixture.func, "__module__", "").startswith("tests."):
            continue
        out.add(name if fixture.scope != "module" else f"{item.module.__name__}::{name}")
    return out


def pytest_collection_modifyitems(config, items):
    groups = shared_groups({item.nodeid: _shared_results(item) for item in items})
    for item in items:
        if item.nodeid in groups:
            item.add_marker(pytest.mark.xdist_group(groups[item.nodeid]))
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
