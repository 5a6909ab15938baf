"""Run folders, the inputs rainv reads, the results it publishes, and one run a cell at a time.

Every flow step works in a scratch folder of its own under build/<cell>/, so that independent
steps can run at the same time; the next run of that step empties it. Results are published apart
from the scratch folders, all of a command's files at once when it completes (`Publication`):
each is written to a temporary name beside its target, then all are renamed into place with
signals held, so a failed, killed or stopped run leaves the last good result as it was. A command
that publishes into a cell's folder holds that cell's lock (`lock`) for the whole run: a second
run of the same cell and build root refuses at once, in one line, rather than interleave.

Every file a user names is read through `read_input` (size cap, text only, any OS or decoding
error one line) and every output path is held by `check_output` before any work starts.
"""
from __future__ import annotations

import fcntl
import os
import shutil
import stat
import subprocess
import sys
import tempfile
from contextlib import ExitStack, contextmanager
from pathlib import Path

from . import procs
from .errors import RainvError, UsageError

# The most a file rainv reads may hold, by what it is (bytes): a spec or an unmet list is a page
# of text, a netlist an extracted cell with its parasitics.
INPUT_CAP = {"spec": 1 << 20, "unmet list": 1 << 20, "netlist": 64 << 20}


class Busy(RainvError):
    """Another rainv run holds the lock of this cell and build root (exit 3: nothing ran)."""


def build_root() -> Path:
    """Where run folders and build output go: $RAINV_BUILD, else ./build (absolute)."""
    value = os.environ.get("RAINV_BUILD")
    if value is not None and not value.strip():
        raise UsageError("RAINV_BUILD is set but empty: name a folder, or unset it for ./build")
    return Path(os.path.abspath(value or "build"))


def _probe(folder: Path) -> None:
    """Make and remove a file in `folder`: an OSError where none can be made there."""
    fd, probe = tempfile.mkstemp(dir=folder, prefix=".rainv-probe-")
    os.close(fd)
    os.unlink(probe)


def check_build_root() -> Path:
    """The build root, made if need be and shown writable before any work starts."""
    root = build_root()
    try:
        root.mkdir(parents=True, exist_ok=True)
        _probe(root)
    except OSError as exc:
        raise UsageError(f"cannot use build root {root}: {exc.strerror or exc}") from None
    return root


def run_dir(cell: str, step: str) -> Path:
    """A fresh, empty scratch folder build/<cell>/<step>/ (an earlier one of that step is removed;
    results are never kept in it)."""
    path = build_root() / cell / step
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path.resolve()


def read_input(path: Path | str, what: str) -> str:
    """The text of a file the user names (`what`: a key of INPUT_CAP), or one UsageError line:
    missing, a folder, not a regular file, unreadable, larger than its cap, binary or not UTF-8."""
    path = Path(path)
    cap = INPUT_CAP[what]
    bad = f"cannot read {what} {path}"
    try:
        mode = os.stat(path).st_mode
        if stat.S_ISDIR(mode):
            raise UsageError(f"{bad}: it is a folder")
        if not stat.S_ISREG(mode):
            raise UsageError(f"{bad}: not a regular file (a device, pipe or socket)")
        with open(path, "rb") as handle:
            data = handle.read(cap + 1)
    except OSError as exc:
        raise UsageError(f"{bad}: {exc.strerror or exc}") from None
    if len(data) > cap:
        raise UsageError(f"{bad}: larger than {cap >> 20} MiB, the most a {what} may be")
    if b"\0" in data:
        raise UsageError(f"{bad}: binary, not text")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as exc:
        raise UsageError(f"{bad}: not UTF-8 text (byte {exc.start})") from None


def _same(a: Path, b: Path) -> bool:
    try:
        return os.path.samefile(a, b)
    except OSError:
        return os.path.abspath(a) == os.path.abspath(b)


def check_output(path: Path | str, inputs: dict[str, Path | str] | None = None) -> Path:
    """Fail (UsageError, before any work starts) unless `path` is a regular file or a new path in
    a folder a file can be made in, and names none of the `inputs` (what -> path)."""
    path = Path(path)
    bad = f"cannot write {path}"
    try:
        mode = os.lstat(path).st_mode
    except FileNotFoundError:
        mode = None
    except OSError as exc:
        raise UsageError(f"{bad}: {exc.strerror or exc}") from None
    if mode is not None:
        if stat.S_ISLNK(mode):
            raise UsageError(f"{bad}: it is a symbolic link (give a regular file or a new path)")
        if stat.S_ISDIR(mode):
            raise UsageError(f"{bad}: it is a folder")
        if not stat.S_ISREG(mode):
            raise UsageError(f"{bad}: not a regular file (a device, pipe or socket)")
    for what, given in (inputs or {}).items():
        if given is not None and _same(path, Path(given)):
            raise UsageError(f"{bad}: it is the {what} this command reads")
    probe = path.parent
    try:
        while not probe.exists() and probe != probe.parent:
            probe = probe.parent
        if not probe.is_dir():
            raise UsageError(f"{bad}: {probe} is not a folder")
        _probe(probe)
    except OSError as exc:
        raise UsageError(f"{bad}: {probe}: {exc.strerror or exc}") from None
    if mode is not None and not os.access(path, os.W_OK):
        raise UsageError(f"{bad}: the file is read-only")
    return path


