#!/usr/bin/env python3
"""Idle current, offset, efficiency and load power from the dc_load waveforms."""

import argparse
import sys

import waveforms

SUPPLIES = ("pvdd", "vdda", "vdd")


def supply_power(columns, supply, start, stop):
    """Mean power into the IP from one supply: pin voltage times the current its source delivers."""
    time = columns["time"]
    delivered = -columns[f"i(v{supply})"]
    return waveforms.mean(time, columns[f"v({supply})"] * delivered, start, stop)


def supply_current(columns, supply, start, stop):
    return waveforms.mean(columns["time"], -columns[f"i(v{supply})"], start, stop)


def efficiency(columns, load, start, stop):
    """Power the supplies deliver over a window, and the load's share of it in percent."""
    supplied = sum(supply_power(columns, supply, start, stop) for supply in SUPPLIES)
    if supplied <= 0:
        raise waveforms.WaveformError("the supplies deliver no power in the window")
    return supplied, 100 * load / supplied


def measure(columns, idle, loaded, resistance, settle=5e-6):
    waveforms.hold_released(columns, min(idle[0], loaded[0]) if loaded is not None else idle[0], settle)
    time = columns["time"]
    output = columns["v(outp)"] - columns["v(outn)"]
    results = {}

    # Idle window
    results["iq_ma"] = 1e3 * sum(supply_current(columns, supply, *idle) for supply in SUPPLIES)
    results["offset_mv"] = 1e3 * waveforms.mean(time, output, *idle)
    pvdd = waveforms.mean(time, columns["v(pvdd)"], *idle)
    results["idle_edges"] = sum(waveforms.crossings(time, columns[node], level * pvdd, *idle)
                                for node in ("v(outp)", "v(outn)") for level in (0.25, 0.75))

    # Loaded window
    if loaded is None:
        return results
    current = columns["i(lspeaker)"]
    load = resistance * waveforms.mean(time, current * current, *loaded)
    results["load_w"] = load
    results["supply_w"], results["efficiency_pct"] = efficiency(columns, load, *loaded)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--idle", nargs=2, type=float, required=True, metavar=("START", "STOP"))
    parser.add_argument("--loaded", nargs=2, type=float, metavar=("START", "STOP"), help="leave out for idle figures alone")
    parser.add_argument("--resistance", type=float, default=16.0)
    args = parser.parse_args(argv)
    needed = ["time", "v(outp)", "v(outn)", "v(hold)", "i(lspeaker)"]
    needed += [name for supply in SUPPLIES for name in (f"v({supply})", f"i(v{supply})")]
    return waveforms.report("efficiency", args.waveform, needed,
                            lambda columns: measure(columns, args.idle, args.loaded, args.resistance))


if __name__ == "__main__":
    sys.exit(main())
