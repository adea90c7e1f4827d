#!/usr/bin/env python3
"""Figures of the mixer bench from the waveform its deck writes."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from prasubharmonic import tones  # noqa: E402

RF_HZ = 2.425e9
LO_HZ = 1.2e9
LO2_HZ = 2.4e9
IF_HZ = 25e6
WINDOW_S = 80e-9
LEAK_WINDOW_S = 40e-9
IF_NEIGHBOURS_HZ = [12.5e6, 25e6, 37.5e6, 50e6, 62.5e6, 75e6, 100e6]
COLUMNS = ["v(if_out)", "v(rf)", "i(vsup)", "v(ift)", "i(vift)", "v(xdut.xlosplit.vbp)"]


def read_windows(folder):
    """Starts of the IF window and of the leakage window, RF idle, in seconds."""
    path = os.path.join(folder, "mixer_window.txt")
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise tones.WaveformError(f"{path}: cannot read the window starts ({error.strerror})") from error
    if len(fields) != 2:
        raise tones.WaveformError(f"{path}: expected two numbers, got {fields!r}")
    try:
        starts = [float(field) for field in fields]
    except ValueError as error:
        raise tones.WaveformError(f"{path}: {error}") from error
    if starts[1] < starts[0] + WINDOW_S:
        raise tones.WaveformError(f"{path}: the leakage window starts inside the IF window")
    return starts


def report_changes(name, changes):
    print(f"note: {name}, second half against the first: "
          + ", ".join(f"{label} {change:+.4g}" for label, change, _ in changes))


def figures(folder):
    start, leak_start = read_windows(folder)
    stop = start + WINDOW_S
    leak_stop = leak_start + LEAK_WINDOW_S
    time, wave = tones.read_wrdata(os.path.join(folder, "mixer_wave.txt"), COLUMNS)

    actuator = wave["v(xdut.xlosplit.vbp)"]
    changes = tones.window_changes(time, wave["i(vsup)"], actuator, start, stop, wave["v(if_out)"], IF_HZ)
    leak_changes = tones.window_changes(time, wave["i(vsup)"], actuator, leak_start, leak_stop)
    report_changes("IF window", changes)
    report_changes("leakage window (RF idle)", leak_changes)
    tones.check_settled(changes + [("leakage window " + label, change, limit)
                                   for label, change, limit in leak_changes])

    strongest, _ = tones.strongest(time, wave["v(if_out)"], IF_NEIGHBOURS_HZ, start, stop)
    if strongest != IF_HZ:
        raise tones.WaveformError(f"the strongest tone at if_out is {strongest / 1e6:g} MHz, not the IF")

    if_tone = tones.tone(time, wave["v(if_out)"], IF_HZ, start, stop)
    rf_tone = tones.tone(time, wave["v(rf)"], RF_HZ, start, stop)
    lo_tone = tones.tone(time, wave["v(rf)"], LO_HZ, start, stop)
    lo2_tone = tones.tone(time, wave["v(rf)"], LO2_HZ, leak_start, leak_stop)
    supply = tones.mean(time, wave["i(vsup)"], start, stop)

    # the test source drives the bench copy of the mixer core; its current flows out of the + node
    test_voltage = tones.tone(time, wave["v(ift)"], IF_HZ, start, stop)
    test_current = -tones.tone(time, wave["i(vift)"], IF_HZ, start, stop)
    if abs(test_current) == 0:
        raise tones.WaveformError("no test current into the IF port")
    source = test_voltage / test_current

    return {
        "cg_db": tones.amplitude_db(if_tone, rf_tone),
        "lo_rf_dbm": tones.dbm(lo_tone),
        "lo2_rf_dbm": tones.dbm(lo2_tone),
        "idd_ma": -supply * 1e3,
        "rs_if_ohm": source.real,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(folder)
    except tones.WaveformError as error:
        print(f"mixer_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
