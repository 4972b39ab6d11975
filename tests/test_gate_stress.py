"""Gate-voltage line generator tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "gate_stress.py"
CELLS = sorted(str(path) for path in (ROOT / "ip").glob("*.spice"))
DECKS = ("bench/tone_400mw.sp", "bench/blocks/bridge_package.sp")


def generate(deck, out):
    name = Path(deck).stem
    save, check = out / f"{name}_save.inc", out / f"{name}_check.inc"
    result = subprocess.run([sys.executable, str(TOOL), deck, str(save), str(check), "--cells", *CELLS],
                            cwd=ROOT, capture_output=True, text=True)
    return result, save, check


@pytest.mark.parametrize("deck", DECKS)
def test_committed_lines_are_current(deck, tmp_path):
    """The committed include files are what the generator writes from today's netlists."""
    result, save, check = generate(deck, tmp_path)
    assert result.returncode == 0, result.stderr
    name = Path(deck).stem
    assert save.read_text() == (ROOT / "bench" / "stress" / f"{name}_save.inc").read_text()
    assert check.read_text() == (ROOT / "bench" / "stress" / f"{name}_check.inc").read_text()


@pytest.mark.parametrize("deck", DECKS)
def test_every_device_is_read(deck, tmp_path):
    """Both decks reach the 290 g5v0d10v5 devices of the shifters, drivers, legs and PVCM buffer."""
    result, save, check = generate(deck, tmp_path)
    assert "290 devices" in result.stdout
    text = check.read_text()
    assert text.count("let gate_pair =") == text.count("set gate_worst =") - 1


def test_driver_gate_reads_tone_400mw_lines(tmp_path):
    """driver_gate includes tone_400mw's lines; generated from its own deck they differ only in the header."""
    result, save, check = generate("bench/driver_gate.sp", tmp_path)
    assert result.returncode == 0, result.stderr
    for mine, theirs in ((save, "tone_400mw_save.inc"), (check, "tone_400mw_check.inc")):
        committed = (ROOT / "bench" / "stress" / theirs).read_text().splitlines()[1:]
        assert mine.read_text().splitlines()[1:] == committed
    deck = (ROOT / "bench" / "driver_gate.sp").read_text()
    assert ".include stress/tone_400mw_save.inc" in deck
    assert ".include stress/tone_400mw_check.inc" in deck


def test_unknown_cell_fails(tmp_path):
    """A cell that is neither defined nor the kit's is an error, not a silent skip."""
    deck = tmp_path / "deck.sp"
    deck.write_text("* test\nx1 a b c d nokit_nfet_5v\n.end\n")
    result = subprocess.run([sys.executable, str(TOOL), str(deck), str(tmp_path / "s.inc"), str(tmp_path / "c.inc")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "neither defined nor a kit cell" in result.stderr


def test_deck_without_devices_fails(tmp_path):
    """A deck with no g5v0d10v5 device gives no lines."""
    deck = tmp_path / "deck.sp"
    deck.write_text("* test\nr1 a 0 1k\n.end\n")
    result = subprocess.run([sys.executable, str(TOOL), str(deck), str(tmp_path / "s.inc"), str(tmp_path / "c.inc")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
