"""gm/ID tables of sky130_fd_pr__nfet_01v8 and pfet_01v8, and lookups into them.

`build()` characterises each device with ngspice at each (corner, temperature) asked for: one
process a device and point, one thread each, side by side. Inside a process a loop over the
channel lengths re-evaluates the device (`alterparam` + `reset`) and runs one nested DC sweep of
VDS and VGS (VSB = 0). For the pfet the sweep is of -VDS and -VGS and every quantity is stored as a
magnitude, so both devices read alike: VGS and VDS mean |VGS| and |VDS|.

Stored per unit width (devices of each width of WIDTHS, one finger): id (A/um), gm and gds
(S/um), cgg, cgd and cdd (F/um) and vth (V). cgd is the drain-gate capacitance that carries the
gate's signal into the drain, |cdg| + cgdo (the intrinsic transcapacitance and the overlap): the
one that sets the phase of a transconductor's output current.

Tables are cached under the build root, keyed by the kit's model library, the sweep and the
simulator's mode (pdk.SPICEINIT, which every deck runs with), so a second build costs nothing.
`Table.at()` interpolates (`Table.at_many()` at arrays of VGS and VDS in one call): log of id,
gm and gds (they are exponential in weak inversion), linear for the capacitances and vth; log of
W and of L.
"""
from __future__ import annotations

import functools
import hashlib
import itertools
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import pdk
from .errors import RainvError, UsageError
from .runs import build_root, lock, run_tool, write_atomic

DEVICES = {"nfet": pdk.NFET, "pfet": pdk.PFET}
# Channel lengths (um): the kit's bin edges from 0.15 to 2 um and points between them.
LENGTHS = (0.15, 0.18, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.65, 0.8, 1.0, 1.5, 2.0)
# Widths (um): per-unit-width figures still move with W (narrow-width effects and the kit's W
# bins, about 6 % between 3.7 and 5 um), so W is an axis too.
WIDTHS = (1.0, 2.0, 3.0, 5.0, 8.0)
VGS_STEP, VDS_STEP, V_MAX = 0.025, 0.05, 1.95
QUANTITIES = ("id", "gm", "gds", "cgg", "cgd", "cdd", "vth")
LOG = ("id", "gm", "gds")
FLOOR = 1e-30


def sweep() -> dict:
    return {"lengths": list(LENGTHS), "widths": list(WIDTHS), "vgs_step": VGS_STEP,
            "vds_step": VDS_STEP, "v_max": V_MAX, "quantities": list(QUANTITIES)}


def grid(step: float) -> np.ndarray:
    return np.round(np.arange(0, int(round(V_MAX / step)) + 1) * step, 9)


@functools.cache
def _key() -> str:
    lib = pdk.corner_library("tt")
    text = json.dumps(sweep(), sort_keys=True) + str(lib.parent.name) + "|".join(pdk.SPICEINIT)
    return hashlib.sha1(text.encode()).hexdigest()[:12]


def table_path(device: str, corner: str, temp: float) -> Path:
    return build_root() / ".lut" / _key() / f"{device}_{corner}_{temp:g}C.npz"


def _folder(device: str, corner: str, temp: float) -> Path:
    """The run folder of one table's ngspice process."""
    return (build_root() / device / f"lut_{corner}_{temp:g}C").resolve()


