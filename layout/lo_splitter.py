#!/usr/bin/env python3
"""Draws lo_splitter into build/gds/lo_splitter.gds."""

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kitcells as kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Device sizes in um, one entry for both phases. Keep spice/lo_splitter.spice in step with
# every change here. Each MOS is drawn as one finger of the schematic's total width.
SIZES = {
    # input MIM and self-biased inverter
    "cin": ("mim", 9.85),          # 200 fF
    "min_n": ("nfet", 2, 0.15),
    "min_p": ("pfet", 6, 0.15),
    "rfb": ("res", 0.35, 49.21),   # R_fb 50 kohm
    # squarer
    "msq_n": ("nfet", 2, 0.15),
    "msq_p": ("pfet", 6, 0.15),
    # inverter path and pass-gate path
    "minv_n": ("nfet", 2, 0.15),
    "minv_p": ("pfet", 6, 0.15),
    "mtg_n": ("nfet", 2, 0.15),
    "mtg_p": ("pfet", 6, 0.15),
    # cross-coupled pair
    "mx_n": ("nfet", 1, 0.15),
    "mx_p": ("pfet", 2, 0.15),
    # square drivers
    "ms_n": ("nfet", 4, 0.15),     # edges under a third of R1 C1 at ss_cold
    "ms_p": ("pfet", 12, 0.15),
    # shaping ladders, coupling MIM and bias resistor
    "r1": ("res", 0.35, 1.04),     # 2 kohm
    "c1": ("mim", 4.85),           # 50 fF
    "r2": ("res", 0.35, 3.05),     # 4 kohm
    "c2": ("mim", 3.39),           # 25 fF
    "r3": ("res", 0.35, 3.05),     # 4 kohm
    "c3": ("mim", 3.01),           # 20 fF
    "cac": ("mim", 8.51),          # 150 fF coupling
    "rbi": ("res", 0.35, 19.10),   # 20 kohm
    # common-mode divider
    "rcm1": ("res", 0.35, 11.08),  # 12 kohm
    "rcm2": ("res", 0.35, 29.14),  # 30 kohm
    "ccm": ("mim", 9.85),          # 200 fF
    # linear output pair, loads and tail
    "md": ("nfet", 10, 0.15),      # linear over the ladder swing
    "rl": ("res", 0.69, 2.03),     # R_L 1.5 kohm
    "mtail": ("nfet", 16, 0.5),    # two in parallel for the schematic's 32/0.5
    "mlim": ("nfet", 18, 0.5),     # four in parallel for 72/0.5
    "mtref": ("nfet", 4, 0.5),
    "rtref": ("res", 0.35, 17.1),  # 18 kohm
    # driver header and its decoupling
    "mhc": ("nfet", 2, 0.5),
    "rhs": ("res", 0.35, 19.1),    # 20 kohm
    "rhg": ("res", 0.35, 54.2),    # 55 kohm
    "mhdr": ("pfet", 16, 0.15),    # three in parallel for 48/0.15
    "clo_dec": ("mim", 22),        # 1 pF
    # loop bias
    "rref": ("res", 0.35, 59.2),   # 60 kohm
    "mref": ("nfet", 4, 1),        # four fingers in the schematic
    # detector taps and followers
    "cd1": ("mim", 3.01),          # 20 fF
    "cd2": ("mim", 3.01),          # 20 fF
    "rd": ("res", 0.35, 49.21),    # 50 kohm
    "mdf": ("nfet", 4, 0.5),
    "cpk": ("mim", 7),             # 100 fF hold
    "mspk": ("nfet", 1, 4),
    # reference follower
    "mdr": ("nfet", 16, 0.5),      # twice the detector followers; four fingers in the schematic
    "crs": ("mim", 7),
    "msrs": ("nfet", 1, 4),
    # integrator OTA and C_int
    "msp": ("nfet", 1, 4),
    "mpb": ("pfet", 2, 1),
    "mpt": ("pfet", 2, 1),
    "mp": ("pfet", 4, 0.5),
    "mn": ("nfet", 1, 2),
    "cint": ("mim", 7),            # C_int 0.1 pF
}

