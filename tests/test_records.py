import csv

import numpy as np
import pytest

from notalo import iip3, records
from notalo.records import ExtractionError

# A memoryless cubic y = a1 e + a3 e^3 of the source EMF e has its IIP3 at the EMF amplitude
# sqrt(4/3 |a1/a3|) per tone, and its single-tone gain falls 1 dB at an available power
# 10 log10(1 - 10^(-1/20)) = -9.64 dB below that.

F1, F2 = 2.44e9, 2.46e9
SPAN = 100e-9  # every tone and product on a bin
SAMPLES = 4096
A1 = 5.0  # 20 dB of available gain into 50 ohm
IIP3_DBM = -10.0
A3 = -4 / 3 * A1 / iip3.emf_amplitude(IIP3_DBM) ** 2
P1DB_DBM = IIP3_DBM + 10 * np.log10(1 - 10 ** (-1 / 20))
TWO_TONE = np.arange(-45, -4.9, 2.5)
SINGLE_TONE = np.arange(-45, -4.9, 1.0)


def cubic_spectrum(a3, pin_dbm, freqs, measured):
    """Peak amplitudes at the measured frequencies of the cubic driven by tones at freqs, each of pin_dbm."""
    time = np.arange(SAMPLES) / SAMPLES * SPAN
    emf = iip3.emf_amplitude(pin_dbm) * sum(np.cos(2 * np.pi * frequency * time) for frequency in freqs)
    amplitude = 2 * np.abs(np.fft.rfft(A1 * emf + a3 * emf ** 3)) / SAMPLES
    return [amplitude[int(round(frequency * SPAN))] for frequency in measured]


def two_tone_sweep(a3=A3, levels=TWO_TONE):
    rows = [cubic_spectrum(a3, level, (F1, F2), (F1, 2 * F1 - F2, F2, 2 * F2 - F1)) for level in levels]
    fund1, im3_low, fund2, im3_high = (records.output_dbm(column) for column in zip(*rows))
    return np.array(levels), {"2f1-f2": (fund1, im3_low), "2f2-f1": (fund2, im3_high)}


def single_tone_sweep(a3=A3, levels=SINGLE_TONE):
    pout = [records.output_dbm(cubic_spectrum(a3, level, (F1,), (F1,))[0]) for level in levels]
    return np.array(levels), np.array(pout)


def test_power_conversions():
    assert iip3.available_power_dbm(iip3.emf_amplitude(-17.5)) == pytest.approx(-17.5, abs=1e-12)
    assert iip3.emf_amplitude(0) == pytest.approx(np.sqrt(0.4), rel=1e-12)
    assert records.output_dbm(np.sqrt(0.1)) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("sign", [-1, 1])
