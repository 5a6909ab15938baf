"""tools/ci_times.py, the benchmark of CI's parts: its reading of pytest's output (no timing is
asserted anywhere; a run that cannot be read is no figure)."""
from __future__ import annotations

import importlib.util

import pytest

from .support import ROOT

spec = importlib.util.spec_from_file_location("ci_times", ROOT / "tools" / "ci_times.py")
ci_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ci_times)

RUN = """........................................................................ [ 99%]
....                                                                     [100%]
============================= slowest 10 durations =============================
12.50s call     tests/test_b.py::test_two
685.21s setup    tests/test_compare.py::test_table_and_files
3.00s teardown tests/test_c.py::test_three[inv6]

(7 durations < 0.005s hidden.  Use -vv to show these durations.)
1913 passed in 2521.38s (0:42:01)
"""


def test_the_slowest_and_the_summary_are_read():
    """Every duration line, ordered from the slowest whatever order pytest printed them in, with
    its phase and test; the count passed and pytest's own time."""
    got = ci_times.parse(RUN)
    assert got["passed"] == 1913 and got["pytest_s"] == 2521.38
    assert [(d["seconds"], d["phase"], d["test"]) for d in got["slowest"]] == [
        (685.21, "setup", "tests/test_compare.py::test_table_and_files"),
        (12.5, "call", "tests/test_b.py::test_two"),
        (3.0, "teardown", "tests/test_c.py::test_three[inv6]")]
    lines = RUN.splitlines()
    swapped = "\n".join(lines[:3] + [lines[4], lines[3]] + lines[5:])
    assert ci_times.parse(swapped)["slowest"] == got["slowest"]


@pytest.mark.parametrize("broken, why", [
    (RUN.replace("slowest 10 durations", "slow tests"), "no 'slowest durations' section"),
    ("\n".join(line for line in RUN.splitlines() if not line[:1].isdigit() or "passed" in line),
     "lists no test"),
    (RUN.replace("1913 passed in 2521.38s (0:42:01)", "interrupted"), "no summary line"),
    (RUN.replace("1913 passed", "2 failed, 1911 passed"), "2 test(s) failed"),
    ("", "no 'slowest durations' section"),
])
def test_a_run_that_cannot_be_read_is_no_figure(broken, why):
    """Without the durations, without the summary, or with a test failed: an error, no figure."""
    with pytest.raises(ValueError, match=why.replace("(", r"\(").replace(")", r"\)")):
        ci_times.parse(broken)


def test_the_table_names_the_commit_the_cores_and_the_times():
    doc = {"commit": "abc1234", "cores": "cores 0,1", "wall_s": 1100.4,
           "when": "2026-12-18 16:00 UTC", **ci_times.parse(RUN), "pytest_s": 1040.2}
    text = ci_times.table(doc)
    assert text.startswith("`make test` of abc1234 on cores 0,1: 1100 s wall (1913 passed in "
                           "1040 s of pytest; 2026-12-18 16:00 UTC)")
    assert "| 685.2 | setup | tests/test_compare.py::test_table_and_files |" in text
    assert text.index("685.2") < text.index("| 12.5 |") < text.index("| 3.0 |")