# Channel track of every net, counted down from the top row. Twin nets of the two phases
# share a track, so their wires are mirror images; a and b meet at the axis and take one
# track each. The ladder's input and the pair's gate lie far apart along one track.
TRACKS = {
    # top row's fast nets, nearest the row and a wider pitch apart
    "sqa": 0, "sqb": 0, "ga": 0, "gb": 0, "x0": 1.5, "lo": 1.5, "a": 3, "sb": 4.5, "b": 6, "x1": 7.5,
    # rails, driver supply and common mode
    "vdd_lo": 9, "vdd": 10, "vss": 11, "vcm": 12,
    # outputs, tail and detector
    "lo_p": 13, "lo_n": 13, "tail": 14, "dp": 15, "dn": 15, "bt": 16,
    # Loop. The bias bq keeps pk and trim a track apart, because their coupling acts as a
    # Miller capacitor across the integrator.
    "rs": 17, "pk": 18, "bq": 19, "trim": 20, "tx": 21, "hg": 22, "hs": 23, "oa": 24, "pb": 24,
    "ot": 25,
}

GAP = 1.6           # between device outlines; also a MIM's bottom-plate clearance
LANE = 0.45         # met2 lane beside a device, from its outline
WIRE = 0.26         # met2 escape width
TRACK_WIDTH = 0.4   # met3 channel tracks
TRACK_PITCH = 0.9
CHANNEL_MARGIN = 0.8


def fet(name, size, d, g, s, body=None):
    kind = SIZES[size][0]
    if body is None:
        body = "vdd" if kind == "pfet" else "vss"
    return (name, size, {"d": d, "g": g, "s": s, "b": body})


def fets(name, size, count, d, g, s):
    """One schematic device drawn as count parallel copies, which netgen merges."""
    return [fet(name if i == 0 else f"{name}_{i}", size, d, g, s) for i in range(count)]


def res(name, size, near, far):
    return (name, size, {"n": near, "f": far})


def mim(name, size, top, bottom):
    return (name, size, {"top": top, "bot": bottom})


# functional groups, devices in order from the axis outward

def input_stage():
    return [
        mim("xcin", "cin", "sb", "lo"),
        res("xrfb", "rfb", "sb", "x0"),
        fet("xmin_n", "min_n", "x0", "sb", "vss"),
        fet("xmin_p", "min_p", "x0", "sb", "vdd"),
    ]


def squarer():
    return [
        fet("xmsq_p", "msq_p", "x1", "x0", "vdd"),
        fet("xmsq_n", "msq_n", "x1", "x0", "vss"),
    ]


def path(side):
    if side == "a":
        return [
            fet("xminv_n", "minv_n", "a", "x1", "vss"),
            fet("xminv_p", "minv_p", "a", "x1", "vdd"),
        ]
    return [
        fet("xmtg_n", "mtg_n", "x1", "vdd", "b"),
        fet("xmtg_p", "mtg_p", "x1", "vss", "b"),
    ]


def cross_coupled(side):
    # named by its gate, so xmxb drives a and sits on the a side
    other = "b" if side == "a" else "a"
    return [
        fet(f"xmx{other}_n", "mx_n", side, other, "vss"),
        fet(f"xmx{other}_p", "mx_p", side, other, "vdd"),
    ]


def driver(side):
    return [
        fet(f"xms{side}_n", "ms_n", f"sq{side}", side, "vss"),
        fet(f"xms{side}_p", "ms_p", f"sq{side}", side, "vdd_lo", body="vdd"),
    ]


def ladder(side):
    s = side
    return [
        ("xladder" + s, "ladder", {"in": f"sq{s}", "n1": f"l{s}1", "n2": f"l{s}2", "out": f"l{s}3",
                                   "g": f"g{s}", "vss": "vss"}),
    ]


def gate_bias(side):
    return [res(f"xrbi{side}", "rbi", f"g{side}", "vcm")]


def pair_half(side):
    out = "lo_p" if side == "a" else "lo_n"
    return [fet(f"xmd{side}", "md", out, f"g{side}", "tail")]


def load(side):
    out = "lo_p" if side == "a" else "lo_n"
    return [
        ("port_" + out, "port", {"p": out}),
        res(f"xrl{side}", "rl", out, "vdd"),
    ]


