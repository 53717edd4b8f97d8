import pytest

from notalo import spice
from notalo.spice import SpiceError


@pytest.fixture
def cells(cases):
    return spice.subcircuits((cases / "hierarchy.spice").read_text(), cases)


def test_subcircuits_follow_includes(cells):
    assert sorted(cells) == ["leaf", "middle", "top"]
    assert cells["middle"][0] == "xm1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2"


@pytest.mark.parametrize("path, model", [
    ("xmid.xm1", "sky130_fd_pr__nfet_01v8"),   # continued line, parameter on the next
    ("xmid.xleaf.xm3", "sky130_fd_pr__pfet_01v8"),  # upper case instance, spaced parameters
    ("XMID.XLEAF.XM3", "sky130_fd_pr__pfet_01v8"),
])
def test_device_model(cells, path, model):
    assert spice.device_model(cells, "top", path) == model


@pytest.mark.parametrize("path, reason", [
    ("xmid.xm9", "0 instances named xm9"),
    ("xnot", "0 instances named xnot"),        # only in a comment
    ("xmid", "project's subcircuit middle"),   # stops above the device
    ("r1", "not a subcircuit instance"),
])
def test_device_model_refuses(cells, path, reason):
    with pytest.raises(SpiceError, match=reason):
        spice.device_model(cells, "top", path)


def test_unknown_top_refused(cells):
    with pytest.raises(SpiceError, match="not a subcircuit"):
        spice.device_model(cells, "nosuch", "xm1")


@pytest.mark.parametrize("text, reason", [
    ((".subckt a x\n.subckt b y\n.ends\n.ends\n"), "inside a"),
    (".subckt a x\nr1 x 0 1k\n", "no .ends"),
    (".ends\n", "outside"),
    (".subckt a x\n.ends\n.subckt a y\n.ends\n", "defined twice"),
    ("+ r1 x 0 1k\n", "nothing to continue"),
    (".include /no/such/file.spice\n", "does not exist"),
])
def test_garbled_netlist_refused(text, reason):
    with pytest.raises(SpiceError, match=reason):
        spice.subcircuits(text)


def test_unterminated_file_refused(cases):
    with pytest.raises(SpiceError, match="no .ends"):
        spice.subcircuits(f".include {cases / 'unterminated.spice'}\n")
