import os
import shutil
from pathlib import Path

import klayout.db as db
import numpy as np

from rainv import pdk

HERE = Path(__file__).parent
CASES = HERE / "cases"
FIXTURES = HERE / "fixtures"
ROOT = HERE.parent


def rainv(*args, env=None, cwd=None):
    """`python -m rainv ARGS` from the project (or `cwd`), its environment plus `env`."""
    import subprocess
    import sys

    return subprocess.run([sys.executable, "-m", "rainv", *args], capture_output=True, text=True,
                          env={**os.environ, **(env or {})}, cwd=cwd or ROOT)


def counting_path(tmp_path) -> tuple[dict, object]:
    """A PATH whose `ngspice` logs each start (its folder) to a file, then runs the real one."""
    real = shutil.which("ngspice")
    shim = tmp_path / "shim"
    shim.mkdir()
    count = tmp_path / "ngspice.starts"
    (shim / "ngspice").write_text(f'#!/bin/sh\necho "$PWD" >> "{count}"\nexec "{real}" "$@"\n')
    (shim / "ngspice").chmod(0o755)
    return {"PATH": f"{shim}:{os.environ['PATH']}"}, count


def recording_path(tmp_path, tools=("ngspice", "magic", "netgen", "klayout", "xschem"),
                   broken=(), system: bool = True) -> tuple[dict, Path]:
    """A PATH whose EDA tools are only these, each a wrapper that appends its PID to a file of
    its own (tmp_path/pids/<tool>) and becomes the real tool (exec keeps the PID); a tool in
    `broken` exits 1 at once instead. With `system`, /usr/bin and /bin follow (what the tools'
    own scripts call; KLayout is there too, behind its wrapper). Returns the env and the folder
    of the PID files."""
    shim, pids = tmp_path / "shim", tmp_path / "pids"
    shim.mkdir()
    pids.mkdir()
    for tool in tools:
        real = pdk.find_tool(tool)        # rainv's lookup: Netgen may be netgen-lvs
        body = "exit 1" if tool in broken else f'exec "{real}" "$@"'
        (shim / tool).write_text(f'#!/bin/sh\necho $$ >> "{pids / tool}"\n{body}\n')
        (shim / tool).chmod(0o755)
    return {"PATH": f"{shim}:/usr/bin:/bin" if system else str(shim)}, pids


def recorded(pids: Path) -> dict[str, list[int]]:
    """tool -> the PIDs its wrapper recorded (recording_path)."""
    return {f.name: [int(x) for x in f.read_text().split()] for f in pids.iterdir()}


def alive(pid: int) -> bool:
    """Whether process `pid` still runs (a zombie waiting to be reaped does not)."""
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (OSError, IndexError):
        return False
    return state not in ("Z", "X")


def published(root: Path, *more: Path) -> dict[str, str]:
    """sha256 of every published result under a build root (the files at its top and at the top
    of each cell's folder; not the run folders, caches or locks) and of the files `more`."""
    import hashlib

    files = [p for p in Path(root).glob("*") if p.is_file()] + \
        [p for p in Path(root).glob("*/*") if p.is_file() and not p.parent.name.startswith(".")]
    files += [Path(m) for m in more if Path(m).is_file() or Path(m).is_symlink()]
    out = {}
    for f in files:
        if f.is_symlink():
            out[str(f)] = "link -> " + os.readlink(f)
        else:
            out[str(f)] = hashlib.sha256(f.read_bytes()).hexdigest()
    return out


def guarded_group(cell: db.Cell, kind: str, w: float, l: float, nf: int, x0: int,
                  y0: int) -> db.Box:
    """A guarded device group drawn with rainv's device primitives (rainv.layout.devices): an
    nf-finger MOS, a dummy at each end tied to the ring, a guard ring of the group's own well
    around them (and, for pfets, their nwell). Returns the structure's bounding box (nm); the
    tests hold it against both DRC decks."""
    from rainv.layout import devices as D
    from rainv.layout import prims
    from rainv.pdk import layers as L
    from rainv.pdk import rules as R

    gap = prims.nm(R.DIFFTAP_SPACE) + prims.snap_up(prims.nm(0.3))
    # place the three devices in a row at y0, then the ring around their diffusion
    probe = db.Layout()
    probe.dbu = prims.DBU
    pc = probe.create_cell("probe")
    one = D.finger_mos(pc, kind, w, l, 1, 0, 0).diff.width()
    main = D.finger_mos(pc, kind, w, l, nf, 0, 0)
    ext = main.bbox
    left_room = main.diff.left - ext.left          # the gate contact sticks out on the left
    xa = x0 + left_room
    xm = xa + one + gap + left_room
    xb = xm + main.diff.width() + gap + left_room
    inside = db.Box(xa - left_room, y0 + (ext.bottom - main.diff.bottom),
                    xb + one, y0 + (ext.top - main.diff.bottom))
    ring = D.guard_ring(cell, "p" if kind == "n" else "n", inside)
    tie = ring.outer
    bottom_side = db.Box(tie.left, tie.bottom, tie.right, ring.inner.bottom)
    D.dummy(cell, kind, w, l, xa, y0, bottom_side)
    D.finger_mos(cell, kind, w, l, nf, xm, y0)
    D.dummy(cell, kind, w, l, xb, y0, bottom_side)
    if kind == "p":
        enc = max(prims.nm(R.NWELL_ENC_PDIFF), prims.nm(R.NWELL_ENC_NTAP))
        prims.rect(cell, L.NWELL, tie.left - enc, tie.bottom - enc, tie.right + enc, tie.top + enc)
    return tie


