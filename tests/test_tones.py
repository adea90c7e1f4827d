import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from prasubharmonic import tones

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
POST = os.path.join(ROOT, "benches", "mixer_post.py")

RF = 2.425e9
LO = 1.2e9
LO2 = 2.4e9
IF = 25e6


def uneven_time(stop, mean_step, seed=7):
    generator = np.random.default_rng(seed)
    steps = mean_step * generator.uniform(0.2, 1.8, int(1.3 * stop / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def signal(time):
    return (
        0.3 * np.cos(2 * math.pi * IF * time + 0.4)
        + 0.02 * np.cos(2 * math.pi * RF * time - 1.1)
        + 0.005 * np.sin(2 * math.pi * LO * time)
        + 0.1
    )


def test_known_amplitudes_and_phase():
    time = np.linspace(0, 100e-9, 200001)
    values = signal(time)
    if_tone = tones.tone(time, values, IF, 10e-9, 90e-9)
    rf_tone = tones.tone(time, values, RF, 10e-9, 90e-9)
    lo_tone = tones.tone(time, values, LO, 10e-9, 90e-9)
    assert abs(if_tone) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(if_tone) == pytest.approx(0.4, abs=1e-3)
    assert abs(rf_tone) == pytest.approx(0.02, rel=1e-3)
    assert np.angle(rf_tone) == pytest.approx(-1.1, abs=1e-2)
    assert abs(lo_tone) == pytest.approx(0.005, rel=1e-3)
    assert tones.mean(time, values, 10e-9, 90e-9) == pytest.approx(0.1, abs=1e-6)


def test_uneven_steps_match_the_exact_answer():
    time = uneven_time(100e-9, 5e-12)
    values = signal(time)
    assert abs(tones.tone(time, values, IF, 10e-9, 90e-9)) == pytest.approx(0.3, rel=1e-3)
    assert abs(tones.tone(time, values, RF, 10e-9, 90e-9)) == pytest.approx(0.02, rel=1e-2)
    assert tones.mean(time, values, 10e-9, 90e-9) == pytest.approx(0.1, abs=1e-4)


def test_repeated_time_points_are_harmless():
    time = np.linspace(0, 100e-9, 40001)
    time = np.sort(np.concatenate((time, time[1000:1010])))
    values = signal(time)
    assert abs(tones.tone(time, values, IF, 10e-9, 90e-9)) == pytest.approx(0.3, rel=1e-4)


def test_gain_ratio_keeps_its_order():
    time = np.linspace(0, 100e-9, 200001)
    values = signal(time)
    if_tone = tones.tone(time, values, IF, 10e-9, 90e-9)
    rf_tone = tones.tone(time, values, RF, 10e-9, 90e-9)
    assert tones.amplitude_db(if_tone, rf_tone) == pytest.approx(20 * math.log10(15), abs=0.01)
    assert tones.amplitude_db(rf_tone, if_tone) == pytest.approx(-20 * math.log10(15), abs=0.01)


def test_dbm_of_a_known_sinusoid():
    # 0.632 V peak in 50 ohm is 4 mW
    assert tones.dbm(0.632) == pytest.approx(6.01, abs=0.01)
    # 10 mV peak, the -30 dBm RF tone across a matched load
    assert tones.dbm(0.01) == pytest.approx(-30.0, abs=0.01)


def test_strongest_tone_in_both_orders():
    time = np.linspace(0, 80e-9, 64001)
    first = 0.2 * np.cos(2 * math.pi * 25e6 * time) + 0.1 * np.cos(2 * math.pi * 50e6 * time)
    second = 0.1 * np.cos(2 * math.pi * 25e6 * time) + 0.2 * np.cos(2 * math.pi * 50e6 * time)
    assert tones.strongest(time, first, [25e6, 50e6], 0, 80e-9)[0] == 25e6
    assert tones.strongest(time, first, [50e6, 25e6], 0, 80e-9)[0] == 25e6
    assert tones.strongest(time, second, [25e6, 50e6], 0, 80e-9)[0] == 50e6
    assert tones.strongest(time, second, [50e6, 25e6], 0, 80e-9)[0] == 50e6


def test_incoherent_window_fails():
    time = np.linspace(0, 100e-9, 20001)
    with pytest.raises(tones.WaveformError, match="whole number"):
        tones.tone(time, signal(time), IF, 10e-9, 70e-9)


def test_window_outside_waveform_fails():
    time = np.linspace(0, 50e-9, 20001)
    with pytest.raises(tones.WaveformError, match="outside"):
        tones.tone(time, signal(time), IF, 10e-9, 90e-9)


def test_coarse_steps_fail():
    time = np.linspace(0, 100e-9, 301)
    with pytest.raises(tones.WaveformError, match="too coarse"):
        tones.tone(time, signal(time), RF, 10e-9, 90e-9)


# the mixer bench's two windows: IF from 20 to 100 ns, RF idle from 140 to 180 ns
IF_START = 20e-9
LEAK_START = 140e-9
CASE_STOP = 190e-9
ACTUATOR = "v(xdut.xlosplit.vbp)"


def write_case(folder, start, time, columns, leak_start=LEAK_START):
    names = ["v(if_out)", "v(rf)", "i(vsup)", "v(ift)", "i(vift)", ACTUATOR]
    columns = dict(columns)
    columns.setdefault(ACTUATOR, np.full_like(time, 0.9))
    with open(os.path.join(folder, "mixer_wave.txt"), "w") as handle:
        handle.write("time " + " ".join(names) + "\n")
        for index, moment in enumerate(time):
            handle.write(f" {moment:.9e} " + " ".join(f"{columns[name][index]:.9e}" for name in names) + "\n")
    with open(os.path.join(folder, "mixer_window.txt"), "w") as handle:
        handle.write(f"{start:.9e} {leak_start:.9e}\n")


def figures_of(output):
    lines = [line for line in output.strip().splitlines() if not line.startswith("note:")]
    return dict(line.split(" = ") for line in lines)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, POST], env=environment, capture_output=True, text=True, timeout=120)


