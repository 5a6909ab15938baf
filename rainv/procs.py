"""The tool processes rainv starts (ngspice, Magic, Netgen, KLayout, xschem), and how a run ends
when it is told to stop.

Every child starts through `popen` (or `run`), in a process group of its own, and is known here
until it is waited for. SIGTERM (what `timeout` and job schedulers send), SIGINT (Ctrl-C, or a
`kill -INT` of rainv's own PID) and SIGHUP end every child group at once, refuse any process a
worker thread would start after them, and end rainv with 128 + the signal's number (143, 130,
129) before anything is published: the last good result stays as it was.
"""
from __future__ import annotations

import os
import signal
import subprocess
import threading
from contextlib import contextmanager

from .errors import RainvError

SIGNALS = (signal.SIGTERM, signal.SIGINT, signal.SIGHUP)

_live: dict[int, subprocess.Popen] = {}
_live_lock = threading.Lock()
_stopped: list[int] = []        # the signal that stopped this run (empty while it runs)


class Interrupted(RainvError):
    """The run was told to stop by a signal: exit 128 + its number, nothing published."""

    def __init__(self, signum: int):
        self.signum = signum
        self.exit_code = 128 + signum
        super().__init__(f"stopped by {signal.Signals(signum).name}: every tool process ended, "
                         "nothing published (the last good result stands)")


def check() -> None:
    """Raise Interrupted where the run has been told to stop (a worker about to start work)."""
    if _stopped:
        raise Interrupted(_stopped[0])


def _kill(proc: subprocess.Popen) -> None:
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass


def popen(args: list[str], **kwargs) -> subprocess.Popen:
    """subprocess.Popen in a process group of its own, known until `wait`; refused once the run
    has been told to stop. The tool is looked up by rainv's one lookup, pdk.find_tool (Netgen as
    `netgen` or, where that is absent, `netgen-lvs`)."""
    from .pdk import find_tool

    check()
    env = kwargs.get("env")
    found = find_tool(args[0], path=env.get("PATH") if env else None)
    args = [found or args[0], *args[1:]]
    proc = subprocess.Popen(args, start_new_session=True, **kwargs)
    try:
        with _live_lock:
            _live[proc.pid] = proc
        # a signal handled between the check above and the entry: the handler did not see it
        check()
    except BaseException:
        _kill(proc)
        proc.wait()
        with _live_lock:
            _live.pop(proc.pid, None)
        raise
    return proc


def wait(proc: subprocess.Popen) -> int:
    """Wait for a child of `popen`; it is then forgotten."""
    try:
        return proc.wait()
    finally:
        if proc.poll() is None:
            _kill(proc)
            proc.wait()
        with _live_lock:
            _live.pop(proc.pid, None)


def end(proc: subprocess.Popen) -> None:
    """End a child of `popen` now (its whole process group) where it still runs; forget it."""
    if proc.poll() is None:
        _kill(proc)
    wait(proc)


def run(args: list[str], **kwargs) -> int:
    """Start a child with `popen` and wait for it; its exit code."""
    return wait(popen(args, **kwargs))


def _handler(signum, frame) -> None:
    # No lock here: the main thread may hold it. A child entered after this snapshot sees the
    # flag in popen's second check and ends itself.
    if not _stopped:
        _stopped.append(signum)
    for proc in list(_live.values()):
        _kill(proc)
    raise Interrupted(signum)


@contextmanager
def signals_handled():
    """Within: SIGTERM, SIGINT and SIGHUP stop the run as the module docstring says (main
    thread only; elsewhere a no-op). The previous handlers come back after."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    before = {sig: signal.signal(sig, _handler) for sig in SIGNALS}
    _stopped.clear()
    try:
        yield
    finally:
        for sig, old in before.items():
            signal.signal(sig, old)


@contextmanager
def signals_held():
    """Within: SIGTERM, SIGINT and SIGHUP wait (delivered when it ends), so that a short step,
    the renames that publish a result, happens whole or not at all."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    old = signal.pthread_sigmask(signal.SIG_BLOCK, SIGNALS)
    try:
        yield
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, old)
