import numpy as np
import skrf

# Bench convention: the driven port is an AC source of EMF `emf` behind z0,
# the other port a z0 load to ground.  With V1, V2 the port node voltages
#     S11 = 2 V1/emf - 1,  S21 = 2 V2/emf       (port 1 driven)
#     S12 = 2 V1/emf,      S22 = 2 V2/emf - 1   (port 2 driven)


def two_port(freq, v1_drive1, v2_drive1, v1_drive2, v2_drive2, emf=1.0, z0=50.0):
    """skrf.Network of the bench, from the port voltages of the two runs."""
    freq = np.asarray(freq, dtype=float)
    s = np.empty((freq.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * np.asarray(v1_drive1) / emf - 1
    s[:, 1, 0] = 2 * np.asarray(v2_drive1) / emf
    s[:, 0, 1] = 2 * np.asarray(v1_drive2) / emf
    s[:, 1, 1] = 2 * np.asarray(v2_drive2) / emf - 1
    if not np.all(np.isfinite(s)):
        raise ValueError("non-finite port voltage")
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=z0)


def stability(network):
    """Rollett K, |Delta| and Edwards-Sinsky mu, per frequency."""
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))
    return {"k": network.stability, "delta": abs(delta), "mu": mu}


def db20(x):
    """20 log10 |x|."""
    return 20 * np.log10(np.abs(x))
