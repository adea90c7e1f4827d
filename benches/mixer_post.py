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
IF_NEIGHBOURS_HZ = [12.5e6, 25e6, 37.5e6, 50e6, 62.5e6, 75e6, 100e6]

# halves of the window that must agree before any figure is printed
SETTLED_IF_DB = 0.05
SETTLED_SUPPLY_PCT = 1.0


def read_window(folder):
    path = os.path.join(folder, "mixer_window.txt")
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise tones.WaveformError(f"{path}: cannot read the window start ({error.strerror})") from error
    if len(fields) != 1:
        raise tones.WaveformError(f"{path}: expected one number, got {fields!r}")
    try:
        return float(fields[0])
    except ValueError as error:
        raise tones.WaveformError(f"{path}: '{fields[0]}' is not a number") from error


def figures(folder):
    start = read_window(folder)
    stop = start + WINDOW_S
    time, wave = tones.read_wrdata(
        os.path.join(folder, "mixer_wave.txt"), ["v(if_out)", "v(rf)", "i(vsup)", "v(ift)", "i(vift)"]
    )

    if_change = tones.tone_change_db(time, wave["v(if_out)"], IF_HZ, start, stop)
    supply_change = 100 * tones.mean_change(time, wave["i(vsup)"], start, stop)
    print(f"note: second half of the window against the first: IF at if_out {if_change:+.4f} dB, "
          f"supply current {supply_change:+.3f} %")
    tones.check_settled([
        ("IF at if_out (dB)", if_change, SETTLED_IF_DB),
        ("supply current (%)", supply_change, SETTLED_SUPPLY_PCT),
    ])

    strongest, _ = tones.strongest(time, wave["v(if_out)"], IF_NEIGHBOURS_HZ, start, stop)
    if strongest != IF_HZ:
        raise tones.WaveformError(f"the strongest tone at if_out is {strongest / 1e6:g} MHz, not the IF")

    if_tone = tones.tone(time, wave["v(if_out)"], IF_HZ, start, stop)
    rf_tone = tones.tone(time, wave["v(rf)"], RF_HZ, start, stop)
    lo_tone = tones.tone(time, wave["v(rf)"], LO_HZ, start, stop)
    lo2_tone = tones.tone(time, wave["v(rf)"], LO2_HZ, start, stop)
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