def _deck(device: str, corner: str, temp: float) -> str:
    model = DEVICES[device]
    sign = 1 if device == "nfet" else -1
    inst = f"@m.xm1.m{model}"
    ext = pdk.SD_EXT
    saves = " ".join(f"{inst}[{q}]" for q in ("id", "gm", "gds", "cgg", "cdg", "cgdo", "cdd", "vth"))
    # ngspice 45 ends a `.lib` file name at its first space, quoted or not: the library is named
    # relative to the folder the deck runs in, so a build root whose path holds a space never
    # enters the deck.
    lib = os.path.relpath(pdk.corner_library(corner), _folder(device, corner, temp))
    lines = [f"* rainv gm/ID table: {model}, corner {corner}, {temp:g} C",
             f'.lib "{lib}" {pdk.corner_section(corner)}',
             f".param lx={LENGTHS[0]} wx={WIDTHS[0]}",
             "Vg g 0 0", "Vd d 0 0",
             f"XM1 d g 0 0 {model} L={{lx}} W={{wx}} nf=1 ad={{wx*{ext}}} as={{wx*{ext}}} "
             f"pd={{2*(wx+{ext})}} ps={{2*(wx+{ext})}} nrd={{{ext}/wx}} nrs={{{ext}/wx}}",
             ".control", "set num_threads=1", "set filetype=binary", "set appendwrite"]
    for width in WIDTHS:
        for length in LENGTHS:
            # `reset` re-reads the circuit and its options: the temperature comes after it
            lines += [f"alterparam lx={length}", f"alterparam wx={width}", "reset",
                      f"option temp={temp}", f"save {saves}",
                      f"dc vd 0 {sign * V_MAX} {sign * VDS_STEP} vg 0 {sign * V_MAX} {sign * VGS_STEP}",
                      "write table.raw", "destroy all"]
        lines.append(f"echo rainv: lut W={width} done")
    lines += ["echo rainv: done", "quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def _characterise(device: str, corner: str, temp: float) -> Path:
    """One ngspice process: the table of one device at one corner and temperature."""
    from .benches.gm import read_plots

    out = table_path(device, corner, temp)
    folder = _folder(device, corner, temp)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "table.raw").unlink(missing_ok=True)
    (folder / "lut.cir").write_text(_deck(device, corner, temp))
    what = f"gm/ID table of {device} at {corner} {temp:g} C"
    run_tool(pdk.ngspice("lut.cir", folder), cwd=folder, log="ngspice.log", what=what)
    if "rainv: done" not in (folder / "ngspice.log").read_text(errors="replace"):
        raise RainvError(f"{what} stopped early, see {folder / 'ngspice.log'}")
    plots = read_plots(folder / "table.raw")
    if len(plots) != len(LENGTHS) * len(WIDTHS):
        raise RainvError(f"gm/ID table of {device}: {len(plots)} sweeps, not "
                         f"{len(LENGTHS) * len(WIDTHS)}")
    vgs, vds = grid(VGS_STEP), grid(VDS_STEP)
    model = DEVICES[device]
    data = {q: np.empty((len(WIDTHS), len(LENGTHS), len(vds), len(vgs))) for q in QUANTITIES}
    for n, plot in enumerate(plots):
        j, i = divmod(n, len(LENGTHS))
        w = WIDTHS[j]

        def vec(name, kind=""):
            key = f"{kind}(@m.xm1.m{model}[{name}])" if kind else f"@m.xm1.m{model}[{name}]"
            values = np.real(plot[key.lower()])
            if values.size != len(vds) * len(vgs):
                raise RainvError(f"gm/ID table of {device}: sweep of {values.size} points")
            # the DC sweep runs VDS inside VGS: reshape to (VGS, VDS), store as (VDS, VGS)
            return values.reshape(len(vgs), len(vds)).T

        data["id"][j, i] = np.abs(vec("id", "i")) / w
        data["gm"][j, i] = np.abs(vec("gm")) / w
        data["gds"][j, i] = np.abs(vec("gds")) / w
        data["cgg"][j, i] = np.abs(vec("cgg")) / w
        data["cgd"][j, i] = (np.abs(vec("cdg")) + np.abs(vec("cgdo"))) / w
        data["cdd"][j, i] = np.abs(vec("cdd")) / w
        data["vth"][j, i] = np.abs(vec("vth", "v"))
    buf = out.with_suffix(".part.npz")
    out.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(buf, widths=np.array(WIDTHS), lengths=np.array(LENGTHS), vgs=vgs,
                        vds=vds, **data)
    buf.replace(out)
    return out


