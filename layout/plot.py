# Generates doc/CELL_layout.png from build/gds/CELL.gds (make layout first); CELL is mixer_core by default.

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


def draw(axes, polygons, labels, window, title):
    handles = []
    for (layer, datatype), name, colour in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == (layer, datatype)]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor=colour, alpha=0.35, linewidth=0.2))
        handles.append(Patch(facecolor=colour, alpha=0.5, label=name))
    x0, y0, x1, y1 = window
    for label in labels:
        if x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1:
            axes.annotate(label.text, label.origin, fontsize=8, ha="center", va="center", weight="bold")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(title, fontsize=10)
    return handles


# a close-up of each cell beside the whole: window in um and its title
CLOSE_UP = {
    "mixer_core": ((-9, -6, 9, 6), "switch row at the axis (g1 and g2 tracks cross)"),
    "lo_splitter": ((-92, -14, -38, 26), "phase a: driver, ladder, pair transistor xmda, gate bias"),
}


def main(cell):
    gds = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    png = os.path.join(ROOT, "doc", f"{cell}_layout.png")
    top = [c for c in gdstk.read_gds(gds).top_level() if c.name == cell][0]
    polygons, labels = top.get_polygons(), top.get_labels()
    (x0, y0), (x1, y1) = top.bounding_box()
    figure, (whole, centre) = plt.subplots(1, 2, figsize=(11, 4.6), dpi=80,
                                           gridspec_kw={"width_ratios": [1.5, 1]})
    handles = draw(whole, polygons, labels, (x0 - 1, y0 - 1, x1 + 1, y1 + 1), cell)
    window, title = CLOSE_UP[cell]
    draw(centre, polygons, labels, window, title)
    whole.set_ylabel("um")
    whole.legend(handles=handles, loc="upper right", fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "mixer_core")
