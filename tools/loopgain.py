#!/usr/bin/env python3
"""Phase margins from the loop-gain vectors that the AC benches write."""

import argparse
import sys

import numpy as np

import waveforms


def read(path, needed):
    """Read an AC wrdata file (wr_singlescale and wr_vecnames set) into {name: complex array}."""
    header, data = waveforms.read_table(path, "frequency")
    if len(header) % 2 == 0:
        raise waveforms.WaveformError(f"{path}: no header of 'frequency' and pairs of columns")
    names = header[1::2]
    if names != header[2::2]:
        raise waveforms.WaveformError(f"{path}: a vector does not have a real and an imaginary column")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise waveforms.WaveformError(f"{path}: the frequencies do not rise")
    vectors = {name.lower(): data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(names)}
    missing = [name for name in needed if name.lower() not in vectors]
    if missing:
        raise waveforms.WaveformError(f"{path}: no vector {', '.join(missing)}")
    return frequency, vectors


def middlebrook(voltage_ratio, current_ratio):
    """The loop gain from Middlebrook's voltage and current injection ratios."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def from_closed_loop(closed):
    """The loop gain T of a unity-feedback loop from its closed-loop ratio T/(1+T)."""
    return closed / (1 - closed)


def margin(frequency, loop):
    """Crossover frequency and phase margin (deg) at the last fall of |loop| through one.

    The phase is unwrapped from its principal value at the lowest frequency."""
    magnitude = np.abs(loop)
    above = magnitude >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not above[0] or len(falls) == 0:
        raise waveforms.WaveformError("the loop gain never falls through one")
    index = falls[-1]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # Interpolate in log frequency and log magnitude
    share = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    log_crossover = np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))
    crossover = float(np.exp(log_crossover))
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    return crossover, 180 + phase_at


def gain_db(frequency, loop, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise waveforms.WaveformError(f"{at:g} Hz is outside the sweep")
    return float(np.interp(np.log(at), np.log(frequency), 20 * np.log10(np.abs(loop))))


def parse_loop(text):
    """NAME:KIND:VECTORS, KIND middlebrook (two vectors), closed (one) or direct (one)."""
    try:
        name, kind, vectors = text.split(":")
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME:KIND:VECTORS") from None
    vectors = vectors.split(",")
    if (kind, len(vectors)) not in (("middlebrook", 2), ("closed", 1), ("direct", 1)):
        raise argparse.ArgumentTypeError(f"'{text}': give middlebrook with two vectors, closed or direct with one")
    return name, kind, vectors


def parse_worst(text):
    name, _, loops = text.partition("=")
    if not name or not loops:
        raise argparse.ArgumentTypeError(f"'{text}' is not FIGURE=LOOP,LOOP")
    return name, loops.split(",")


def measure(frequency, vectors, loops, worst, gains):
    results = {}
    gains_of = {}
    for name, kind, names in loops:
        columns = [vectors[vector.lower()] for vector in names]
        if kind == "middlebrook":
            loop = middlebrook(*columns)
        elif kind == "closed":
            loop = from_closed_loop(columns[0])
        else:
            loop = columns[0]
        crossover, phase_margin = margin(frequency, loop)
        results[f"{name}_fc_khz"] = crossover / 1e3
        results[f"{name}_pm_deg"] = phase_margin
        gains_of[name] = loop
    for figure, members in worst:
        unknown = [member for member in members if f"{member}_pm_deg" not in results]
        if unknown:
            raise waveforms.WaveformError(f"no loop {', '.join(unknown)} for {figure}")
        results[figure] = min(results[f"{member}_pm_deg"] for member in members)
    for name, at in gains:
        if name not in gains_of:
            raise waveforms.WaveformError(f"no loop {name} for its gain")
        results[f"{name}_gain_{at / 1e3:g}k_db"] = gain_db(frequency, gains_of[name], at)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("--loop", type=parse_loop, action="append", required=True, help="NAME:KIND:VECTORS")
    parser.add_argument("--worst", type=parse_worst, action="append", default=[], help="FIGURE=LOOP,LOOP")
    parser.add_argument("--gain", nargs=2, action="append", default=[], metavar=("LOOP", "HZ"))
    args = parser.parse_args(argv)
    gains = [(name, float(at)) for name, at in args.gain]
    needed = [vector for _, _, names in args.loop for vector in names]
    print(f"loopgain: reading {args.data}", file=sys.stderr)
    try:
        frequency, vectors = read(args.data, needed)
        results = measure(frequency, vectors, args.loop, args.worst, gains)
    except waveforms.WaveformError as error:
        print(f"Error: {error}")
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
