"""Start-up settling tests"""

import itertools

import numpy as np
import pytest

import settle
from conftest import DEFECTS, parse_results
from waveforms import WaveformError

STEP = 10e-9
PVDD = 5.0
SIGNALS = ("pvcm", "vcm", "integ1_cm")


def grid(stop=60e-6):
    return np.linspace(0.0, stop, int(round(stop / STEP)) + 1)


def decay(time, start, settle_time, band):
    """A start offset that decays exponentially into the band exactly at settle_time."""
    return start * np.exp(-time * np.log(abs(start) / band) / settle_time)


def startup(times_us, stop=60e-6, droop=True):
    """A startup waveform whose pvcm, vcm and integ1_cm settle at the given times."""
    time = grid(stop)
    pvcm_us, vcm_us, integ_us = (value * 1e-6 for value in times_us)

    # Ramp PVDD up, then droop it while PVCM follows
    pvdd = PVDD * np.clip(time / 1e-6, 0.0, 1.0)
    if droop:
        pvdd = pvdd - 0.2 * np.interp(time, [30e-6, 31e-6, 34e-6, 35e-6], [0.0, 1.0, 1.0, 0.0])

    return {
        "time": time,
        "v(pvcm)": pvdd / 2 - decay(time, 1.2, pvcm_us, 0.02),
        "v(pvdd)": pvdd,
        "v(vcm)": 0.9 - decay(time, 0.9, vcm_us, 0.01),
        "integ1_cm": 0.9 + decay(time, 0.3, integ_us, 0.01),
    }


# Check one signal

def test_settle_time_of_an_exponential():
    time = grid()
    values = 0.9 - decay(time, 0.9, 12.345e-6, 0.01)
    assert settle.settle_time(time, values, 0.9, 0.01) == pytest.approx(12.345e-6, abs=STEP)


def test_settle_time_takes_the_last_excursion():
    time = grid(20e-6)
    outside = (time < 3e-6) | ((time >= 6e-6) & (time <= 7e-6))
    values = 0.9 + np.where(outside, 0.03, 0.004)
    assert settle.settle_time(time, values, 0.9, 0.01) == pytest.approx(7e-6 + STEP, abs=1e-12)


def test_settle_time_below_the_target():
    time = grid(20e-6)
    values = np.where(time < 4.2e-6, 0.85, 0.895)
    assert settle.settle_time(time, values, 0.9, 0.01) == pytest.approx(4.2e-6, abs=STEP)


def test_settle_time_follows_a_moving_target():
    time = grid(20e-6)
    target = np.linspace(1.0, 2.5, len(time))
    values = target + np.where(time < 5e-6, -0.05, 0.015)
    assert settle.settle_time(time, values, target, 0.02) == pytest.approx(5e-6, abs=STEP)


def test_settle_time_is_zero_when_always_inside():
    time = grid(20e-6)
    assert settle.settle_time(time, np.full_like(time, 0.905), 0.9, 0.01) == 0.0


def test_settle_time_fails_when_it_ends_outside():
    time = grid(20e-6)
    values = np.where(time < 19e-6, 0.9, 0.95)
    with pytest.raises(WaveformError, match="ends 0.0500 V from its target"):
        settle.settle_time(time, values, 0.9, 0.01)


# Check every signal

@pytest.mark.parametrize("times_us", list(itertools.permutations((4.0, 9.0, 13.0))))
def test_measure_takes_the_slowest_signal(times_us):
    results = settle.measure(startup(times_us))
    for signal, expected in zip(SIGNALS, times_us):
        assert results[f"{signal}_settle_us"] == pytest.approx(expected, abs=0.011)
    assert results["settle_us"] == pytest.approx(13.0, abs=0.011)


def test_pvcm_is_judged_against_half_pvdd():
    results = settle.measure(startup((6.0, 5.0, 7.0)))
    assert results["pvcm_settle_us"] == pytest.approx(6.0, abs=0.011)


def test_measure_fails_on_a_short_waveform():
    with pytest.raises(WaveformError, match="too short"):
        settle.measure(startup((4.0, 9.0, 8.0), stop=9.5e-6, droop=False))


def test_measure_fails_on_a_final_window_outside():
    with pytest.raises(WaveformError, match="too short"):
        settle.measure(startup((4.0, 9.0, 8.0)), final_window=40e-6)


def test_measure_fails_when_pvcm_ends_outside():
    columns = startup((4.0, 9.0, 13.0))
    columns["v(pvcm)"] = columns["v(pvcm)"] + np.where(columns["time"] > 59e-6, 0.1, 0.0)
    with pytest.raises(WaveformError, match="ends"):
        settle.measure(columns)


# Run the command line

def test_main_prints_the_results(write_waveform, capsys):
    assert settle.main([str(write_waveform(startup((13.0, 4.0, 9.0))))]) == 0
    output = capsys.readouterr()
    results = parse_results(output.out)
    assert "settle: reading" in output.err
    assert list(results) == ["pvcm_settle_us", "vcm_settle_us", "integ1_cm_settle_us", "settle_us"]
    assert results["settle_us"] == pytest.approx(13.0, abs=0.011)


@pytest.mark.parametrize("defect", DEFECTS)
def test_main_reports_a_bad_file(defect, defective, capsys):
    path = defective(startup((4.0, 9.0, 13.0)), defect, "integ1_cm")
    assert settle.main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("Error: ")


def test_main_reports_a_short_waveform(write_waveform, capsys):
    path = write_waveform(startup((4.0, 9.0, 8.0), stop=9.5e-6, droop=False))
    assert settle.main([str(path)]) == 1
    assert capsys.readouterr().out.startswith("Error: the waveform is too short")
