import pytest

from notalo import kit, lna, sim


def control_deck(setup):
    return lna.deck(setup, "t", lna.base_params(), lna.AC_SOURCE, [])


def test_schematic_carries_the_wire_loads(tmp_path):
    setup = sim.setup("tt", folder=tmp_path)
    assert setup.wires and str(kit.cell_file(kit.WIRES)) in setup.netlist
    dut = next(line for line in control_deck(setup).splitlines() if line.startswith("xdut "))
    assert dut.split()[-1] == kit.WIRED
    assert str(kit.cell_file(kit.CORE)) in setup.netlist


def test_extracted_core_carries_no_wire_loads(tmp_path, monkeypatch):
    core = tmp_path / "notalo_core.spice"
    core.write_text(".subckt notalo_core A\n.ends\n")
    monkeypatch.setattr(kit, "EXTRACTED_CORE", core)
    setup = sim.setup("ss_hot", extracted=True, folder=tmp_path / "run")
    assert not setup.wires and "notalo_wire" not in control_deck(setup)
    assert f".include {core}" in setup.netlist.splitlines()
    assert str(kit.cell_file(kit.CORE)) not in setup.netlist


def test_extracted_run_without_a_core_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "EXTRACTED_CORE", tmp_path / "notalo_core.spice")
    with pytest.raises(SystemExit, match="no extracted core"):
        sim.setup("tt", extracted=True, folder=tmp_path / "run")


def test_band_at_10_mhz_steps():
    assert sim.span_sweeps()["band"] == "lin 11 2.4e+09 2.5e+09"
