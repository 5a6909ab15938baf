"""rainv's own layout rule check: the guard taps of every device group.

The inv6 layout guards each device row with a closed tap ring of its own well type: p+ round the
nfets tied to vss, n+ round the pfets tied to vdd. The foundry decks check latch-up distances only
where a tap exists; these rules check that the guard is there:

  guard.<p|n>.present    the group has a tap of its own well type
  guard.<p|n>.continuous the tap is one piece (a ring not cut open)
  guard.<p|n>.covers     every device of the group lies within the tap's span along the row
  guard.<p|n>.tied       the tap carries contacts (licon, mcon) up to a met1 shape that holds the
                         supply's pin (vss for p, vdd for n)

`check(gds, top)` returns the violations, each a line naming the rule and the place; the sign-off
gate is their count against LRC_LIMIT (0), through the DRC count gate (drc.passes).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ..layout import shapes
from ..pdk import layers as L

LRC_LIMIT = 0
GROUPS = {"p": ("nfet", "vss"), "n": ("pfet", "vdd")}


def _labels(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> dict[str, list]:
    out: dict[str, list] = {}
    for name, point in shapes.texts(layout, cell, layer):
        out.setdefault(name, []).append(point)
    return out


def _um(value: int, dbu: float) -> str:
    return f"{value * dbu:.3f}"


def check(gds: str | Path, top: str) -> list[str]:
    """The violations of the guard rules in `top` of `gds` (empty when clean)."""
    layout, cell = shapes.load(gds, top)
    dbu = layout.dbu
    r = {name: shapes.region(layout, cell, layer) for name, layer in (
        ("diff", L.DIFF), ("tap", L.TAP), ("nwell", L.NWELL), ("poly", L.POLY),
        ("nsdm", L.NSDM), ("psdm", L.PSDM), ("licon", L.LICON), ("li", L.LI),
        ("mcon", L.MCON), ("met1", L.MET1))}
    pins = _labels(layout, cell, L.MET1_LABEL)
    gates = {"p": (r["poly"] & r["diff"] & r["nsdm"]) - r["nwell"],     # nfets
             "n": r["poly"] & r["diff"] & r["psdm"] & r["nwell"]}        # pfets
    taps = {"p": (r["tap"] & r["psdm"]) - r["nwell"], "n": r["tap"] & r["nsdm"] & r["nwell"]}
    found: list[str] = []
    for kind, (devices, supply) in GROUPS.items():
        g, t = gates[kind], taps[kind]
        if g.is_empty():
            continue
        box = g.bbox()
        where = f"{devices}s at x {_um(box.left, dbu)}..{_um(box.right, dbu)} um"
        if t.is_empty():
            found.append(f"guard.{kind}.present: no {kind}+ tap guards the {where}")
            continue
        pieces = list(t.each())
        if len(pieces) > 1:
            xs = sorted(p.bbox().right for p in pieces)[:-1]
            found.append(f"guard.{kind}.continuous: the {kind}+ tap is cut open "
                         f"({len(pieces)} pieces, a gap at x {_um(xs[0], dbu)} um)")
        span = t.bbox()
        for poly in g.each():
            b = poly.bbox()
            if b.left < span.left or b.right > span.right:
                article = "an" if devices.startswith("n") else "a"
                found.append(f"guard.{kind}.covers: {article} {devices} gate at "
                             f"x {_um(b.left, dbu)} um lies outside its {kind}+ tap "
                             f"({_um(span.left, dbu)}..{_um(span.right, dbu)} um)")
        contacted = (t & r["licon"]).count() > 0
        strapped = r["met1"].interacting(r["mcon"] & r["li"].interacting(t & r["licon"]))
        pin_points = pins.get(supply, [])
        tied = contacted and any(strapped.interacting(db.Region(db.Box(p, p).enlarged(1, 1)))
                                 .count() for p in pin_points)
        if not tied:
            found.append(f"guard.{kind}.tied: the {kind}+ tap under the {where} does not reach "
                         f"the {supply} pin through licon, li1, mcon and met1")
    return found
