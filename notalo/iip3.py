import numpy as np

# Convention: amplitudes at the input are source EMF amplitudes (peak volts)
# behind r_source, so each tone's available power is A^2 / (8 R).  A cubic
# y = a1 e + a3 e^3 of the EMF e then has IIP3 at A = sqrt(4/3 |a1/a3|).
# If the cubic acts on the voltage across a matched input, v = e/2, the EMF
# intercept is twice that (6 dB more power).

POINTS_PER_PERIOD = 64
NOISE_MARGIN = 10.0  # an IM3 tone must stand this far above the numerical floor,
NEAR_BINS = 32       # the median of the bins this close to it (tones left out)


def _spectrum(time, wave, t_start, t_stop, f_max):
    """One-sided complex peak amplitudes on bins of 1/(t_stop - t_start)."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    span = t_stop - t_start
    if time.ndim != 1 or time.shape != wave.shape or not span > 0:
        raise ValueError("time and wave must be 1-D of one length, t_stop > t_start")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("record holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    n = int(np.ceil(POINTS_PER_PERIOD * f_max * span))
    grid = t_start + span * np.arange(n) / n
    if time[0] > grid[0] or time[-1] < grid[-1]:
        raise ValueError(f"record {time[0]:g}..{time[-1]:g} s does not cover "
                         f"the window {t_start:g}..{t_stop:g} s")
    amp = np.fft.rfft(np.interp(grid, time, wave)) / n
    amp[1:] *= 2  # peak amplitude; DC stays as it is
    return amp


def _bins(freqs, span):
    bins = []
    for f in freqs:
        cycles = span * f
        if f < 0 or abs(cycles - round(cycles)) > 1e-6:
            raise ValueError(f"{f:g} Hz is not on a bin of the {span:g} s window")
        bins.append(int(round(cycles)))
    return bins


def tone_phasors(time, wave, freqs, t_start, t_stop):
    """Complex amplitude (peak) of each frequency over [t_start, t_stop)."""
    bins = _bins(freqs, t_stop - t_start)
    amp = _spectrum(time, wave, t_start, t_stop, max(freqs))
    return amp[bins]


def available_power_dbm(emf_amplitude, r_source=50.0):
    """Available power of one tone of EMF amplitude A (peak) behind R."""
    return 10 * np.log10(emf_amplitude ** 2 / (8 * r_source) / 1e-3)


def emf_amplitude(power_dbm, r_source=50.0):
    """EMF amplitude (peak) behind R whose available power is power_dbm."""
    return float(np.sqrt(8 * r_source * 1e-3 * 10 ** (power_dbm / 10)))


def iip3_two_tone(time, wave, emf_amplitude, f1, f2, t_start, t_stop, r_source=50.0):
    """IIP3 in dBm (available power per tone) from a two-tone transient."""
    if not (0 < f1 < f2 < 2 * f1 and emf_amplitude > 0):
        raise ValueError("need 0 < f1 < f2 < 2 f1 and a positive EMF amplitude")
    freqs = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    bins = _bins(freqs, t_stop - t_start)
    amp = np.abs(_spectrum(time, wave, t_start, t_stop, max(freqs)))
    fund1, fund2, im3_low, im3_high = amp[bins]
    for name, b in (("2f1-f2", bins[2]), ("2f2-f1", bins[3])):
        near = np.arange(max(b - NEAR_BINS, 1), b + NEAR_BINS + 1)
        floor = np.median(amp[near[~np.isin(near, bins)]])
        im3 = amp[b]
        if not im3 > NOISE_MARGIN * floor:
            raise ValueError(f"third-order product at {name} ({im3:.3g} V) is not above "
                             f"the numerical noise ({floor:.3g} V, median of nearby bins)")
    pin = available_power_dbm(emf_amplitude, r_source)
    # Pin + (P_fund - P_im3)/2, powers at one node, so amplitude ratios do
    iip3_low = pin + 10 * np.log10(fund1 / im3_low)    # f1 with 2f1-f2
    iip3_high = pin + 10 * np.log10(fund2 / im3_high)  # f2 with 2f2-f1
    return {"pin_dbm": pin, "amp_f1": fund1, "amp_f2": fund2,
            "amp_2f1_f2": im3_low, "amp_2f2_f1": im3_high,
            "iip3_low_dbm": iip3_low, "iip3_high_dbm": iip3_high,
            "iip3_dbm": min(iip3_low, iip3_high)}
