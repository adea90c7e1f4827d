"""Loop-gain command benches that break a loop inside a copy of lo_splitter."""

import os
import re
import subprocess
import sys

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches")


def probed_splitter(text, copy_name, ports, retarget):
    """lo_splitter renamed copy_name, with ports appended and one element's node moved.

    retarget(words) edits an element line's words in place and returns True for the
    element it moved; exactly one must be moved.
    """
    out = []
    inside = False
    moved = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "lo_splitter":
            inside = True
            words[1] = copy_name
            out.append(" ".join(words + list(ports)))
            continue
        if inside and words and words[0].lower().startswith(".ends"):
            inside = False
            out.append(".ends " + copy_name)
            continue
        if inside and words and words[0][0] in "xX" and retarget(words):
            moved += 1
            line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n", moved


def run(bench, copy_name, probed_text, figures, judge=None):
    """Write the probed copy and the bench's deck in $SIGNOFF_DIR, run ngspice, print figures.

    judge({name: value}) returns the reasons, if any, why the probe's reading is not to be
    trusted. Returns the exit code: 1 when ngspice fails, prints no pm_deg or is judged
    unsettled, with the reasons first on stderr.
    """
    work = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]

    probed = os.path.join(work, copy_name + ".spice")
    with open(probed, "w") as handle:
        handle.write(probed_text)

    lines = open(os.path.join(BENCHES, bench + ".sp")).read().splitlines()
    deck = [lines[0], ".include %s" % header, ".include %s" % probed] + lines[1:]
    deck_path = os.path.join(work, bench + "_run.sp")
    with open(deck_path, "w") as handle:
        handle.write("\n".join(deck) + "\n")

    result = subprocess.run(["ngspice", "-b", deck_path], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, bench + "_run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    pattern = r"^(%s) = ([-+0-9.eE]+)\s*$" % "|".join(figures)
    found = re.findall(pattern, result.stdout, re.M)
    reasons = re.findall(r"^no figure: (.*)$", result.stdout, re.M)
    if result.returncode != 0:
        reasons.append("ngspice exited with %d" % result.returncode)
    if not any(name == "pm_deg" for name, _ in found) and not reasons:
        reasons.append("ngspice printed no pm_deg")
    if judge is not None and not reasons:
        reasons += judge({name: float(value) for name, value in found})
    if reasons:
        sys.stderr.write("%s: no figure: %s\n" % (bench, "; ".join(reasons)))
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        return 1
    for name, value in found:
        print("%s = %s" % (name, value))
    return 0
