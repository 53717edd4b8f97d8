import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from notalo import spice

SCRIPT = ROOT / "rtl" / "tb" / "trim_responses.py"
spec = importlib.util.spec_from_file_location("trim_responses", SCRIPT)
trim_responses = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_responses)


def parabolas(folder):
    freq = np.arange(2.0e9, 2.9e9 + 1, 10e6)
    peaks = 2.69e9 - 60e6 * np.arange(8)
    return freq, np.array([20 - 3 * ((freq - peak) / 100e6) ** 2 for peak in peaks])


def test_known_parabolas(monkeypatch):
    monkeypatch.setattr(trim_responses.lna, "read_trim_curves", parabolas)
    lines = trim_responses.corner_lines("unused", "tt")
    assert lines[0] == "pick tt 4"
    rows = [line.split() for line in lines[1:]]
    assert [row[:3] for row in rows] == [["code", "tt", str(code)] for code in range(8)]
    for code, row in enumerate(rows):
        peak = 2.69e9 - 60e6 * code
        at_tone = 20 - 3 * ((2.448e9 - peak) / 100e6) ** 2
        lowest = min(20 - 3 * ((edge - peak) / 100e6) ** 2 for edge in (2.4e9, 2.5e9))
        assert float(row[3]) == pytest.approx(at_tone, abs=0.1)
        assert float(row[4]) == pytest.approx(lowest, abs=1e-6)


def test_missing_run_fails(tmp_path):
    with pytest.raises((OSError, spice.SpiceError)):
        trim_responses.corner_lines(tmp_path / "tt", "tt")
