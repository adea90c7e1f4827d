#!/usr/bin/env python3
"""Probe lo_splitter's self-bias loop: a copy of the cell with R_fb lifted off x0, then losplit_loop.sp."""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))


def probed_netlist(text):
    """Rename lo_splitter to lo_splitter_probed and move R_fb's x0 end to a port tian_b."""
    lines = text.splitlines()
    out = []
    inside = False
    moved = 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "lo_splitter":
            inside = True
            words[1] = "lo_splitter_probed"
            out.append(" ".join(words + ["x0", "tian_b"]))
            continue
        if inside and words and words[0].lower().startswith(".ends"):
            inside = False
            out.append(".ends lo_splitter_probed")
            continue
        # the feedback resistor is the one poly resistor between x0 and sb
        if inside and words and words[0][0] in "xX" and "res_high_po" in line:
            nodes = words[1:3]
            if sorted(nodes) == ["sb", "x0"]:
                words[1 + nodes.index("x0")] = "tian_b"
                moved += 1
                line = " ".join(words)
        out.append(line)
    if moved != 1:
        raise SystemExit("losplit_loop: expected one res_high_po between x0 and sb, found %d" % moved)
    return "\n".join(out) + "\n"


def main():
    work = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()

    probed = os.path.join(work, "lo_splitter_probed.spice")
    with open(probed, "w") as handle:
        handle.write(probed_netlist(netlist))

    bench = open(os.path.join(HERE, "losplit_loop.sp")).read().splitlines()
    deck = [bench[0], ".include %s" % header, ".include %s" % probed] + bench[1:]
    deck_path = os.path.join(work, "losplit_loop_run.sp")
    with open(deck_path, "w") as handle:
        handle.write("\n".join(deck) + "\n")

    result = subprocess.run(["ngspice", "-b", deck_path], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "losplit_loop_run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    figures = re.findall(r"^(pm_deg|loop_dc|f_cross_mhz) = ([-+0-9.eE]+)\s*$", result.stdout, re.M)
    if result.returncode != 0 or not any(name == "pm_deg" for name, _ in figures):
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        return 1
    for name, value in figures:
        print("%s = %s" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
