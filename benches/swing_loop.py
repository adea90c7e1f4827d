#!/usr/bin/env python3
"""Probe lo_splitter's swing loop: a copy of the cell with the OTA's detector input lifted off pk, then swing_loop.sp."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from prasubharmonic import loop_probe  # noqa: E402


def detector_input(words):
    """The integrator's input device is the one PMOS with its drain on trim and its gate on pk: move
    that gate to pk_in. The park comparator keeps the real pk."""
    if "pfet" in " ".join(words) and len(words) > 2 and words[1] == "trim" and words[2] == "pk":
        words[2] = "pk_in"
        return True
    return False


def main():
    text, moved = loop_probe.probed_splitter(
        open(os.environ["SIGNOFF_NETLIST"]).read(), "lo_splitter_swing", ["pk", "pk_in"], detector_input
    )
    if moved != 1:
        raise SystemExit("swing_loop: expected one PMOS from trim gated by pk, found %d" % moved)
    return loop_probe.run("swing_loop", "lo_splitter_swing", text, ["pm_deg", "f_cross_mhz", "loop_low", "trim_v", "trim_drift_mv", "trim_hold_mv", "pk_error_mv"])


if __name__ == "__main__":
    sys.exit(main())
