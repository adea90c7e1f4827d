"""Input-referred channel and flicker noise at 25 MHz of candidate IF amplifier input devices.

Usage: python3 -m prasubharmonic.noise_sweep [CORNER ...] > table.md
"""

import os
import subprocess
import sys
import tempfile

from .kit import CORNERS, SPICEINIT, corner_lib_lines

# device, total width, length, fingers, drain current
CANDIDATES = [
    ("nfet_01v8", 80, 0.15, 40, 450e-6),
    ("nfet_01v8", 80, 0.5, 40, 450e-6),
    ("nfet_01v8_lvt", 80, 0.15, 40, 450e-6),
    ("nfet_01v8_lvt", 160, 0.15, 80, 450e-6),
    ("nfet_01v8_lvt", 80, 0.3, 40, 450e-6),
    ("nfet_01v8_lvt", 160, 0.5, 80, 450e-6),
    ("pfet_01v8_lvt", 120, 0.35, 60, 450e-6),
    ("pfet_01v8_lvt", 240, 0.35, 60, 450e-6),
    ("pfet_01v8", 240, 0.18, 40, 450e-6),
    ("pfet_01v8", 120, 0.15, 20, 450e-6),
]

DECK = """
vdrain dd 0 dc {drain}
rsense d dd 1 noisy=0
xdut d g s s sky130_fd_pr__{device} w={width} l={length} nf={fingers} ad={area} as={area} pd={perimeter} ps={perimeter}
vsource s 0 dc {source}
vgate g 0 dc {source} ac 1

.control
let low = 0
let high = 1.2
let step = 0
while step < 28
  let middle = (low + high) / 2
  let gate = {source} {sign} middle
  alter vgate dc = $&gate
  op
  if abs(i(vdrain)) > {current}
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let gm = @m.xdut.msky130_fd_pr__{device}[gm]
let gm_ms = gm * 1e3
let vgs = middle
echo "result gm_ms $&gm_ms vgs $&vgs"
set gm = "$&gm"
noise v(d) vgate lin 1 25meg 25meg 1
let thermal = onoise.m.xdut.msky130_fd_pr__{device}.id / $gm * 1e9
let flicker = onoise.m.xdut.msky130_fd_pr__{device}.1overf / $gm * 1e9
echo "result thermal $&thermal flicker $&flicker"
.endc
.end
"""


def sweep_point(device, width, length, fingers, current, corner):
    """Return gm (mS), |Vgs| (V), thermal and flicker noise (nV/rtHz at the gate) at 25 MHz."""
    supply = CORNERS[corner]["vdd"]
    pmos = device.startswith("p")
    finger = width / fingers
    body = DECK.format(
        device=device, width=width, length=length, fingers=fingers,
        area=round(finger * 0.29 * (fingers / 2 + 1), 3), perimeter=round((fingers / 2 + 1) * 2 * (finger + 0.29), 3),
        drain=supply / 2, source=supply if pmos else 0, sign="-" if pmos else "+", current=current)
    lines = [f"* noise sweep {device} {corner}"] + corner_lib_lines(corner)
    lines += [f".temp {CORNERS[corner]['temp']}", body]
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        with open(os.path.join(folder, "sweep.sp"), "w") as handle:
            handle.write("\n".join(lines))
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    values = {}
    for line in done.stdout.split("\n"):
        if line.startswith("result"):
            words = line.split()[1:]
            values.update({words[i]: float(words[i + 1]) for i in range(0, len(words), 2)})
    if not {"gm_ms", "vgs", "thermal", "flicker"} <= values.keys():
        raise SystemExit(f"noise_sweep: no result for {device} {width}/{length} at {corner}\n{done.stdout[-2000:]}")
    return values


def main(corners):
    print("| Corner | Device | W/L (um) | I_D (uA) | gm (mS) | gm/I_D (1/V) | thermal | 1/f | 1/f over thermal |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner in corners:
        for device, width, length, fingers, current in CANDIDATES:
            values = sweep_point(device, width, length, fingers, current, corner)
            gm = values["gm_ms"]
            print(f"| {corner} | {device} | {width:g}/{length:g} | {current * 1e6:.0f} | {gm:.2f} | "
                  f"{gm * 1e-3 / current:.1f} | {values['thermal']:.2f} | {values['flicker']:.2f} | "
                  f"{values['flicker'] / values['thermal']:.2f} |")


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt", "ss_hot"])
