#!/usr/bin/env python3
"""Draws lo_splitter into build/gds/lo_splitter.gds with the sizes of spice/lo_splitter.spice."""

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kitcells as kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "lo_splitter.spice")

# A MOS is drawn as single-finger copies, one a schematic finger, or equal copies of at most
# FINGER_MAX where the schematic gives no nf; netgen merges them. A resistor longer than
# SEGMENT_MAX is folded into equal bars of one generated array, joined in series by met1
# straps at alternate ends. Every extra bar adds its two contact heads (about 1 kohm at
# 0.35 um), which the extracted netlist keeps.
FINGER_MAX = 6.0
SEGMENT_MAX = 25.0
# R_fb is folded further to fit the squarer row. The lower divider resistor stays one bar,
# because its heads would move V_ofs and with it the swing target.
BARS = {"xrfb": 8, "xrcm2": 1}

# lo_p and lo_n leave through the bottom edge at mixer_core's gate pin pitch
LO_PIN_X = 29.0

# Floorplan, um, bottom row first. x = 0 is the mirror axis with phase a (lo_p) on the left.
# A row lists its devices from the axis outward for phase a (phase b is the mirror image),
# a centre group on the axis and groups that start at a given x. Every row has its own
# wiring channel under it, so no two rows' pins meet: pins drop on met2 to met3 tracks,
# listed top down. Nets on one track must not overlap, and an empty entry keeps a track
# free between nodes that swing in antiphase. Nets in more than one channel join on met4
# spines, which cross rows only where those hold no MIM.
ROWS = [
    {
        "name": "resistors",
        "y": 8.3,
        "from_axis": 21.5,
        "centre": ["xrh1", "xrh2", "xrref", "xrca", "xrcb", "xrcm1", "xrofs1", "xrofs2", "xrofs3", "xrcm2"],
        "a": ["xrsa", "xrfa_drv", "xrgna", "xrpa", "xrdp"],
        "b": ["xrsb", "xrfb_drv", "xrgnb", "xrpb", "xrdn"],
        "ends": [(-69.5, ["xccms"]), (45.65, ["xcint"])],
        "tracks": ["gna gnb gpa gpb dp vhalf tcm dn", "vss", "vdd", "cms", "vcmd", "vbp", "cmo", "sa sb_cm", "bt vcm", "vcmh", "trim", "lo_p lo_n"],
    },
    {
        "name": "drivers",
        "y": 47.66,
        "from_axis": 20.5,
        "centre": ["xmcla", "xmca", "xmct", "xmcb", "xmclb"],
        "a": ["xmna_drv", "xmpa_drv", "xmdp", "xcdp1", "xcdp2"],
        "b": ["xmnb_drv", "xmpb_drv", "xmdn", "xcdn1", "xcdn2"],
        "ends": [],
        "tracks": ["gna gnb dp cd dn", "gpa gpb cms cmo", "vss", "lo_p lo_n sa bt sb_cm", "vdd", "pk", "vhalf", "tcm"],
    },
    {
        "name": "ladders",
        "y": 62.38,
        "from_axis": 8.2,
        "centre": ["xmxb_p", "xmxb_n", "xmxa_n", "xmxa_p"],
        "a": ["xr1a", "xc1a", "xr2a", "xc2a", "xr3a", "xccna", "xccpa"],
        "b": ["xr1b", "xc1b", "xr2b", "xc2b", "xr3b", "xccnb", "xccpb"],
        "ends": [],
        "tracks": ["sqa sqb la1 lb1 la2 lb2 la3 lb3", "a", "vss", "b", "gna gnb", "gpa gpb", "vdd"],
    },
    {
        "name": "squarer",
        "y": 82.2,
        "from_axis": 16.95,
        "centre": ["xmsq_p1", "xmsq_n1", "xmin_p", "xrfb", "xmin_n", "xmsq_n2", "xmsq_p2"],
        "a": ["xminv_n", "xminv_p", "xmsa_n", "xmsa_p"],
        "b": ["xmtg_n", "xmtg_p", "xmsb_n", "xmsb_p"],
        "ends": [(-50.3, ["xcin"])],
        "tracks": ["x0 lo", "a sqb", "", "x1", "b sqa", "", "vss", "vdd", "sb"],
    },
    {
        "name": "bias",
        "y": 101.38,
        "from_axis": 0,
        "centre": ["xmdh", "xmsu3", "xmsu2", "xmsu1", "xmbp2", "xmbp1", "xrbn", "xmbn2", "xmbn1", "xmbp3",
                   "xmlpk", "xmtpk", "xmpkp", "xmpkn", "xmtrim", "xmlim", "xmpr", "xmdr"],
        "a": [],
        "b": [],
        "ends": [],
        "tracks": ["vss", "vdd", "vcmh trim rs", "rh bn", "su bpg vpark tx", "bns vbp", "vcm", "tpk run park"],
    },
    {
        "name": "loop",
        "y": 118.02,
        "from_axis": 0,
        "centre": ["xmref", "xmi2p", "xmi2n", "xmi1p", "xmi1n", "xmsrh", "xmq2", "xmqn2", "xmqn1", "xmq1",
                   "xmct_pk", "xmsp", "xmpb", "xmpt", "xmoff", "xmspk", "xmp2", "xmn2", "xmn1", "xmp1", "xmsrs"],
        "a": [],
        "b": [],
        "ends": [],
        "tracks": ["vss", "vdd", "bt", "rh ct trim rs", "park ot", "run ott oa", "cmp bn", "qa pb", "pk"],
    },
    {
        "name": "capacitors",
        "y": 128.63,
        "from_axis": 0,
        "centre": ["xccmo", "xchalf", "xcbp", "xccm", "xccmd", "xccmh", "xcpk", "xcrs"],
        "a": [],
        "b": [],
        "ends": [],
        "tracks": ["vss", "cmo vcm vcmd rs", "vhalf vcmh", "vbp", "pk"],
    },
]