def test_post_prints_the_mixer_figures(tmp_path):
    time = uneven_time(CASE_STOP, 4e-12, seed=3)
    if_out = 0.05 * np.cos(2 * math.pi * IF * time) + 0.001 * np.cos(2 * math.pi * 50e6 * time)
    rf = (0.02 * np.cos(2 * math.pi * RF * time) + 1e-3 * np.cos(2 * math.pi * LO * time)
          + 2e-4 * np.sin(2 * math.pi * LO2 * time))
    test_voltage = 1e-3 * np.sin(2 * math.pi * IF * time)
    # a 1 kohm source: the current into the port is v / 1000, so i(vift) is its negative
    write_case(tmp_path, 20e-9, time, {
        "v(if_out)": if_out,
        "v(rf)": rf,
        "i(vsup)": np.full_like(time, -2.1e-3),
        "v(ift)": test_voltage,
        "i(vift)": -test_voltage / 1000.0,
    })
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert "note: IF window, second half against the first" in result.stdout
    assert float(values["cg_db"]) == pytest.approx(20 * math.log10(0.05 / 0.02), abs=0.02)
    assert float(values["lo_rf_dbm"]) == pytest.approx(tones.dbm(1e-3), abs=0.05)
    assert float(values["lo2_rf_dbm"]) == pytest.approx(tones.dbm(2e-4), abs=0.05)
    assert float(values["idd_ma"]) == pytest.approx(2.1, abs=1e-3)
    assert float(values["rs_if_ohm"]) == pytest.approx(1000.0, rel=1e-2)