def build(points: list[tuple[str, float]], jobs: int | None = None, say=None) -> dict:
    """Tables of both devices at each (corner, temperature); cached ones are not rebuilt.
    Returns {"tables": {(device, corner, temp): path}, "built": n, "cached": n, "points": n}."""
    for corner, _ in points:
        pdk.corner_section(corner)
    work = [(d, c, t) for c, t in points for d in DEVICES]
    say = say or (lambda text: print(f"rainv: lut: {text}", file=sys.stderr, flush=True))
    # one builder at a time under a build root: a second run waits, then finds the tables built
    with lock("lut", command="rainv building gm/ID tables", wait=True):
        todo = [w for w in work if not table_path(*w).is_file()]
        say(f"{len(work)} tables, {len(work) - len(todo)} cached, {len(todo)} to build "
            f"({len(WIDTHS)} widths x {len(LENGTHS)} lengths x {len(grid(VDS_STEP))} VDS x "
            f"{len(grid(VGS_STEP))} VGS each)")
        from .benches.gm import default_jobs

        done = 0

        def one(item):
            nonlocal done
            path = _characterise(*item)
            done += 1
            say(f"{item[0]} {item[1]} {item[2]:g} C built ({done}/{len(todo)})")
            return path

        with ThreadPoolExecutor(max_workers=jobs or default_jobs(max(1, len(todo)))) as pool:
            list(pool.map(one, todo))
    per = len(WIDTHS) * len(LENGTHS) * len(grid(VDS_STEP)) * len(grid(VGS_STEP))
    return {"tables": {w: table_path(*w) for w in work}, "built": len(todo),
            "cached": len(work) - len(todo), "points": per * len(todo), "processes": len(todo)}


