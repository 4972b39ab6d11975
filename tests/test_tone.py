"""Step and tone measurement tests"""

import numpy as np
import pytest

import tone
from conftest import DEFECTS, parse_results
from waveforms import WaveformError

PVDD = 5.0
FREQUENCY = 20e3
OMEGA = 2 * np.pi * FREQUENCY
RESISTANCE = 16.0
TONE = (27e-6, 77e-6)
STEP = (19e-6, 60e-6)

# Set the tone through the driver
INPUT_AMPLITUDE = 0.316
GAIN_DB = 11.5
GAIN = 10 ** (GAIN_DB / 20)
PHASE_LAG = 0.3
SPEAKER_RIPPLE = 0.02


def grid(stop, step=5e-9):
    return np.linspace(0.0, stop, int(round(stop / step)) + 1)


def bump(time, start, period=1e-6):
    """A raised sine that is zero at each period edge and averages to one over each period."""
    return 2 * np.sin(np.pi * (time - start) / period) ** 2


def whole_driver(time, differential, source, common_error=None, pvdd_swing=0.0, speaker=None, hold_fall=4e-6):
    """Columns of a whole-driver bench around the given differential signals."""
    start = TONE[0]
    inside = (time >= start) & (time <= TONE[1])
    index = np.clip(np.floor((time - start) / 1e-6 + 1e-9).astype(int), 0, 49)

    # Alternate PVDD by period, so only the per-period half of PVDD cancels
    pvdd = PVDD + np.where(inside, pvdd_swing * (-1.0) ** index * bump(time, start), 0.0)
    common = pvdd / 2 + 0.05 * np.sin(2 * np.pi * 1e6 * time)
    if common_error is not None:
        common = common + np.where(inside, np.asarray(common_error)[index] * bump(time, start), 0.0)

    return {
        "time": time,
        "v(outp)": common + differential / 2,
        "v(outn)": common - differential / 2,
        "v(inp)": 0.9 + source / 2,
        "v(inn)": 0.9 - source / 2,
        "v(pvdd)": pvdd,
        "v(hold)": np.where(time <= hold_fall, 1.8, 0.0),
        "i(lspeaker)": differential / RESISTANCE if speaker is None else speaker,
    }


def tone_waveform(**options):
    time = grid(TONE[1])
    source = INPUT_AMPLITUDE * np.sin(OMEGA * time)
    amplitude = GAIN * INPUT_AMPLITUDE

    # Add a third harmonic, an offset and the three-level carrier ripple
    output = (amplitude * np.sin(OMEGA * time - PHASE_LAG) + 0.05 * amplitude * np.sin(3 * OMEGA * time)
              + 0.012 + 1.5 * np.sin(2 * np.pi * 2e6 * time))
    speaker = amplitude / RESISTANCE * np.sin(OMEGA * time - PHASE_LAG) + SPEAKER_RIPPLE * np.sin(2 * np.pi * 2e6 * time)
    options.setdefault("common_error", common_errors([(7, -7.3e-3), (31, 5.1e-3)]))
    options.setdefault("pvdd_swing", 0.1)
    return whole_driver(time, output, source, speaker=speaker, **options)


def common_errors(worst):
    """Small per-period errors with the given (index, error) pairs laid over them."""
    errors = 0.8e-3 * np.sin(1.7 * np.arange(50))
    for index, error in worst:
        errors[index] = error
    return errors


def second_order_step(time, step_time, damping, natural):
    elapsed = np.clip(time - step_time, 0.0, None)
    damped = natural * np.sqrt(1 - damping**2)
    decay = np.exp(-damping * natural * elapsed)
    return 1 - decay * (np.cos(damped * elapsed) + damping * natural / damped * np.sin(damped * elapsed))