def test_post_refuses_a_wrong_strongest_tone(tmp_path):
    time = np.linspace(0, CASE_STOP, 40001)
    if_out = 0.001 * np.cos(2 * math.pi * IF * time) + 0.05 * np.cos(2 * math.pi * 50e6 * time)
    zero = np.zeros_like(time)
    write_case(tmp_path, 20e-9, time, {
        "v(if_out)": if_out, "v(rf)": 0.02 * np.cos(2 * math.pi * RF * time),
        "i(vsup)": zero - 2e-3, "v(ift)": zero, "i(vift)": zero,
    })
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "strongest" in result.stderr
    assert "cg_db" not in result.stdout


@pytest.mark.parametrize("case, message", [
    (None, "cannot read"),
    ("short_wave.txt", "only 2 samples"),
    ("ragged_wave.txt", "has 6 fields"),
    ("garbled_wave.txt", "unparsed number|nan"),
])
def test_post_fails_on_bad_files(tmp_path, case, message):
    if case is not None:
        shutil.copy(os.path.join(CASES, case), os.path.join(tmp_path, "mixer_wave.txt"))
    with open(os.path.join(tmp_path, "mixer_window.txt"), "w") as handle:
        handle.write("0 1e-7\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert "mixer_post:" in result.stderr
    import re
    assert re.search(message, result.stderr)


def test_post_fails_without_window_file(tmp_path):
    time = np.linspace(0, CASE_STOP, 40001)
    zero = np.zeros_like(time)
    write_case(tmp_path, 20e-9, time, {name: zero for name in ["v(if_out)", "v(rf)", "i(vsup)", "v(ift)", "i(vift)"]})
    os.remove(os.path.join(tmp_path, "mixer_window.txt"))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "window" in result.stderr


def test_missing_column_is_named(tmp_path):
    path = os.path.join(tmp_path, "wave.txt")
    with open(path, "w") as handle:
        handle.write("time v(a)\n0 1\n1e-9 1\n2e-9 1\n")
    with pytest.raises(tones.WaveformError, match=r"no column for v\(b\)"):
        tones.read_wrdata(path, ["v(a)", "v(b)"])


def stepped(time, middle, before, after):
    return np.where(time < middle, before, after)


def test_tone_change_reads_a_known_step_in_both_orders():
    time = uneven_time(100e-9, 5e-12, seed=11)
    grown = 0.3 * 10 ** (0.04 / 20)
    rising = stepped(time, 50e-9, 0.3, grown) * np.cos(2 * math.pi * IF * time + 0.4)
    falling = stepped(time, 50e-9, grown, 0.3) * np.cos(2 * math.pi * IF * time + 0.4)
    assert tones.tone_change_db(time, rising, IF, 10e-9, 90e-9) == pytest.approx(0.04, abs=0.002)
    assert tones.tone_change_db(time, falling, IF, 10e-9, 90e-9) == pytest.approx(-0.04, abs=0.002)
    doubled = stepped(time, 50e-9, 0.3, 0.6) * np.cos(2 * math.pi * IF * time)
    assert tones.tone_change_db(time, doubled, IF, 10e-9, 90e-9) == pytest.approx(6.02, abs=0.01)


def test_tone_change_needs_coherent_halves():
    time = np.linspace(0, 100e-9, 40001)
    with pytest.raises(tones.WaveformError, match="whole number"):
        tones.tone_change_db(time, signal(time), IF, 10e-9, 70e-9)


def test_mean_change_follows_size_whatever_the_sign():
    time = uneven_time(100e-9, 20e-12, seed=5)
    assert tones.mean_change(time, stepped(time, 50e-9, 2.0e-3, 2.02e-3), 10e-9, 90e-9) == pytest.approx(0.01, abs=2e-4)
    assert tones.mean_change(time, stepped(time, 50e-9, -2.0e-3, -2.02e-3), 10e-9, 90e-9) == pytest.approx(0.01, abs=2e-4)
    assert tones.mean_change(time, stepped(time, 50e-9, -2.02e-3, -2.0e-3), 10e-9, 90e-9) == pytest.approx(-0.0099, abs=2e-4)
    assert tones.mean_change(time, stepped(time, 50e-9, 1.0, -1.0), 10e-9, 90e-9) == pytest.approx(-2.0, abs=0.01)


def test_mean_change_of_a_zero_first_half_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(tones.WaveformError, match="zero"):
        tones.mean_change(time, stepped(time, 60e-9, 0.0, 1.0), 10e-9, 90e-9)


def test_check_settled_passes_within_its_limits():
    tones.check_settled([("IF (dB)", 0.049, 0.05), ("current (%)", -0.99, 1.0)])


@pytest.mark.parametrize("change", [0.06, -0.06])
def test_check_settled_refuses_either_sign(change):
    with pytest.raises(tones.NotSettled, match=r"IF \(dB\) moved"):
        tones.check_settled([("current (%)", 0.1, 1.0), ("IF (dB)", change, 0.05)])


def test_check_settled_names_every_miss():
    with pytest.raises(tones.NotSettled) as caught:
        tones.check_settled([("IF (dB)", 0.2, 0.05), ("current (%)", 3.0, 1.0)])
    assert "IF (dB)" in str(caught.value) and "current (%)" in str(caught.value)


@pytest.mark.parametrize("changes, message", [
    ([], "no settling figures"),
    ([("IF (dB)", float("nan"), 0.05)], "nan"),
    ([("IF (dB)", 0.0, 0.0)], "positive"),
])
def test_check_settled_fails_on_bad_input(changes, message):
    with pytest.raises(tones.WaveformError, match=message):
        tones.check_settled(changes)


@pytest.mark.parametrize("mean_step", [8e-12, 25e-12])
def test_second_lo_harmonic_stands_apart_from_the_rf_tone(mean_step):
    # RF 34 dB over 2 LO, two bins apart in the 80 ns window; up to 45 ps steps at the coarser grid.
    # Straight lines between samples lose (w h)^2 / 12 of a tone, 3 % at 45 ps.
    time = uneven_time(100e-9, mean_step, seed=9)
    window = (10e-9, 90e-9)
    rf = 0.01 * np.cos(2 * math.pi * RF * time + 0.3)
    lo2 = 2e-4 * np.cos(2 * math.pi * LO2 * time - 0.7)
    assert abs(tones.tone(time, rf + lo2, LO2, *window)) == pytest.approx(2e-4, rel=0.04)
    assert abs(tones.tone(time, rf + lo2, RF, *window)) == pytest.approx(0.01, rel=0.04)
    # RF alone leaks under 1e-3 of itself into the 2 LO bin, -90 dBm here against the row's -55 dBm
    assert abs(tones.tone(time, rf, LO2, *window)) < 1e-5
    assert abs(tones.tone(time, lo2, RF, *window)) < 1e-6


def write_settling_case(folder, if_after, supply_after):
    time = uneven_time(CASE_STOP, 4e-12, seed=3)
    envelope = stepped(time, 60e-9, 0.05, if_after)
    zero = np.zeros_like(time)
    write_case(folder, 20e-9, time, {
        "v(if_out)": envelope * np.cos(2 * math.pi * IF * time),
        "v(rf)": 0.02 * np.cos(2 * math.pi * RF * time),
        "i(vsup)": stepped(time, 60e-9, -2.0e-3, supply_after),
        "v(ift)": 1e-3 * np.sin(2 * math.pi * IF * time),
        "i(vift)": -1e-6 * np.sin(2 * math.pi * IF * time) + zero,
    })


@pytest.mark.parametrize("if_after, supply_after, message", [
    (0.05 * 10 ** (0.08 / 20), -2.0e-3, "IF at if_out"),
    (0.05 * 10 ** (-0.08 / 20), -2.0e-3, "IF at if_out"),
    (0.05, -2.03e-3, "supply current"),
    (0.05, -1.97e-3, "supply current"),
])
def test_post_refuses_an_unsettled_window(tmp_path, if_after, supply_after, message):
    write_settling_case(tmp_path, if_after, supply_after)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not settled" in result.stderr and message in result.stderr
    assert figures_of(result.stdout) == {}


def test_post_prints_a_window_settled_within_its_limits(tmp_path):
    write_settling_case(tmp_path, 0.05 * 10 ** (0.03 / 20), -2.015e-3)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures_of(result.stdout)) == {"cg_db", "lo_rf_dbm", "lo2_rf_dbm", "idd_ma", "rs_if_ohm"}
    assert "IF at if_out (dB) +0.03" in result.stdout
    assert "supply current (%) +0.75" in result.stdout


