#!/usr/bin/env python3
"""Step overshoot, tone gain, load power, output common mode and efficiency from a whole-driver waveform."""

import argparse
import sys

import numpy as np

import waveforms
from efficiency import SUPPLIES, efficiency

CARRIER_PERIOD = 1e-6


def overshoot(columns, step_time, stop, smoothing=CARRIER_PERIOD):
    """Percent overshoot of the differential output after an input step at step_time.

    The output is averaged over one carrier period, so the switching ripple drops out and the
    loop's ringing stays. The two pulses of a period, one at each zero crossing of the carrier,
    differ in width and are not evenly spaced, so a half-period window holds two pulses or none
    at some instants.
    """
    time = columns["time"]
    output = columns["v(outp)"] - columns["v(outn)"]
    before = waveforms.mean(time, output, step_time - 1e-6, step_time)
    after = waveforms.mean(time, output, stop - 2e-6, stop)
    swing = after - before
    if abs(swing) < 1e-3:
        raise waveforms.WaveformError(f"the output moves only {swing * 1e3:.3f} mV after the step")
    _, smooth = waveforms.moving_mean(time, output, smoothing, step_time, stop, 5e-9)
    peak = smooth.max() if swing > 0 else smooth.min()
    return 100 * (peak - after) / swing


def gain_db(columns, frequency, start, stop):
    time = columns["time"]
    output = waveforms.tone(time, columns["v(outp)"] - columns["v(outn)"], frequency, start, stop)
    source = waveforms.tone(time, columns["v(inp)"] - columns["v(inn)"], frequency, start, stop)
    if abs(source) == 0:
        raise waveforms.WaveformError(f"the input holds no {frequency:g} Hz tone")
    return 20 * np.log10(abs(output) / abs(source))


def output_amplitude(columns, frequency, start, stop):
    return abs(waveforms.tone(columns["time"], columns["v(outp)"] - columns["v(outn)"], frequency, start, stop))


def load_power(columns, resistance, start, stop):
    current = columns["i(lspeaker)"]
    return resistance * waveforms.mean(columns["time"], current * current, start, stop)


def common_mode_error(columns, start, stop, period=CARRIER_PERIOD):
    """Largest distance of the per-period output common mode from half the per-period PVDD."""
    time = columns["time"]
    common = (columns["v(outp)"] + columns["v(outn)"]) / 2
    count = int(round((stop - start) / period))
    if count < 1 or abs(count * period - (stop - start)) > period * 1e-6:
        raise waveforms.WaveformError(f"the window is not a whole number of {period * 1e6:g} us periods")
    errors = []
    for index in range(count):
        begin, end = start + index * period, min(start + (index + 1) * period, stop)
        errors.append(waveforms.mean(time, common, begin, end) - waveforms.mean(time, columns["v(pvdd)"], begin, end) / 2)
    return max(errors, key=abs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--step", nargs=2, type=float, metavar=("START", "STOP"), help="input step time and window end")
    parser.add_argument("--tone", nargs=2, type=float, metavar=("START", "STOP"), help="one period of the tone")
    parser.add_argument("--frequency", type=float, default=20e3)
    parser.add_argument("--resistance", type=float, default=16.0)
    parser.add_argument("--efficiency", action="store_true", help="also the supply power and efficiency over the tone")
    args = parser.parse_args(argv)
    if not args.step and not args.tone:
        parser.error("give --step, --tone or both")
    if args.efficiency and not args.tone:
        parser.error("--efficiency needs --tone")
    needed = ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(pvdd)", "v(hold)", "i(lspeaker)"]
    if args.efficiency:
        needed += [name for supply in SUPPLIES for name in (f"v({supply})", f"i(v{supply})") if name not in needed]

    def measure(columns):
        first = min(window[0] for window in (args.step, args.tone) if window)
        waveforms.hold_released(columns, first, 5e-6)
        results = {}
        if args.step:
            results["overshoot_pct"] = overshoot(columns, *args.step)
        if args.tone:
            results["gain_db"] = gain_db(columns, args.frequency, *args.tone)
            results["amplitude_v"] = output_amplitude(columns, args.frequency, *args.tone)
            results["load_w"] = load_power(columns, args.resistance, *args.tone)
            results["cm_error_mv"] = 1e3 * abs(common_mode_error(columns, *args.tone))
        if args.efficiency:
            results["supply_w"], results["efficiency_pct"] = efficiency(columns, results["load_w"], *args.tone)
        return results

    return waveforms.report("tone", args.waveform, needed, measure)


if __name__ == "__main__":
    sys.exit(main())
