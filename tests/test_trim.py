import numpy as np
import pytest

from notalo.trim import TrimRefused, peak_frequency, pick_code

# Curves are V-shaped in dB, slope a_lo dB per 10 MHz below the peak and a_hi
# above, so the lowest in-band value sits on a band edge and can be worked out
# by hand.  Peaks at 2.52 GHz - n * 20 MHz: code 0 at 2.52, code 4 at 2.44.

FREQ = np.arange(2200, 2701) * 1e6
STEP = 20e6


def curves(a_lo, a_hi, top=2.52e9, step=STEP, heights=15.0):
    peaks = top - step * np.arange(8)
    heights = np.broadcast_to(heights, 8)
    below = FREQ < peaks[:, None]
    slope = np.where(below, a_lo, a_hi)
    return heights[:, None] - slope * abs(FREQ - peaks[:, None]) / 10e6


def test_low_edge_lowest_picks_a_low_peak():
    # a_lo = 3, a_hi = 1: in-band minima per code -21 -15 -9 -3 3 7 5 3
    code, table = pick_code(FREQ, curves(3, 1), STEP)
    assert code == 5
    assert [round(row["min_in_band_db"], 9) for row in table] == [-21, -15, -9, -3, 3, 7, 5, 3]


def test_high_edge_lowest_picks_a_high_peak():
    # the mirror: a_lo = 1, a_hi = 3: minima 3 5 7 3 -3 -9 -15 -21
    code, table = pick_code(FREQ, curves(1, 3), STEP)
    assert code == 2
    assert [round(row["min_in_band_db"], 9) for row in table] == [3, 5, 7, 3, -3, -9, -15, -21]
    assert table[2]["peak_db"] == pytest.approx(15)
    assert table[2]["peak_hz"] == pytest.approx(2.48e9, abs=1e6)


def test_tallest_peak_does_not_win():
    heights = np.full(8, 15.0)
    heights[7] = 18.0  # code 7 peaks highest but its worst in-band value is 6
    code, table = pick_code(FREQ, curves(3, 1, heights=heights), STEP)
    assert code == 5 and table[7]["min_in_band_db"] == pytest.approx(6)


def test_tie_takes_the_lower_code():
    # symmetric: codes 3 and 4 (2.46, 2.44 GHz) both reach 3 dB at one edge
    s21 = curves(2, 2)
    assert pick_code(FREQ, s21, STEP)[0] == 3
    s21[4] += 5e-10  # within the 1e-9 dB tie
    assert pick_code(FREQ, s21, STEP)[0] == 3
    s21[4] += 1e-6   # no longer a tie
    assert pick_code(FREQ, s21, STEP)[0] == 4


def test_band_edges_are_interpolated():
    coarse = FREQ[::7]  # no point on either band edge
    code, table = pick_code(coarse, curves(3, 1)[:, ::7], STEP)
    assert code == 5 and table[5]["min_in_band_db"] == pytest.approx(7, abs=1e-9)


def test_dead_sweep_refused():
    """R7: the trim never moved anything, eight identical curves."""
    dead = np.repeat(curves(3, 1)[:1], 8, axis=0)
    with pytest.raises(TrimRefused, match="peak step.*code 0"):
        pick_code(FREQ, dead, STEP)


def test_nan_code_refused():
    s21 = curves(3, 1)
    s21[6, 100] = np.nan
    with pytest.raises(TrimRefused, match="finite.*code 6"):
        pick_code(FREQ, s21, STEP)


@pytest.mark.parametrize("step", [0.4 * STEP, 2.5 * STEP, -STEP])
def test_step_outside_half_to_twice_design_refused(step):
    top = 2.65e9 if step > 0 else 2.30e9
    with pytest.raises(TrimRefused, match="peak step.*code 0"):
        pick_code(FREQ, curves(3, 1, top=top, step=step), STEP)


@pytest.mark.parametrize("step", [0.5 * STEP, 2 * STEP])
def test_step_at_the_limits_accepted(step):
    pick_code(FREQ, curves(3, 1, top=2.65e9, step=step * (1 - 1e-6) if step > STEP
                           else step * (1 + 1e-6)), STEP)


def test_shape_refused():
    with pytest.raises(TrimRefused, match="shape"):
        pick_code(FREQ, curves(3, 1)[:7], STEP)
    with pytest.raises(TrimRefused, match="shape"):
        pick_code(FREQ[:-1], curves(3, 1), STEP)


def test_peak_on_edge_refused():
    s21 = curves(3, 1)
    s21[7] = np.linspace(20, 0, FREQ.size)  # falling all the way: peak at the low edge
    with pytest.raises(TrimRefused, match="edge.*|code 7"):
        pick_code(FREQ, s21, STEP)
    with pytest.raises(TrimRefused, match="edge"):
        peak_frequency(FREQ, FREQ)


def test_peak_frequency_parabola():
    f = np.arange(10) * 1.0
    g = -(f - 4.3) ** 2
    assert peak_frequency(f, g) == pytest.approx(4.3)
