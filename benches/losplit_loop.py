#!/usr/bin/env python3
"""Probe lo_splitter's self-bias loop: a copy of the cell with R_fb lifted off x0, then losplit_loop.sp."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from prasubharmonic import loop_probe  # noqa: E402


def feedback_resistor(words):
    """The feedback resistor is the one poly resistor between x0 and sb: move its x0 end to tian_b."""
    nodes = words[1:3]
    if "res_high_po" in " ".join(words) and sorted(nodes) == ["sb", "x0"]:
        words[1 + nodes.index("x0")] = "tian_b"
        return True
    return False


def main():
    text, moved = loop_probe.probed_splitter(
        open(os.environ["SIGNOFF_NETLIST"]).read(), "lo_splitter_probed", ["x0", "tian_b"], feedback_resistor
    )
    if moved != 1:
        raise SystemExit("losplit_loop: expected one res_high_po between x0 and sb, found %d" % moved)
    return loop_probe.run("losplit_loop", "lo_splitter_probed", text, ["pm_deg", "loop_dc", "f_cross_mhz"])


if __name__ == "__main__":
    sys.exit(main())
