import os
import shutil
from pathlib import Path

import klayout.db as db
import numpy as np

HERE = Path(__file__).parent
CASES = HERE / "cases"
FIXTURES = HERE / "fixtures"
ROOT = HERE.parent


def counting_path(tmp_path) -> tuple[dict, object]:
    """A PATH whose `ngspice` logs each start (its folder) to a file, then runs the real one."""
    real = shutil.which("ngspice")
    shim = tmp_path / "shim"
    shim.mkdir()
    count = tmp_path / "ngspice.starts"
    (shim / "ngspice").write_text(f'#!/bin/sh\necho "$PWD" >> "{count}"\nexec "{real}" "$@"\n')
    (shim / "ngspice").chmod(0o755)
    return {"PATH": f"{shim}:{os.environ['PATH']}"}, count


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


def mc_runs(gmd_sigma_pct: float, vocm_3s_mV: float, gmd_uS: float = 140.0) -> list[dict]:
    """Four Monte Carlo runs (rainv.mc's per-run rows) whose Monte Carlo figures (mc.mc_rows) are
    `gmd_sigma_pct` and `vocm_3s_mV`: GMD spread about its mean, the loaded output common-mode
    offset of mean 0 and sigma a third of `vocm_3s_mV`."""
    from rainv import mc

    rows = []
    for k, z in enumerate(_Z):
        row = {"run": k, "seed": k + 1, **dict.fromkeys(mc.FIGS, 1.0), "vcm_V": 0.7,
               "gcm_uS": 5.0, "cmrr_dB": 29.0,
               "gmd_uS": gmd_uS * (1 + gmd_sigma_pct / 100 * z),
               "vocm_load_mV": vocm_3s_mV / 3 * z}
        rows.append(row)
    return rows
