"""How `make test` runs the tests side by side: the tests that share a result built once a run
(a fixture of module or session scope) are grouped onto one worker (conftest.shared_groups)."""
from __future__ import annotations

import itertools

from .conftest import shared_groups


def test_tests_sharing_a_result_share_a_group():
    """Two tests of one result are one group, named after it; a test of no shared result is in
    no group; two results used by no common test stay apart."""
    got = shared_groups({"a": {"m::compared"}, "b": {"m::compared"}, "c": set(),
                         "d": {"n::signed"}})
    assert got == {"a": "m::compared", "b": "m::compared", "d": "n::signed"}


def test_a_test_of_two_results_joins_their_groups():
    """A test that uses two results links every test of either, however far the chain runs: one
    group, named after the first of its results by name, whatever the order the tests come in."""
    uses = {"a": {"x::one"}, "b": {"x::one", "y::two"}, "c": {"y::two", "z::three"},
            "d": {"z::three"}, "e": {"w::alone"}}
    want = {"a": "x::one", "b": "x::one", "c": "x::one", "d": "x::one", "e": "w::alone"}
    for order in itertools.permutations(uses):
        assert shared_groups({k: uses[k] for k in order}) == want, order


def test_the_suite_s_shared_results_are_grouped():
    """The groups the suite's own collection gives: every test of rainv compare's table in one
    group, and the tests of the nominal bench of every cell (conftest) with the pair tests that
    read it through a fixture of their own."""
    import subprocess
    import sys

    from .support import ROOT

    code = ("import collections, pytest\n"
            "class P:\n"
            "    def pytest_collection_finish(self, session):\n"
            "        for it in session.items:\n"
            "            m = it.get_closest_marker('xdist_group')\n"
            "            print('GROUP', it.nodeid, m.args[0] if m else '-')\n"
            "pytest.main(['--co', '-q', '-p', 'no:cacheprovider', 'tests/test_compare.py',\n"
            "             'tests/test_pairs.py', 'tests/test_cells.py'], plugins=[P()])\n")
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT)
    groups = dict(line.split()[1:] for line in out.stdout.splitlines()
                  if line.startswith("GROUP "))
    assert len(groups) > 40, out.stdout[-2000:]
    compare = {k: g for k, g in groups.items() if k.startswith("tests/test_compare.py")}
    uses = {k for k, g in compare.items() if g != "-"}
    assert {g for k, g in compare.items() if k in uses} == {"tests.test_compare::compared"}
    assert any("test_table_and_files" in k for k in uses)
    assert all(g == "-" for k, g in compare.items() if "test_decide" in k)
    pairs = [g for k, g in groups.items() if "test_gcm_cmrr_and_gmd_against_a_bench" in k]
    cells_ = [g for k, g in groups.items() if "test_bench_of_every_cell" in k]
    assert pairs and cells_ and set(pairs) == set(cells_) == {"nominal"}
