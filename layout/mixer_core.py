#!/usr/bin/env python3
"""Draws mixer_core into build/gds/mixer_core.gds."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kitcells as kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Device sizes in um. Keep spice/mixer_core.spice in step with every change here.
SWITCH = {"w": 2, "l": 0.15, "units": 6}   # two-finger units a switch, 12 fingers
C_BLK = {"w": 29.41, "units": 6}            # 10.5 pF in equal units, wmax is 30 um
R_D = {"w": 0.35, "l": 4.05}                # 5 kohm
R_SH = {"w": 5.73, "l": 0.55}               # 110 ohm, l = 0.5 fails P+poly.1a
C_SH = {"w": 2.09}                          # 10 fF
C_LO = {"w": 14.0}                          # 400 fF
R_B = {"w": 0.35, "l": 9.07}                # 10 kohm
R_LP = {"w": 1.41, "l": 4.0}                # 1.2 kohm
C_LP = {"w": 15.66, "units": 2}             # 1 pF as two units of C's size, one column with C
R_IF = {"w": 5.73, "l": 0.55}               # 103 ohm, Magic flags the generated l = 0.5
C_IF = {"w": 15.66}                         # 500 fF

# Symmetric ABBA BAAB ABBA: six units a switch cannot also be mirror-antisymmetric
# with an exact centroid, so the gate tracks swap sides at the axis instead and
# each gate gets three short and three long risers.
PATTERN = "ABBABAABABBA"

# The LO splitter abuts the top edge with its lo_p and lo_n pins at the same pitch.
LO_PIN_PITCH = 58.0
LO_PIN_X = LO_PIN_PITCH / 2                 # lo_p at -29.0, lo_n at +29.0

# Floorplan, um. x = 0 is the mirror axis between the gate networks, y = 0 the
# centre line of the switch row. Columns of the gate networks are given for the
# right-hand one (lo_n, g2); the left-hand one is its mirror image.
ROW = {
    # gate networks, with the pins on the top edge
    "top": 21.05,
    "r_sh": 13.85,
    "r_b": 12.715,
    "c_lo": 12.35,
    "c_sh": 8.8,
    "networks": 5.15,                       # lowest edge of the gate networks

    # switch row; the gate tracks are on met2, 1 um apart to keep g1 to g2 coupling down
    "track_outer": (3.65, 4.15),
    "track_inner": (2.15, 2.65),
    "switches": 0.0,
    "vss_bus": (-1.95, -1.62),              # the units' ring strap, widened
    "drain_bus": (-4.6, -2.6),              # d on met2 under the switch row
    "drain_m4": (-5.6, -3.6),               # d on met4 over the array's top plates

    # drain side: R_d and R_lp stand on the drain bus, C_blk and the IF column hang below it
    "r_d": 3.155,
    "r_lp": 3.13,
    "c_blk": (-21.405, -51.715),            # centres of the two C_blk rows
    "c_lp": (-14.53, -32.19),               # the IF column, top down: C_lp, R, C
    "r_if": -44.115,
    "c_if": -56.04,
}

COLUMN = {
    "c_blk": (-31.27, 0.0, 31.27),
    "vbias": 0.0,
    "r_b": 3.0,
    "g_drop": (5.025, 6.025),               # met3 from C_lo's top plate to the gate track
    "drain_bus": 11.8,                      # half length of the drain bus under the units
    "c_lo": 15.555,
    "r_sh": LO_PIN_X,
    "vss": (33.4, 34.4),                    # C_sh's bottom plate down to the vss bus
    "spine": (48.505, 49.505),              # vss beside the C_blk array
    "r_d": 51.13,
    "r_lp": 54.5,
    "if_column": 59.865,                    # C_lp, R and C, bottom plates merged with the spine
}

# a MIM bottom plate keeps 1.2 um from other met3 and its top plate 1.34 um
MIM_CLEAR = 1.6


def devices():
    return {
        "switch": kit.nfet(SWITCH["w"], SWITCH["l"], 2, viagb=100),
        "c_blk": kit.cap_mim(C_BLK["w"], C_BLK["w"]),
        "r_d": kit.res_high_po(R_D["w"], R_D["l"]),
        "r_sh": kit.res_high_po(R_SH["w"], R_SH["l"]),
        "c_sh": kit.cap_mim(C_SH["w"], C_SH["w"]),
        "c_lo": kit.cap_mim(C_LO["w"], C_LO["w"]),
        "r_b": kit.res_high_po(R_B["w"], R_B["l"]),
        "r_lp": kit.res_high_po(R_LP["w"], R_LP["l"]),
        "c_lp": kit.cap_mim(C_LP["w"], C_LP["w"]),
        "r_if": kit.res_high_po(R_IF["w"], R_IF["l"]),
        "c_if": kit.cap_mim(C_IF["w"], C_IF["w"]),
    }


def check_gap(name, low, high, gap):
    """Stops the build when the floorplan puts two things closer than gap."""
    if high - low < gap - 1e-6:
        raise ValueError(f"floorplan: {name} is {high - low:.3f} um, needs {gap} um")


def switch_geometry(cell):
    ring = kit.layer_box(cell, "li")
    tall = sorted((b for b in kit.layer_boxes(cell, "met1") if b[3] - b[1] > 1.0), key=lambda b: b[0])
    small = [b for b in kit.layer_boxes(cell, "met1") if b[3] - b[1] < 0.5 and b[2] - b[0] < 1.0]
    ring_met1 = [b for b in kit.layer_boxes(cell, "met1") if b[2] - b[0] > 1.5]
    poly = kit.layer_boxes(cell, "poly")
    fingers = sorted((b for b in poly if b[3] - b[1] > 1.0), key=lambda b: b[0])
    heads = [b for b in poly if b[3] - b[1] < 1.0]
    if len(tall) != 3 or len(small) != 2 or len(ring_met1) != 1 or len(fingers) != 2 or len(heads) != 2:
        raise ValueError("unexpected switch unit from the generator")
    geometry = {
        "ring": ring,
        "drain": tall[1],
        "source": tall[2],
        "pad_top": max(small, key=lambda b: b[1]),
        "pad_bottom": min(small, key=lambda b: b[1]),
        "ring_met1": ring_met1[0],
        "finger_left": fingers[0],
        "head_top": max(heads, key=lambda b: b[1]),
    }
    check_gap("ring to the inner gate track", ring[3], ROW["track_inner"][0], 0.28)
    check_gap("vss bus over the ring strap", ROW["vss_bus"][0], ring_met1[0][1], 0.05)
    return geometry


def draw_row(top, unit, geometry):
    """Switch row: dummies at both ends, ABBA BAAB ABBA between, sources and rings on vss."""
    ring = geometry["ring"]
    pitch = kit.snap(ring[2] - ring[0] - 0.17)  # neighbours share a guard ring column
    if len(PATTERN) != 2 * SWITCH["units"]:
        raise ValueError("the pattern must hold every switch unit")
    order = "D" + PATTERN + "D"
    xs = [(i - (len(order) - 1) / 2) * pitch for i in range(len(order))]
    check_gap("drain bus past the outer drains", xs[-2] + 0.15, COLUMN["drain_bus"], 0.0)

    inner, outer = ROW["track_inner"], ROW["track_outer"]
    ring_met1 = geometry["ring_met1"]
    drain_bus = ROW["drain_bus"]

    drain, source = geometry["drain"], geometry["source"]
    pad_top, pad_bottom = geometry["pad_top"], geometry["pad_bottom"]
    finger, head = geometry["finger_left"], geometry["head_top"]
    column = ring[2] - 0.23  # met1 over the shared ring column
    for x, kind in zip(xs, order):
        top.place(unit, x, ROW["switches"])

        # The generator contacts one finger at the top and the other at the bottom. Both are
        # strapped to the top head in poly, and the unused bottom pad is widened to met1's least area.
        top.rect("poly", x + finger[0], head[1], x + head[2], head[3])
        top.rect("met1", x + pad_bottom[0], pad_bottom[1], x + pad_bottom[2] + 0.3, pad_bottom[3])

        if kind == "D":
            top.rect("met1", x - column - 0.29, ring_met1[1], x + column + 0.29, pad_top[3])
            continue

        # sources to the ring columns, which join the vss bus
        for side in (-1, 1):
            top.rect("met1", x + side * source[0], drain[1], x + side * (column + 0.29), drain[3])
            top.rect("met1", x + side * column, ring_met1[1], x + side * (column + 0.29), drain[3])

        # drain down to the drain bus on met2
        top.rect("met1", x - 0.15, drain[1], x + 0.15, drain[3])
        top.cuts("met1", (x - 0.15, drain[1] + 0.05, x + 0.15, drain[3] - 0.05), margin=(0.075, 0.1))
        top.rect("met2", x - 0.15, drain_bus[0] + 0.4, x + 0.15, drain[3])

        # gate riser to its track; the tracks change places at the axis
        left = x < 0
        track = inner if (kind == "A") == left else outer
        riser = (x + pad_top[0] - 0.035, pad_top[1], x + pad_top[2] + 0.035, track[1])
        top.rect("met1", *riser)
        top.cuts("met1", (riser[0], track[0], riser[2], track[1]))

    return {"xs": xs, "edge": xs[-1] + ring[2]}


def draw_tracks(top, row):
    """Gate tracks: g1 inner on the left and outer on the right, g2 the other way round."""
    xs = row["xs"]
    inner, outer = ROW["track_inner"], ROW["track_outer"]
    first, last = xs[1] - 0.2, xs[-2] + 0.6

    # g2 crosses on met2, g1 jumps over it on met3
    top.rect("met2", first, outer[0], 0.35, outer[1])
    top.rect("met2", -0.15, inner[0], 0.35, outer[1])
    top.rect("met2", -0.15, inner[0], last, inner[1])
    top.rect("met2", first, inner[0], -0.45, inner[1])
    top.rect("met2", 0.65, outer[0], last, outer[1])
    top.stack("met2", "met3", (-0.95, inner[0], -0.45, inner[1]))
    top.stack("met2", "met3", (0.65, outer[0], 1.15, outer[1]))
    top.rect("met3", -0.95, inner[0], -0.45, outer[1])
    top.rect("met3", -0.95, outer[0], 1.15, outer[1])


def gate_network(cells):
    """Network of the right-hand gate (lo_n, sh2, g2); the left one is its mirror image."""
    drawing = kit.Drawing("mixer_core_gate")
    inner = ROW["track_inner"]
    drop = COLUMN["g_drop"]

    # R_b, vbias at its top head and g at its bottom head
    r_b = cells["r_b"]
    rb_ring = kit.layer_box(r_b, "li")
    rb_low, rb_high = kit.resistor_terminals(r_b)
    rb_x, rb_y = COLUMN["r_b"], ROW["r_b"]
    check_gap("R_b over the gate tracks", ROW["track_outer"][1], rb_y + rb_ring[1], 1.3)
    check_gap("R_b to the g drop", rb_x + rb_ring[2], drop[0], 1.2)
    drawing.place(r_b, rb_x, rb_y)

    # C_lo, top plate (g) to the drop, bottom plate (sh) by its strip
    c_lo = cells["c_lo"]
    lo_met3, lo_top, lo_strip = kit.mim_parts(c_lo)
    clo_x, clo_y = COLUMN["c_lo"], ROW["c_lo"]
    check_gap("g drop to C_lo", drop[1], clo_x + lo_met3[0], MIM_CLEAR)
    check_gap("C_lo over the gate tracks", ROW["track_outer"][1], clo_y + lo_met3[1], 1.0)
    drawing.place(c_lo, clo_x, clo_y)
    drawing.rect("met4", drop[0], clo_y - 1.0, clo_x + lo_top[0] + 1.0, clo_y + 1.0)
    drawing.stack("met3", "met4", (drop[0], clo_y - 1.0, drop[1], clo_y + 1.0))
    drawing.rect("met3", drop[0], inner[0], drop[1], clo_y + 1.0)
    drawing.stack("met2", "met3", (drop[0], inner[0], drop[1], inner[1]))

    strap_y = rb_y + rb_low[1]
    drawing.rect("met1", rb_x + rb_low[0], strap_y, drop[1], strap_y + 0.6)
    drawing.stack("met1", "met3", (drop[0], strap_y, drop[1], strap_y + 0.6))

    # R_sh under the lo_n pin, its lower head on sh
    r_sh = cells["r_sh"]
    sh_ring = kit.layer_box(r_sh, "li")
    sh_low, sh_high = kit.resistor_terminals(r_sh)
    rsh_x, rsh_y = COLUMN["r_sh"], ROW["r_sh"]
    check_gap("C_lo to R_sh", clo_x + lo_met3[2], rsh_x + sh_ring[0], MIM_CLEAR + 0.3)
    drawing.place(r_sh, rsh_x, rsh_y)
    sh_node = kit.shift(sh_low, rsh_x, rsh_y)
    drawing.stack("met1", "met4", sh_node)
    drawing.rect("met4", clo_x + lo_strip[0], sh_node[1], sh_node[2], sh_node[3])

    # C_sh under R_sh, bottom plate to vss
    c_sh = cells["c_sh"]
    cs_met3, cs_top, _ = kit.mim_parts(c_sh)
    csh_x, csh_y = COLUMN["r_sh"], ROW["c_sh"]
    check_gap("C_sh to R_sh", csh_y + cs_met3[3], rsh_y + sh_ring[1], 0.8)
    check_gap("C_sh over the gate tracks", ROW["networks"], csh_y + cs_met3[1], 0.0)
    drawing.place(c_sh, csh_x, csh_y)
    drawing.rect("met4", csh_x + cs_top[0], csh_y + cs_top[1], csh_x + cs_top[0] + 1.0, sh_node[1] + 0.5)

    vss = COLUMN["vss"]
    check_gap("R_sh to the vss column", rsh_x + sh_ring[2], vss[0], 0.8)
    vss_bus = ROW["vss_bus"]
    drawing.rect("met3", csh_x + cs_met3[2] - 0.5, csh_y - 0.5, vss[1], csh_y + 0.5)
    drawing.rect("met3", vss[0], vss_bus[0] - 0.35, vss[1], csh_y + 0.5)
    drawing.stack("met1", "met3", (vss[0], vss_bus[0] - 0.35, vss[1], vss_bus[1] + 0.42))

    # vbias and lo_n run to the top edge
    top_y = ROW["top"]
    check_gap("top edge over C_lo", clo_y + lo_met3[3], top_y, 1.5)
    check_gap("top edge over R_b", rb_y + rb_high[3], top_y, 1.5)
    vbias_y = rb_y + rb_high[3]
    drawing.rect("met1", COLUMN["vbias"] - 0.2, vbias_y - 0.6, rb_x + rb_high[2], vbias_y)
    drawing.rect("met1", COLUMN["vbias"] - 0.2, vbias_y - 0.6, COLUMN["vbias"] + 0.2, top_y)
    drawing.rect("met1", rsh_x - 0.5, rsh_y + sh_high[1], rsh_x + 0.5, top_y)

    return drawing.cell


def draw_drain_side(top, cells):
    """C_blk array under the drain bus, R_d and R_lp on it, C_lp, R and C in a column beside the array."""
    drain_bus, vss_bus, d_m4 = ROW["drain_bus"], ROW["vss_bus"], ROW["drain_m4"]
    half = COLUMN["drain_bus"]
    top.rect("met2", -half, drain_bus[0], half, drain_bus[1])
    top.stack("met2", "met4", (-half, drain_bus[0], half, d_m4[1]))
    top.rect("met4", -half, d_m4[0], half, d_m4[1])

    # C_blk: bottom plates merged into one rf plate, top plates strapped to d
    c_blk = cells["c_blk"]
    cb_met3, cb_top, _ = kit.mim_parts(c_blk)
    if len(COLUMN["c_blk"]) * len(ROW["c_blk"]) != C_BLK["units"]:
        raise ValueError("the C_blk columns and rows must hold every unit")
    check_gap("C_blk under the drain strap", ROW["c_blk"][0] + cb_met3[3], d_m4[0], 0.9)
    for x in COLUMN["c_blk"]:
        for y in ROW["c_blk"]:
            top.place(c_blk, x, y)
        top.rect("met4", x + cb_top[0] + 1.0, ROW["c_blk"][-1] + cb_top[1] + 1.0, x + cb_top[2] - 1.0, d_m4[1])
    array = (COLUMN["c_blk"][0] + cb_met3[0], ROW["c_blk"][-1] + cb_met3[1],
             COLUMN["c_blk"][-1] + cb_met3[2], ROW["c_blk"][0] + cb_met3[3])
    top.rect("met3", *array)
    top.rect("met4", COLUMN["c_blk"][0] + cb_top[0] + 1.0, d_m4[0], COLUMN["c_blk"][-1] + cb_top[2] - 1.0, d_m4[1])
    top.label("met3", "rf", 0, array[1] + 1.0)

    # R_d and R_lp stand on the drain bus, their lower heads on d
    spine = COLUMN["spine"]
    check_gap("C_blk to the vss spine", array[2], spine[0], MIM_CLEAR)
    r_d, r_lp, r_if = cells["r_d"], cells["r_lp"], cells["r_if"]
    rd_ring, rlp_ring = kit.layer_box(r_d, "li"), kit.layer_box(r_lp, "li")
    rd_x, rd_y = COLUMN["r_d"], ROW["r_d"]
    rlp_x, rlp_y = COLUMN["r_lp"], ROW["r_lp"]
    check_gap("spine to R_d", spine[1], rd_x + rd_ring[0], 0.8)
    check_gap("R_d to R_lp", rd_x + rd_ring[2], rlp_x + rlp_ring[0], 0.8)
    check_gap("drain bus under R_d", drain_bus[1], rd_y + rd_ring[1], 1.0)
    check_gap("drain bus under R_lp", drain_bus[1], rlp_y + rlp_ring[1], 1.0)
    top.place(r_d, rd_x, rd_y)
    top.place(r_lp, rlp_x, rlp_y)
    top.rect("met2", half, drain_bus[0], rlp_x + 0.5, drain_bus[1])
    for x, y, cell in ((rd_x, rd_y, r_d), (rlp_x, rlp_y, r_lp)):
        head = kit.resistor_terminals(cell)[0]
        top.rect("met1", x - 0.3, drain_bus[0] + 0.1, x + 0.3, y + head[3])
        top.cuts("met1", (x - 0.3, drain_bus[0] + 0.1, x + 0.3, drain_bus[1] - 0.1))

    # R_d's upper head to the spine, which runs on met3 from C's floor up to here
    rd_high = kit.shift(kit.resistor_terminals(r_d)[1], rd_x, rd_y)
    strap = (rd_high[1], rd_high[1] + 0.8)
    top.rect("met1", spine[0], strap[0], rd_high[2], strap[1])
    top.stack("met1", "met3", (spine[0], strap[0], spine[1], strap[1]))
    top.stack("met1", "met3", (spine[0], vss_bus[0] - 0.35, spine[1], vss_bus[1] + 0.42))

    # IF column: C_lp's two units, R, then C, top plates joined by one met4 strap
    c_lp, c_if = cells["c_lp"], cells["c_if"]
    lp_met3, lp_top, _ = kit.mim_parts(c_lp)
    if_met3, if_top, _ = kit.mim_parts(c_if)
    column = COLUMN["if_column"]
    if len(ROW["c_lp"]) != C_LP["units"]:
        raise ValueError("the IF column must hold every C_lp unit")
    check_gap("spine to the IF column", spine[1], column + lp_met3[0], MIM_CLEAR)
    check_gap("IF column under the drain bus", ROW["c_lp"][0] + lp_met3[3], drain_bus[0], 1.9)
    check_gap("C_lp units", ROW["c_lp"][1] + lp_met3[3], ROW["c_lp"][0] + lp_met3[1], MIM_CLEAR)
    for y in ROW["c_lp"]:
        top.place(c_lp, column, y)
    top.place(c_if, column, ROW["c_if"])

    rif_low, rif_high = kit.resistor_terminals(r_if)
    rif_y = ROW["r_if"]
    check_gap("R under C_lp", rif_y + rif_high[3], ROW["c_lp"][-1] + lp_met3[1], MIM_CLEAR)
    check_gap("C under R", ROW["c_if"] + if_met3[3], rif_y + rif_low[1], MIM_CLEAR)
    top.place(r_if, column, rif_y)

    # m: R_lp's upper head down across the drain bus to the C_lp units and R's upper head
    m_head = kit.shift(kit.resistor_terminals(r_lp)[1], rlp_x, rlp_y)
    top.stack("met1", "met4", m_head)
    top.rect("met4", m_head[0], ROW["c_lp"][0], m_head[2], m_head[3])
    m_high = kit.shift(rif_high, column, rif_y)
    top.stack("met1", "met4", m_high)
    top.rect("met4", column - 2.0, m_high[1], column + 2.0, ROW["c_lp"][0])

    # if_port: R's lower head down to C
    if_node = kit.shift(rif_low, column, rif_y)
    top.stack("met1", "met4", if_node)
    top.rect("met4", column - 2.0, ROW["c_if"], column + 2.0, if_node[3])
    top.label("met4", "if_port", column + (if_top[0] + if_top[2]) / 2, ROW["c_if"] + (if_top[1] + if_top[3]) / 2)

    # bottom plates of C_lp and C merged with the spine
    top.rect("met3", spine[0], ROW["c_lp"][-1] + lp_met3[1], column + lp_met3[2], ROW["c_lp"][0] + lp_met3[3])
    top.rect("met3", spine[0], ROW["c_if"] + if_met3[1], column + if_met3[2], ROW["c_if"] + if_met3[3])
    top.rect("met3", spine[0], ROW["c_if"] + if_met3[1], spine[1], strap[1])


def main():
    cells = kit.generate(devices(), os.path.join(ROOT, "build", "layout", "mixer_core"))
    top = kit.Drawing("mixer_core")

    row = draw_row(top, cells["switch"], switch_geometry(cells["switch"]))
    draw_tracks(top, row)
    check_gap("switch row to the vss column", row["edge"], COLUMN["vss"][0], 0.5)

    network = gate_network(cells)
    top.place(network, 0, 0)
    top.place(network, 0, 0, mirror=True)

    draw_drain_side(top, cells)
    vss_bus = ROW["vss_bus"]
    top.rect("met1", -COLUMN["vss"][1], vss_bus[0], COLUMN["spine"][1], vss_bus[1])

    label_y = ROW["top"] - 0.3
    top.label("met1", "vbias", COLUMN["vbias"], label_y)
    top.label("met1", "lo_p", -LO_PIN_X, label_y)
    top.label("met1", "lo_n", LO_PIN_X, label_y)
    top.label("met1", "vss", 0, (vss_bus[0] + vss_bus[1]) / 2)

    kit.write(top.cell, os.path.join(ROOT, "build", "gds", "mixer_core.gds"))


if __name__ == "__main__":
    main()
