"""Waveform reader and integral tests"""

import numpy as np
import pytest

import waveforms
from conftest import CASES
from waveforms import WaveformError

NEEDED = ["time", "v(outp)", "v(outn)", "v(hold)"]


def grid(stop, step):
    return np.linspace(0.0, stop, int(round(stop / step)) + 1)


def hold_pulses(time, pulses, level=1.8):
    """HOLD high inside each (rise, fall) pair, with edges one sample long."""
    hold = np.zeros_like(time)
    for rise, fall in pulses:
        hold[(time >= rise) & (time <= fall)] = level
    return hold


# Read files

def test_read_returns_each_column():
    columns = waveforms.read(CASES / "good.txt", NEEDED)
    assert sorted(columns) == sorted(NEEDED)
    assert columns["time"] == pytest.approx([0, 1e-6, 2e-6, 3e-6])
    assert columns["v(outp)"] == pytest.approx([2.5, 4.9815, 2.4815, -0.0185])
    assert columns["v(outn)"][2] == pytest.approx(5.0185)


def test_read_round_trips_a_written_waveform(write_waveform):
    time = grid(1e-6, 1e-9)
    written = {"time": time, "v(outp)": np.sin(2e7 * time), "i(lspeaker)": -0.158 + 1e-3 * time}
    columns = waveforms.read(write_waveform(written), ["time", "V(OUTP)", "i(lspeaker)"])
    for name, values in written.items():
        assert columns[name] == pytest.approx(values, rel=1e-12, abs=1e-18)


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "no header"),
    ("no_header.txt", "no header"),
    ("header_only.txt", "no samples"),
    ("truncated.txt", "4 columns"),
    ("short_rows.txt", "5 columns"),
    ("garbled.txt", "not a number"),
    ("not_finite.txt", "not finite"),
    ("backwards.txt", "backwards"),
])
def test_read_rejects_a_bad_file(case, message):
    path = CASES / case
    with pytest.raises(WaveformError, match=message) as error:
        waveforms.read(path, NEEDED)
    assert str(path) in str(error.value)


def test_read_rejects_a_missing_file(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(WaveformError, match="No such file"):
        waveforms.read(path, NEEDED)


def test_read_rejects_a_byte_that_is_not_text(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_bytes((CASES / "good.txt").read_bytes().replace(b"4.9815", b"4.98\xff5"))
    with pytest.raises(WaveformError, match="not a number"):
        waveforms.read(path, NEEDED)


def test_read_names_the_missing_column():
    with pytest.raises(WaveformError, match=r"no column i\(lspeaker\)"):
        waveforms.read(CASES / "good.txt", NEEDED + ["i(lspeaker)"])


# Check windows

@pytest.mark.parametrize("start, stop, message", [
    (2e-6, 2e-6, "empty"),
    (2e-6, 1e-6, "empty"),
    (-1e-6, 2e-6, "covers"),
    (2e-6, 3.5e-6, "covers"),
    (4e-6, 5e-6, "covers"),
])
def test_check_window_rejects(start, stop, message):
    with pytest.raises(WaveformError, match=message):
        waveforms.check_window(np.array([0, 1e-6, 2e-6, 3e-6]), start, stop)


def test_check_window_accepts_the_whole_waveform():
    waveforms.check_window(np.array([0, 1e-6, 2e-6, 3e-6]), 0, 3e-6)


# Check integrals and means

def test_running_integral_of_a_ramp():
    time = np.array([0.0, 0.5, 1.5, 2.0])
    assert waveforms.running_integral(time, 4 * time) == pytest.approx(2 * time**2)


def test_mean_is_exact_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, -4.0])

    # Integrate 0.75 + 2 + 0.25 over a window two seconds long
    assert waveforms.mean(time, values, 0.5, 2.5) == pytest.approx(1.5, abs=1e-12)
    assert waveforms.mean(time, values, 2.0, 3.0) == pytest.approx(-1.0, abs=1e-12)


def test_mean_keeps_the_sign():
    time = grid(10e-6, 5e-9)
    values = -0.037 + 0.4 * np.sin(2 * np.pi * 2e6 * time)
    assert waveforms.mean(time, values, 2e-6, 8e-6) == pytest.approx(-0.037, abs=1e-6)


def test_mean_rejects_a_window_outside():
    time = grid(10e-6, 5e-9)
    with pytest.raises(WaveformError, match="covers"):
        waveforms.mean(time, np.ones_like(time), 8e-6, 12e-6)


