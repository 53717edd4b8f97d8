import numpy as np
import pytest

from notalo import cal

LOG = "cal_chain.log"


def test_measures_known_answer(cases):
    measures = cal.read_measures((cases / LOG).read_text())
    assert measures["done_s"] == pytest.approx(860.5485e-9)
    assert [measures[f"bank{bit}_v"] for bit in range(3)] == pytest.approx([1.801454, 1.801557, 1.801589])
    assert measures["fail_v"] == 0


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("done_s              =  8.605485e-07\n", ""),
    lambda text: text.replace("8.605485e-07", "failed"),
    lambda text: text + "bank1_v = 0\n",
])
def test_measures_refuse_broken_logs(cases, edit):
    with pytest.raises(cal.ChainError):
        cal.read_measures(edit((cases / LOG).read_text()))


def test_code_from_levels():
    levels = [1.8, 0.0, 1.8]
    assert sum(cal.logic_level(volts, 1.8, "bit") << bit for bit, volts in enumerate(levels)) == 5
    with pytest.raises(cal.ChainError):
        cal.logic_level(0.9, 1.8, "bit")


def test_tone_amplitude_known_answer():
    time = np.arange(0, 40e-9, 1 / (cal.TONE_HZ * cal.STEPS_PER_TONE))
    wave = 0.3 + 0.25 * np.sin(2 * np.pi * cal.TONE_HZ * time + 0.7) + 0.05 * np.sin(2 * np.pi * 2 * cal.TONE_HZ * time)
    assert cal.tone_amplitude(time, wave, cal.TONE_HZ, 5e-9, 35e-9) == pytest.approx(0.25, rel=1e-3)


def test_tone_amplitude_refuses_an_empty_window():
    time = np.linspace(0, 10e-9, 400)
    with pytest.raises(cal.ChainError):
        cal.tone_amplitude(time, np.sin(time), cal.TONE_HZ, 20e-9, 30e-9)


def parabolas(best):
    """Eight responses whose peaks fall 60 MHz a code, best centred on the band."""
    freq = np.linspace(2.0e9, 2.9e9, 91)
    peaks = 2.45e9 + (best - np.arange(8)) * 60e6
    return freq, np.array([20 - ((freq - peak) / 100e6) ** 2 for peak in peaks])


def test_loss_known_answer():
    freq, curves = parabolas(3)
    best, loss_db = cal.loss(freq, curves, 5)
    assert best == 3
    # the band's far edge sits 170 MHz from code 5's peak and 50 MHz from code 3's
    assert loss_db == pytest.approx(1.7 ** 2 - 0.5 ** 2, abs=0.05)
    assert cal.loss(freq, curves, 3)[1] == 0


def test_missing_compiler_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(cal.shutil, "which", lambda name: None)
    with pytest.raises(cal.ChainError):
        cal.compile_logic(tmp_path)


def test_harness_loses_only_its_control_pins():
    text = cal.harness_without_pins().lower()
    assert "vtrim0" not in text and "rgmode" not in text
    assert "vsupply" in text and "rport1" in text and "notalo_wired" in text
