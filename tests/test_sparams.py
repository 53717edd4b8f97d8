import numpy as np

from notalo import spice, sparams

R_SERIES, L, C, R_SHUNT, Z0 = 5.0, 10e-9, 0.42546183671365975e-12, 200.0, 50.0  # rlc_sparams.sp


def closed_form(freq, r_series=R_SERIES):
    """Series R-L-C then shunt R, through ABCD."""
    w = 2 * np.pi * freq
    z = r_series + 1j * w * L + 1 / (1j * w * C)
    y = 1 / R_SHUNT
    a, b, c, d = 1 + z * y, z, y, 1.0
    den = a + b / Z0 + c * Z0 + d
    return {"s11": (a + b / Z0 - c * Z0 - d) / den, "s21": 2 / den,
            "s22": (-a + b / Z0 - c * Z0 + d) / den}


def rlc_network(simulate):
    folder = simulate("rlc_sparams.sp")
    one = spice.read_raw(folder / "port1.raw")
    two = spice.read_raw(folder / "port2.raw")
    freq = one["frequency"].real
    assert np.array_equal(freq, two["frequency"].real)
    return sparams.two_port(freq, one["v(p1)"], one["v(p2)"], two["v(p1)"], two["v(p2)"])


def test_rlc_matches_closed_form(simulate):
    net = rlc_network(simulate)
    want = closed_form(net.f)
    s11, s21 = sparams.db20(want["s11"]), sparams.db20(want["s21"])
    both = (s11 > -40) & (s21 > -40)
    assert both.sum() > 100 and both[np.argmin(abs(net.f - 2.44e9))]
    assert np.max(abs(sparams.db20(net.s[:, 0, 0]) - s11)[both]) < 0.1
    assert np.max(abs(sparams.db20(net.s[:, 1, 0]) - s21)[both]) < 0.1
    # the second run: reciprocal, and S22 of the shunt-R side
    assert np.allclose(net.s[:, 0, 1], net.s[:, 1, 0], rtol=1e-9, atol=1e-12)
    assert np.max(abs(net.s[:, 1, 1] - want["s22"])) < 1e-6
    # at resonance the series branch is R_SERIES alone
    at = np.argmin(abs(net.f - 2.44e9))
    assert abs(sparams.db20(net.s[at, 1, 0]) - sparams.db20(2 / (2 + 0.1 + 0.25 + 0.025))) < 0.01


R_IN, GM, R_OUT, C_OUT, R_FB = 100.0, 20e-3, 200.0, 0.5e-12, 2e3  # gm_two_port.sp


def gm_closed_form(freq):
    """Normalized Y of the transconductance two-port, then S for equal real port impedances."""
    w = 2 * np.pi * np.asarray(freq)
    y11, y12, y21 = Z0 * (1 / R_IN + 1 / R_FB), -Z0 / R_FB, Z0 * (GM - 1 / R_FB)
    y22 = Z0 * (1 / R_OUT + 1 / R_FB + 1j * w * C_OUT)
    delta = (1 + y11) * (1 + y22) - y12 * y21
    return {"s11": ((1 - y11) * (1 + y22) + y12 * y21) / delta, "s12": -2 * y12 / delta,
            "s21": -2 * y21 / delta, "s22": ((1 + y11) * (1 - y22) + y12 * y21) / delta}


def test_transconductance_two_port_matches_closed_form(simulate):
    folder = simulate("gm_two_port.sp")
    one = spice.read_raw(folder / "g1_p1_band.raw")
    two = spice.read_raw(folder / "g1_p2_band.raw")
    freq = one["frequency"].real
    net = sparams.two_port(freq, one["v(rfin)"], one["v(rfout)"], two["v(rfin)"], two["v(rfout)"])
    want = gm_closed_form(freq)
    for name, (row, column) in {"s11": (0, 0), "s21": (1, 0), "s12": (0, 1), "s22": (1, 1)}.items():
        assert np.allclose(net.s[:, row, column], want[name], rtol=1e-6, atol=1e-9), name
    # forward and reverse differ by some 30 dB, so a swap cannot pass
    assert np.all(sparams.db20(want["s21"]) - sparams.db20(want["s12"]) > 25)


def test_passive_lossy_network_is_stable(simulate):
    figures = sparams.stability(rlc_network(simulate))
    assert np.all(figures["k"] > 1)
    assert np.all(figures["mu"] > 1)
    assert np.all(figures["delta"] < 1)


def test_single_lossy_element_has_k_of_exactly_1():
    """Why the deck has loss in two places: one lossy element, K = 1."""
    want = closed_form(np.linspace(1e9, 4e9, 31), r_series=0.0)
    s = np.array([[want["s11"], want["s21"]], [want["s21"], want["s22"]]]).transpose(2, 0, 1)
    net = sparams.skrf.Network(f=np.linspace(1e9, 4e9, 31), s=s, z0=50, f_unit="Hz")
    assert np.allclose(sparams.stability(net)["k"], 1, atol=1e-9)


def test_port_convention():
    """A matched thru of phase -theta: V1 = emf/2, V2 = emf/2 e^-j theta."""
    emf, theta = 2.0, 0.3
    thru = emf / 2 * np.exp(-1j * theta) * np.ones(3)
    half = emf / 2 * np.ones(3)
    net = sparams.two_port([1e9, 2e9, 3e9], half, thru, thru, half, emf=emf)
    assert np.allclose(net.s[:, 0, 0], 0) and np.allclose(net.s[:, 1, 1], 0)
    assert np.allclose(net.s[:, 1, 0], np.exp(-1j * theta))
    assert np.allclose(net.s[:, 0, 1], np.exp(-1j * theta))
    assert np.allclose(net.z0, 50)


def test_db20():
    assert np.allclose(sparams.db20([10, -0.1, 1j]), [20, -20, 0])
