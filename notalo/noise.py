import numpy as np

# ngspice gives the source resistor's noise at the simulation temperature T.
# With N_src(T) = 4 k T R |H|^2 at the output (H: source EMF to output):
#     F = (N_out - N_src(T) + N_src(290)) / N_src(290)

K_BOLTZMANN = 1.380649e-23  # J/K
T0 = 290.0                  # K, IEEE reference
ZERO_C = 273.15             # K
# ngspice 45 uses k = 1.38064852e-23, 3e-7 below the exact value: a
# noiseless network may come out a hair under the source noise, hence 1e-6.


def nf_ieee_db(onoise_psd, gain_emf_to_out, temp_c, r_source=50.0):
    """Noise figure in dB; onoise_psd in V^2/Hz (the square of onoise_spectrum)."""
    n_out = np.asarray(onoise_psd, dtype=float)
    h2 = np.abs(np.asarray(gain_emf_to_out)) ** 2
    temp_k = float(temp_c) + ZERO_C
    for name, value in (("onoise_psd", n_out), ("gain", h2), ("temperature", temp_k),
                        ("r_source", r_source)):
        if not np.all(np.isfinite(value)) or np.any(np.asarray(value) < 0):
            raise ValueError(f"{name} must be finite and not negative")
    if np.any(h2 == 0) or r_source <= 0:
        raise ValueError("gain and source resistance must be above zero")

    n_src_t = 4 * K_BOLTZMANN * temp_k * r_source * h2
    n_src_t0 = 4 * K_BOLTZMANN * T0 * r_source * h2
    n_amp = n_out - n_src_t
    if np.any(n_amp < -1e-6 * n_src_t):
        raise ValueError("output noise is below the source's own noise: "
                         "wrong gain, temperature, or a noisy load")
    return 10 * np.log10((np.maximum(n_amp, 0) + n_src_t0) / n_src_t0)