# Met4 spines, x in um. Slow nets of the loop cross the ladder and squarer rows near the
# axis, where those rows hold no MIM; phase nets are given for phase a and mirrored.
SPINES = {
    "cmo": [-6.4], "vhalf": [-4.8], "pk": [-3.2], "vbp": [-1.6], "bt": [0.0], "vcm": [1.6],
    "vcmd": [3.2], "vcmh": [4.8], "trim": [6.4],
    "sa": [-7.8], "sb_cm": [8.0], "tcm": [9.2], "cms": [-9.03],
    "bn": [-9.65], "park": [20.62], "run": [16.39], "rh": [-48.7], "rs": [50.0],
    "vdd": [-70.3, 66.3], "vss": [-71.5, 67.5],
}
PHASE_SPINES = {"lo_p lo_n": -29.0, "gna gnb": -33.65, "gpa gpb": -37.6, "dp dn": -42.36, "sqa sqb": -9.32,
                "a b": -7.9}
for twins, x in PHASE_SPINES.items():
    first, second = twins.split()
    SPINES[first], SPINES[second] = [x], [-x]

GAP = 0.5           # between footprints
MIM_GAP = 1.6       # beside a MIM; also a bottom plate's clearance to other met3
LANE = 0.45         # met2 lane beside a device, from its outline
WIRE = 0.26         # met2 width
TRACK_WIDTH = 0.34  # met3 tracks
TRACK_PITCH = 0.65
CHANNEL_MARGIN = 0.5
PLATE_CLEAR = 1.3    # a MIM's bottom plate to the tracks of the channel over its row
SPINE_WIDTH = 0.5


# schematic

def read_schematic():
    """Instances of the lo_splitter subcircuit: name -> (nodes, model, parameters)."""
    devices, inside = {}, False
    with open(SCHEMATIC) as handle:
        for line in handle:
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                inside = words[1] == "lo_splitter"
            elif words[0] == ".ends":
                inside = False
            elif inside and words[0].startswith("x"):
                values = {k: float(v) for k, v in (w.split("=") for w in words if "=" in w)}
                plain = [w for w in words[1:] if "=" not in w]
                devices[words[0]] = (plain[:-1], plain[-1], values)
    return devices


MOS = {
    "sky130_fd_pr__nfet_01v8": kit.nfet,
    "sky130_fd_pr__nfet_01v8_lvt": kit.nfet_lvt,
    "sky130_fd_pr__pfet_01v8": kit.pfet,
    "sky130_fd_pr__pfet_01v8_lvt": kit.pfet_lvt,
}


