import numpy as np
import pytest

from notalo import contributions, spice


@pytest.fixture
def divider(simulate):
    return spice.read_raw(simulate("divider_noise.sp") / "contributions.raw")


def test_divider_shares(divider):
    found, whole = contributions.totals(divider)
    assert set(found) == {"rport1", "r2"}
    assert sum(found.values()) == pytest.approx(whole, rel=1e-6)
    assert found["rport1"] / whole == pytest.approx(2 / 3, rel=1e-4)
    assert found["r2"] / whole == pytest.approx(1 / 3, rel=1e-4)


def test_mos_total_without_its_parts():
    vectors = {
        "onoise_spectrum": np.array([5.0]),
        "onoise.m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8": np.array([3.0]),
        "onoise.m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8.id": np.array([2.9]),
        "onoise_r.xdut.xcore.rw4": np.array([4.0]),
        "onoise_r.xdut.xcore.rw4_thermal": np.array([4.0]),
    }
    found, whole = contributions.totals(vectors)
    assert found == {"xdut.xcore.x7": 9.0, "xdut.xcore.rw4": 16.0}
    assert whole == 25.0


def test_labels_outside_the_core():
    assert contributions.label(None, "rport1") == "source"
    assert contributions.label(None, "xdut.xlg.r1") == "inductor xlg"
    assert contributions.label(None, "rbond") == "harness rbond"


@pytest.mark.parametrize("vectors", [
    {"onoise_r.xdut.xcore.rw4": np.array([4.0])},
    {"onoise_spectrum": np.array([5.0])},
    {"onoise_spectrum": np.array([5.0]), "onoise_r.xdut.xcore.rw4": np.array([np.nan])},
    {"onoise_spectrum": np.array([5.0]), "onoise_r.xdut.xcore.rw4": np.array([-1.0])},
])
def test_missing_or_garbled_plot_fails(vectors):
    with pytest.raises(spice.SpiceError):
        contributions.totals(vectors)