def step_waveform(swing=0.4, damping=0.4, ripple=0.1):
    time = grid(STEP[1])
    response = second_order_step(time, STEP[0], damping, 2 * np.pi * 110e3)

    # Add ripple at twice the carrier, the rate of the differential three-level pattern
    output = 0.012 + swing * response + ripple * np.sin(2 * np.pi * 2e6 * time)
    source = np.where(time >= STEP[0], 0.1 * np.sign(swing), 0.0)
    return whole_driver(time, output, source)


def expected_overshoot(damping):
    return 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping**2))


# Check step overshoot

# The one-period mean takes about 2 % off the peak of a 110 kHz ringing
@pytest.mark.parametrize("swing", [0.4, -0.4])
@pytest.mark.parametrize("damping", [0.4, 0.56])
def test_overshoot_of_a_second_order_step(damping, swing):
    measured = tone.overshoot(step_waveform(swing, damping), *STEP)
    assert measured == pytest.approx(expected_overshoot(damping), rel=0.03)


def pulse_train(time, start, width, centres, height=PVDD):
    """State 1 pulses at the given offsets within each carrier period after start, on a 1 ns grid."""
    nanoseconds = np.rint((time - start) * 1e9).astype(int)
    half = int(round(width * 1e9 / 2))
    output = np.zeros_like(time)
    for centre in centres:
        phase = np.mod(nanoseconds - int(round(centre * 1e9)) + half, 1000)
        output += np.where((nanoseconds >= 0) & (phase < 2 * half), height, 0.0)
    return output


def test_overshoot_ignores_unevenly_spaced_pulses():
    time = grid(STEP[1], 1e-9)
    output = pulse_train(time, STEP[0], 40e-9, (0.25e-6, 0.74e-6))
    source = np.where(time >= STEP[0], 0.1, 0.0)
    assert abs(tone.overshoot(whole_driver(time, output, source), *STEP)) < 0.5


def test_overshoot_sees_a_wider_first_pulse_pair():
    time = grid(STEP[1], 1e-9)
    output = pulse_train(time, STEP[0], 40e-9, (0.25e-6, 0.74e-6))
    first = (time >= STEP[0]) & (time < STEP[0] + 1e-6)
    output += np.where(first, pulse_train(time, STEP[0], 60e-9, (0.25e-6, 0.74e-6)) - output, 0.0)
    source = np.where(time >= STEP[0], 0.1, 0.0)
    assert tone.overshoot(whole_driver(time, output, source), *STEP) == pytest.approx(50.0, abs=1.0)


def test_overshoot_hand_values():
    assert expected_overshoot(0.4) == pytest.approx(25.38, abs=0.01)
    assert expected_overshoot(0.56) == pytest.approx(11.97, abs=0.01)


def test_overshoot_of_an_overdamped_step_is_near_zero():
    measured = tone.overshoot(step_waveform(damping=0.99), *STEP)
    assert abs(measured) < 0.3


def test_overshoot_fails_without_a_step():
    with pytest.raises(WaveformError, match="moves only"):
        tone.overshoot(step_waveform(swing=0.5e-3), *STEP)


def test_overshoot_fails_with_a_window_before_the_waveform():
    with pytest.raises(WaveformError, match="covers"):
        tone.overshoot(step_waveform(), 0.5e-6, 30e-6)


# Check tone gain, amplitude and load power

def test_gain_at_20_khz():
    assert tone.gain_db(tone_waveform(), FREQUENCY, *TONE) == pytest.approx(GAIN_DB, abs=0.005)


def test_gain_over_two_periods_ignores_other_tones():
    time = grid(127e-6)
    source = INPUT_AMPLITUDE * np.sin(OMEGA * time) + 0.2 * np.sin(2 * np.pi * 60e3 * time)
    output = 0.5 * INPUT_AMPLITUDE * np.cos(OMEGA * time) + 0.8 * np.sin(2 * np.pi * 40e3 * time)
    gain = tone.gain_db(whole_driver(time, output, source), FREQUENCY, 27e-6, 127e-6)
    assert gain == pytest.approx(-6.0206, abs=0.005)