def detector_tap(side):
    out, tap = ("lo_p", "dp") if side == "a" else ("lo_n", "dn")
    return [
        mim(f"xc{tap}1", "cd1", tap, out),
        mim(f"xc{tap}2", "cd2", tap, "vss"),
        res(f"xr{tap}", "rd", tap, "vcm"),
        fet(f"xm{tap}", "mdf", "vdd", tap, "pk"),
    ]


def common_mode():
    return [
        mim("xccm", "ccm", "vcm", "vss"),
        res("xrcm2", "rcm2", "vcm", "vss"),
        res("xrcm1", "rcm1", "vcm", "vdd"),
    ]


def reference_follower():
    return [
        fet("xmdr", "mdr", "vdd", "vcm", "rs"),
        mim("xcrs", "crs", "rs", "vss"),
        fet("xmsrs", "msrs", "rs", "bt", "vss"),
    ]


def loop_bias():
    return [
        res("xrref", "rref", "bt", "vdd"),
        fet("xmref", "mref", "bt", "bt", "vss"),
    ]


def integrator():
    # output side first, next to the tail and header devices on trim
    return [
        mim("xcint", "cint", "trim", "vss"),
        fet("xmn2", "mn", "trim", "oa", "vss"),
        fet("xmp2", "mp", "trim", "pk", "ot"),
        fet("xmp1", "mp", "oa", "rs", "ot"),
        fet("xmn1", "mn", "oa", "oa", "vss"),
        fet("xmpt", "mpt", "ot", "pb", "vdd"),
        fet("xmpb", "mpb", "pb", "pb", "vdd"),
        fet("xmsp", "msp", "pb", "bt", "vss"),
    ]


def peak_hold():
    return [
        mim("xcpk", "cpk", "pk", "vss"),
        fet("xmspk", "mspk", "pk", "bt", "vss"),
    ]


def tail():
    # tail switch last, next to the integrator's output
    return ([res("xrtref", "rtref", "bq", "vdd"), fet("xmtref", "mtref", "bq", "bq", "vss")]
            + fets("xmlim", "mlim", 4, "tx", "bq", "vss")
            + fets("xmtail", "mtail", 2, "tail", "trim", "tx"))


def header_sense():
    return [
        fet("xmhc", "mhc", "hg", "trim", "hs"),
        res("xrhs", "rhs", "hs", "vss"),
    ]


def header():
    return [
        res("xrhg", "rhg", "hg", "vdd"),
        *fets("xmhdr", "mhdr", 3, "vdd_lo", "hg", "vdd"),
        mim("xclo_dec", "clo_dec", "vdd_lo", "vss"),
    ]


def floorplan():
    """Rows of devices: each phase's own mirrored about the axis, shared ones on it or at the ends.

    The top row holds the whole fast path. The input stage and squarer sit on its axis between
    the two halves of the cross-coupled pair, and each phase runs outward through its path,
    driver, ladder and pair transistor, so the rail-to-rail nodes and ga, gb each span only
    neighbouring devices. The bottom row holds the loads and the detector under each phase, and
    the tail, the driver header and the loop in one run on the axis, so trim stays short.
    """
    return {
        "top": {
            "centre": input_stage() + squarer(),
            "side": lambda s: (cross_coupled(s) + path(s) + driver(s) + ladder(s)
                               + pair_half(s) + gate_bias(s)),
        },
        "bottom": {
            "centre": (tail() + header_sense() + integrator() + header() + peak_hold()
                       + reference_follower()),
            "side": lambda s: load(s) + detector_tap(s),
            "ends": {"a": loop_bias(), "b": common_mode()},
        },
    }


# device footprints, drawn with the channel below (local -y)

def generator_keys(size):
    kind, *values = SIZES[size]
    if kind == "nfet":
        return kit.nfet(values[0], values[1], 1, botc=0, viagt=100)
    if kind == "pfet":
        return kit.pfet(values[0], values[1], 1, botc=0, viagt=100)
    if kind == "res":
        return kit.res_high_po(values[0], values[1])
    return kit.cap_mim(values[0], values[0])


