"""gm/ID and delay tables of the kit's devices, from ngspice sweeps.

Usage: python3 -m prasubharmonic.tables OUTDIR
"""

import os
import subprocess
import sys
import tempfile

import numpy as np

from .kit import corner_lib_lines, CORNERS, SPICEINIT

LENGTHS_UM = [0.15, 0.25, 0.5, 1.0, 2.0]
WIDTH_UM = 2.0
INVERTER_WN_UM = [0.5, 1.0, 2.0, 4.0]
INVERTER_LOADS_FF = [5, 20, 50, 100, 200]
QUANTITIES = ["id", "gm", "gds", "cgg", "vth"]


def _run(deck, workdir):
    path = os.path.join(workdir, "deck.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    result = subprocess.run(
        ["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True, timeout=600
    )
    if result.returncode != 0:
        raise RuntimeError("ngspice failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])


def _read_columns(path, count):
    """wrdata writes (x, y) pairs; keep the first x and every y."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise RuntimeError(f"{path}: expected {2 * count} columns, got {data.shape}")
    return data[:, 0], data[:, 1::2]


def mos_table(kind, corner, workdir):
    device = f"sky130_fd_pr__{kind}_01v8"
    sign = 1.0 if kind == "nfet" else -1.0
    lines = [f"* {kind} gm/ID sweep at {corner}"]
    lines += corner_lib_lines(corner)
    lines.append(".option num_threads=1")
    lines.append(f".temp {CORNERS[corner]['temp']}")
    lines.append("vg g 0 0")
    lines.append(f"vd d 0 {sign * CORNERS[corner]['vdd'] / 2}")
    for index, length in enumerate(LENGTHS_UM):
        ad = WIDTH_UM * 0.29
        pd = 2 * (WIDTH_UM + 0.29)
        lines.append(
            f"xm{index} d g 0 0 {device} w={WIDTH_UM} l={length} "
            f"ad={ad:.3f} as={ad:.3f} pd={pd:.3f} ps={pd:.3f}"
        )
    saves = []
    for index in range(len(LENGTHS_UM)):
        for quantity in QUANTITIES:
            saves.append(f"@m.xm{index}.m{device}[{quantity}]")
    lines.append(".control")
    lines.append("save " + " ".join(saves))
    lines.append(f"dc vg 0 {sign * CORNERS[corner]['vdd']} {sign * 0.005}")
    lines.append("wrdata sweep.txt " + " ".join(saves))
    lines.append(".endc")
    lines.append(".end")
    _run("\n".join(lines) + "\n", workdir)

    vgs, columns = _read_columns(os.path.join(workdir, "sweep.txt"), len(saves))
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        block = columns[:, index * len(QUANTITIES):(index + 1) * len(QUANTITIES)]
        drain_current, gm, gds, cgg, vth = (np.abs(block[:, k]) for k in range(len(QUANTITIES)))
        for k in range(len(vgs)):
            if drain_current[k] < 1e-12:
                continue
            rows.append((
                length, abs(vgs[k]), drain_current[k] / WIDTH_UM, gm[k] / drain_current[k],
                gm[k] / max(gds[k], 1e-15), gm[k] / (2 * np.pi * max(cgg[k], 1e-18)) / 1e9,
                vth[k], cgg[k] / WIDTH_UM * 1e15,
            ))
    return "l_um,vgs,id_per_um,gm_id,gm_gds,ft_ghz,vth,cgg_ff_per_um", rows


def inverter_table(corner, workdir):
    """Propagation delay of an L = 0.15 um inverter (Wp = 2 Wn) for each size and load."""
    lines = [f"* inverter delay sweep at {corner}"]
    lines += corner_lib_lines(corner)
    lines.append(".option num_threads=1")
    lines.append(f".temp {CORNERS[corner]['temp']}")
    vdd = CORNERS[corner]["vdd"]
    lines.append(f"vdd vdd 0 {vdd}")
    lines.append(f"vin in 0 pulse(0 {vdd} 0.2n 50p 50p 1.5n 3n)")
    names = []
    for i, wn in enumerate(INVERTER_WN_UM):
        for j, load in enumerate(INVERTER_LOADS_FF):
            node = f"y{i}_{j}"
            wp = 2 * wn
            lines.append(
                f"xp{i}_{j} {node} in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 "
                f"ad={wp * 0.29:.3f} as={wp * 0.29:.3f} pd={2 * (wp + 0.29):.3f} ps={2 * (wp + 0.29):.3f}"
            )
            lines.append(
                f"xn{i}_{j} {node} in 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 "
                f"ad={wn * 0.29:.3f} as={wn * 0.29:.3f} pd={2 * (wn + 0.29):.3f} ps={2 * (wn + 0.29):.3f}"
            )
            lines.append(f"c{i}_{j} {node} 0 {load}f")
            names.append((wn, load, node))
    lines.append(".control")
    lines.append("tran 1p 3.2n")
    for wn, load, node in names:
        half = vdd / 2
        lines.append(f"meas tran tf_{node} trig v(in) val={half} rise=1 targ v({node}) val={half} fall=1")
        lines.append(f"meas tran tr_{node} trig v(in) val={half} fall=1 targ v({node}) val={half} rise=1")
        lines.append(f"echo \"{node} $&tf_{node} $&tr_{node}\" >> delays.txt")
    lines.append(".endc")
    lines.append(".end")
    _run("\n".join(lines) + "\n", workdir)

    measured = {}
    with open(os.path.join(workdir, "delays.txt")) as handle:
        for line in handle:
            node, fall, rise = line.split()
            measured[node] = (float(fall), float(rise))
    rows = []
    for wn, load, node in names:
        if node not in measured:
            raise RuntimeError(f"inverter delay {node} missing at {corner}")
        fall, rise = measured[node]
        rows.append((wn, load, fall * 1e12, rise * 1e12, (fall + rise) / 2 * 1e12))
    return "wn_um,load_ff,tpd_fall_ps,tpd_rise_ps,tpd_ps", rows


def write_csv(path, header, rows, generator):
    with open(path, "w") as handle:
        handle.write(f"# generated by {generator}; do not edit\n")
        handle.write(header + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    outdir = argv[0]
    os.makedirs(outdir, exist_ok=True)
    generator = "python3 -m prasubharmonic.tables"
    for corner in CORNERS:
        for kind in ("nfet", "pfet"):
            with tempfile.TemporaryDirectory() as workdir:
                header, rows = mos_table(kind, corner, workdir)
            write_csv(os.path.join(outdir, f"{kind}_{corner}.csv"), header, rows, generator)
        with tempfile.TemporaryDirectory() as workdir:
            header, rows = inverter_table(corner, workdir)
        write_csv(os.path.join(outdir, f"inverter_{corner}.csv"), header, rows, generator)
        print(f"tables: {corner} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