def test_gain_fails_without_an_input_tone():
    columns = tone_waveform()
    columns["v(inp)"] = columns["v(inn)"] = np.full_like(columns["time"], 0.9)
    with pytest.raises(WaveformError, match="no 20000 Hz tone"):
        tone.gain_db(columns, FREQUENCY, *TONE)


def test_output_amplitude():
    assert tone.output_amplitude(tone_waveform(), FREQUENCY, *TONE) == pytest.approx(GAIN * INPUT_AMPLITUDE, rel=1e-4)


def test_load_power():
    speaker = GAIN * INPUT_AMPLITUDE / RESISTANCE
    expected = RESISTANCE * (speaker**2 + SPEAKER_RIPPLE**2) / 2
    assert expected == pytest.approx(0.04728, rel=1e-3)
    assert tone.load_power(tone_waveform(), RESISTANCE, *TONE) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("start, stop", [(27e-6, 52e-6), (26.5e-6, 77e-6), (2e-6, 77e-6)])
def test_tone_window_of_part_periods_fails(start, stop):
    with pytest.raises(WaveformError, match="not a whole number"):
        tone.gain_db(tone_waveform(), FREQUENCY, start, stop)


# Check output common mode

@pytest.mark.parametrize("worst, expected", [
    ([(7, -7.3e-3), (31, 5.1e-3)], -7.3e-3),
    ([(7, 5.1e-3), (31, -7.3e-3)], -7.3e-3),
    ([(0, -7.3e-3), (49, 5.1e-3)], -7.3e-3),
    ([(0, 5.1e-3), (49, -7.3e-3)], -7.3e-3),
    ([(10, 6.2e-3), (30, -4.4e-3)], 6.2e-3),
    ([(10, -4.4e-3), (30, 6.2e-3)], 6.2e-3),
])
def test_common_mode_error_picks_the_worst_period(worst, expected):
    columns = tone_waveform(common_error=common_errors(worst))
    assert tone.common_mode_error(columns, *TONE) == pytest.approx(expected, abs=1e-6)


def test_common_mode_error_ending_on_the_last_sample():
    time = grid(130e-6)
    columns = whole_driver(time, np.zeros_like(time), np.zeros_like(time))
    columns["v(outp)"] = columns["v(outp)"] - 3e-3
    columns["v(outn)"] = columns["v(outn)"] - 3e-3
    assert tone.common_mode_error(columns, 80e-6, 130e-6) == pytest.approx(-3e-3, abs=1e-9)


@pytest.mark.parametrize("start, stop", [(27e-6, 76.5e-6), (27e-6, 27.4e-6)])
def test_common_mode_window_of_part_periods_fails(start, stop):
    with pytest.raises(WaveformError, match="whole number"):
        tone.common_mode_error(tone_waveform(), start, stop)


def test_common_mode_window_outside_fails():
    with pytest.raises(WaveformError, match="covers"):
        tone.common_mode_error(tone_waveform(), 57e-6, 107e-6)


# Run the command line

def test_main_tone_results(write_waveform, capsys):
    assert tone.main([str(write_waveform(tone_waveform())), "--tone", "27e-6", "77e-6"]) == 0
    output = capsys.readouterr()
    results = parse_results(output.out)
    assert "tone: reading" in output.err
    assert list(results) == ["gain_db", "amplitude_v", "load_w", "cm_error_mv"]
    assert results["gain_db"] == pytest.approx(GAIN_DB, abs=0.005)
    assert results["amplitude_v"] == pytest.approx(GAIN * INPUT_AMPLITUDE, rel=1e-4)
    assert results["cm_error_mv"] == pytest.approx(7.3, abs=1e-3)


def test_main_step_result(write_waveform, capsys):
    assert tone.main([str(write_waveform(step_waveform(-0.4))), "--step", "19e-6", "60e-6"]) == 0
    results = parse_results(capsys.readouterr().out)
    assert list(results) == ["overshoot_pct"]
    assert results["overshoot_pct"] == pytest.approx(expected_overshoot(0.4), rel=0.03)