def test_iip3_of_cubic(sign):
    pin, sides = two_tone_sweep(sign * A3)
    fit = records.intercept(pin, *sides["2f1-f2"])
    assert fit["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.1)
    assert fit["gain_db"] == pytest.approx(20, abs=0.05)
    assert fit["im3_slope"] == pytest.approx(3, abs=0.01)
    assert fit["fit_dbm"][0] == -45


def test_iip3_points_in_any_order():
    pin, sides = two_tone_sweep()
    fund, im3 = sides["2f1-f2"]
    want = records.intercept(pin, fund, im3)
    assert records.intercept(pin[::-1], fund[::-1], im3[::-1]) == want
    order = np.random.default_rng(3).permutation(pin.size)
    assert records.intercept(pin[order], fund[order], im3[order]) == want


def test_iip3_fit_keeps_compressed_points_out():
    # the fundamental leaves slope 1 by 0.1 dB near IIP3 - 24 dB, so the fit ends at -35 dBm
    pin, sides = two_tone_sweep()
    assert records.intercept(pin, *sides["2f1-f2"])["fit_dbm"][1] == -35


def test_worse_side_in_both_orders():
    pin, sides = two_tone_sweep()
    fund, im3 = sides["2f2-f1"]
    worse = (fund, im3 + 2)  # IM3 2 dB up, IIP3 1 dB down
    for order in ((("a", sides["2f1-f2"]), ("b", worse)), (("b", worse), ("a", sides["2f1-f2"]))):
        name, fit = records.worse_side(pin, dict(order))
        assert name == "b"
        assert fit["iip3_dbm"] == pytest.approx(IIP3_DBM - 1, abs=0.1)


@pytest.mark.parametrize("reverse", [False, True])
def test_p1db_of_cubic(reverse):
    pin, pout = single_tone_sweep()
    if reverse:
        pin, pout = pin[::-1], pout[::-1]
    fit = records.compression_point(pin, pout)
    assert fit["p1db_in_dbm"] == pytest.approx(P1DB_DBM, abs=0.1)
    assert fit["gain_db"] == pytest.approx(20, abs=0.01)


def test_expanding_cubic_has_no_p1db():
    pin, pout = single_tone_sweep(-A3)
    with pytest.raises(ExtractionError, match="no 1 dB compression"):
        records.compression_point(pin, pout)


def test_sweep_stopped_before_compression():
    pin, pout = single_tone_sweep(levels=np.arange(-45, -24.9, 1.0))
    with pytest.raises(ExtractionError, match="no 1 dB compression"):
        records.compression_point(pin, pout)


def garbled_two_tone():
    pin, sides = two_tone_sweep()
    fund, im3 = sides["2f1-f2"]
    nan = fund.copy()
    nan[2] = np.nan
    yield "non-finite", (pin, nan, im3)
    yield "non-finite", (pin, fund, np.where(pin > -40, -np.inf, im3))
    yield "one length", (pin, fund[:-1], im3)
    yield "repeats", (np.where(pin == -42.5, -45, pin), fund, im3)
    yield "at least 3", (pin[:2], fund[:2], im3[:2])
    yield "at least 3", ([], [], [])
    yield "small-signal", (pin, np.full(pin.shape, -20.0), im3)  # the fundamental does not rise
    yield "not 3", (pin, fund, np.full(pin.shape, -120.0))  # IM3 on a floor
    yield "not 3", (pin, fund, im3 - (pin + 45) / 3)  # IM3 rising 2.87 dB per dB
    fine = np.arange(-45, -44, 0.1)  # steps fine enough that a 0.8 dB per dB rise stays within 0.1 dB
    yield "not 1", (fine, -25 + 0.8 * (fine + 45), -95 + 3 * (fine + 45))


@pytest.mark.parametrize("case", list(garbled_two_tone()), ids=lambda case: case[0])
def test_garbled_two_tone_raises(case):
    match, arguments = case
    with pytest.raises(ExtractionError, match=match):
        records.intercept(*arguments)


def test_garbled_single_tone_raises():
    pin, pout = single_tone_sweep()
    with pytest.raises(ExtractionError, match="non-finite"):
        records.compression_point(pin, np.where(pin == -30, np.nan, pout))
    with pytest.raises(ExtractionError, match="at least 3"):
        records.compression_point(pin[:2], pout[:2])
    with pytest.raises(ExtractionError, match="small-signal"):
        records.compression_point(pin, pout[0] - (pin - pin[0]))  # falling output
    with pytest.raises(ExtractionError):
        records.worse_side(pin, {})


def test_reason_is_one_short_line():
    error = RuntimeError("/tmp/run/tones_0.02.sp: ngspice exited with 1: timestep too small\n--- last lines ---\nx")
    assert records.reason(error) == "ngspice exited with 1: timestep too small"
    assert len(records.reason(RuntimeError("x" * 1000))) == records.REASON_CHARS
    stalled = RuntimeError('a.sp: TRAN:  Timestep too small; time = 4.2e-13, timestep = 4.8e-26: trouble with node "vbw"')
    assert records.reason(stalled) == 'TRAN: Timestep too small: trouble with node "vbw"'


def test_files_keep_failures(tmp_path):
    good = records.CornerRecord("tt", chosen_code=3)
    good.codes = [(code, 2.7 - 0.06 * code, 19.0, 17.0 + code % 4) for code in range(8)]
    for entry in good.ranges.values():
        entry.gain_db, entry.p1db_in_dbm, entry.iip3_dbm = 19.0, -20.0, -10.0
        entry.tones = [(-45.0, -26.0, -97.0), (-42.5, -23.5, -89.5)]
        entry.compression = [(-45.0, -26.0), (-44.0, -25.0)]
    bad = records.CornerRecord("ss_cold")
    bad.fail("model fit: ModelError: operating point is not the amplifier's")
    corners = ["tt", "ss_cold"]
    found = {"tt": good, "ss_cold": bad}
    header = ["command: test", "date: none", "commit: none", "source: synthetic"]
    records.write_records(tmp_path, corners, found, header)

    tables = {}
    for name, columns in records.COLUMNS.items():
        lines = (tmp_path / name).read_text().splitlines()
        comments = [line for line in lines if line.startswith("#")]
        assert comments and all(line.startswith("# ") for line in comments)
        assert lines[:len(comments)] == comments
        rows = list(csv.reader(lines[len(comments):]))
        assert tuple(rows[0]) == columns
        tables[name] = [dict(zip(columns, row)) for row in rows[1:]]

    summary = {(row["corner"], row["range"]): row for row in tables["linearity_summary.csv"]}
    assert set(summary) == {(corner, span) for corner in corners for span in ("high", "low")}
    assert summary["tt", "low"]["status"] == "ok"
    assert summary["ss_cold", "high"]["status"].startswith("failed: model fit")
    assert summary["ss_cold", "high"]["iip3_dbm"] == ""
    trim_summary = {row["corner"]: row for row in tables["trim_summary.csv"]}
    assert trim_summary["tt"]["chosen_code"] == "3"
    assert float(trim_summary["tt"]["untrimmed_min_db"]) == 17.0
    assert float(trim_summary["tt"]["trimmed_min_db"]) == 20.0
    assert trim_summary["ss_cold"]["status"].startswith("failed")
    assert [row["code"] for row in tables["trim.csv"]] == [str(code) for code in range(8)]
    assert len(tables["linearity.csv"]) == 4

    text = records.readme("test", corners, found, header, 60, 2)
    assert "ss_cold, trim search: failed: model fit" in text