#: Four values of mean 0 and sample standard deviation (ddof 1) 1.
_Z = np.array([-3.0, -1.0, 1.0, 3.0]) / np.std([-3.0, -1.0, 1.0, 3.0], ddof=1)

#: Monte Carlo readings (rainv.mc: a row's 3-sigma side) comfortably inside every row's limit,
#: and the sigma each figure is given.
MC_READINGS = {"gmd_uS": 127.4, "idd_uA": 103.0, "cmrr_dB": 30.0, "a0_dB": 26.1,
               "thd_pct": 0.35, "f1deg_MHz": 135.0, "cm_open_mV": 20.0, "startup_us": 3.0,
               "startup_ends_us": 8.0, "cm_pm_deg": 60.0, "headroom_mV": 120.0}
MC_SIGMA = {"idd_uA": 1.0, "a0_dB": 0.3, "thd_pct": 0.05, "f1deg_MHz": 5.0, "cm_open_mV": 3.0,
            "startup_us": 0.2, "startup_ends_us": 0.5, "cm_pm_deg": 2.0, "headroom_mV": 10.0}


def mc_runs(gmd_sigma_pct: float = 3.0, vocm_3s_mV: float = 60.0, **readings) -> list[dict]:
    """Four Monte Carlo runs (rainv.mc's per-run rows) whose Monte Carlo figures are the ones
    given: the matching rows `gmd_sigma_pct` (GMD's sigma over its mean) and `vocm_3s_mV` (the
    loaded output common-mode offset, of mean 0 and sigma a third of it), and the reading of each
    binding row (MC_READINGS where not given): mean -+ 3 sigma of a symmetric, normal-looking
    set; for CMRR the mean GMD over |GCM| at its mean + 3 sigma."""
    from rainv import mc
    from rainv import spec as specmod

    spec = specmod.load(ROOT / "spec" / "gm100u.toml")
    want = {**MC_READINGS, **readings}
    pct = gmd_sigma_pct / 100
    gmd_mean = want["gmd_uS"] / (1 - 3 * pct)
    gmd = gmd_mean * (1 + pct * _Z)
    gcm_3s = gmd_mean / 10 ** (want["cmrr_dB"] / 20)        # mean + 3 sigma of |GCM|
    gcm = gcm_3s / 2 + gcm_3s / 6 * _Z                        # sigma a sixth, mean a half
    rows = []
    for k, z in enumerate(_Z):
        row = {"run": k, "seed": k + 1, **dict.fromkeys(mc.FIGS + mc.FILTER_FIGS, 1.0),
               "vcm_V": 0.7, "na": [], "notes": {}, "thd_corrected": False, "off_condition": [],
               "gmd_uS": float(gmd[k]), "gcm_uS": float(gcm[k]),
               "cmrr_dB": 20 * float(np.log10(gmd[k] / gcm[k])),
               "vocm_load_mV": vocm_3s_mV / 3 * z}
        for key, sigma in MC_SIGMA.items():
            side = -3 if spec.row(key).sense == "min" else 3    # mean - 3 sigma for a min row
            row[key] = want[key] - side * sigma + sigma * z
        rows.append(row)
    return rows


def unaccounted(named: dict[str, tuple[str, ...]], entries: list) -> list[str]:
    """A name the project gives (kind -> names) that is neither built (rainv.unbuilt.exists) nor
    listed in the unmet list's second part (`entries`)."""
    from rainv import unbuilt

    listed = {(e.kind, e.name) for e in entries}
    return [f"{kind} {name} is named but neither built nor listed in spec/unmet.toml"
            for kind, names in named.items() for name in names
            if (kind, name) not in listed and not unbuilt.exists(kind, name)]
