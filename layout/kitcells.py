"""Kit devices from Magic's generators, placed and wired with gdstk."""

import math
import os
import shutil
import subprocess

import gdstk

LAYER = {
    "poly": (66, 20),
    "li": (67, 20),
    "met1": (68, 20),
    "met2": (69, 20),
    "met3": (70, 20),
    "met4": (71, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["li", "met1", "met2", "met3", "met4"]

# cut layer, size and spacing between each metal and the one above
CUT = {
    "li": ((67, 44), 0.17, 0.19),
    "met1": ((68, 44), 0.15, 0.17),
    "met2": ((69, 44), 0.20, 0.20),
    "met3": ((70, 44), 0.20, 0.20),
}

GRID = 0.005
RESISTOR_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# device generators

def nfet(w, l, nf, **keys):
    return "sky130_fd_pr__nfet_01v8", {"w": w, "l": l, "nf": nf, **keys}


def pfet(w, l, nf, **keys):
    return "sky130_fd_pr__pfet_01v8", {"w": w, "l": l, "nf": nf, **keys}


def nfet_lvt(w, l, nf, **keys):
    return "sky130_fd_pr__nfet_01v8_lvt", {"w": w, "l": l, "nf": nf, **keys}


def pfet_lvt(w, l, nf, **keys):
    return "sky130_fd_pr__pfet_01v8_lvt", {"w": w, "l": l, "nf": nf, **keys}


def res_high_po(w, l):
    if w not in RESISTOR_WIDTHS:
        raise ValueError(f"res_high_po has no generator for w = {w}")
    return f"sky130_fd_pr__res_high_po_{RESISTOR_WIDTHS[w]}", {"l": l}


def cap_mim(w, l):
    return "sky130_fd_pr__cap_mim_m3_1", {"w": w, "l": l}


GEN_TCL = """proc make {name generator keys} {
    load $name -force
    box 0 0 0 0
    set p [sky130::${generator}_defaults]
    foreach {k v} $keys { dict set p $k $v }
    magic::gencell sky130::$generator ${name}_dev {*}$p
    save $name
    gds write $name.gds
}
"""


def generate(devices, folder):
    """Runs Magic's generators once for every device; returns its cell, centred as generated."""
    # Magic reloads a stale .mag of the same name and then cannot write its GDS
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    lines = [GEN_TCL]
    for name, (generator, keys) in devices.items():
        pairs = " ".join(f"{key} {value}" for key, value in keys.items())
        lines.append(f"make {name} {generator} {{{pairs}}}")
    lines.append("quit -noprompt")
    with open(os.path.join(folder, "gen.tcl"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("PDK_ROOT is not set; Magic's generators come from the sky130A kit under it")
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    with open(os.path.join(folder, "gen.log"), "w") as log:
        subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "gen.tcl"],
            cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True,
        )

    # equal keys give equal cell names, so one copy of each is kept
    cells, by_name = {}, {}
    for name in devices:
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.exists(path):
            raise RuntimeError(f"Magic wrote no {path}; see {folder}/gen.log")
        device = gdstk.read_gds(path).top_level()[0].references[0].cell
        cells[name] = by_name.setdefault(device.name, device)
    return cells


# geometry of generated devices

def layer_box(cell, layer):
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYER[layer]]
    if not boxes:
        raise ValueError(f"{cell.name} has nothing on {layer}")
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def layer_boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == LAYER[layer]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


def resistor_terminals(cell):
    """The two met1 contact heads of a straight resistor, bottom first."""
    heads = sorted(layer_boxes(cell, "met1"), key=lambda b: b[1])
    if len(heads) != 2:
        raise ValueError(f"{cell.name}: expected two met1 heads, found {len(heads)}")
    return heads


def mim_parts(cell):
    """Bottom plate (met3), top plate (largest met4) and the bottom plate's met4 strip."""
    plates = sorted(layer_boxes(cell, "met4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    if len(plates) != 2:
        raise ValueError(f"{cell.name}: expected a top plate and a strip on met4")
    return layer_box(cell, "met3"), plates[1], plates[0]


def shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


class Drawing:
    """One gdstk cell under construction."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer_number, datatype=datatype))

    def cuts(self, lower, box, margin=0.1):
        """An array of cuts from lower to the metal above, inside box less margin."""
        (layer_number, datatype), size, space = CUT[lower]
        margin_x, margin_y = margin if isinstance(margin, tuple) else (margin, margin)
        x0, y0, x1, y1 = box
        count_x = math.floor((x1 - x0 - 2 * margin_x + space) / (size + space) + 1e-6)
        count_y = math.floor((y1 - y0 - 2 * margin_y + space) / (size + space) + 1e-6)
        if count_x < 1 or count_y < 1:
            raise ValueError(f"no room for a {lower} cut in {box}")
        start_x = snap((x0 + x1 - count_x * size - (count_x - 1) * space) / 2)
        start_y = snap((y0 + y1 - count_y * size - (count_y - 1) * space) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = snap(start_x + i * (size + space))
                y = snap(start_y + j * (size + space))
                self.cell.add(gdstk.rectangle((x, y), (snap(x + size), snap(y + size)),
                                              layer=layer_number, datatype=datatype))

    def stack(self, lower, upper, box, margin=0.1):
        """Pads on every metal from lower to upper over box, with cuts between them."""
        first, last = METALS.index(lower), METALS.index(upper)
        for metal in METALS[first:last + 1]:
            self.rect(metal, *box)
        for metal in METALS[first:last]:
            self.cuts(metal, box, margin)

    def place(self, device, x, y, mirror=False):
        """A device or sub-drawing with its origin at (x, y), mirrored left to right if asked."""
        if mirror:
            reference = gdstk.Reference(device, (snap(x), snap(y)), rotation=math.pi, x_reflection=True)
        else:
            reference = gdstk.Reference(device, (snap(x), snap(y)))
        self.cell.add(reference)
        return reference

    def label(self, metal, text, x, y):
        layer_number, texttype = LABEL[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


def write(top, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)