@dataclass
class Table:
    """One device's table at one corner and temperature."""

    widths: np.ndarray
    lengths: np.ndarray
    vgs: np.ndarray
    vds: np.ndarray
    data: dict
    _interp: dict | None = None

    @classmethod
    def load(cls, path: Path | str) -> "Table":
        path = Path(path)
        if not path.is_file():
            raise UsageError(f"no gm/ID table {path}: run `rainv lut` first")
        with np.load(path) as z:
            return cls(z["widths"], z["lengths"], z["vgs"], z["vds"],
                       {q: z[q] for q in QUANTITIES if q in z})

    def _interpolator(self, q: str, length: float):
        """The grid of q (log of the quantities in LOG) over the table's axes of more than one
        value, those axes, and their indices among (W, L, VDS, VGS); built on first use."""
        if q not in self.data:
            raise RainvError(f"the table holds no {q}")
        if len(self.lengths) > 1 and not self.lengths[0] <= length <= self.lengths[-1]:
            raise RainvError(f"L = {length} um lies outside the table's {self.lengths[0]}.."
                             f"{self.lengths[-1]} um")
        if self._interp is None:
            self._interp = {}
        axes = (np.log(self.widths), np.log(self.lengths), self.vds, self.vgs)
        keep = [k for k, a in enumerate(axes) if len(a) > 1]    # a table of one W or one L
        if q not in self._interp:
            values = np.log(np.maximum(self.data[q], FLOOR)) if q in LOG else self.data[q]
            values = np.ascontiguousarray(values.reshape([len(axes[k]) for k in keep]),
                                          dtype=float)      # C order: _linear's flat indices
            self._interp[q] = (values, [np.asarray(axes[k], dtype=float) for k in keep])
        return self._interp[q], keep

    @staticmethod
    def _linear(values: np.ndarray, axes: list, cols: list) -> np.ndarray:
        """Multilinear interpolation of `values` on the grid `axes` at the points `cols` (one
        array a axis), extrapolated linearly beyond an axis's ends from its end cells. Each
        axis: the cell i with axis[i] <= x < axis[i + 1] (the last cell at and past the end,
        the first before the start), the fraction t of the way across it; the value is the sum
        over the cell's corners of the corner's value times the product of its weights (1 - t
        at the cell's lower side, t at its upper), corners added one after another in
        lexicographic order, each axis's lower side first. That is the order and the arithmetic
        of scipy's RegularGridInterpolator (method "linear"), which this replaces for speed: the
        hand analyses read the tables a few points at a time, where scipy's checks and set-up
        cost far more than the sum (tests/test_size.py holds the two equal)."""
        values = np.ascontiguousarray(values)
        corners = np.array(list(itertools.product((0, 1), repeat=len(axes))))
        base, weight = 0, 1.0
        for d, (axis, x) in enumerate(zip(axes, cols)):
            i = np.clip(np.searchsorted(axis, x, side="right") - 1, 0, len(axis) - 2)
            t = (x - axis[i]) / (axis[i + 1] - axis[i])
            stride = values.strides[d] // values.itemsize
            base = base + (i + corners[:, d, None]) * stride
            weight = weight * np.where(corners[:, d, None] == 1, t, 1 - t)
        terms = values.ravel()[base] * weight
        value = terms[0]
        for term in terms[1:]:
            value = value + term
        return value

    def at(self, q: str, length: float, vgs: float, vds: float, width: float = 1.0) -> float:
        """Quantity q of a device W wide (um) and L long at |VGS|, |VDS|: per-width value x W
        (per-width figures held at the table's widest and narrowest)."""
        return float(self.at_many(q, length, [vgs], [vds], width)[0])

    def at_many(self, q: str, length: float, vgs, vds=None, width: float = 1.0) -> np.ndarray:
        """`at` of one device at each of the |VGS| in `vgs` and |VDS| in `vds` (VGS where not
        given; flattened): one interpolation call for them all."""
        (grid, axes), keep = self._interpolator(q, length)
        vgs = np.clip(np.asarray(vgs, dtype=float).ravel(), 0.0, V_MAX)
        vds = vgs if vds is None else np.clip(np.broadcast_to(np.asarray(vds, dtype=float),
                                                              vgs.shape).ravel(), 0.0, V_MAX)
        wf = min(max(width, self.widths[0]), self.widths[-1])
        cols = [np.full(vgs.size, math.log(wf)), np.full(vgs.size, math.log(length)), vds, vgs]
        values = self._linear(grid, axes, [cols[k] for k in keep])
        values = np.exp(values) if q in LOG else values
        return values * (width if q != "vth" else 1.0)

    @classmethod
    def from_csv(cls, path: Path | str, width: float, length: float) -> "Table":
        """A table of one W and one L from a CSV with columns vds, vgs and the quantities
        (per unit width), as tests/cases holds one."""
        rows = np.genfromtxt(path, delimiter=",", names=True)
        vds, vgs = np.unique(rows["vds"]), np.unique(rows["vgs"])
        data = {}
        for q in QUANTITIES:
            grid_ = np.full((len(vds), len(vgs)), np.nan)
            grid_[np.searchsorted(vds, rows["vds"]), np.searchsorted(vgs, rows["vgs"])] = rows[q]
            if np.isnan(grid_).any():
                raise RainvError(f"{path}: the table is not a full VDS x VGS grid")
            data[q] = grid_[None, None]
        return cls(np.array([width]), np.array([length]), vgs, vds, data)

    def to_csv(self, path: Path | str, wi: int, li: int, every_vgs: int = 1,
               every_vds: int = 1) -> None:
        """One W and one L of the table as CSV (per unit width), thinned by the steps given."""
        lines = ["vds,vgs," + ",".join(QUANTITIES)]
        for i in range(0, len(self.vds), every_vds):
            for j in range(0, len(self.vgs), every_vgs):
                vals = ",".join(f"{self.data[q][wi, li, i, j]:.6e}" for q in QUANTITIES)
                lines.append(f"{self.vds[i]:g},{self.vgs[j]:g},{vals}")
        write_atomic(path, "\n".join(lines) + "\n")

def tables(points: list[tuple[str, float]]) -> dict:
    """{(device, corner, temp): Table} of tables already built."""
    return {(d, c, t): Table.load(table_path(d, c, t)) for c, t in points for d in DEVICES}
