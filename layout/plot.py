#!/usr/bin/env python3
# Generates doc/mixer_core_layout.png from build/gds/mixer_core.gds (make layout first).

import os
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# drawn bottom to top
LAYERS = [
    ((65, 20), "diff", "#3cb371"),
    ((65, 44), "tap", "#2e8b57"),
    ((66, 20), "poly", "#d03030"),
    ((67, 20), "li", "#9370db"),
    ((68, 20), "met1", "#1e90ff"),
    ((69, 20), "met2", "#ff8c00"),
    ((70, 20), "met3", "#20b2aa"),
    ((89, 44), "capm", "#a0522d"),
    ((71, 20), "met4", "#c71585"),
]


def main(gds, png, zoom=None):
    top = gdstk.read_gds(gds).top_level()[0]
    polygons = top.get_polygons()
    figure, axes = plt.subplots(figsize=(8, 6.4), dpi=90)
    handles = []
    for (layer, datatype), name, colour in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == (layer, datatype)]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor=colour, alpha=0.35, linewidth=0.2))
        handles.append(Patch(facecolor=colour, alpha=0.5, label=name))
    for label in top.get_labels():
        axes.annotate(label.text, label.origin, fontsize=8, ha="center", va="center", weight="bold")
    (x0, y0), (x1, y1) = top.bounding_box()
    if zoom:
        x0, y0, x1, y1 = zoom
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title("mixer_core")
    axes.legend(handles=handles, loc="upper right", fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    zoom = [float(v) for v in sys.argv[3:7]] if len(sys.argv) >= 7 else None
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "mixer_core.gds"),
         sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "mixer_core_layout.png"), zoom)
