import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "gate_shape_post.py")

RF = 2.425e9
LO = 1.2e9
IF = 25e6
STARTS = [20e-9, 120e-9, 220e-9]
COLUMNS = ["v(xmixer.g1)", "v(xmixer.g2)", "v(rf)", "v(if_port)", "v(if_out)", "i(vsplit)", "drivers", "trim_current"]
CEILING = 100e-6


def level_of(time):
    return np.searchsorted(STARTS, time, side="right") - 1


def write_case(folder, swings=(0.30, 0.45, 0.52), h2=((0.01, 0.02), (0.012, 0.006), (0.03, 0.01)),
               h3=((0.02, 0.01), (0.015, 0.025), (0.01, 0.01)), step=None, trims=(40e-6, 60e-6, 50e-6)):
    """Three LO levels, each window from STARTS[k] for 80 ns; step = (column, level, factor) scales
    one column's signal over the second half of that window."""
    generator = np.random.default_rng(4)
    time = np.concatenate(([0.0], np.cumsum(8e-12 * generator.uniform(0.3, 1.7, 50000))))
    time = time[time <= 310e-9]
    level = np.clip(level_of(time), 0, 2)
    swing = np.asarray(swings)[level]
    phase = 2 * math.pi * LO * time
    gates = []
    for gate, sign in ((0, 1), (1, -1)):
        second = np.asarray([pair[gate] for pair in h2])[level]
        third = np.asarray([pair[gate] for pair in h3])[level]
        gates.append(0.9 + swing * (sign * np.cos(phase) + second * np.cos(2 * phase + 0.3)
                                    + sign * third * np.cos(3 * phase - 0.2)))
    columns = {
        "v(xmixer.g1)": gates[0],
        "v(xmixer.g2)": gates[1],
        "v(rf)": 0.01 * np.cos(2 * math.pi * RF * time),
        "v(if_port)": 0.004 * np.cos(2 * math.pi * IF * time + 1.0),
        "v(if_out)": 0.9 + 0.03 * np.cos(2 * math.pi * IF * time + 2.0),
        "i(vsplit)": np.full_like(time, -1.5e-3),
        "drivers": 0.6e-3 + 0.2e-3 * np.cos(2 * math.pi * LO * time),
        "trim_current": np.asarray(trims)[level],
    }
    if step is not None:
        name, index, factor = step
        middle = STARTS[index] + 40e-9
        late = (time >= middle) & (time < STARTS[index] + 80e-9)
        if name == "i(vsplit)":
            columns[name] = np.where(late, columns[name] * factor, columns[name])
        else:
            centre = 0.9 if name in ("v(xmixer.g1)", "v(xmixer.g2)", "v(if_out)") else 0.0
            columns[name] = np.where(late, centre + (columns[name] - centre) * factor, columns[name])
            if name == "v(xmixer.g1)":
                columns["v(xmixer.g2)"] = np.where(late, 0.9 + (gates[1] - 0.9) * factor, gates[1])

    with open(os.path.join(folder, "gate_wave.txt"), "w") as handle:
        handle.write("time " + " ".join(COLUMNS) + "\n")
        for index, moment in enumerate(time):
            handle.write(f" {moment:.12e} " + " ".join(f"{columns[name][index]:.9e}" for name in COLUMNS) + "\n")
    with open(os.path.join(folder, "gate_window.txt"), "w") as handle:
        handle.write(" ".join(f"{start:.9e}" for start in STARTS) + "\n")
    with open(os.path.join(folder, "gate_code.txt"), "w") as handle:
        handle.write("24 0.684\n")
    with open(os.path.join(folder, "gate_ceiling.txt"), "w") as handle:
        handle.write(f"{CEILING:.6e}\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, POST], env=environment, capture_output=True, text=True, timeout=120)


def figures_of(output):
    lines = [line for line in output.strip().splitlines() if not line.startswith("note:")]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_swing_harmonics_and_conversion(tmp_path):
    write_case(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["code"] == 24 and values["vbias_v"] == pytest.approx(0.684)
    assert values["swing_m6dbm_v"] == pytest.approx(0.30, rel=2e-3)
    assert values["swing_0dbm_v"] == pytest.approx(0.45, rel=2e-3)
    assert values["swing_p6dbm_v"] == pytest.approx(0.52, rel=2e-3)
    assert values["swing_low_v"] == pytest.approx(0.30, rel=2e-3)
    assert values["swing_high_v"] == pytest.approx(0.52, rel=2e-3)
    assert values["h2_pct"] == pytest.approx(1.2, abs=0.02)
    assert values["h3_pct"] == pytest.approx(2.5, abs=0.02)
    assert values["h2_common_pct"] == pytest.approx(0.9, abs=0.02)
    assert values["h2_worst_pct"] == pytest.approx(3.0, abs=0.02)
    assert values["h3_worst_pct"] == pytest.approx(2.5, abs=0.02)
    assert values["cg_port_db"] == pytest.approx(20 * math.log10(0.4), abs=0.03)
    assert values["cg_if_db"] == pytest.approx(20 * math.log10(3.0), abs=0.03)
    assert values["split_ma"] == pytest.approx(1.5, rel=1e-4)
    assert values["drivers_ma"] == pytest.approx(0.6, rel=1e-3)
    assert values["trim_ua"] == pytest.approx(60, rel=1e-4)
    assert values["ceiling_ua"] == pytest.approx(100, rel=1e-4)
    assert values["headroom_pct"] == pytest.approx(40, abs=1e-3)
    assert "note: second half of each window" in result.stdout


def test_headroom_is_the_least_over_the_levels(tmp_path):
    write_case(tmp_path, trims=(85e-6, 30e-6, 20e-6))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["trim_ua"] == pytest.approx(30, rel=1e-4)
    assert values["headroom_pct"] == pytest.approx(15, abs=1e-3)


def test_worst_and_extremes_in_the_other_order(tmp_path):
    write_case(tmp_path, swings=(0.52, 0.45, 0.30), h2=((0.006, 0.012), (0.02, 0.01), (0.01, 0.03)),
               h3=((0.025, 0.015), (0.01, 0.02), (0.01, 0.01)))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["swing_low_v"] == pytest.approx(0.30, rel=2e-3)
    assert values["swing_high_v"] == pytest.approx(0.52, rel=2e-3)
    assert values["h2_pct"] == pytest.approx(2.0, abs=0.02)
    assert values["h3_pct"] == pytest.approx(2.0, abs=0.02)
    assert values["h2_common_pct"] == pytest.approx(1.5, abs=0.02)
    assert values["h2_worst_pct"] == pytest.approx(3.0, abs=0.02)
    assert values["h3_worst_pct"] == pytest.approx(2.5, abs=0.02)


def test_second_harmonic_in_antiphase_is_not_common(tmp_path):
    write_case(tmp_path, h2=((0.01, 0.02), (0.012, -0.006), (0.03, 0.01)))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["h2_pct"] == pytest.approx(1.2, abs=0.02)
    assert values["h2_common_pct"] == pytest.approx(0.3, abs=0.02)


@pytest.mark.parametrize("step, message", [
    (("v(xmixer.g1)", 0, 10 ** (0.1 / 20)), "gate swing at m6dbm"),
    (("v(xmixer.g1)", 2, 10 ** (-0.1 / 20)), "gate swing at p6dbm"),
    (("i(vsplit)", 1, 1.02), "splitter current at 0dbm"),
    (("i(vsplit)", 2, 0.98), "splitter current at p6dbm"),
    (("v(if_out)", 1, 10 ** (0.08 / 20)), "IF at if_out at 0dbm"),
])
def test_unsettled_window_gives_no_figure(tmp_path, step, message):
    write_case(tmp_path, step=step)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not settled" in result.stderr and message in result.stderr
    assert figures_of(result.stdout) == {}


def test_if_off_the_nominal_level_is_not_judged(tmp_path):
    write_case(tmp_path, step=("v(if_out)", 0, 10 ** (0.5 / 20)))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("remove, garble, message", [
    ("gate_wave.txt", None, "cannot read"),
    ("gate_code.txt", None, "cannot read"),
    ("gate_ceiling.txt", None, "cannot read"),
    (None, ("gate_ceiling.txt", "0\n"), "ceiling current is 0"),
    (None, ("gate_window.txt", "2e-8 1.2e-7\n"), "expected 3 numbers"),
    (None, ("gate_code.txt", "24 zero\n"), "could not convert"),
    (None, ("gate_window.txt", "2e-8 1.2e-7 5e-7\n"), "outside the waveform"),
])
def test_missing_or_garbled_input_fails(tmp_path, remove, garble, message):
    write_case(tmp_path)
    if remove:
        os.remove(os.path.join(tmp_path, remove))
    if garble:
        with open(os.path.join(tmp_path, garble[0]), "w") as handle:
            handle.write(garble[1])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures_of(result.stdout) == {}
