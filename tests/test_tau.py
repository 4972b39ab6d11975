"""Time-constant tests"""

import numpy as np
import pytest

import tau
from conftest import DEFECTS, parse_results
from waveforms import WaveformError

STEP = 10e-9
STEP_INPUT = 0.05
UP = (15.5e-6, 16.7e-6)
DOWN = (17.25e-6, 18.45e-6)
NOMINAL = (1e-6, 3.063e-6)


def ramps(tau1, tau2, offset_slope=(0.0, 0.0), ripple=0.0):
    """Integrator outputs after a step up at 15 us and down at 16.75 us, with an offset slope."""
    time = np.arange(0.0, 18.5e-6 + STEP / 2, STEP)
    sign = np.where(time < 15e-6, 0.0, np.where(time < 16.75e-6, 1.0, -1.0))
    columns = {"time": time}
    for name, tau_value, drift in zip(tau.INTEGRATORS, (tau1, tau2), offset_slope):
        rate = sign * 2 * STEP_INPUT / tau_value + drift
        output = np.concatenate(([0.0], np.cumsum(np.diff(time) * rate[1:])))
        output = output + ripple * np.sin(2 * np.pi * 1e6 * time)
        columns[f"v({name}_p)"] = 0.9 + output / 2
        columns[f"v({name}_n)"] = 0.9 - output / 2
    return columns


def arguments(path):
    return ["--step-input", str(STEP_INPUT), "--up", *map(str, UP), "--down", *map(str, DOWN),
            "--nominal", *map(str, NOMINAL), str(path)]


def test_known_time_constants(write_waveform, capsys):
    assert tau.main(arguments(write_waveform(ramps(1.02e-6, 2.9e-6)))) == 0
    results = parse_results(capsys.readouterr().out)
    assert results["integ1_tau_us"] == pytest.approx(1.02, rel=1e-3)
    assert results["integ2_tau_us"] == pytest.approx(2.9, rel=1e-3)
    assert results["tau_error_pct"] == pytest.approx(100 * (1 - 2.9 / 3.063), rel=1e-3)


def test_offset_slope_drops_out(write_waveform, capsys):
    tau.main(arguments(write_waveform(ramps(1e-6, 3.063e-6, offset_slope=(2e4, -3e4), ripple=0.5e-3))))
    results = parse_results(capsys.readouterr().out)
    assert results["tau_error_pct"] < 0.2


def test_factor_of_two_is_caught(write_waveform, capsys):
    tau.main(arguments(write_waveform(ramps(2e-6, 3.063e-6))))
    results = parse_results(capsys.readouterr().out)
    assert results["integ1_tau_us"] == pytest.approx(2.0, rel=1e-3)
    assert results["tau_error_pct"] == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("taus, worst", [((1.05e-6, 3.063e-6 * 0.97), 5.0), ((1.03e-6, 3.063e-6 * 1.06), 6.0)])
def test_worst_integrator_is_picked_in_both_orders(write_waveform, capsys, taus, worst):
    tau.main(arguments(write_waveform(ramps(*taus))))
    assert parse_results(capsys.readouterr().out)["tau_error_pct"] == pytest.approx(worst, rel=1e-3)


def test_flat_output_fails(write_waveform, capsys):
    columns = ramps(1e-6, 3.063e-6)
    columns["v(integ2_p)"] = np.full_like(columns["time"], 0.9)
    columns["v(integ2_n)"] = np.full_like(columns["time"], 0.9)
    assert tau.main(arguments(write_waveform(columns))) == 1
    assert "Error:" in capsys.readouterr().out


def test_window_past_the_end_fails():
    columns = ramps(1e-6, 3.063e-6)
    with pytest.raises(WaveformError):
        tau.slope(columns["time"], columns["v(integ1_p)"], 18e-6, 19e-6)


@pytest.mark.parametrize("defect", DEFECTS)
def test_defective_waveform_fails(defective, capsys, defect):
    path = defective(ramps(1e-6, 3.063e-6), defect, "v(integ2_n)")
    assert tau.main(arguments(path)) == 1
    assert "Error:" in capsys.readouterr().out