class Frame:
    """Draws in a device's own coordinates: x mirrored if fx is -1, y if fy is -1."""

    def __init__(self, top, dx, dy, fx, fy, wires):
        self.top, self.dx, self.dy, self.fx, self.fy, self.wires = top, dx, dy, fx, fy, wires

    def point(self, x, y):
        return self.dx + self.fx * x, self.dy + self.fy * y

    def box(self, x0, y0, x1, y1):
        (a, b), (c, d) = self.point(x0, y0), self.point(x1, y1)
        return min(a, c), min(b, d), max(a, c), max(b, d)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        box = self.box(x0, y0, x1, y1)
        self.top.rect(layer, *box)
        if layer in ("met2", "met3"):
            self.wires.append((layer, box, net))

    def via1(self, x, y, net):
        self.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)
        self.cut("met1", x, y)

    def cut(self, lower, x, y):
        """One cut centred on a grid point, so it keeps its exact size."""
        half = kit.CUT[lower][1] / 2
        cx, cy = (kit.snap(v) for v in self.point(x, y))
        self.top.cuts(lower, (cx - half, cy - half, cx + half, cy + half), margin=0)

    def stack(self, lower, upper, x0, y0, x1, y1, net):
        box = self.box(x0, y0, x1, y1)
        self.top.stack(lower, upper, box)
        for layer in ("met2", "met3"):
            if kit.METALS.index(lower) <= kit.METALS.index(layer) <= kit.METALS.index(upper):
                self.wires.append((layer, box, net))

    def place(self, cell):
        x, y = kit.snap(self.dx), kit.snap(self.dy)
        if self.fx > 0 and self.fy > 0:
            reference = gdstk.Reference(cell, (x, y))
        elif self.fx < 0 and self.fy > 0:
            reference = gdstk.Reference(cell, (x, y), rotation=math.pi, x_reflection=True)
        elif self.fx > 0:
            reference = gdstk.Reference(cell, (x, y), x_reflection=True)
        else:
            reference = gdstk.Reference(cell, (x, y), rotation=math.pi)
        self.top.cell.add(reference)


def lane_up(frame, x, y, lane_x, lane_y, net):
    """A far pin's met2 up over the device and across to its side lane."""
    half = WIRE / 2
    frame.rect("met2", x - half, y, x + half, lane_y + half, net)
    frame.rect("met2", min(x, lane_x) - half, lane_y - half, max(x, lane_x) + half, lane_y + half, net)


def fet_footprint(cell):
    ring = kit.layer_box(cell, "li")
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    met1 = kit.layer_boxes(cell, "met1")
    strips = sorted((b for b in met1 if b[3] - b[1] > 0.3), key=lambda b: b[0])
    ring_top = max(met1, key=lambda b: b[2] - b[0])
    gate = [b for b in met1 if b is not ring_top and b[3] - b[1] <= 0.3 and b[1] > strips[0][3]]
    if len(strips) != 2 or len(gate) != 1:
        raise ValueError(f"{cell.name}: unexpected single-finger device from the generator")
    gate = gate[0]
    escape = ring[1] - 0.3
    lane_y = by1 + 0.3
    left, right = bx0 - LANE, bx1 + LANE

    def draw(frame, nets):
        pins = {}
        for pin, strip in zip("sd", strips):
            x = (strip[0] + strip[2]) / 2
            frame.rect("met1", x - 0.13, escape - 0.32, x + 0.13, strip[1] + 0.2)
            frame.via1(x, escape - 0.16, nets[pin])
            pins[pin] = (x, escape - 0.16)

        x = (gate[0] + gate[2]) / 2
        frame.via1(x, gate[1] + 0.16, nets["g"])
        lane_up(frame, x, gate[1] + 0.16, left, lane_y, nets["g"])
        pins["g"] = (left, lane_y)

        x = ring_top[2] - 0.25
        frame.via1(x, (ring_top[1] + ring_top[3]) / 2, nets["b"])
        lane_up(frame, x, (ring_top[1] + ring_top[3]) / 2, right, lane_y, nets["b"])
        pins["b"] = (right, lane_y)
        return pins

    return draw, (left - WIRE, escape - 0.32, right + WIRE, lane_y + WIRE)


