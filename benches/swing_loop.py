#!/usr/bin/env python3
"""Probe lo_splitter's swing loop: a copy of the cell with the OTA's detector input lifted off pk, then swing_loop.sp."""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))


def probed_netlist(text):
    """Rename lo_splitter to lo_splitter_swing and move the OTA gate on pk to a port pk_in."""
    out = []
    inside = False
    moved = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "lo_splitter":
            inside = True
            words[1] = "lo_splitter_swing"
            out.append(" ".join(words + ["pk", "pk_in"]))
            continue
        if inside and words and words[0].lower().startswith(".ends"):
            inside = False
            out.append(".ends lo_splitter_swing")
            continue
        # the integrator's input device is the one PMOS whose gate is pk
        if inside and words and words[0][0] in "xX" and "pfet" in line and len(words) > 2 and words[2] == "pk":
            words[2] = "pk_in"
            moved += 1
            line = " ".join(words)
        out.append(line)
    if moved != 1:
        raise SystemExit("swing_loop: expected one PMOS gate on pk, found %d" % moved)
    return "\n".join(out) + "\n"


def main():
    work = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()

    probed = os.path.join(work, "lo_splitter_swing.spice")
    with open(probed, "w") as handle:
        handle.write(probed_netlist(netlist))

    bench = open(os.path.join(HERE, "swing_loop.sp")).read().splitlines()
    deck = [bench[0], ".include %s" % header, ".include %s" % probed]
    deck += bench[1:]
    deck_path = os.path.join(work, "swing_loop_run.sp")
    with open(deck_path, "w") as handle:
        handle.write("\n".join(deck) + "\n")

    result = subprocess.run(["ngspice", "-b", deck_path], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "swing_loop_run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    figures = re.findall(r"^(pm_deg|f_cross_mhz|loop_low) = ([-+0-9.eE]+)\s*$", result.stdout, re.M)
    if result.returncode != 0 or not any(name == "pm_deg" for name, _ in figures):
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        return 1
    for name, value in figures:
        print("%s = %s" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
