import pytest

from notalo import views

EXTRACTED = {"idd_ma": 10.0, "vmid_v": 1.0, "code": 3, "peaks_hz": [2.6e9 - 60e6 * code for code in range(8)],
             "s21_hg_db": 15.0, "s21_lg_db": 5.0, "nf_hg_db": 3.7}


def test_differences_known_answer():
    schematic = {"idd_ma": 9.8, "vmid_v": 1.012, "code": 4,
                 "peaks_hz": [peak + (20e6 if code == 5 else 5e6) for code, peak in enumerate(EXTRACTED["peaks_hz"])],
                 "s21_hg_db": 15.3, "s21_lg_db": 4.6, "nf_hg_db": 3.6}
    figures = views.differences(EXTRACTED, schematic)
    assert figures["idd_diff_pct"] == pytest.approx(2.0)
    assert figures["vmid_diff_mv"] == pytest.approx(12.0)
    assert figures["peak_diff_mhz"] == pytest.approx(20.0) and figures["peak_diff_code"] == 5
    assert figures["trim_code_diff"] == 1 and figures["trim_code_extracted"] == 3
    # differences are magnitudes whichever view is higher
    assert figures["s21_hg_diff_db"] == pytest.approx(0.3) and figures["s21_lg_diff_db"] == pytest.approx(0.4)
    assert figures["nf_hg_diff_db"] == pytest.approx(0.1)
    assert figures["s21_lg_schematic_db"] == 4.6 and figures["s21_lg_extracted_db"] == 5.0


@pytest.mark.parametrize("change, reason", [
    ({"peaks_hz": [2.4e9] * 7}, "8 peak"),
    ({"idd_ma": 0.0}, "no supply current"),
])
def test_differences_refuse_garbled_views(change, reason):
    with pytest.raises(ValueError, match=reason):
        views.differences(EXTRACTED | change, EXTRACTED)
