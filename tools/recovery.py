#!/usr/bin/env python3
"""Recovery time and summing-node range from the overload waveforms."""

import argparse
import sys

import numpy as np

import waveforms

SUMMING = ("v(xdut.xinteg1.sp)", "v(xdut.xinteg1.sn)", "v(xdut.xinteg2.sp)", "v(xdut.xinteg2.sn)")


def recovery_time(time, output, release, stop, band, period=1e-6, final=2e-6):
    """Seconds from release until the per-period mean of output stays within band of its final value.

    None if the output has not settled by the end of the window.
    """
    points, means = waveforms.moving_mean(time, output, period, release - period, stop, period / 20)
    target = waveforms.mean(time, output, stop - final, stop)
    outside = np.abs(means - target) > band
    ending = means[points >= stop - final]
    if outside[-1] or ending.max() - ending.min() > band:
        return None
    if not outside.any():
        return 0.0
    # Date each mean at the centre of its period
    last = points[len(outside) - 1 - outside[::-1].argmax()] - period / 2
    return max(last - release, 0.0)


def measure(columns, overdrive, release, stop, band):
    """The summing-node range over the window, and the recovery time where the output settles.

    An output that has not settled by the end of the window gives no recovery time, so that row
    has no value and fails, while the summing-node range, read over the same window either way,
    is still given.
    """
    waveforms.hold_released(columns, overdrive, 5e-6)
    time = columns["time"]
    output = columns["v(outp)"] - columns["v(outn)"]
    inside = (time >= overdrive) & (time <= stop)
    summing = np.array([columns[name][inside] for name in SUMMING])
    results = {}
    recovery = recovery_time(time, output, release, stop, band)
    if recovery is None:
        print(f"recovery: no recovery_us: the output has not settled within {band:g} V by the end of the window",
              file=sys.stderr)
    else:
        results["recovery_us"] = 1e6 * recovery
    results["summing_max_v"] = float(summing.max())
    results["summing_min_v"] = float(summing.min())
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--overdrive", type=float, required=True, help="start of the overdrive, s")
    parser.add_argument("--release", type=float, required=True, help="end of the overdrive, s")
    parser.add_argument("--stop", type=float, required=True, help="end of the window, s")
    parser.add_argument("--band", type=float, default=0.05, help="settled band on the output, V")
    args = parser.parse_args(argv)
    needed = ["time", "v(outp)", "v(outn)", "v(hold)", *SUMMING]
    return waveforms.report("recovery", args.waveform, needed,
                            lambda columns: measure(columns, args.overdrive, args.release, args.stop, args.band))


if __name__ == "__main__":
    sys.exit(main())
