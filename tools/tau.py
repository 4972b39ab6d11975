#!/usr/bin/env python3
"""Integrator time constants from the tc_search waveforms."""

import argparse
import sys

import numpy as np

import waveforms

INTEGRATORS = ("integ1", "integ2")


def slope(time, values, start, stop):
    """Least-squares slope of the waveform over [start, stop], in V/s."""
    waveforms.check_window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise waveforms.WaveformError(f"fewer than three samples between {start:g} and {stop:g} s")
    return np.polyfit(time[inside], values[inside], 1)[0]


def time_constant(time, output, step_input, up, down):
    """tau from the slopes after a differential step of 2 step_input up and then down.

    The slopes are +-2 step_input/tau plus whatever the amplifier's offset adds, so their
    difference is 4 step_input/tau and the offset drops out."""
    difference = slope(time, output, *up) - slope(time, output, *down)
    if difference == 0:
        raise waveforms.WaveformError("the output has the same slope after both steps")
    return 4 * step_input / abs(difference)


def measure(columns, step_input, up, down, nominal):
    time = columns["time"]
    results = {}
    errors = []
    for name, tau_nominal in zip(INTEGRATORS, nominal):
        output = columns[f"v({name}_p)"] - columns[f"v({name}_n)"]
        tau = time_constant(time, output, step_input, up, down)
        results[f"{name}_tau_us"] = 1e6 * tau
        errors.append(abs(tau / tau_nominal - 1))
    results["tau_error_pct"] = 100 * max(errors)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--step-input", type=float, required=True, help="input step per side, V")
    parser.add_argument("--up", nargs=2, type=float, required=True, metavar=("START", "STOP"))
    parser.add_argument("--down", nargs=2, type=float, required=True, metavar=("START", "STOP"))
    parser.add_argument("--nominal", nargs=2, type=float, required=True, metavar=("TAU1", "TAU2"))
    args = parser.parse_args(argv)
    needed = ["time"] + [f"v({name}_{side})" for name in INTEGRATORS for side in "pn"]
    return waveforms.report("tau", args.waveform, needed,
                            lambda columns: measure(columns, args.step_input, args.up, args.down, args.nominal))


if __name__ == "__main__":
    sys.exit(main())
