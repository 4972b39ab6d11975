"""Overload recovery tests"""

import numpy as np
import pytest

import recovery
from conftest import DEFECTS, parse_results
from waveforms import WaveformError

STEP = 10e-9
OVERDRIVE = 19e-6
RELEASE = 24e-6
STOP = 40e-6
HOLD_FALL = 13.5e-6


def overload(recovery_us, summing=(0.95, 1.30), ripple=0.3):
    """Clipped output during the overdrive, then an exponential approach to -0.2 V after the release."""
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    tau = recovery_us * 1e-6 / np.log(4.2 / 0.05) if recovery_us else 1e-12
    after = np.clip(time - RELEASE, 0.0, None)
    output = np.where(time < OVERDRIVE, 0.2, np.where(time < RELEASE, 4.0, -0.2 + 4.2 * np.exp(-after / tau)))

    # Switching ripple averages out over each 1 us period
    output = output + ripple * np.sign(np.sin(2 * np.pi * 2e6 * time))
    low, high = summing
    bump = np.interp(time, [OVERDRIVE, OVERDRIVE + 1e-6, RELEASE, RELEASE + 1e-6], [0, 1, 1, 0])
    columns = {
        "time": time,
        "v(outp)": 2.5 + output / 2,
        "v(outn)": 2.5 - output / 2,
        "v(hold)": np.where(time < HOLD_FALL, 1.8, 0.0),
    }
    for index, name in enumerate(recovery.SUMMING):
        columns[name] = 1.1 + bump * ((high - 1.1) if index % 2 == 0 else (low - 1.1))
    return columns


def run(path, band=0.05):
    return ["--overdrive", str(OVERDRIVE), "--release", str(RELEASE), "--stop", str(STOP), "--band", str(band), str(path)]


@pytest.mark.parametrize("recovery_us", [1.0, 2.0, 4.0])
def test_recovery_time_is_recovered(write_waveform, capsys, recovery_us):
    assert recovery.main(run(write_waveform(overload(recovery_us)))) == 0
    results = parse_results(capsys.readouterr().out)
    assert results["recovery_us"] == pytest.approx(recovery_us, abs=0.3)


def test_twice_the_recovery_reads_twice(write_waveform, capsys):
    recovery.main(run(write_waveform(overload(1.5))))
    short = parse_results(capsys.readouterr().out)["recovery_us"]
    recovery.main(run(write_waveform(overload(3.0))))
    long = parse_results(capsys.readouterr().out)["recovery_us"]
    assert 1.6 < long / short < 2.4


def test_summing_range_takes_the_extremes_of_every_node(write_waveform, capsys):
    recovery.main(run(write_waveform(overload(1.0, summing=(0.78, 1.42)))))
    results = parse_results(capsys.readouterr().out)
    assert results["summing_max_v"] == pytest.approx(1.42, abs=1e-6)
    assert results["summing_min_v"] == pytest.approx(0.78, abs=1e-6)


def test_summing_range_in_both_orders(write_waveform, capsys):
    columns = overload(1.0)
    names = list(recovery.SUMMING)
    columns[names[0]], columns[names[3]] = columns[names[3]].copy(), columns[names[0]].copy()
    recovery.main(run(write_waveform(columns)))
    results = parse_results(capsys.readouterr().out)
    assert results["summing_max_v"] == pytest.approx(1.30, abs=1e-6)
    assert results["summing_min_v"] == pytest.approx(0.95, abs=1e-6)


def test_output_that_never_settles_gives_no_recovery_time(write_waveform, capsys):
    columns = overload(1.0)
    time = columns["time"]
    drift = np.clip(time - RELEASE, 0.0, None) * 1e5
    columns["v(outp)"] = columns["v(outp)"] + drift
    assert recovery.main(run(write_waveform(columns))) == 0
    output = capsys.readouterr()
    results = parse_results(output.out)
    assert list(results) == ["summing_max_v", "summing_min_v"]
    assert results["summing_max_v"] == pytest.approx(1.30, abs=1e-6)
    assert "has not settled" in output.err


def test_recovery_before_hold_falls_fails(write_waveform, capsys):
    columns = overload(1.0)
    columns["v(hold)"] = np.where(columns["time"] < 16e-6, 1.8, 0.0)
    assert recovery.main(run(write_waveform(columns))) == 1


@pytest.mark.parametrize("defect", DEFECTS)
def test_defective_waveform_fails(defective, capsys, defect):
    path = defective(overload(1.0), defect, "v(xdut.xinteg2.sn)")
    assert recovery.main(run(path)) == 1
    assert "Error:" in capsys.readouterr().out