def leak_case(folder, lo2_if_window, lo2_leak_window, actuator=None, leak_supply=-2.0e-3):
    """RF during the IF window only, and a 2 LO tone that differs between the two windows."""
    time = uneven_time(CASE_STOP, 4e-12, seed=5)
    rf_on = time < 100e-9
    lo2 = np.where(rf_on, lo2_if_window, lo2_leak_window)
    columns = {
        "v(if_out)": 0.05 * np.cos(2 * math.pi * IF * time),
        "v(rf)": np.where(rf_on, 0.02 * np.cos(2 * math.pi * RF * time), 0) + lo2 * np.sin(2 * math.pi * LO2 * time),
        "i(vsup)": np.where(time < LEAK_START + 20e-9, -2.0e-3, leak_supply),
        "v(ift)": 1e-3 * np.sin(2 * math.pi * IF * time),
        "i(vift)": -1e-6 * np.sin(2 * math.pi * IF * time),
    }
    if actuator is not None:
        columns[ACTUATOR] = actuator(time)
    write_case(folder, IF_START, time, columns)


@pytest.mark.parametrize("if_window, leak_window", [(2e-4, 1e-4), (1e-4, 2e-4)])
def test_second_lo_harmonic_comes_from_the_idle_window(tmp_path, if_window, leak_window):
    leak_case(tmp_path, if_window, leak_window)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(figures_of(result.stdout)["lo2_rf_dbm"]) == pytest.approx(tones.dbm(leak_window), abs=0.05)


