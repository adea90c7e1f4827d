#!/usr/bin/env python3
"""Figures of the gate_shape bench from the waveform its deck writes."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from prasubharmonic import tones  # noqa: E402

RF_HZ = 2.425e9
LO_HZ = 1.2e9
IF_HZ = 25e6
WINDOW_S = 80e-9
LEVELS = ["m6dbm", "0dbm", "p6dbm"]
NOMINAL = "0dbm"
COLUMNS = ["v(xmixer.g1)", "v(xmixer.g2)", "v(rf)", "v(if_port)", "v(if_out)", "i(vsplit)", "drivers", "trim_current"]

# halves of each window that must agree before any figure is printed; the IF and supply limits
# are the tone extractor's, shared with the mixer and model benches
SETTLED_GATE_DB = 0.05


def read_numbers(path, count):
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise tones.WaveformError(f"{path}: cannot read ({error.strerror})") from error
    if len(fields) != count:
        raise tones.WaveformError(f"{path}: expected {count} numbers, got {fields!r}")
    try:
        return [float(field) for field in fields]
    except ValueError as error:
        raise tones.WaveformError(f"{path}: {error}") from error


def gate_harmonics(time, gate, start, stop):
    """Phasors of the first three LO harmonics of one gate."""
    return [tones.tone(time, gate, order * LO_HZ, start, stop) for order in (1, 2, 3)]


def level_figures(time, wave, start, stop):
    """Swing (mean of the two gates' fundamentals) in volts, and in % of it the worst gate's h2 and h3
    and the second harmonic common to both gates."""
    gates = [gate_harmonics(time, wave[name], start, stop) for name in ("v(xmixer.g1)", "v(xmixer.g2)")]
    first = [abs(harmonics[0]) for harmonics in gates]
    if min(first) == 0:
        raise tones.WaveformError("a gate has no LO fundamental")
    swing = sum(first) / 2
    return {
        "swing": swing,
        "h2": 100 * max(abs(harmonics[1]) / size for harmonics, size in zip(gates, first)),
        "h3": 100 * max(abs(harmonics[2]) / size for harmonics, size in zip(gates, first)),
        "h2_common": 100 * abs(gates[0][1] + gates[1][1]) / 2 / swing,
    }


def swing_change_db(time, wave, start, stop):
    """Swing over the second half of a window against the first, in dB."""
    halves = [
        sum(abs(tones.tone(time, wave[name], LO_HZ, *half)) for name in ("v(xmixer.g1)", "v(xmixer.g2)"))
        for half in tones.halves(start, stop)
    ]
    return tones.amplitude_db(halves[1], halves[0])


def figures(folder):
    code, vbias = read_numbers(os.path.join(folder, "gate_code.txt"), 2)
    (ceiling,) = read_numbers(os.path.join(folder, "gate_ceiling.txt"), 1)
    if ceiling <= 0:
        raise tones.WaveformError(f"gate_ceiling.txt: the trim device's ceiling current is {ceiling:g} A")
    starts = read_numbers(os.path.join(folder, "gate_window.txt"), len(LEVELS))
    time, wave = tones.read_wrdata(os.path.join(folder, "gate_wave.txt"), COLUMNS)

    changes = []
    notes = []
    for level, start in zip(LEVELS, starts):
        stop = start + WINDOW_S
        gate = swing_change_db(time, wave, start, stop)
        split = 100 * tones.mean_change(time, wave["i(vsplit)"], start, stop)
        changes += [(f"gate swing at {level} (dB)", gate, SETTLED_GATE_DB),
                    (f"splitter current at {level} (%)", split, tones.SETTLED_SUPPLY_PCT)]
        notes.append(f"{level}: gate swing {gate:+.4f} dB, splitter current {split:+.3f} %")
        if level == NOMINAL:
            if_change = tones.tone_change_db(time, wave["v(if_out)"], IF_HZ, start, stop)
            changes.append((f"IF at if_out at {level} (dB)", if_change, tones.SETTLED_IF_DB))
            notes[-1] += f", IF at if_out {if_change:+.4f} dB"
    print("note: second half of each window against the first: " + "; ".join(notes))
    tones.check_settled(changes)

    levels = {}
    for level, start in zip(LEVELS, starts):
        levels[level] = level_figures(time, wave, start, start + WINDOW_S)

    start = starts[LEVELS.index(NOMINAL)]
    stop = start + WINDOW_S
    rf_tone = tones.tone(time, wave["v(rf)"], RF_HZ, start, stop)
    values = {"code": code, "vbias_v": vbias}
    values.update({f"swing_{level}_v": levels[level]["swing"] for level in LEVELS})
    values.update({
        "swing_low_v": min(levels[level]["swing"] for level in LEVELS),
        "swing_high_v": max(levels[level]["swing"] for level in LEVELS),
        "h2_pct": levels[NOMINAL]["h2"],
        "h3_pct": levels[NOMINAL]["h3"],
        "h2_common_pct": levels[NOMINAL]["h2_common"],
        "h2_worst_pct": max(levels[level]["h2"] for level in LEVELS),
        "h3_worst_pct": max(levels[level]["h3"] for level in LEVELS),
        "cg_port_db": tones.amplitude_db(tones.tone(time, wave["v(if_port)"], IF_HZ, start, stop), rf_tone),
        "cg_if_db": tones.amplitude_db(tones.tone(time, wave["v(if_out)"], IF_HZ, start, stop), rf_tone),
        "split_ma": -1e3 * tones.mean(time, wave["i(vsplit)"], start, stop),
        "drivers_ma": 1e3 * tones.mean(time, wave["drivers"], start, stop),
        "trim_ua": 1e6 * tones.mean(time, wave["trim_current"], start, stop),
        "ceiling_ua": 1e6 * ceiling,
    })

    # actuator headroom: the share of the ceiling the trim current leaves, least over the levels
    used = [tones.mean(time, wave["trim_current"], begin, begin + WINDOW_S) / ceiling for begin in starts]
    values["headroom_pct"] = 100 * (1 - max(used))
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(folder)
    except tones.WaveformError as error:
        print(f"gate_shape_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
