"""Run folders and all-or-nothing result files.

Every flow step works in a scratch folder of its own under build/<cell>/, so that independent
steps can run at the same time; the next run of that step empties it. Results are published apart
from the scratch folders, each written to a temporary name beside its target and renamed into
place only when the run completes: a failed run leaves the last good result as it was.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from .errors import RainvError, UsageError

def build_root() -> Path:
    """Where run folders and build output go: $RAINV_BUILD, else ./build."""
    return Path(os.environ.get("RAINV_BUILD", "build"))


def run_dir(cell: str, step: str) -> Path:
    """A fresh, empty scratch folder build/<cell>/<step>/ (an earlier one of that step is removed;
    results are never kept in it)."""
    path = build_root() / cell / step
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path.resolve()


def check_writable(path: Path | str) -> Path:
    """Fail before any work starts when a result could not be written to `path`."""
    path = Path(path)
    if path.is_dir():
        raise UsageError(f"cannot write {path}: it is a folder")
    probe = path.parent
    while not probe.exists() and probe != probe.parent:
        probe = probe.parent
    if not probe.is_dir():
        raise UsageError(f"cannot write {path}: {probe} is not a folder")
    try:
        fd, tmp = tempfile.mkstemp(dir=probe, prefix=".rainv-probe-")
        os.close(fd)
        os.unlink(tmp)
    except OSError as exc:
        raise UsageError(f"cannot write {path}: {probe}: {exc.strerror}") from None
    if path.exists() and not os.access(path, os.W_OK):
        raise UsageError(f"cannot write {path}: the file is read-only")
    return path


def write_atomic(path: Path | str, text: str | bytes) -> Path:
    """Write `text` to `path` in one rename: readers see the old file or the whole new one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    mode = "wb" if isinstance(text, bytes) else "w"
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".part")
    try:
        with os.fdopen(fd, mode) as handle:
            handle.write(text)
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(tmp, 0o666 & ~umask)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


def run_tool(args: list[str], cwd: Path, log: str, what: str, timeout: int | None = None,
             env: dict | None = None) -> subprocess.CompletedProcess:
    """Run a tool in its run folder, output to `log` there; a non-zero exit is a RainvError."""
    from .pdk import need_tool

    need_tool(args[0])
    Path(cwd).mkdir(parents=True, exist_ok=True)
    log_path = Path(cwd) / log
    with open(log_path, "w") as out:
        proc = subprocess.run(args, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, timeout=timeout, env=env)
    if proc.returncode != 0:
        tail = log_path.read_text(errors="replace").strip().splitlines()[-1:] or [""]
        raise RainvError(f"{what} failed (exit {proc.returncode}), see {log_path}: {tail[0][:200]}")
    return proc