def cell_name(*parts):
    return "_".join(str(p).replace(".", "p") for p in parts)


def plan_device(name, nodes, model, values):
    """Kit generator, copies and pin nets of one schematic instance."""
    if model in MOS:
        total = values["w"]
        copies = int(values.get("nf", math.ceil(total / FINGER_MAX - 1e-9)))
        width = kit.snap(total / copies)
        if abs(width * copies - total) > 0.005 * total:
            raise ValueError(f"{name}: w = {total} does not split into {copies} equal fingers")
        key = cell_name(model.split("__")[1], width, values["l"])
        generator = MOS[model](width, values["l"], 1, botc=0, viagt=100)
        nets = dict(zip("dgsb", nodes))
        return {"kind": "mos", "key": key, "generator": generator, "copies": copies, "nets": nets}
    if model == "sky130_fd_pr__res_high_po":
        bars = BARS.get(name, math.ceil(values["l"] / SEGMENT_MAX - 1e-9))
        length = kit.snap(values["l"] / bars)
        generator, keys = kit.res_high_po(values["w"], length)
        keys["nx"] = bars
        key = cell_name("res", values["w"], length, bars)
        return {"kind": "res", "key": key, "generator": (generator, keys), "copies": 1,
                "nets": {"n": nodes[0], "f": nodes[1]}}
    if model == "sky130_fd_pr__cap_mim_m3_1":
        key = cell_name("mim", values["w"], values["l"])
        return {"kind": "mim", "key": key, "generator": kit.cap_mim(values["w"], values["l"]), "copies": 1,
                "nets": {"top": nodes[0], "bot": nodes[1]}}
    raise ValueError(f"{name}: no generator for {model}")


# footprints, drawn in a device's own frame with the pins below or beside it

class Frame:
    """Draws in a device's own coordinates, mirrored left to right if fx is -1."""

    def __init__(self, top, dx, dy, fx):
        self.top, self.dx, self.dy, self.fx = top, dx, dy, fx

    def point(self, x, y):
        return self.dx + self.fx * x, self.dy + y

    def box(self, x0, y0, x1, y1):
        (a, b), (c, d) = self.point(x0, y0), self.point(x1, y1)
        return min(a, c), min(b, d), max(a, c), max(b, d)

    def rect(self, layer, x0, y0, x1, y1):
        self.top.rect(layer, *self.box(x0, y0, x1, y1))

    def cut(self, lower, x, y):
        """One cut centred on a grid point, so it keeps its exact size."""
        half = kit.CUT[lower][1] / 2
        cx, cy = (kit.snap(v) for v in self.point(x, y))
        self.top.cuts(lower, (cx - half, cy - half, cx + half, cy + half), margin=0)

    def via1(self, x, y):
        self.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.cut("met1", x, y)

    def stack(self, lower, upper, x0, y0, x1, y1):
        self.top.stack(lower, upper, self.box(x0, y0, x1, y1))

    def place(self, cell, flip=False):
        x, y = kit.snap(self.dx), kit.snap(self.dy)
        if (self.fx > 0) != flip:
            self.top.cell.add(gdstk.Reference(cell, (x, y)))
        else:
            self.top.cell.add(gdstk.Reference(cell, (x, y), rotation=math.pi, x_reflection=True))


def lane_up(frame, x, y, lane_x, lane_y):
    """A far pin's met2 up over the device and across to its side lane."""
    half = WIRE / 2
    frame.rect("met2", x - half, y, x + half, lane_y + half)
    frame.rect("met2", min(x, lane_x) - half, lane_y - half, max(x, lane_x) + half, lane_y + half)


def mos_footprint(cell):
    ring = kit.layer_box(cell, "li")
    (bx0, _), (bx1, by1) = cell.bounding_box()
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

    def draw(frame):
        pins = {}
        for pin, strip in zip("sd", strips):
            x = (strip[0] + strip[2]) / 2
            frame.rect("met1", x - 0.13, escape - 0.32, x + 0.13, strip[1] + 0.2)
            frame.via1(x, escape - 0.16)
            pins[pin] = (x, escape - 0.16)

        x = (gate[0] + gate[2]) / 2
        frame.via1(x, gate[1] + 0.16)
        lane_up(frame, x, gate[1] + 0.16, left, lane_y)
        pins["g"] = (left, lane_y)

        x = ring_top[2] - 0.25
        frame.via1(x, (ring_top[1] + ring_top[3]) / 2)
        lane_up(frame, x, (ring_top[1] + ring_top[3]) / 2, right, lane_y)
        pins["b"] = (right, lane_y)
        return pins

    return draw, (left - WIRE, escape - 0.32, right + WIRE, lane_y + WIRE)


