#!/usr/bin/env python3
"""Start-up settling time from the startup waveforms."""

import argparse
import sys

import numpy as np

import waveforms


def settle_time(time, values, target, band):
    """The last time the waveform is outside target +- band (0 if it never is). Fails if it ends outside."""
    outside = np.abs(values - target) > band
    if outside[-1]:
        raise waveforms.WaveformError(f"the waveform ends {abs(values - target)[-1]:.4f} V from its target")
    if not outside.any():
        return 0.0
    last = len(outside) - 1 - outside[::-1].argmax()
    return time[last + 1]


def measure(columns, final_window=5e-6, pvcm_band=0.02, band=0.01):
    time = columns["time"]
    if time[-1] - time[0] < 2 * final_window:
        raise waveforms.WaveformError("the waveform is too short to find its final values")
    end = time[-1]
    results = {"pvcm_settle_us": 1e6 * settle_time(time, columns["v(pvcm)"], columns["v(pvdd)"] / 2, pvcm_band)}
    for name, column in (("vcm", "v(vcm)"), ("integ1_cm", "integ1_cm")):
        final = waveforms.mean(time, columns[column], end - final_window, end)
        results[f"{name}_settle_us"] = 1e6 * settle_time(time, columns[column], final, band)
    results["settle_us"] = max(results.values())
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    args = parser.parse_args(argv)
    return waveforms.report("settle", args.waveform, ["time", "v(pvcm)", "v(pvdd)", "v(vcm)", "integ1_cm"], measure)


if __name__ == "__main__":
    sys.exit(main())