@pytest.mark.parametrize("slope", [0.1e6, -0.1e6])
def test_post_refuses_a_drifting_actuator(tmp_path, slope):
    # 100 mV/us moves the half means 4 mV apart in the IF window, against 2 mV
    leak_case(tmp_path, 2e-4, 2e-4, actuator=lambda time: 0.9 + slope * time)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not settled" in result.stderr and "loop actuator vbp (mV)" in result.stderr
    assert figures_of(result.stdout) == {}


def test_post_takes_an_actuator_drift_within_its_limit(tmp_path):
    leak_case(tmp_path, 2e-4, 2e-4, actuator=lambda time: 0.9 + 0.02e6 * time)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr


def test_post_refuses_an_unsettled_leakage_window(tmp_path):
    leak_case(tmp_path, 2e-4, 2e-4, leak_supply=-2.05e-3)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "leakage window supply current" in result.stderr


@pytest.mark.parametrize("text, message", [("20e-9\n", "expected two numbers"),
                                           ("20e-9 60e-9\n", "inside the IF window"),
                                           ("20e-9 late\n", "could not convert")])
def test_post_refuses_a_bad_window_file(tmp_path, text, message):
    leak_case(tmp_path, 2e-4, 2e-4)
    with open(os.path.join(tmp_path, "mixer_window.txt"), "w") as handle:
        handle.write(text)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


def test_mean_shift_keeps_its_sign():
    time = np.linspace(0, 80e-9, 8001)
    assert tones.mean_shift(time, np.where(time < 40e-9, 1.0, 1.003), 0, 80e-9) == pytest.approx(0.003, rel=1e-3)
    assert tones.mean_shift(time, np.where(time < 40e-9, 1.003, 1.0), 0, 80e-9) == pytest.approx(-0.003, rel=1e-3)
