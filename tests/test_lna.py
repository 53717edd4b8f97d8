import numpy as np
import pytest

from notalo import kit, lna, spice
from notalo.spice import SpiceError


# WIRE LOADS

def top_nets():
    cells = spice.subcircuits(kit.cell_file(kit.TOP).read_text())
    nets = set()
    for line in cells[kit.TOP]:
        words = [word for word in line.split()[1:] if "=" not in word]
        nets.update(word.lower() for word in words[:-1])
    return nets


def test_wire_loads_land_on_nets_of_the_top_cell():
    # a misspelt net would float without an error, so every one is looked up
    name, *nodes, cell = lna.WIRE_LOADS.split()
    lines = spice.logical_lines(kit.cell_file(kit.WIRES).read_text())
    ports = next(line for line in lines if line.lower().startswith(".subckt")).split()[2:]
    assert cell == kit.WIRES and len(nodes) == len(ports)
    inner = [node.split(".", 1)[1].lower() for node in nodes if node.lower().startswith("xdut.")]
    assert len(inner) == 6 and set(inner) <= top_nets()


def test_top_cell_holds_no_wire_loads():
    assert kit.WIRES not in kit.cell_file(kit.TOP).read_text()
    assert kit.WIRES not in kit.netlist()
    assert str(kit.cell_file(kit.WIRES)) in kit.netlist(wires=True)


def test_wire_loads_only_in_a_wired_deck(tmp_path):
    plain = lna.Setup("* header\n", kit.netlist(), 27.0, tmp_path)
    wired = lna.Setup("* header\n", kit.netlist(wires=True), 27.0, tmp_path, wires=True)
    params = lna.base_params()
    assert "notalo_wires" not in lna.deck(plain, "t", params, lna.AC_SOURCE, [])
    assert lna.WIRE_LOADS in lna.deck(wired, "t", params, lna.AC_SOURCE, []).splitlines()


def test_extracted_core_stands_in_for_the_schematic(tmp_path):
    core = tmp_path / "notalo_core.spice"
    core.write_text(".subckt notalo_core A\n.ends\n")
    lines = kit.netlist(core=core).splitlines()
    assert lines == [f".include {kit.cell_file('inductor_q10')}", f".include {core}",
                     f".include {kit.cell_file(kit.TOP)}"]
    with pytest.raises(ValueError, match="schematic core"):
        kit.netlist(wires=True, core=core)
    with pytest.raises(FileNotFoundError):
        kit.netlist(core=tmp_path / "missing.spice")


def test_parents_added_only_where_missing():
    everything = [kit.INDUCTOR, *kit.PARENTS]
    assert lna.parents("* cells\n") == "".join(f".include {kit.cell_file(name)}\n" for name in everything)
    assert lna.parents(".SUBCKT notalo_core A B\n.ends\n.subckt inductor_q10 A B\n.ends\n") \
        == f".include {kit.cell_file(kit.TOP)}\n"


# SATURATION MARGIN

TIME = np.linspace(0, 10e-6, 1001)
WINDOW = (9e-6, 10e-6)


def test_margin_known_answer():
    assert lna.saturation_margin(TIME, np.full(TIME.size, 0.5), np.full(TIME.size, 0.2), WINDOW) \
        == pytest.approx(0.3)


def test_margin_of_a_pfet_reported_negative():
    assert lna.saturation_margin(TIME, np.full(TIME.size, -0.6), np.full(TIME.size, -0.25), WINDOW) \
        == pytest.approx(0.35)


def test_margin_averages_the_window_only():
    vds = np.where(TIME < 9e-6, 5.0, 0.4 + (TIME - 9e-6) * 0.2e6)  # 0.4 to 0.6 V in the window
    assert lna.saturation_margin(TIME, vds, np.full(TIME.size, 0.1), WINDOW) == pytest.approx(0.4)


def test_margin_can_be_negative():
    assert lna.saturation_margin(TIME, np.full(TIME.size, 0.1), np.full(TIME.size, 0.3), WINDOW) \
        == pytest.approx(-0.2)


@pytest.mark.parametrize("time, vds, reason", [
    (TIME, np.full(TIME.size - 1, 0.5), "one length"),
    (TIME, np.where(TIME > 9.5e-6, np.nan, 0.5), "non-finite"),
    (TIME * 0.5, np.full(TIME.size, 0.5), "fewer than two points"),
])
def test_margin_refuses_bad_records(time, vds, reason):
    with pytest.raises(ValueError, match=reason):
        lna.saturation_margin(time, vds, np.full(TIME.size, 0.2), WINDOW)


def test_probe_names_the_kit_device(tmp_path):
    setup = lna.Setup("", kit.netlist(), 27.0, tmp_path)
    assert lna.device_probe(setup, "xcore.xinput.xm1", "vds").startswith("@m.xdut.xcore.xinput.xm1.msky130_fd_pr__")
    with pytest.raises(SpiceError):
        lna.device_probe(setup, "xcore.xinput.xm99", "vds")


def test_probed_vector_found_with_or_without_v():
    vectors = {"v(@m.x.m1[vds])": np.array([1.0]), "@m.x.m2[vds]": np.array([2.0])}
    assert lna.probed(vectors, "@m.x.m1[vds]")[0] == 1.0
    assert lna.probed(vectors, "@M.X.M2[VDS]")[0] == 2.0
    with pytest.raises(SpiceError, match="no vector"):
        lna.probed(vectors, "@m.x.m3[vds]")


# PLAIN DECKS

def test_plain_deck_known_answer(tmp_path, cases):
    setup = lna.Setup(".param vdd=1.6\n", "", 27.0, tmp_path)
    assert lna.run_deck(setup, cases / "divider_deck.sp") == {"mid_v": pytest.approx(1.2)}
    deck = (tmp_path / "divider_deck.sp").read_text()
    assert "cells/notalo.spice" not in deck  # the setup's netlist stands in for the deck's cells


def test_plain_deck_without_figures_fails(tmp_path, cases):
    with pytest.raises(SpiceError, match="no figures"):
        lna.run_deck(lna.Setup("", "", 27.0, tmp_path), cases / "silent_deck.sp")


def test_plain_deck_with_a_missing_include_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("Broken deck\n.include benches/no_such_harness.sp\n.end\n")
    with pytest.raises(SpiceError, match="does not exist"):
        lna.run_deck(lna.Setup("", "", 27.0, tmp_path / "run"), deck)


def test_harness_sections_are_read_whole_and_a_missing_one_fails():
    text = lna.harness_sections("CONTROL PINS THROUGH 1 KOHM")
    assert text.splitlines()[0] == "* CONTROL PINS THROUGH 1 KOHM"
    assert sum(line.startswith(("vtrim", "rtrim")) for line in text.splitlines()) == 6
    assert "vsupply" not in text and "rport1" not in text
    with pytest.raises(spice.SpiceError, match="NO SUCH PART"):
        lna.harness_sections("CONTROL PINS THROUGH 1 KOHM", "NO SUCH PART")