def res_footprint(cell):
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    near, far = kit.resistor_terminals(cell)
    lane_y = by1 + 0.3
    left = bx0 - LANE

    def draw(frame, nets):
        x = (near[0] + near[2]) / 2
        frame.via1(x, near[1] + 0.16, nets["n"])
        x_far = (far[0] + far[2]) / 2
        frame.via1(x_far, far[3] - 0.16, nets["f"])
        lane_up(frame, x_far, far[3] - 0.16, left, lane_y, nets["f"])
        return {"n": (x, near[1] + 0.16), "f": (left, lane_y)}

    return draw, (left - WIRE, by0, bx1, lane_y + WIRE)


def mim_footprint(cell):
    plate, top_plate, strip = kit.mim_parts(cell)
    stack_y = plate[1] - GAP - 0.4
    top_x = (top_plate[0] + top_plate[2]) / 2
    strip_x = (strip[0] + strip[2]) / 2

    def draw(frame, nets):
        frame.rect("met2", strip_x - 0.14, plate[1] + 0.15, strip_x + 0.14, plate[1] + 0.55, nets["bot"])
        frame.cut("met2", strip_x, plate[1] + 0.35)
        frame.rect("met4", top_x - 0.5, stack_y - 0.4, top_x + 0.5, top_plate[1] + 0.5)
        frame.stack("met2", "met4", top_x - 0.4, stack_y - 0.4, top_x + 0.4, stack_y + 0.4, nets["top"])
        return {"bot": (strip_x, plate[1] + 0.35), "top": (top_x, stack_y)}

    return draw, (plate[0], stack_y - 0.4, plate[2], plate[3])


def mim_in(cell, x, y, mirror):
    """A MIM's plate, top plate and strip where the cell sits at (x, y), mirrored if asked."""
    def move(box):
        if mirror:
            return (x - box[2], y + box[1], x - box[0], y + box[3])
        return kit.shift(box, x, y)
    return [move(box) for box in kit.mim_parts(cell)]


