"""The benchmark of CI's parts: `make test` of a checkout, timed, with its ten slowest tests.

    python tools/ci_times.py [--repo DIR] [--cores 0,1] [--label NAME] [-o FOLDER]

runs `make test` in DIR (default: this checkout) under `taskset -c CORES` where cores are given
(else on every core this process may use), with pytest's --durations=10, and writes
FOLDER/ci-times-LABEL.json and .md (FOLDER default build/ci-times): the commit, the cores, the
wall time of `make test`, pytest's own count and time, and the ten slowest tests (setup, call or
teardown, as pytest times them). A run whose tests fail, or whose output lacks pytest's summary
or its durations, writes nothing and exits 1: a benchmark that did not run is no figure. This is
a measurement, not a test: nothing asserts a time.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent.parent

DURATION = re.compile(r"^(\d+\.\d+)s (setup|call|teardown)\s+(\S.*)$")
SUMMARY = re.compile(r"^=*\s*(?:(\d+) failed, )?(\d+) passed\b.* in (\d+(?:\.\d+)?)s")
HEADER = re.compile(r"slowest (\d+) durations")


def parse(text: str) -> dict:
    """pytest's summary (passed, failed, its time) and its slowest durations, from its output.
    Raises ValueError where either is missing, or where a test failed."""
    lines = text.splitlines()
    head = next((k for k, line in enumerate(lines) if HEADER.search(line)), None)
    if head is None:
        raise ValueError("pytest's output has no 'slowest durations' section")
    slowest = []
    for line in lines[head + 1:]:
        m = DURATION.match(line.strip())
        if m:
            slowest.append({"seconds": float(m[1]), "phase": m[2], "test": m[3]})
        elif slowest or line.startswith("="):
            break
    if not slowest:
        raise ValueError("pytest's 'slowest durations' section lists no test")
    summary = [SUMMARY.search(line.strip()) for line in lines]
    summary = [m for m in summary if m]
    if not summary:
        raise ValueError("pytest's output has no summary line ('N passed in S s')")
    m = summary[-1]
    failed = int(m[1] or 0)
    if failed:
        raise ValueError(f"{failed} test(s) failed: no figure of a run that did not pass")
    return {"passed": int(m[2]), "pytest_s": float(m[3]),
            "slowest": sorted(slowest, key=lambda d: -d["seconds"])}


def table(doc: dict) -> str:
    lines = [f"`make test` of {doc['commit']} on {doc['cores']}: {doc['wall_s']:.0f} s wall "
             f"({doc['passed']} passed in {doc['pytest_s']:.0f} s of pytest; {doc['when']})", "",
             "| s | phase | test |", "|---|---|---|"]
    lines += [f"| {d['seconds']:.1f} | {d['phase']} | {d['test']} |" for d in doc["slowest"]]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--repo", default=str(HERE), help="the checkout whose `make test` is timed")
    p.add_argument("--cores", help="taskset's core list (default: every core this process has)")
    p.add_argument("--label", default="run", help="the name the files carry")
    p.add_argument("-o", "--output", default=str(HERE / "build" / "ci-times"))
    args = p.parse_args(argv)
    repo = Path(args.repo).resolve()
    commit = subprocess.run(["git", "-C", str(repo), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip() or "unknown"
    command = ["make", "--no-print-directory", "-C", str(repo), "test"]
    if args.cores:
        command = ["taskset", "-c", args.cores] + command
    cores = (f"cores {args.cores}" if args.cores else
             f"all {len(os.sched_getaffinity(0))} cores")
    env = {**os.environ, "PYTEST_ADDOPTS": "--durations=10 -p no:cacheprovider"}
    start = time.monotonic()
    proc = subprocess.run(command, capture_output=True, text=True, env=env)
    wall = time.monotonic() - start
    out = Path(args.output)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"ci-times-{args.label}.out").write_text(proc.stdout + proc.stderr)
    try:
        got = parse(proc.stdout)
    except ValueError as err:
        print(f"ci_times: {err} (make exit {proc.returncode}; output in "
              f"{out / f'ci-times-{args.label}.out'})", file=sys.stderr)
        return 1
    if proc.returncode != 0:
        print(f"ci_times: make test exited {proc.returncode}", file=sys.stderr)
        return 1
    doc = {"label": args.label, "commit": commit, "cores": cores, "command": " ".join(command),
           "when": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
           "wall_s": round(wall, 1), **got}
    (out / f"ci-times-{args.label}.json").write_text(json.dumps(doc, indent=1) + "\n")
    (out / f"ci-times-{args.label}.md").write_text(table(doc))
    print(table(doc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