def res_footprint(cell):
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    heads = sorted(kit.layer_boxes(cell, "met1"), key=lambda b: (round(b[0], 3), b[1]))
    bars = [heads[i:i + 2] for i in range(0, len(heads), 2)]
    lane_y = by1 + 0.3
    right = bx1 + LANE

    def draw(frame):
        # bars in series, joined at the top, then the bottom, and so on
        for i in range(len(bars) - 1):
            end = 1 if i % 2 == 0 else 0
            here, there = bars[i][end], bars[i + 1][end]
            y0, y1 = (here[3] - 0.4, here[3]) if end else (here[1], here[1] + 0.4)
            frame.rect("met1", here[0], y0, there[2], y1)

        low = bars[0][0]
        x = (low[0] + low[2]) / 2
        frame.via1(x, low[1] + 0.16)
        pins = {"n": (x, low[1] + 0.16)}
        last = bars[-1]
        x = (last[0][0] + last[0][2]) / 2
        if len(bars) % 2 == 0:
            frame.via1(x, last[0][1] + 0.16)
            pins["f"] = (x, last[0][1] + 0.16)
        else:
            frame.via1(x, last[1][3] - 0.16)
            lane_up(frame, x, last[1][3] - 0.16, right, lane_y)
            pins["f"] = (right, lane_y)
        return pins

    return draw, (bx0, by0, right + WIRE, lane_y + WIRE)


def mim_footprint(cell):
    # drawn mirrored, so the bottom plate's strip and pin face the axis
    plate, top_plate, strip = ((-b[2], b[1], -b[0], b[3]) for b in kit.mim_parts(cell))
    stack_y = plate[1] - MIM_GAP - 0.4
    top_x = (top_plate[0] + top_plate[2]) / 2
    strip_x = (strip[0] + strip[2]) / 2

    def draw(frame):
        frame.rect("met2", strip_x - 0.14, plate[1] + 0.15, strip_x + 0.14, plate[1] + 0.55)
        frame.cut("met2", strip_x, plate[1] + 0.35)
        frame.rect("met4", top_x - 0.5, stack_y - 0.4, top_x + 0.5, top_plate[1] + 0.5)
        frame.stack("met2", "met4", top_x - 0.4, stack_y - 0.4, top_x + 0.4, stack_y + 0.4)
        return {"bot": (strip_x, plate[1] + 0.35), "top": (top_x, stack_y)}

    return draw, (plate[0], stack_y - 0.4, plate[2], plate[3])


FOOTPRINT = {"mos": mos_footprint, "res": res_footprint, "mim": mim_footprint}


# rows and channels

def row_items(row, plans):
    """(name, fx, x) for every footprint of a row; x is its left edge, or for phase a its edge
    nearest the axis, counted outward."""
    def width(names):
        total = 0.0
        for i, name in enumerate(names):
            plan = plans[name]
            box = plan["box"]
            total += plan["copies"] * (box[2] - box[0]) + (plan["copies"] - 1) * GAP
            if i + 1 < len(names):
                total += gap_between(plans, name, names[i + 1])
        return total

    items = []

    def run(names, x, fx):
        for i, name in enumerate(names):
            plan = plans[name]
            box = plan["box"]
            for _ in range(plan["copies"]):
                items.append((name, fx, x))
                x += box[2] - box[0] + GAP
            x -= GAP
            if i + 1 < len(names):
                x += gap_between(plans, name, names[i + 1])
        return x

    run(row["centre"], -width(row["centre"]) / 2, 1)
    run(row["b"], row["from_axis"], 1)
    run(row["a"], row["from_axis"], -1)
    for start, names in row["ends"]:
        run(names, start, 1)

    spans = []
    for name, fx, x in items:
        box = plans[name]["box"]
        spans.append((x, x + box[2] - box[0], name) if fx > 0 else (-x - box[2] + box[0], -x, name))
    spans.sort()
    for (_, right, name), (left, _, other) in zip(spans, spans[1:]):
        if left - right < gap_between(plans, name, other) - 1e-6 and name != other:
            raise ValueError(f"row {row['name']}: {name} and {other} overlap ({right:.2f} against {left:.2f})")
    return items