def ladder_footprint(cells):
    """R1 C1 R2 C2 R3 C3 and the coupling MIM drawn as one block with its own short wires.

    The ladder's nodes never reach the channel: R1 and R2 meet at their top heads under C1,
    R2 and R3 at their bottom heads over C2, and R3's top head feeds C3, whose top plate
    runs straight into the coupling MIM's bottom plate on met4.
    """
    r1, r2, r3 = cells["r1"], cells["r2"], cells["r3"]
    c1, c2, c3, cac = cells["c1"], cells["c2"], cells["c3"], cells["cac"]
    near1, far1 = kit.resistor_terminals(r1)
    near2, far2 = kit.resistor_terminals(r2)
    near3, far3 = kit.resistor_terminals(r3)
    (bx0, _), (bx1, _) = r2.bounding_box()
    pitch = bx1 - bx0 + 0.6
    xs = (0.0, pitch, 2 * pitch)
    y1 = far2[3] - far1[3]
    head_top = far2[3]

    # stacks from the heads up to met4: la1 between R1 and R2, la3 on R3, la2 under R2 and R3
    stack1 = (pitch / 2 - 0.4, head_top - 0.3, pitch / 2 + 0.4, head_top + 0.5)
    stack3 = (xs[2] - 0.4, head_top - 0.3, xs[2] + 0.4, head_top + 0.5)
    stack2 = (1.5 * pitch - 0.4, near2[1] - 0.5, 1.5 * pitch + 0.4, near2[1] + 0.3)

    def top_centre(cell):
        _, top_plate, _ = kit.mim_parts(cell)
        return (top_plate[0] + top_plate[2]) / 2

    plates_y = stack1[3] + GAP
    c1_x = pitch / 2 - top_centre(c1)
    c1_y = plates_y - kit.mim_parts(c1)[0][1]
    plate1, top1, strip1 = mim_in(c1, c1_x, c1_y, False)
    plate3_box = kit.mim_parts(c3)[0]
    c3_x = max(xs[2] + top_centre(c3), plate1[2] + GAP + plate3_box[2])
    c3_y = plates_y - plate3_box[1]
    plate3, top3, strip3 = mim_in(c3, c3_x, c3_y, True)
    cac_box = kit.mim_parts(cac)[0]
    cac_x = plate3[2] + GAP + cac_box[2]
    cac_y = plates_y - cac_box[1]
    plate_c, top_c, strip_c = mim_in(cac, cac_x, cac_y, True)
    c2_x = 1.5 * pitch - top_centre(c2)
    c2_y = stack2[1] - GAP - kit.mim_parts(c2)[0][3]
    plate2, top2, strip2 = mim_in(c2, c2_x, c2_y, False)

    # coupling MIM's top plate drops to its stack beside R3
    gate_x = (top_c[0] + top_c[2]) / 2
    gate_y = min(plate_c[1], stack3[1]) - GAP - 0.4
    lane_x = min(plate1[0], bx0) - 1.0
    bottom = min(plate2[1], gate_y - 0.4)
    top = max(plate1[3], plate3[3], plate_c[3]) + 1.2

    def draw(frame, nets):
        n1, n2, n3, vss = nets["n1"], nets["n2"], nets["out"], nets["vss"]
        for cell, x, y in ((r1, xs[0], y1), (r2, xs[1], 0), (r3, xs[2], 0)):
            Frame(frame.top, *frame.point(x, y), frame.fx, frame.fy, frame.wires).place(cell)
        for cell, x, y, mirror in ((c1, c1_x, c1_y, False), (c2, c2_x, c2_y, False),
                                   (c3, c3_x, c3_y, True), (cac, cac_x, cac_y, True)):
            Frame(frame.top, *frame.point(x, y), -frame.fx if mirror else frame.fx, frame.fy,
                  frame.wires).place(cell)

        # la1: top heads of R1 and R2, up to C1's top plate
        frame.rect("met1", xs[0] + far1[0], head_top - 0.3, xs[1] + far2[2], head_top)
        frame.stack("met1", "met4", *stack1, n1)
        frame.rect("met4", stack1[0], stack1[1], stack1[2], top1[1] + 0.5)

        # la2: bottom heads of R2 and R3, down to C2's top plate
        frame.rect("met1", xs[1] + near2[0], near2[1], xs[2] + near3[2], near2[1] + 0.3)
        frame.stack("met1", "met4", *stack2, n2)
        frame.rect("met4", stack2[0], top2[3] - 0.5, stack2[2], stack2[3])

        # la3: R3's top head to C3's top plate, which meets the coupling MIM's strip
        frame.stack("met1", "met4", *stack3, n3)
        jog_y = plates_y - 0.8
        frame.rect("met4", stack3[0], stack3[1], stack3[2], jog_y + 0.4)
        centre3 = (top3[0] + top3[2]) / 2
        frame.rect("met4", min(stack3[0], centre3 - 0.4), jog_y - 0.4, max(stack3[2], centre3 + 0.4), jog_y + 0.4)
        frame.rect("met4", centre3 - 0.4, jog_y - 0.4, centre3 + 0.4, top3[1] + 0.5)
        joint = max(top3[1], strip_c[1]) + 0.5
        frame.rect("met4", top3[2] - 0.5, joint, strip_c[2], joint + 1.0)

        # C1 and C3 bottom plates share a met4 bridge and a tab on C1's far side to the vss lane
        bridge = min(plate1[3], plate3[3]) - 1.0
        frame.rect("met4", strip1[0], bridge - 0.8, strip3[2], bridge)
        frame.rect("met3", lane_x - 0.3, plate1[1] + 0.5, plate1[0] + 0.5, plate1[1] + 1.3)
        frame.stack("met2", "met3", lane_x - 0.3, plate1[1] + 0.5, lane_x + 0.4, plate1[1] + 1.3, vss)

        # coupling MIM's top plate, R1's input and C2's bottom plate to the channel
        frame.rect("met4", gate_x - 0.5, gate_y - 0.4, gate_x + 0.5, top_c[1] + 0.5)
        frame.stack("met2", "met4", gate_x - 0.4, gate_y - 0.4, gate_x + 0.4, gate_y + 0.4, nets["g"])
        frame.via1(xs[0], y1 + near1[1] + 0.16, nets["in"])
        strip2_x = (strip2[0] + strip2[2]) / 2
        frame.rect("met2", strip2_x - 0.14, plate2[1] + 0.15, strip2_x + 0.14, plate2[1] + 0.55, vss)
        frame.cut("met2", strip2_x, plate2[1] + 0.35)
        return {
            "in": (xs[0], y1 + near1[1] + 0.16),
            "g": (gate_x, gate_y),
            "vss": (strip2_x, plate2[1] + 0.35),
            "vss:lane": (lane_x, plate1[1] + 0.9),
        }

    right = max(plate_c[2], top_c[2])
    return draw, (lane_x - 0.4, bottom, right, top)


