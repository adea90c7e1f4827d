"""Loop bench of the IF amplifier: writes a probed copy of the cell and runs benches/ifamp_loop.sp.

The feedback loop closes inside if_amplifier, so a probe at its ports cannot break it.
The copy takes every element that joins out and sb (R_f and C_f) off out and onto a new
port, tian, where the deck places the Tian probe. Run by signoff as a command bench.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ifamp_loop.sp"
FIGURES = ("rs_ohm", "gain_db", "loop_db", "fc_mhz", "pm_deg")
VALUE = re.compile(r"^\s*(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|too many iterations without convergence|"
                     r"timestep too small|no such vector|unable to open|^undefined parameter|^\s*\.?meas.*failed", re.I)


def probed_copy(netlist):
    """if_amplifier as if_amplifier_probed, with the feedback network moved from out to tian."""
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(r"(?ims)^\.subckt\s+if_amplifier\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", text)
    if not match:
        raise SystemExit("ifamp_loop: no subcircuit if_amplifier in the netlist")
    ports, body = match[1].split(), match[2]
    if [port.lower() for port in ports] != ["in", "out", "vdd", "vss"]:
        raise SystemExit(f"ifamp_loop: if_amplifier has ports {ports}, expected in out vdd vss")
    moved, lines = 0, []
    for line in body.split("\n"):
        words = line.split()
        if words and words[0][0].lower() in "rcx" and {"out", "sb"} <= {word.lower() for word in words[1:3]}:
            words[1:3] = ["tian" if word.lower() == "out" else word for word in words[1:3]]
            line = " ".join(words)
            moved += 1
        lines.append(line)
    if moved == 0:
        raise SystemExit("ifamp_loop: no element joins out and sb, so there is no loop to break")
    return "\n".join([".subckt if_amplifier_probed in out vdd vss tian", *lines, ".ends if_amplifier_probed"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    netlist = Path(netlist_path).read_text()
    body = DECK.read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    deck = folder / "ifamp_loop_run.sp"
    deck.write_text("\n".join([
        f"* ifamp_loop at {os.environ.get('SIGNOFF_CORNER', '')}",
        f'.include "{header}"',
        f'.include "{netlist_path}"',
        probed_copy(netlist),
        body,
        ".end",
    ]) + "\n")

    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "ifamp_loop_run.log").write_text(done.stdout + done.stderr)
    failures = [line for line in (done.stdout + done.stderr).split("\n") if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        sys.stderr.write("ifamp_loop: ngspice failed\n" + "\n".join(failures[:5]) + "\n")
        return 1
    for line in done.stdout.split("\n"):
        match = VALUE.match(line)
        if match and match[1] in FIGURES:
            print(f"{match[1]} = {match[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