def test_moving_mean_of_a_step():
    time = np.array([0.0, 1.0, 1.0, 3.0])
    values = np.array([0.0, 0.0, 2.0, 2.0])
    points, means = waveforms.moving_mean(time, values, 0.5, 0.5, 2.0, 0.25)
    assert points == pytest.approx([1.0, 1.25, 1.5, 1.75, 2.0])
    assert means == pytest.approx([0.0, 1.0, 2.0, 2.0, 2.0])


def test_moving_mean_rejects_a_width_longer_than_the_window():
    time = grid(10e-6, 5e-9)
    with pytest.raises(WaveformError, match="width"):
        waveforms.moving_mean(time, np.ones_like(time), 3e-6, 2e-6, 4e-6, 5e-9)


# Check tone amplitude

@pytest.mark.parametrize("phase", [0.6, -1.1])
def test_tone_gives_amplitude_and_phase(phase):
    time = grid(77e-6, 5e-9)
    omega = 2 * np.pi * 20e3
    values = (0.25 + 1.26 * np.cos(omega * time + phase) + 0.09 * np.cos(3 * omega * time)
              + 2.0 * np.sin(2 * np.pi * 2e6 * time))
    phasor = waveforms.tone(time, values, 20e3, 27e-6, 77e-6)
    assert abs(phasor) == pytest.approx(1.26, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(phase, abs=1e-4)


def test_tone_over_two_periods_between_samples():
    time = np.sort(np.concatenate((grid(120e-6, 7e-9), [33.3e-6])))
    values = 0.5 * np.sin(2 * np.pi * 20e3 * time)
    phasor = waveforms.tone(time, values, 20e3, 13.0001e-6, 113.0001e-6)
    assert abs(phasor) == pytest.approx(0.5, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(-np.pi / 2, abs=1e-4)


@pytest.mark.parametrize("start, stop", [(27e-6, 52e-6), (27e-6, 78e-6), (20e-6, 95e-6)])
def test_tone_rejects_a_window_of_part_periods(start, stop):
    time = grid(100e-6, 5e-9)
    with pytest.raises(WaveformError, match="not a whole number"):
        waveforms.tone(time, np.sin(2 * np.pi * 20e3 * time), 20e3, start, stop)


def test_tone_rejects_a_window_outside():
    time = grid(77e-6, 5e-9)
    with pytest.raises(WaveformError, match="covers"):
        waveforms.tone(time, np.sin(2 * np.pi * 20e3 * time), 20e3, 50e-6, 100e-6)


# Count level crossings

def test_crossings_counts_inside_the_window_only():
    time = grid(20e-6, 10e-9)
    pulses = [(1e-6, 2e-6), (5e-6, 6e-6), (8e-6, 8.5e-6), (11e-6, 12e-6), (15e-6, 17e-6)]
    values = hold_pulses(time, pulses, 5.0)
    assert waveforms.crossings(time, values, 3.75, 4e-6, 14e-6) == 6
    assert waveforms.crossings(time, values, 1.25, 0, 20e-6) == 10
    assert waveforms.crossings(time, values, 5.5, 0, 20e-6) == 0
    assert waveforms.crossings(time, values, 3.75, 5.5e-6, 8.2e-6) == 2


# Check HOLD release

@pytest.mark.parametrize("pulses, fall", [
    ([(0, 3e-6), (6e-6, 7e-6)], 7e-6),
    ([(0, 1e-6), (4e-6, 7.5e-6)], 7.5e-6),
    ([(2e-6, 9e-6), (10e-6, 10.5e-6), (12e-6, 13e-6)], 13e-6),
])
def test_hold_released_returns_the_last_fall(pulses, fall):
    time = grid(40e-6, 5e-9)
    columns = {"time": time, "v(hold)": hold_pulses(time, pulses)}
    assert waveforms.hold_released(columns, 19e-6, 5e-6) == pytest.approx(fall, abs=6e-9)


def test_hold_released_rejects_a_late_fall():
    time = grid(40e-6, 5e-9)
    columns = {"time": time, "v(hold)": hold_pulses(time, [(0, 2e-6), (10e-6, 15e-6)])}
    with pytest.raises(WaveformError, match="HOLD falls at 15.00 us"):
        waveforms.hold_released(columns, 19e-6, 5e-6)


@pytest.mark.parametrize("pulses", [[(0, 40e-6)], [(3e-6, 40e-6)], []])
def test_hold_released_rejects_hold_that_never_falls(pulses):
    time = grid(40e-6, 5e-9)
    columns = {"time": time, "v(hold)": hold_pulses(time, pulses)}
    with pytest.raises(WaveformError, match="never falls"):
        waveforms.hold_released(columns, 19e-6, 5e-6)
