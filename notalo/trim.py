import numpy as np

# Codes rise with capacitance, so the peak falls with the code.  The sweep is
# trusted only if every code moves the peak down by 0.5 to 2 designed steps;
# then the code whose worst in-band S21 is best wins, the lower on a tie.

CODES = 8
TIE_DB = 1e-9


class TrimRefused(ValueError):
    """The sweep cannot be trusted to pick a code."""


def peak_frequency(freq, gain_db):
    """Frequency of the maximum, refined by a parabola through its neighbours."""
    freq, gain_db = np.asarray(freq, dtype=float), np.asarray(gain_db, dtype=float)
    i = int(np.argmax(gain_db))
    if i == 0 or i == len(gain_db) - 1:
        raise TrimRefused(f"rule 'peak inside sweep': maximum at the edge, {freq[i]:g} Hz")
    x = freq[i - 1:i + 2] - freq[i]
    a, b, _ = np.polyfit(x, gain_db[i - 1:i + 2], 2)
    return freq[i] if a >= 0 else freq[i] - b / (2 * a)


def min_in_band(freq, gain_db, band):
    """Lowest value over the band, edges included by interpolation."""
    lo, hi = band
    inside = (freq > lo) & (freq < hi)
    edges = np.interp([lo, hi], freq, gain_db)
    return float(min(edges.min(), gain_db[inside].min(initial=np.inf)))


def pick_code(freq, s21_db, step_hz, band=(2.4e9, 2.5e9)):
    """(code, table) for the code with the best worst-case in-band S21."""
    freq, s21_db = np.asarray(freq, dtype=float), np.asarray(s21_db, dtype=float)
    if freq.ndim != 1 or s21_db.shape != (CODES, freq.size):
        raise TrimRefused(f"rule 'shape': need {CODES} codes over {freq.size} "
                          f"frequencies, got {s21_db.shape}")
    if not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise TrimRefused("rule 'frequency grid': frequencies must be finite and rise")
    if not (freq[0] <= band[0] < band[1] <= freq[-1]):
        raise TrimRefused(f"rule 'band inside sweep': band {band} not inside the sweep")
    for code, row in enumerate(s21_db):
        if not np.all(np.isfinite(row)):
            raise TrimRefused(f"rule 'finite': code {code} holds non-finite S21")

    table = []
    for code, row in enumerate(s21_db):
        try:
            peak_hz = peak_frequency(freq, row)
        except TrimRefused as exc:
            raise TrimRefused(f"code {code}: {exc}") from None
        table.append({"peak_hz": peak_hz, "peak_db": float(row.max()),
                      "min_in_band_db": min_in_band(freq, row, band)})
    for code in range(CODES - 1):
        fall = table[code]["peak_hz"] - table[code + 1]["peak_hz"]
        if not 0.5 * step_hz <= fall <= 2 * step_hz:
            raise TrimRefused(f"rule 'peak step': code {code} to {code + 1} moves the peak "
                              f"down by {fall:.4g} Hz, outside 0.5 to 2 x {step_hz:.4g} Hz")

    worst = [row["min_in_band_db"] for row in table]
    best = max(worst)
    code = next(c for c, value in enumerate(worst) if value >= best - TIE_DB)
    return code, table
