"""Measurement test fixtures"""

import sys
from pathlib import Path

import numpy as np
import pytest

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS.parent / "tools"))

CASES = TESTS / "cases"

# List the defects every main() must report
DEFECTS = ("missing", "empty", "truncated", "garbled", "garbled_byte", "missing_column")


def format_waveform(columns):
    """Text of a wrdata file written with wr_singlescale and wr_vecnames."""
    names = list(columns)
    header = " ".join(f"{name:<24}" for name in names).rstrip()
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [header]
    lines += [" ".join(f"{value: .15e}" for value in row) for row in data]
    return "\n".join(lines) + "\n"


def parse_results(text):
    """The name = value lines a main() prints, as floats."""
    results = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            results[name.strip()] = float(value)
    return results


@pytest.fixture
def write_waveform(tmp_path):
    def write(columns, name="wave.txt"):
        path = tmp_path / name
        path.write_text(format_waveform(columns))
        return path
    return write


@pytest.fixture
def defective(tmp_path, write_waveform):
    """Build a waveform file from good columns with one defect."""
    def make(columns, defect, column):
        # Drop the named column
        if defect == "missing_column":
            return write_waveform({name: values for name, values in columns.items() if name != column})
        if defect == "missing":
            return tmp_path / "absent.txt"

        path = write_waveform(columns)
        lines = path.read_bytes().splitlines(keepends=True)

        # Cut the last line short, as a killed simulator leaves it
        if defect == "truncated":
            fields = lines[-1].split()
            lines[-1] = b" ".join(fields[:len(fields) // 2])
        # Damage one value in the middle of the file
        elif defect == "garbled":
            middle = len(lines) // 2
            lines[middle] = lines[middle].replace(b"e-", b"e-O", 1)
        elif defect == "garbled_byte":
            middle = len(lines) // 2
            lines[middle] = lines[middle][:10] + b"\xff" + lines[middle][11:]
        elif defect == "empty":
            lines = []
        path.write_bytes(b"".join(lines))
        return path
    return make