def port_footprint():
    def draw(frame, nets):
        return {"p": (0, 0)}

    return draw, (-0.3, 0, 0.3, 0)


# placement and channel

LADDER_PARTS = ("r1", "c1", "r2", "c2", "r3", "c3", "cac")


def footprints(cells):
    prints = {"port": port_footprint(), "ladder": ladder_footprint(cells)}
    for size, cell in cells.items():
        kind = SIZES[size][0]
        if kind in ("nfet", "pfet"):
            prints[size] = fet_footprint(cell)
        elif kind == "res":
            prints[size] = res_footprint(cell)
        else:
            prints[size] = mim_footprint(cell)
    return prints


def pack(devices, prints, start):
    """Left-to-right x offsets of devices from start, GAP apart."""
    offsets, x = [], start
    for _, size, _ in devices:
        box = prints[size][1]
        offsets.append(x - box[0])
        x += box[2] - box[0] + GAP
    return offsets, x - GAP


def place_row(top, row, prints, cells, edge, fy, wires, offset=0.0, pad=0.0):
    """Places one row with its channel-facing edge at y = edge; returns pins by net.

    offset moves the centre group off the axis and pad moves both sides outward, so the
    row's pins can be moved clear of the other row's.
    """
    pins = []

    def put(name, size, nets, x, fx):
        box = prints[size][1]
        dy = edge - fy * box[1]
        frame = Frame(top, x, dy, fx, fy, wires)
        if size in cells:
            frame.place(cells[size])
        for pin, (px, py) in prints[size][0](frame, nets).items():
            pins.append((nets[pin.split(":")[0]], *frame.point(px, py), name))

    centre = row["centre"]
    offsets, end = pack(centre, prints, 0) if centre else ([], -GAP)
    if "anchor" in row:
        shift = -offsets[[name for name, _, _ in centre].index(row["anchor"])]
    else:
        shift = -end / 2 + offset
    for (name, size, nets), x in zip(centre, offsets):
        put(name, size, nets, x + shift, 1)
    reach = max(-shift, end + shift) if centre else -GAP / 2

    for side, fx in (("a", -1), ("b", 1)):
        devices = row["side"](side)
        offsets, outer = pack(devices, prints, reach + GAP + pad)
        for (name, size, nets), x in zip(devices, offsets):
            put(name, size, nets, fx * x, fx)

        # shared devices at the ends, not mirrored
        devices = row.get("ends", {}).get(side, [])
        if not devices:
            continue
        _, width = pack(devices, prints, 0)
        start = outer + GAP if fx > 0 else -(outer + GAP) - width
        offsets, _ = pack(devices, prints, start)
        for (name, size, nets), x in zip(devices, offsets):
            put(name, size, nets, x, 1)
    return pins


