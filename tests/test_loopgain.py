"""Loop-gain and phase-margin tests"""

import numpy as np
import pytest

import loopgain
from conftest import parse_results
from waveforms import WaveformError

FREQUENCY = np.logspace(3, 9, 241)


def two_pole(unity_hz, pole_hz, scale=1.0):
    """An integrator with unity gain at unity_hz and one more pole, times scale."""
    s = 2j * np.pi * FREQUENCY
    return scale * (2 * np.pi * unity_hz / s) / (1 + s / (2 * np.pi * pole_hz))


def exact_margin(unity_hz, pole_hz, scale=1.0):
    """Crossover and margin of two_pole, solved on a fine grid."""
    fine = np.logspace(3, 9, 2_000_001)
    magnitude = scale * (unity_hz / fine) / np.sqrt(1 + (fine / pole_hz) ** 2)
    crossover = fine[np.argmin(np.abs(np.log(magnitude)))]
    return crossover, 90 - np.degrees(np.arctan(crossover / pole_hz))


def write_ac(path, vectors):
    names = list(vectors)
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    rows = []
    for index, frequency in enumerate(FREQUENCY):
        values = [f"{frequency:.8e}"]
        for name in names:
            values += [f"{vectors[name][index].real:.10e}", f"{vectors[name][index].imag:.10e}"]
        rows.append(" ".join(values))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def run(path, *loops, worst=(), gains=()):
    argv = [str(path)]
    for loop in loops:
        argv += ["--loop", loop]
    for item in worst:
        argv += ["--worst", item]
    for name, at in gains:
        argv += ["--gain", name, str(at)]
    return argv


def test_known_margin_is_recovered(tmp_path, capsys):
    path = write_ac(tmp_path / "ac.txt", {"t": two_pole(1e6, 1.5e6)})
    assert loopgain.main(run(path, "amp:direct:t")) == 0
    results = parse_results(capsys.readouterr().out)
    crossover, phase_margin = exact_margin(1e6, 1.5e6)
    assert results["amp_pm_deg"] == pytest.approx(phase_margin, abs=1.0)
    assert results["amp_fc_khz"] == pytest.approx(crossover / 1e3, rel=0.02)


def test_factor_of_two_in_gain_is_caught(tmp_path, capsys):
    path = write_ac(tmp_path / "ac.txt", {"t": two_pole(1e6, 1.5e6, scale=2.0)})
    loopgain.main(run(path, "amp:direct:t"))
    results = parse_results(capsys.readouterr().out)
    crossover, phase_margin = exact_margin(1e6, 1.5e6, scale=2.0)
    assert results["amp_pm_deg"] == pytest.approx(phase_margin, abs=1.0)
    assert results["amp_pm_deg"] < exact_margin(1e6, 1.5e6)[1] - 8


def test_middlebrook_recovers_the_loop(tmp_path, capsys):
    loop = two_pole(2e6, 5e6)
    # Source over load impedance of the injection point, rising with frequency
    ratio = 0.3 * (1 + 2j * np.pi * FREQUENCY / (2 * np.pi * 3e6))
    voltage = loop * (1 + ratio) + ratio
    current = loop * (1 + 1 / ratio) + 1 / ratio
    path = write_ac(tmp_path / "ac.txt", {"tv": voltage, "ti": current})
    loopgain.main(run(path, "amp:middlebrook:tv,ti"))
    results = parse_results(capsys.readouterr().out)
    assert results["amp_pm_deg"] == pytest.approx(exact_margin(2e6, 5e6)[1], abs=1.0)


def test_voltage_injection_alone_reads_wrong(tmp_path, capsys):
    loop = two_pole(2e6, 5e6)
    ratio = 0.3 * (1 + 2j * np.pi * FREQUENCY / (2 * np.pi * 3e6))
    path = write_ac(tmp_path / "ac.txt", {"tv": loop * (1 + ratio) + ratio})
    loopgain.main(run(path, "amp:direct:tv"))
    assert abs(parse_results(capsys.readouterr().out)["amp_pm_deg"] - exact_margin(2e6, 5e6)[1]) > 3


def test_closed_loop_ratio_recovers_the_loop(tmp_path, capsys):
    loop = two_pole(3e6, 6e6)
    path = write_ac(tmp_path / "ac.txt", {"h": loop / (1 + loop)})
    loopgain.main(run(path, "cm:closed:h"))
    results = parse_results(capsys.readouterr().out)
    assert results["cm_pm_deg"] == pytest.approx(exact_margin(3e6, 6e6)[1], abs=1.0)


def test_phase_is_counted_from_the_lowest_frequency(tmp_path, capsys):
    # Three poles take the phase past -180 deg before the crossover: a negative margin
    s = 2j * np.pi * FREQUENCY
    loop = 1e3 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 2e5)))
    path = write_ac(tmp_path / "ac.txt", {"t": loop})
    loopgain.main(run(path, "amp:direct:t"))
    assert parse_results(capsys.readouterr().out)["amp_pm_deg"] < -20


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_margin_in_both_orders(tmp_path, capsys, order):
    vectors = {"a": two_pole(1e6, 3e6), "b": two_pole(1e6, 1e6)}
    path = write_ac(tmp_path / "ac.txt", {name: vectors[name] for name in order})
    loopgain.main(run(path, *(f"{name}:direct:{name}" for name in order), worst=[f"worst_deg={order[0]},{order[1]}"]))
    results = parse_results(capsys.readouterr().out)
    assert results["worst_deg"] == pytest.approx(min(results["a_pm_deg"], results["b_pm_deg"]))
    assert results["worst_deg"] == pytest.approx(exact_margin(1e6, 1e6)[1], abs=1.0)


def test_gain_at_a_frequency(tmp_path, capsys):
    path = write_ac(tmp_path / "ac.txt", {"t": two_pole(1e6, 1e8)})
    loopgain.main(run(path, "loop:direct:t", gains=[("loop", 20e3)]))
    assert parse_results(capsys.readouterr().out)["loop_gain_20k_db"] == pytest.approx(20 * np.log10(50), abs=0.05)


def test_loop_that_never_crosses_fails(tmp_path, capsys):
    path = write_ac(tmp_path / "ac.txt", {"t": two_pole(1e10, 1e11)})
    assert loopgain.main(run(path, "amp:direct:t")) == 1
    assert "Error:" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "frequency t t\n", "frequency t\n1e3 1 0\n", "frequency t t\n1e3 1 x\n",
                                  "frequency t t\n1e3 1 0\n1e3 0.5 0\n", "frequency t t\n1e3 1\n"])
def test_garbled_or_empty_file_fails(tmp_path, capsys, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    assert loopgain.main(run(path, "amp:direct:t")) == 1
    assert "Error:" in capsys.readouterr().out


def test_missing_file_and_vector_fail(tmp_path, capsys):
    assert loopgain.main(run(tmp_path / "absent.txt", "amp:direct:t")) == 1
    path = write_ac(tmp_path / "ac.txt", {"t": two_pole(1e6, 1.5e6)})
    assert loopgain.main(run(path, "amp:direct:u")) == 1
    with pytest.raises(WaveformError):
        loopgain.measure(FREQUENCY, {"t": two_pole(1e6, 1.5e6)}, [("amp", "direct", ["t"])], [("w", ["other"])], [])
