import numpy as np
import pytest

from notalo import iip3, spice

# Convention: amplitudes are source EMF amplitudes (peak) behind 50 ohm, and
# IIP3 is the available power per tone, A^2/(8 R).  The cubic y = a1 e + a3 e^3
# of the EMF e has its intercept at A = sqrt(4/3 |a1/a3|).

F1, F2, T_START, T_STOP = 2.44e9, 2.46e9, 50e-9, 150e-9
A1, A_IIP3, A_TONE = 10.0, 1.0, 0.05  # as in cubic_tran.sp
A3 = 4 / 3 * A1 / A_IIP3 ** 2


def two_tone(a3, scale=1.0, seed=0):
    """Cubic of scale*e, sampled at jittered times to exercise interpolation."""
    rng = np.random.default_rng(seed)
    t = np.arange(150200) * 1e-12
    t = t + rng.uniform(0, 0.3e-12, t.size)
    e = A_TONE * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t + 0.7))
    x = scale * e
    return t, A1 * x + a3 * x ** 3


def test_available_power():
    assert iip3.available_power_dbm(np.sqrt(8 * 50 * 1e-3)) == pytest.approx(0, abs=1e-12)
    assert iip3.available_power_dbm(A_IIP3) == pytest.approx(3.9794, abs=1e-4)


@pytest.mark.parametrize("sign", [-1, +1])
def test_cubic_from_python(sign):
    t, y = two_tone(sign * A3)
    got = iip3.iip3_two_tone(t, y, A_TONE, F1, F2, T_START, T_STOP)
    want = iip3.available_power_dbm(A_IIP3)
    assert got["pin_dbm"] == pytest.approx(iip3.available_power_dbm(A_TONE))
    for key in ("iip3_low_dbm", "iip3_high_dbm", "iip3_dbm"):
        assert abs(got[key] - want) < 0.5, (key, got[key], want)
    assert got["iip3_dbm"] == min(got["iip3_low_dbm"], got["iip3_high_dbm"])
    assert got["amp_2f1_f2"] == pytest.approx(0.75 * A3 * A_TONE ** 3, rel=1e-3)


def test_cubic_of_matched_input_voltage_is_6db_higher():
    """The same cubic acting on v = e/2 (across a matched input) intercepts
    at twice the EMF: 6.02 dB more available power."""
    t, y = two_tone(-A3, scale=0.5)
    got = iip3.iip3_two_tone(t, y, A_TONE, F1, F2, T_START, T_STOP)
    assert abs(got["iip3_dbm"] - iip3.available_power_dbm(2 * A_IIP3)) < 0.5


def test_cubic_from_ngspice(simulate):
    folder = simulate("cubic_tran.sp")
    tran = spice.read_raw(folder / "tran.raw")
    # the input node of a matched amplifier sees half the EMF
    v_in = iip3.tone_phasors(tran["time"], tran["v(in)"], [F1, F2], T_START, T_STOP)
    assert np.allclose(abs(v_in), A_TONE / 2, rtol=1e-3)
    got = iip3.iip3_two_tone(tran["time"], tran["v(out)"], A_TONE, F1, F2, T_START, T_STOP)
    want = iip3.available_power_dbm(A_IIP3)
    assert abs(got["iip3_low_dbm"] - want) < 0.5
    assert abs(got["iip3_high_dbm"] - want) < 0.5
    assert abs(got["iip3_dbm"] - want) < 0.5


def test_tone_phasor_amplitude_and_phase():
    t = np.linspace(0, 20e-9, 20001)
    wave = 0.3 * np.cos(2 * np.pi * 1e9 * t + 0.5) + 0.1 * np.sin(2 * np.pi * 3e9 * t)
    p1, p3 = iip3.tone_phasors(t, wave, [1e9, 3e9], 10e-9, 20e-9)
    assert p1 == pytest.approx(0.3 * np.exp(0.5j), abs=1e-4)   # t_start is 10 periods in
    assert p3 == pytest.approx(0.1 * np.exp(-0.5j * np.pi), abs=1e-4)


def test_linear_amplifier_refused():
    t, y = two_tone(0.0)
    with pytest.raises(ValueError, match="numerical noise"):
        iip3.iip3_two_tone(t, y, A_TONE, F1, F2, T_START, T_STOP)


def test_off_bin_and_short_record_refused():
    t, y = two_tone(-A3)
    with pytest.raises(ValueError, match="bin"):
        iip3.tone_phasors(t, y, [2.445e9], T_START, T_STOP)
    with pytest.raises(ValueError, match="bin"):
        iip3.iip3_two_tone(t, y, A_TONE, F1, F2, T_START, T_STOP - 0.05e-9)
    with pytest.raises(ValueError, match="cover"):
        iip3.tone_phasors(t, y, [F1], T_START, 200e-9)
    keep = t > 60e-9
    with pytest.raises(ValueError, match="cover"):
        iip3.tone_phasors(t[keep], y[keep], [F1], T_START, T_STOP)
