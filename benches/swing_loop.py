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


# the loop's state before and across the probe window
DRIFT_MV = 2
HOLD_MV = 2
ERROR_MV = 5


def settled(values):
    """Reasons why the probe did not read a settled, running loop."""
    needed = ["trim_drift_mv", "trim_hold_mv", "pk_error_mv", "park_v", "supply_v"]
    missing = [name for name in needed if name not in values]
    if missing:
        return ["the deck printed no %s" % ", ".join(missing)]
    reasons = []
    if values["park_v"] > values["supply_v"] / 2:
        reasons.append("the park comparator still held trim after 2000 ns (park at %.3g V)" % values["park_v"])
    if abs(values["pk_error_mv"]) > ERROR_MV:
        reasons.append("the loop is out of regulation, pk sits %.3g mV from rs before the probe (limit %g mV)"
                       % (values["pk_error_mv"], ERROR_MV))
    if values["trim_drift_mv"] > DRIFT_MV:
        reasons.append("trim moved %.3g mV between 2000 to 2200 ns and 2200 to 2400 ns (limit %g mV)"
                       % (values["trim_drift_mv"], DRIFT_MV))
    if values["trim_hold_mv"] > HOLD_MV:
        reasons.append("trim's mean over the window is %.3g mV from its mean before the probe (limit %g mV)"
                       % (values["trim_hold_mv"], HOLD_MV))
    return reasons


def main():
    text, moved = loop_probe.probed_splitter(
        open(os.environ["SIGNOFF_NETLIST"]).read(), "lo_splitter_swing", ["pk", "pk_in"], detector_input
    )
    if moved != 1:
        raise SystemExit("swing_loop: expected one PMOS from trim gated by pk, found %d" % moved)
    figures = ["pm_deg", "f_cross_mhz", "loop_low", "trim_v", "trim_drift_mv", "trim_hold_mv", "pk_error_mv",
               "park_v", "supply_v"]
    return loop_probe.run("swing_loop", "lo_splitter_swing", text, figures, judge=settled)


if __name__ == "__main__":
    sys.exit(main())
