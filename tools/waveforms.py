"""Waveform files written by ngspice's wrdata, and the integrals the benches measure with."""

import sys

import numpy as np


class WaveformError(Exception):
    """A waveform file that is missing, empty, garbled or too short for what is asked of it."""


def read_table(path, first):
    """The header and the numbers of a wrdata file whose header starts with the column first."""
    try:
        with open(path, errors="replace") as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None
    if not header or header[0] != first:
        raise WaveformError(f"{path}: no header line starting with '{first}'")
    if not rows:
        raise WaveformError(f"{path}: no samples")
    if any(len(row) != len(header) for row in rows):
        raise WaveformError(f"{path}: a line does not have {len(header)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    return header, data


def read(path, needed):
    """Read a wrdata file (wr_singlescale and wr_vecnames set) into {name: array}, time under 'time'."""
    header, data = read_table(path, "time")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in needed if name.lower() not in columns]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    if np.any(np.diff(columns["time"]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return columns


def check_window(time, start, stop):
    if not stop > start:
        raise WaveformError(f"the window {start:g} to {stop:g} s is empty")
    if len(time) < 2 or time[0] > start or time[-1] < stop:
        raise WaveformError(f"the waveform covers {time[0]:g} to {time[-1]:g} s, not the window {start:g} to {stop:g} s")


def running_integral(time, values):
    """The trapezoidal integral of values from the first sample, at every sample."""
    steps = np.diff(time) * (values[1:] + values[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def mean(time, values, start, stop):
    """The exact mean of the piecewise-linear waveform over [start, stop]."""
    check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start)


def moving_mean(time, values, width, start, stop, step):
    """The mean over the preceding width seconds, at points step apart from start + width to stop."""
    check_window(time, start, stop)
    if width > stop - start:
        raise WaveformError(f"the averaging width {width:g} s is longer than the window")
    integral = running_integral(time, values)
    points = np.arange(start + width, stop + step / 2, step)
    upper = np.interp(points, time, integral)
    lower = np.interp(points - width, time, integral)
    return points, (upper - lower) / width


def tone(time, values, frequency, start, stop):
    """The complex amplitude of one frequency over [start, stop], a whole number of its periods."""
    check_window(time, start, stop)
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise WaveformError(f"the window holds {periods:g} periods of {frequency:g} Hz, not a whole number")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    integral = np.sum(np.diff(grid) * (samples[1:] * phasor[1:] + samples[:-1] * phasor[:-1]) / 2)
    return 2 * integral / (stop - start)


def crossings(time, values, level, start, stop):
    """How many times the waveform passes the level inside [start, stop]."""
    check_window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    above = values[inside] > level
    return int(np.count_nonzero(above[1:] != above[:-1]))


def hold_released(columns, start, settle):
    """Fail unless HOLD fell at least settle seconds before start and stays low after."""
    time, hold = columns["time"], columns["v(hold)"]
    high = hold > hold.max() / 2
    if not high.any() or high[-1]:
        raise WaveformError("HOLD never falls")
    fall = time[len(high) - 1 - high[::-1].argmax()]
    if fall > start - settle:
        raise WaveformError(f"HOLD falls at {fall * 1e6:.2f} us, less than {settle * 1e6:g} us before the window at {start * 1e6:.2f} us")
    return fall


def report(tool, path, needed, measure):
    """Read a waveform, measure it and print each figure as 'name = value'; 1 on any error."""
    print(f"{tool}: reading {path}", file=sys.stderr)
    try:
        results = measure(read(path, needed))
    except WaveformError as error:
        print(f"Error: {error}")
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0
