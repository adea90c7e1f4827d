"""Tone extraction from transient waveforms with uneven time steps."""

import math

import numpy as np


# A settled window: the IF amplitude and the mean supply current agree between its halves, and the
# swing loop's actuator holds. A loop tail of 300 ns passes the first two checks with 0.4 dB still
# to come, so the loop is checked too (2 mV between 40 ns halves is 50 mV/us). It is read at vbp,
# the drivers' bias that trim sets, because where the loop sits at its current ceiling trim itself
# keeps creeping while vbp and the circuit hold.
SETTLED_IF_DB = 0.05
SETTLED_SUPPLY_PCT = 1.0
SETTLED_ACTUATOR_MV = 2.0


class WaveformError(ValueError):
    """A waveform file or window that cannot give a trustworthy tone."""


class NotSettled(WaveformError):
    """A window whose two halves disagree, so the circuit was still moving."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns (time, {name: values}) for the requested names.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: cannot read waveform file ({error.strerror})") from error

    if not header:
        raise WaveformError(f"{path}: empty waveform file")
    if header[0].lower() != "time":
        raise WaveformError(f"{path}: first column is '{header[0]}', expected 'time'")
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column for {', '.join(missing)}")

    width = len(header)
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise WaveformError(f"{path}: line {number} has {len(row)} fields, expected {width}")
    try:
        data = np.array(rows, dtype=float).reshape(len(rows), width)
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed number ({error})") from error
    if len(data) < 3:
        raise WaveformError(f"{path}: only {len(data)} samples")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: waveform holds nan or inf")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time is not monotonic")
    return time, {name: data[:, header.index(name)] for name in names}


def _window(time, values, start, stop):
    """Samples of [start, stop], with the end points interpolated in."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise WaveformError("time and values differ in shape")
    if not stop > start:
        raise WaveformError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(
            f"window {start:.4g} to {stop:.4g} s lies outside the waveform "
            f"({time[0]:.4g} to {time[-1]:.4g} s)"
        )
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    # repeated time points (ngspice breakpoints) carry no area
    keep = np.concatenate(([True], np.diff(grid) > 0))
    grid = grid[keep]
    return grid, np.interp(grid, time, values)


def tone(time, values, frequency, start, stop, min_points_per_period=8):
    """Complex amplitude (peak, phase referred to t = 0) of one tone over a coherent window.

    The waveform is taken as piecewise linear between samples and its product with
    exp(-j w t) is integrated exactly, so uneven steps need no resampling.
    """
    if frequency <= 0:
        raise WaveformError("tone frequency must be positive; use mean() for DC")
    cycles = frequency * (stop - start)
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise WaveformError(
            f"window of {stop - start:.6g} s holds {cycles:.6g} periods of {frequency:.6g} Hz, not a whole number"
        )
    grid, samples = _window(time, values, start, stop)
    period = 1.0 / frequency
    if np.max(np.diff(grid)) > period / min_points_per_period:
        raise WaveformError(
            f"time step {np.max(np.diff(grid)):.3g} s too coarse for {frequency:.6g} Hz"
        )

    omega = 2 * math.pi * frequency
    t0 = grid[:-1]
    step = np.diff(grid)
    slope = np.diff(samples) / step
    rotation = np.exp(-1j * omega * step)
    integral_constant = (1 - rotation) / (1j * omega)
    integral_ramp = (rotation * (1 + 1j * omega * step) - 1) / omega**2
    total = np.sum(np.exp(-1j * omega * t0) * (samples[:-1] * integral_constant + slope * integral_ramp))
    return 2 * total / (stop - start)


def mean(time, values, start, stop):
    """Average of a piecewise-linear waveform over [start, stop]."""
    grid, samples = _window(time, values, start, stop)
    area = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid))
    return float(area / (stop - start))


def amplitude_db(numerator, denominator):
    """Ratio of two tone amplitudes in dB."""
    if abs(denominator) == 0:
        raise WaveformError("reference tone has zero amplitude")
    if abs(numerator) == 0:
        raise WaveformError("measured tone has zero amplitude")
    return 20 * math.log10(abs(numerator) / abs(denominator))


def dbm(amplitude, resistance=50.0):
    """Power of a sinusoid of the given peak voltage in a resistance, in dBm."""
    if abs(amplitude) == 0:
        raise WaveformError("tone has zero amplitude")
    return 10 * math.log10(abs(amplitude) ** 2 / (2 * resistance) / 1e-3)


def strongest(time, values, frequencies, start, stop):
    """The frequency, among candidates, with the largest tone; ties go to the first."""
    if len(frequencies) == 0:
        raise WaveformError("no candidate frequencies")
    amplitudes = [abs(tone(time, values, f, start, stop)) for f in frequencies]
    best = int(np.argmax(amplitudes))
    return frequencies[best], amplitudes[best]


def halves(start, stop):
    """The two halves of [start, stop], first then second."""
    if not stop > start:
        raise WaveformError(f"empty window {start} to {stop}")
    middle = (start + stop) / 2
    return (start, middle), (middle, stop)


def tone_change_db(time, values, frequency, start, stop):
    """Amplitude of a tone over the second half of [start, stop] against the first, in dB.

    Each half must hold a whole number of periods on its own.
    """
    first, second = halves(start, stop)
    return amplitude_db(tone(time, values, frequency, *second), tone(time, values, frequency, *first))


def mean_change(time, values, start, stop):
    """Change of the mean from the first half of [start, stop] to the second, as a fraction of the first.

    A mean that grows in size gives a positive change whatever its sign.
    """
    first, second = halves(start, stop)
    before = mean(time, values, *first)
    after = mean(time, values, *second)
    if before == 0:
        raise WaveformError("the mean over the first half is zero")
    return (after - before) / before


def mean_shift(time, values, start, stop):
    """Mean over the second half of [start, stop] less the mean over the first, in the values' own unit."""
    first, second = halves(start, stop)
    return mean(time, values, *second) - mean(time, values, *first)


def window_changes(time, supply, actuator, start, stop, signal=None, frequency=None):
    """Settling figures of one window of the whole circuit, as (label, change, limit) triples.

    The mean supply current and the swing loop's actuator must hold across the two halves, and
    where a signal is given, its tone at frequency too. The limits are SETTLED_* above.
    """
    changes = [
        ("supply current (%)", 100 * mean_change(time, supply, start, stop), SETTLED_SUPPLY_PCT),
        ("loop actuator vbp (mV)", 1e3 * mean_shift(time, actuator, start, stop), SETTLED_ACTUATOR_MV),
    ]
    if signal is not None:
        changes.insert(0, ("IF at if_out (dB)", tone_change_db(time, signal, frequency, start, stop), SETTLED_IF_DB))
    return changes


def check_settled(changes):
    """Raise NotSettled unless every change lies within its limit.

    changes holds (label, change, limit) triples, each change and limit in one unit;
    the sign of a change does not matter.
    """
    if len(changes) == 0:
        raise WaveformError("no settling figures to check")
    missed = []
    for label, change, limit in changes:
        if not math.isfinite(change):
            raise WaveformError(f"settling figure {label} is {change}")
        if not limit > 0:
            raise WaveformError(f"settling limit of {label} must be positive, not {limit}")
        if abs(change) > limit:
            missed.append(f"{label} moved {change:+.3g} against {limit:g}")
    if missed:
        raise NotSettled("window not settled: " + ", ".join(missed))
