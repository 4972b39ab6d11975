"""Efficiency and idle measurement tests"""

import numpy as np
import pytest

import efficiency
from conftest import DEFECTS, parse_results
from waveforms import WaveformError

IDLE = (19e-6, 29e-6)
LOADED = (36e-6, 46e-6)
RESISTANCE = 16.0
PVDD = 5.0
LOGIC = 1.8
RIPPLE = 2 * np.pi * 1e6

# Set the idle current of each supply (A)
IDLE_CURRENT = {"pvdd": 1.25e-3, "vdda": 0.55e-3, "vdd": 0.35e-3}

# Set the loaded currents, with PVDD sagging as its current rises
LOADED_CURRENT = {"pvdd": 0.092, "vdda": 6.0e-3, "vdd": 2.5e-3}
PVDD_RIPPLE_CURRENT = 0.03
PVDD_SAG = 0.04
SPEAKER_CURRENT = 0.158
SPEAKER_RIPPLE = 0.03

EXPECTED_LOAD = RESISTANCE * (SPEAKER_CURRENT**2 + SPEAKER_RIPPLE**2 / 2)
EXPECTED_SUPPLY = (PVDD * LOADED_CURRENT["pvdd"] - PVDD_SAG * PVDD_RIPPLE_CURRENT / 2
                   + LOGIC * (LOADED_CURRENT["vdda"] + LOADED_CURRENT["vdd"]))


def trapezoid(time, rise, fall, edge=20e-9):
    return np.interp(time, [rise, rise + edge, fall, fall + edge], [0.0, 1.0, 1.0, 0.0])


def dc_load(offset=-0.037, hold_fall=5e-6, supply_sign=-1.0):
    """A dc_load waveform with known idle and loaded results."""
    time = np.linspace(0.0, 46e-6, 9201)
    loaded = time >= 33e-6
    ripple = np.sin(RIPPLE * time)

    # Pulse both outputs together, so the offset holds through every pulse
    high = trapezoid(time, 21e-6, 22e-6)
    low = trapezoid(time, 24e-6, 25e-6)
    small = trapezoid(time, 26e-6, 27e-6)
    outside = trapezoid(time, 30e-6, 31e-6)
    common = PVDD / 2 + PVDD / 2 * (high + outside) - PVDD / 2 * low + 0.5 * small

    columns = {
        "time": time,
        "v(outp)": common + offset / 2,
        "v(outn)": common - offset / 2,
        "v(hold)": np.where(time <= hold_fall, LOGIC, 0.0),
        "v(pvdd)": PVDD - np.where(loaded, PVDD_SAG * ripple, 0.0),
        "v(vdda)": np.full_like(time, LOGIC),
        "v(vdd)": np.full_like(time, LOGIC),
        "i(lspeaker)": np.where(loaded, SPEAKER_CURRENT + SPEAKER_RIPPLE * ripple, 0.0),
    }

    # Give each supply current the ngspice sign, negative while the source delivers
    for supply in efficiency.SUPPLIES:
        delivered = np.where(loaded, LOADED_CURRENT[supply], IDLE_CURRENT[supply])
        if supply == "pvdd":
            delivered = delivered + np.where(loaded, PVDD_RIPPLE_CURRENT * ripple, 0.0)
        columns[f"i(v{supply})"] = supply_sign * delivered
    return columns


# Check known results

def test_measure_known_results():
    results = efficiency.measure(dc_load(), IDLE, LOADED, RESISTANCE)
    assert results["iq_ma"] == pytest.approx(2.15, abs=1e-6)
    assert results["offset_mv"] == pytest.approx(-37.0, abs=1e-6)
    assert results["idle_edges"] == 8
    assert results["load_w"] == pytest.approx(EXPECTED_LOAD, rel=1e-6)
    assert results["supply_w"] == pytest.approx(EXPECTED_SUPPLY, rel=1e-6)
    assert results["efficiency_pct"] == pytest.approx(100 * EXPECTED_LOAD / EXPECTED_SUPPLY, rel=1e-6)


def test_known_values_are_what_the_tests_assume():
    # Check the expected values against rounded hand figures
    assert EXPECTED_LOAD == pytest.approx(0.406624, rel=1e-6)
    assert EXPECTED_SUPPLY == pytest.approx(0.4747, rel=1e-6)
    assert 100 * EXPECTED_LOAD / EXPECTED_SUPPLY == pytest.approx(85.659, abs=1e-3)


@pytest.mark.parametrize("offset_mv", [-37.0, 21.5, 0.0])
def test_offset_keeps_its_sign(offset_mv):
    results = efficiency.measure(dc_load(offset=offset_mv * 1e-3), IDLE, LOADED, RESISTANCE)
    assert results["offset_mv"] == pytest.approx(offset_mv, abs=1e-6)


def test_idle_edges_ignore_a_switching_output_outside_the_window():
    results = efficiency.measure(dc_load(), (19e-6, 23e-6), LOADED, RESISTANCE)
    assert results["idle_edges"] == 4


# Check failures

def test_late_hold_release_fails():
    with pytest.raises(WaveformError, match="HOLD falls"):
        efficiency.measure(dc_load(hold_fall=16e-6), IDLE, LOADED, RESISTANCE)


def test_supplies_that_absorb_power_fail():
    with pytest.raises(WaveformError, match="no power"):
        efficiency.measure(dc_load(supply_sign=1.0), IDLE, LOADED, RESISTANCE)


@pytest.mark.parametrize("idle, loaded", [
    (IDLE, (40e-6, 50e-6)),
    ((30e-6, 50e-6), LOADED),
    ((29e-6, 19e-6), LOADED),
])
def test_window_outside_the_waveform_fails(idle, loaded):
    with pytest.raises(WaveformError, match="covers|empty"):
        efficiency.measure(dc_load(), idle, loaded, RESISTANCE)


# Run the command line

def arguments(path, idle=IDLE, loaded=LOADED):
    return [str(path), "--idle", *map(str, idle), "--loaded", *map(str, loaded)]


def test_main_prints_the_results(write_waveform, capsys):
    assert efficiency.main(arguments(write_waveform(dc_load()))) == 0
    output = capsys.readouterr()
    results = parse_results(output.out)
    assert "efficiency: reading" in output.err
    assert list(results) == ["iq_ma", "offset_mv", "idle_edges", "load_w", "supply_w", "efficiency_pct"]
    assert results["offset_mv"] == pytest.approx(-37.0, abs=1e-4)
    assert results["idle_edges"] == 8
    assert results["efficiency_pct"] == pytest.approx(100 * EXPECTED_LOAD / EXPECTED_SUPPLY, rel=1e-5)


@pytest.mark.parametrize("defect", DEFECTS)
def test_main_reports_a_bad_file(defect, defective, capsys):
    path = defective(dc_load(), defect, "i(vvdda)")
    assert efficiency.main(arguments(path)) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("Error: ")


@pytest.mark.parametrize("idle, loaded", [(IDLE, (40e-6, 50e-6)), ((50e-6, 60e-6), LOADED)])
def test_main_reports_a_window_outside(idle, loaded, write_waveform, capsys):
    assert efficiency.main(arguments(write_waveform(dc_load()), idle, loaded)) == 1
    assert capsys.readouterr().out.startswith("Error: the waveform covers")


def test_idle_alone_gives_the_idle_figures(write_waveform, capsys):
    path = write_waveform(dc_load())
    assert efficiency.main([str(path), "--idle", *map(str, IDLE)]) == 0
    results = parse_results(capsys.readouterr().out)
    assert list(results) == ["iq_ma", "offset_mv", "idle_edges"]
    assert results["idle_edges"] == 8
