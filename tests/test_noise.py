import numpy as np
import pytest

from notalo import lna, noise, spice

LOSS = 10 ** (6 / 10)  # power ratio of the pad in pad_noise.sp


@pytest.fixture
def pad(simulate):
    folder = simulate("pad_noise.sp")
    gain = spice.read_raw(folder / "ac.raw")["v(out)"]
    psd = {t: spice.read_raw(folder / f"noise_{t}.raw")["onoise_spectrum"] ** 2
           for t in ("16.85", "85")}
    return gain, psd


def test_pad_at_290k_nf_is_its_loss(pad):
    gain, psd = pad
    assert np.allclose(abs(gain), 0.5 / np.sqrt(LOSS), rtol=1e-6)  # matched, 6 dB
    nf = noise.nf_ieee_db(psd["16.85"], gain, 16.85)
    assert np.max(abs(nf - 10 * np.log10(LOSS))) < 0.1


def test_pad_at_85c_source_still_at_290k(pad):
    gain, psd = pad
    nf = noise.nf_ieee_db(psd["85"], gain, 85.0)
    want = 10 * np.log10(1 + (LOSS - 1) * 358.15 / 290)
    assert np.max(abs(nf - want)) < 0.1
    # without referring the source to 290 K the answer would be the loss, 0.7 dB off
    assert np.min(abs(nf - 10 * np.log10(LOSS))) > 0.5


R_IN, GM, R_OUT, C_OUT, R_FB, R_PORT = 100.0, 20e-3, 200.0, 0.5e-12, 2e3, 50.0  # gm_two_port.sp


def gm_two_port_nf_db(freq, temp_c):
    """Node impedances with both ports terminated. Each resistor's noise current drives its own
    nodes, and the source's is referred to 290 K."""
    w = 2 * np.pi * np.asarray(freq)
    nodes = np.zeros((w.size, 2, 2), dtype=complex)
    nodes[:, 0, 0] = 1 / R_PORT + 1 / R_IN + 1 / R_FB
    nodes[:, 0, 1] = -1 / R_FB
    nodes[:, 1, 0] = GM - 1 / R_FB
    nodes[:, 1, 1] = 1 / R_PORT + 1 / R_OUT + 1 / R_FB + 1j * w * C_OUT
    out = np.linalg.inv(nodes)[:, 1, :]  # rfout per unit current into rfin, rfout
    source = abs(out[:, 0]) ** 2 / R_PORT
    added = abs(out[:, 0]) ** 2 / R_IN + abs(out[:, 1]) ** 2 / R_OUT + abs(out[:, 0] - out[:, 1]) ** 2 / R_FB
    return 10 * np.log10(1 + (temp_c + noise.ZERO_C) / noise.T0 * added / source), out[:, 0] / R_PORT


def test_transconductance_two_port_nf_from_s21(simulate):
    folder = simulate("gm_two_port.sp")
    setup = lna.Setup("", "", 27.0, folder)
    network = lna.networks(setup, "g1", ["band"])["band"]
    want, gain = gm_two_port_nf_db(network.f, setup.temp)
    assert np.allclose(network.s[:, 1, 0] / 2, gain, rtol=1e-6)
    assert np.max(abs(lna.noise_figure(setup, "g1", network) - want)) < 0.01

    # the reverse gain is some 30 dB lower and would put NF far off
    psd = abs(spice.read_raw(folder / "g1_noise.raw")["onoise_spectrum"]) ** 2
    assert np.min(noise.nf_ieee_db(psd, network.s[:, 0, 1] / 2, setup.temp) - want) > 20


def test_noiseless_amplifier_has_0_db():
    gain = 3.0
    psd = 4 * 1.380649e-23 * 290 * 50 * gain ** 2
    assert noise.nf_ieee_db(psd, gain, 16.85) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("psd, gain, temp", [
    (-1e-18, 1.0, 27.0),          # negative noise
    (np.nan, 1.0, 27.0),          # not finite
    (1e-18, np.inf, 27.0),        # not finite gain
    (1e-18, 1.0, -300.0),         # below absolute zero
    (1e-21, 1.0, 27.0),           # less noise than the source alone makes
])
def test_refuses_bad_inputs(psd, gain, temp):
    with pytest.raises(ValueError):
        noise.nf_ieee_db(psd, gain, temp)