def wire_channel(top, pins, tracks, channel_top, wires):
    track_y = {net: channel_top - CHANNEL_MARGIN - index * TRACK_PITCH for net, index in tracks.items()}
    by_net = {}
    for net, x, y, _ in pins:
        if net not in track_y:
            raise ValueError(f"net {net} has no channel track")
        ty = track_y[net]
        box = (x - WIRE / 2, min(y, ty), x + WIRE / 2, max(y, ty))
        top.rect("met2", *box)
        wires.append(("met2", box, net))
        by_net.setdefault(net, []).append(kit.snap(x))

    spans = {}
    for net, xs in by_net.items():
        ty = kit.snap(track_y[net])
        xs.sort()
        last_cut = None
        for i, x in enumerate(xs):
            pad = (x - 0.14, ty - 0.2, x + 0.14, ty + 0.2)
            top.rect("met2", *pad)
            wires.append(("met2", pad, net))
            # pins of one net close together share one met2 pad
            if i + 1 < len(xs) and xs[i + 1] - x < 0.8:
                top.rect("met2", x - 0.14, ty - 0.2, xs[i + 1] + 0.14, ty + 0.2)
            if last_cut is None or x - last_cut >= 0.45:
                top.cuts("met2", (x - 0.1, ty - 0.1, x + 0.1, ty + 0.1), margin=0)
                last_cut = x
        # a track at least long enough for met3's least area
        low, high = min(xs[0], (xs[0] + xs[-1]) / 2 - 0.4), max(xs[-1], (xs[0] + xs[-1]) / 2 + 0.4)
        box = (low - 0.2, ty - TRACK_WIDTH / 2, high + 0.2, ty + TRACK_WIDTH / 2)
        top.rect("met3", *box)
        wires.append(("met3", box, net))
        spans[net] = (low, high)
    return track_y, spans


def check_spacing(wires):
    """Different nets on one metal must keep their spacing; raises with every clash found."""
    space = {"met2": 0.14, "met3": 0.3}
    clashes = []
    for layer in space:
        shapes = sorted((w for w in wires if w[0] == layer and w[2] is not None), key=lambda w: w[1][0])
        for i, (_, a, net_a) in enumerate(shapes):
            for _, b, net_b in shapes[i + 1:]:
                if b[0] > a[2] + space[layer]:
                    break
                if net_a == net_b:
                    continue
                if b[1] < a[3] + space[layer] and a[1] < b[3] + space[layer]:
                    clashes.append(f"{layer} {net_a} {tuple(round(v, 2) for v in a)} against "
                                   f"{net_b} {tuple(round(v, 2) for v in b)}")
    if clashes:
        raise ValueError("wires too close:\n" + "\n".join(clashes[:40]))


def draw(plan, prints, cells, offset, pad):
    top = kit.Drawing("lo_splitter")
    wires = []
    tracks = TRACKS
    channel = CHANNEL_MARGIN * 2 + (max(tracks.values())) * TRACK_PITCH
    pins = place_row(top, plan["top"], prints, cells, 0.0, 1, wires)
    pins += place_row(top, plan["bottom"], prints, cells, -channel, -1, wires, offset, pad)
    track_y, spans = wire_channel(top, pins, tracks, 0.0, wires)

    # lo_p and lo_n leave through the bottom edge as a mirrored pair
    (_, bottom), _ = top.cell.bounding_box()
    for net, x, y, name in pins:
        if name.startswith("port_"):
            top.rect("met2", x - 0.2, bottom, x + 0.2, y)
            top.label("met2", net, x, bottom + 0.3)
    for net in ("lo", "vdd", "vss"):
        low, high = spans[net]
        top.label("met3", net, (low + high) / 2, track_y[net])

    check_spacing(wires)
    print(f"bottom row: centre offset {offset:.1f} um, sides {pad:.1f} um out")
    return top


def main():
    plan = floorplan()
    devices = [device for row in plan.values()
               for device in list(row["centre"]) + row["side"]("a") + row["side"]("b")
               + sum(row.get("ends", {}).values(), [])]
    sizes = sorted({size for _, size, _ in devices} - {"port", "ladder"}) + list(LADDER_PARTS)
    cells = kit.generate({size: generator_keys(size) for size in sizes},
                         os.path.join(ROOT, "build", "layout", "lo_splitter"))
    prints = footprints(cells)

    # the bottom row is moved in small steps until no riser meets one of the top row's
    tries = [(0.4 * i * sign, 0.4 * j) for j in range(12) for i in range(12) for sign in (1, -1)]
    for offset, pad in tries:
        try:
            top = draw(plan, prints, cells, offset, pad)
            break
        except ValueError as clash:
            error = clash
    else:
        raise error
    kit.write(top.cell, os.path.join(ROOT, "build", "gds", "lo_splitter.gds"))


if __name__ == "__main__":
    main()