def gap_between(plans, first, second):
    return MIM_GAP if "mim" in (plans[first]["kind"], plans[second]["kind"]) else GAP


def place_row(top, row, plans, cells):
    """Places a row's devices on its lower edge; returns their pins as (net, x, y) and MIM boxes."""
    pins, mims = [], []
    for name, fx, x in row_items(row, plans):
        plan = plans[name]
        box = plan["box"]
        # x is the footprint's edge nearest the axis for a mirrored phase a
        dx = x - box[0] if fx > 0 else -(x - box[0])
        frame = Frame(top, dx, row["y"] - box[1], fx)
        frame.place(cells[plan["key"]], flip=plan["kind"] == "mim")
        for pin, (px, py) in plan["draw"](frame).items():
            pins.append((plan["nets"][pin], *frame.point(px, py)))
        if plan["kind"] == "mim":
            mims.append(frame.box(*box))
    return pins, mims


def wire_channel(top, row, pins):
    """Met2 drops from the row's pins to its met3 tracks; returns each net's track y and span."""
    track_y = {}
    for index, entry in enumerate(row["tracks"]):
        for net in entry.split():
            track_y[net] = kit.snap(row["y"] - CHANNEL_MARGIN - index * TRACK_PITCH)

    by_net = {}
    for net, x, y in pins:
        if net not in track_y:
            raise ValueError(f"row {row['name']}: net {net} has no track")
        by_net.setdefault(net, []).append(kit.snap(x))
        top.rect("met2", x - WIRE / 2, track_y[net] - 0.2, x + WIRE / 2, y)

    spans = {}
    for net, xs in by_net.items():
        ty = track_y[net]
        xs.sort()
        last = None
        for i, x in enumerate(xs):
            top.rect("met2", x - 0.14, ty - 0.2, x + 0.14, ty + 0.2)
            # pins of one net close together share one pad
            if i + 1 < len(xs) and xs[i + 1] - x < 0.8:
                top.rect("met2", x - 0.14, ty - 0.2, xs[i + 1] + 0.14, ty + 0.2)
            if last is None or x - last >= 0.45:
                top.cuts("met2", (x - 0.1, ty - 0.1, x + 0.1, ty + 0.1), margin=0)
                last = x
        spans[net] = [xs[0], xs[-1]]
    return track_y, spans


def draw_tracks(top, channels):
    for track_y, spans in channels:
        for net, (low, high) in spans.items():
            middle = (low + high) / 2
            low, high = min(low, middle - 0.4), max(high, middle + 0.4)
            ty = track_y[net]
            top.rect("met3", low - 0.2, ty - TRACK_WIDTH / 2, high + 0.2, ty + TRACK_WIDTH / 2)


def check_twins(row, spans):
    for entry in row["tracks"]:
        nets = [net for net in entry.split() if net in spans]
        ranges = sorted(spans[net] + [net] for net in nets)
        for (low, high, net), (other_low, _, other) in zip(ranges, ranges[1:]):
            if other_low - high < 1.0:
                raise ValueError(f"row {row['name']}: {net} and {other} overlap on one track")


def draw_spines(top, channels, mims_by_row):
    """Met4 spines at fixed x joining a net's tracks in several channels."""
    for net, xs in SPINES.items():
        for x in xs:
            ys = [track_y[net] for track_y, spans in channels if net in spans]
            if len(ys) < 2:
                raise ValueError(f"spine {net} meets fewer than two channels")
            low, high = min(ys), max(ys)
            for track_y, spans in channels:
                if net in spans:
                    spans[net][0] = min(spans[net][0], x)
                    spans[net][1] = max(spans[net][1], x)
                    via = (x - 0.2, track_y[net] - 0.18, x + 0.2, track_y[net] + 0.18)
                    top.stack("met3", "met4", via, margin=0.05)
            for mims in mims_by_row:
                for box in mims:
                    if box[0] - 0.5 < x < box[2] + 0.5 and box[1] < high and low < box[3]:
                        raise ValueError(f"spine {net} at x = {x} crosses a MIM at {box}")
            top.rect("met4", x - SPINE_WIDTH / 2, low - 0.2, x + SPINE_WIDTH / 2, high + 0.2)


