"""Reading ngspice wrdata tables and the frame edges in them."""

import math

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or not rows:
        raise WaveformError(f"{path}: no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: {data.shape} does not match {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise WaveformError(f"column {name} missing") from None


def edges(time, signal, rising, threshold=None):
    """Times where a logic waveform crosses its mid level in one direction."""
    if threshold is None:
        threshold = 0.5 * (float(np.max(signal)) + float(np.min(signal)))
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    crossings = []
    for i in index:
        v0, v1 = signal[i], signal[i + 1]
        t0, t1 = time[i], time[i + 1]
        crossings.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return crossings


def pulses(time, signal, threshold=None):
    """(start, end) of each high pulse that both starts and ends in the record."""
    starts = edges(time, signal, True, threshold)
    ends = edges(time, signal, False, threshold)
    found = []
    for start in starts:
        later = [end for end in ends if end > start]
        if later:
            found.append((start, later[0]))
    return found


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"time {when:g} outside the record")
    return float(np.interp(when, time, signal))


def integral(time, signal, start, end):
    """Trapezoidal integral of a sampled signal over [start, end]."""
    if not time[0] <= start < end <= time[-1]:
        raise WaveformError(f"window {start:g} to {end:g} outside the record")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    y = np.concatenate(([value_at(time, signal, start)], signal[inside],
                        [value_at(time, signal, end)]))
    result = float(np.trapezoid(y, t)) if hasattr(np, "trapezoid") else float(np.trapz(y, t))
    if not math.isfinite(result):
        raise WaveformError("integral is not finite")
    return result