def _part(path: Path, text: str | bytes) -> str:
    """`text` written to a temporary file beside `path`; its name."""
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name[:100]}.", suffix=".part")
    try:
        with os.fdopen(fd, "wb" if isinstance(text, bytes) else "w") as handle:
            handle.write(text)
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(tmp, 0o666 & ~umask)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return tmp


def write_atomic(path: Path | str, text: str | bytes) -> Path:
    """Write `text` to `path` in one rename: readers see the old file or the whole new one (the
    caches under the build root; a command's results go through Publication)."""
    path = Path(path)
    tmp = _part(path, text)
    try:
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


class Publication:
    """The files one command publishes, put in place together by `commit` when it completes."""

    def __init__(self) -> None:
        self.files: dict[Path, str | bytes] = {}

    def add(self, path: Path | str, text: str | bytes) -> None:
        self.files[Path(path)] = text

    def commit(self) -> list[Path]:
        """Every file written beside its target, then all renamed into place with signals held;
        where any write fails, none is published. Says where on stderr; returns the paths."""
        parts: list[tuple[str, Path]] = []
        try:
            for path, text in self.files.items():
                parts.append((_part(path, text), path))
            with procs.signals_held():
                for tmp, path in parts:
                    os.replace(tmp, path)
        except OSError as exc:
            raise RainvError(f"could not publish {exc.filename or ''}: {exc.strerror or exc}; "
                             "nothing published") from None
        finally:
            for tmp, _ in parts:
                Path(tmp).unlink(missing_ok=True)
        say_published(list(self.files))
        return list(self.files)


def say_published(paths: list[Path]) -> None:
    """One line on stderr: where a command published, by folder."""
    folders: dict[Path, list[str]] = {}
    for path in paths:
        folders.setdefault(path.parent, []).append(path.name)
    for folder, names in folders.items():
        print(f"rainv: published in {folder}: {', '.join(names)}", file=sys.stderr, flush=True)


@contextmanager
def lock(*names: str, command: str, wait: bool = False):
    """Hold the locks build/.locks/<name>.lock (a cell's, or a shared cache's) for the block.
    Held by another process: refuse at once with Busy naming its holder, or with `wait`, say so
    in one line and wait for it. The lock ends with the process, however it ends."""
    folder = build_root() / ".locks"
    with ExitStack() as stack:
        for name in sorted(set(names)):
            try:
                folder.mkdir(parents=True, exist_ok=True)
                fd = os.open(folder / f"{name}.lock", os.O_RDWR | os.O_CREAT, 0o666)
            except OSError as exc:
                raise UsageError(f"cannot use build root {build_root()}: "
                                 f"{exc.strerror or exc}") from None
            stack.callback(os.close, fd)
            try:
                fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                holder = os.pread(fd, 400, 0).decode(errors="replace").strip() or "another run"
                where = build_root() / name
                if not wait:
                    raise Busy(f"{where} is in use by {holder}: this run refuses rather than "
                               "interleave with it; run it again when that one has ended") from None
                print(f"rainv: waiting for {holder} to finish with {where}", file=sys.stderr,
                      flush=True)
                fcntl.flock(fd, fcntl.LOCK_EX)
            os.ftruncate(fd, 0)
            os.pwrite(fd, f"`{command}` (pid {os.getpid()})\n".encode(), 0)
        yield


def run_tool(args: list[str], cwd: Path, log: str, what: str,
             env: dict | None = None) -> None:
    """Run a tool in its run folder, output to `log` there; a non-zero exit is a RainvError."""
    from .pdk import need_tool

    need_tool(args[0])
    Path(cwd).mkdir(parents=True, exist_ok=True)
    log_path = Path(cwd) / log
    with open(log_path, "w") as out:
        rc = procs.run(args, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL, env=env)
    if rc != 0:
        tail = log_path.read_text(errors="replace").strip().splitlines()[-1:] or [""]
        raise RainvError(f"{what} failed (exit {rc}), see {log_path}: {tail[0][:200]}")