def check_rows(plans):
    """Each channel must clear the row under it, by a MIM's clearance where that row holds one."""
    for below, above in zip(ROWS, ROWS[1:]):
        names = below["centre"] + below["a"] + below["b"] + [n for _, names in below["ends"] for n in names]
        height = max(plans[n]["box"][3] - plans[n]["box"][1] for n in names)
        clear = PLATE_CLEAR if any(plans[n]["kind"] == "mim" for n in names) else GAP
        channel = above["y"] - CHANNEL_MARGIN - (len(above["tracks"]) - 1) * TRACK_PITCH - TRACK_WIDTH / 2
        if channel - (below["y"] + height) < clear - 1e-6:
            lowest = below["y"] + height + clear + above["y"] - channel
            raise ValueError(f"row {above['name']} must start at y = {lowest:.2f} or above")


def check_spines(channels):
    spans = []
    for net, xs in SPINES.items():
        ys = [track_y[net] for track_y, nets in channels if net in nets]
        spans += [(x, min(ys), max(ys), net) for x in xs]
    for i, (x, low, high, net) in enumerate(spans):
        for other_x, other_low, other_high, other in spans[i + 1:]:
            if abs(x - other_x) < SPINE_WIDTH + 0.3 and low < other_high and other_low < high:
                raise ValueError(f"spines {net} and {other} too close at x = {x}")


def main():
    schematic = read_schematic()
    plans = {name: plan_device(name, *entry) for name, entry in schematic.items()}
    placed = [name for row in ROWS for key in ("centre", "a", "b") for name in row[key]]
    placed += [name for row in ROWS for _, names in row["ends"] for name in names]
    missing = sorted(set(plans) - set(placed))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    unknown = sorted(set(placed) - set(plans))
    if missing or twice or unknown:
        raise ValueError(f"floorplan: not placed {missing}, placed twice {twice}, not in the schematic {unknown}")

    generators = {plan["key"]: plan["generator"] for plan in plans.values()}
    cells = kit.generate(generators, os.path.join(ROOT, "build", "layout", "lo_splitter"))
    for plan in plans.values():
        plan["draw"], plan["box"] = FOOTPRINT[plan["kind"]](cells[plan["key"]])

    check_rows(plans)
    top = kit.Drawing("lo_splitter")
    channels, mims_by_row, nets_by_row = [], [], []
    for row in ROWS:
        pins, mims = place_row(top, row, plans, cells)
        if row["name"] == ROWS[0]["name"]:
            bottom = row["y"] - CHANNEL_MARGIN - len(row["tracks"]) * TRACK_PITCH
            pins += [("lo_p", -LO_PIN_X, bottom), ("lo_n", LO_PIN_X, bottom)]
        track_y, spans = wire_channel(top, row, pins)
        check_twins(row, spans)
        channels.append((track_y, spans))
        mims_by_row.append(mims)
        nets_by_row.append(set(spans))

    for net in sorted(set().union(*nets_by_row)):
        rows = [row["name"] for row, nets in zip(ROWS, nets_by_row) if net in nets]
        if len(rows) > 1 and net not in SPINES:
            raise ValueError(f"net {net} in rows {rows} has no spine")
    check_spines(channels)
    draw_spines(top, channels, mims_by_row)
    draw_tracks(top, channels)

    top.label("met2", "lo_p", -LO_PIN_X, bottom + 0.1)
    top.label("met2", "lo_n", LO_PIN_X, bottom + 0.1)
    # vdd is labelled at its left spine and vss at its right one
    for net, x in (("lo", None), ("vdd", SPINES["vdd"][0]), ("vss", SPINES["vss"][-1])):
        track_y, spans = next(channel for channel in channels if net in channel[1])
        top.label("met3", net, sum(spans[net]) / 2 if x is None else x, track_y[net])

    (x0, y0), (x1, y1) = top.cell.bounding_box()
    print(f"lo_splitter: {x1 - x0:.1f} by {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    kit.write(top.cell, os.path.join(ROOT, "build", "gds", "lo_splitter.gds"))


if __name__ == "__main__":
    main()