def test_main_needs_a_window(write_waveform):
    with pytest.raises(SystemExit) as exit:
        tone.main([str(write_waveform(tone_waveform()))])
    assert exit.value.code == 2


@pytest.mark.parametrize("defect", DEFECTS)
def test_main_reports_a_bad_file(defect, defective, capsys):
    path = defective(tone_waveform(), defect, "v(inn)")
    assert tone.main([str(path), "--tone", "27e-6", "77e-6"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("Error: ")


@pytest.mark.parametrize("window, message", [
    (["--tone", "27e-6", "52e-6"], "not a whole number"),
    (["--tone", "77e-6", "127e-6"], "covers"),
    (["--step", "19e-6", "90e-6"], "covers"),
])
def test_main_reports_a_bad_window(window, message, write_waveform, capsys):
    assert tone.main([str(write_waveform(tone_waveform())), *window]) == 1
    line = capsys.readouterr().out
    assert line.startswith("Error: ") and message in line


def test_main_reports_a_late_hold_release(write_waveform, capsys):
    path = write_waveform(tone_waveform(hold_fall=24e-6))
    assert tone.main([str(path), "--tone", "27e-6", "77e-6"]) == 1
    assert capsys.readouterr().out.startswith("Error: HOLD falls at")


# Check the efficiency over the tone

SUPPLY_CURRENT = {"pvdd": 0.0125, "vdda": 0.8e-3, "vdd": 0.4e-3}
LOGIC = 1.8


def with_supplies(columns, sign=-1.0):
    """Columns with each supply's voltage and current, the current negative while the source delivers."""
    time = columns["time"]
    columns = dict(columns)
    columns["v(vdda)"] = np.full_like(time, LOGIC)
    columns["v(vdd)"] = np.full_like(time, LOGIC)
    for supply, current in SUPPLY_CURRENT.items():
        # PVDD draws a 2 MHz ripple on top, which averages out over whole carrier periods
        ripple = 0.004 * np.sin(2 * np.pi * 2e6 * time) if supply == "pvdd" else np.zeros_like(time)
        columns[f"i(v{supply})"] = sign * (current + ripple)
    return columns


def expected_supply():
    return PVDD * SUPPLY_CURRENT["pvdd"] + LOGIC * (SUPPLY_CURRENT["vdda"] + SUPPLY_CURRENT["vdd"])


def test_main_efficiency_over_the_tone(write_waveform, capsys):
    columns = with_supplies(tone_waveform(pvdd_swing=0.0))
    assert tone.main([str(write_waveform(columns)), "--tone", "27e-6", "77e-6", "--efficiency"]) == 0
    results = parse_results(capsys.readouterr().out)
    assert list(results) == ["gain_db", "amplitude_v", "load_w", "cm_error_mv", "supply_w", "efficiency_pct"]
    assert results["supply_w"] == pytest.approx(expected_supply(), rel=1e-4)
    load = tone.load_power(columns, RESISTANCE, *TONE)
    assert results["efficiency_pct"] == pytest.approx(100 * load / expected_supply(), rel=1e-4)


def test_main_efficiency_needs_the_supply_columns(write_waveform, capsys):
    assert tone.main([str(write_waveform(tone_waveform())), "--tone", "27e-6", "77e-6", "--efficiency"]) == 1
    assert capsys.readouterr().out.startswith("Error: ")


def test_main_efficiency_with_supplies_that_absorb_power_fails(write_waveform, capsys):
    columns = with_supplies(tone_waveform(), sign=1.0)
    assert tone.main([str(write_waveform(columns)), "--tone", "27e-6", "77e-6", "--efficiency"]) == 1
    assert "deliver no power" in capsys.readouterr().out


def test_main_efficiency_needs_a_tone(write_waveform):
    with pytest.raises(SystemExit) as exit:
        tone.main([str(write_waveform(with_supplies(tone_waveform()))), "--step", "19e-6", "60e-6", "--efficiency"])
    assert exit.value.code == 2
