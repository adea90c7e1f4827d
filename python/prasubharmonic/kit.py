"""Corners of the specification and the kit's model files for stand-alone decks."""

import os

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined")

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "rescap": "nom"},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": -40, "rescap": "high"},
    "ss_hot": {"process": "ss", "vdd": 1.62, "temp": 85, "rescap": "high"},
    "ff_cold": {"process": "ff", "vdd": 1.98, "temp": -40, "rescap": "low"},
    "ff_hot": {"process": "ff", "vdd": 1.98, "temp": 85, "rescap": "low"},
}


def corner_lib_lines(corner):
    """Model lines for one corner, in the order the kit's own library uses."""
    setting = CORNERS[corner]
    process = setting["process"]
    rescap = setting["rescap"]
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{rescap}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{rescap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{name}.spice")
    lines.append(f".include {COMBINED}/corners/{process}.spice")
    lines.append(f".include {COMBINED}/corners/{process}/specialized_cells.spice")
    legacy = {"nom": "typical"}.get(rescap, rescap)
    lines.append(f".include {COMBINED}/rescap/res_{legacy}__cap_{legacy}.spice")
    lines.append(f".include {COMBINED}/rescap/res_{legacy}__cap_{legacy}__lin.spice")
    return lines


# ngspice settings that the kit's models expect; goes into .spiceinit beside a deck
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
