"""A PNG picture of a layout, drawn from its GDS with matplotlib: wells, diffusion, poly, li1 and
the metals, each a translucent colour, with the pin names."""
from __future__ import annotations

from pathlib import Path

from ..benches.plots import png_bytes
from ..pdk import layers as L
from . import shapes

# (layer, colour, alpha), bottom to top
STACK = ((L.NWELL, "#c8c8ff", 0.35), (L.DIFF, "#3cb43c", 0.55), (L.TAP, "#2a7f2a", 0.55),
         (L.POLY, "#d23c3c", 0.6), (L.LI, "#8c5ab4", 0.35), (L.MET1, "#3c78d2", 0.30),
         (L.MET2, "#d2a03c", 0.30), (L.MET3, "#3cc8c8", 0.30))


def png(gds: str | Path, top: str, title: str = "") -> bytes:
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot as plt
    from matplotlib.patches import Polygon

    layout, cell = shapes.load(gds, top)
    dbu = layout.dbu
    box = cell.bbox()
    width, height = box.width() * dbu, box.height() * dbu
    fig, ax = plt.subplots(figsize=(max(6.0, min(16.0, width * 0.6)), max(4.0, min(12.0, height * 0.6))))
    for layer, colour, alpha in STACK:
        region = shapes.region(layout, cell, layer)
        for poly in region.decompose_trapezoids_to_region().each():
            pts = [(p.x * dbu, p.y * dbu) for p in poly.each_point_hull()]
            ax.add_patch(Polygon(pts, closed=True, facecolor=colour, edgecolor=colour,
                                 alpha=alpha, linewidth=0.3))
    for layer in (L.MET1_LABEL, L.MET2_LABEL):
        for name, at in shapes.texts(layout, cell, layer):
            ax.annotate(name, (at.x * dbu, at.y * dbu), fontsize=7, color="black")
    ax.set_xlim(box.left * dbu - 0.5, box.right * dbu + 0.5)
    ax.set_ylim(box.bottom * dbu - 0.5, box.top * dbu + 0.5)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(title or f"{top}: {width:.2f} x {height:.2f} um")
    fig.tight_layout()
    data = png_bytes(fig, dpi=130)
    plt.close(fig)
    return data
