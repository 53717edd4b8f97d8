import pytest

from notalo import kit

MODEL_FILES = [
    "continuous/parameters_fet_ss.spice", "continuous/parameters_res_low.spice",
    "continuous/parameters_cap_low.spice",
    *(f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
    "corners/ss.spice", "corners/ss/specialized_cells.spice",
    "rescap/res_low__cap_low.spice", "rescap/res_low__cap_low__lin.spice",
]


@pytest.fixture
def pdk(tmp_path, monkeypatch):
    """A model tree with the files of ss transistors and low passives, empty."""
    combined = tmp_path / "kit" / "libs.tech" / "combined"
    for name in MODEL_FILES:
        (combined / name).parent.mkdir(parents=True, exist_ok=True)
        (combined / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "kit")
    return combined


def test_header_at_a_crossing(pdk):
    lines = kit.header(kit.condition("ss", "low", 1.62, -40)).splitlines()
    assert [line.split()[1] for line in lines if line.startswith(".include")] == [str(pdk / n) for n in MODEL_FILES]
    assert lines[-3:] == [".option seed=1", ".temp -40", ".param vdd=1.62"]


def test_header_override_of_a_named_corner(pdk):
    spec = dict(kit.condition("ss", "low"), name="crossing")
    assert kit.header(spec, vdd=1.98, temp=85).splitlines()[-2:] == [".temp 85", ".param vdd=1.98"]


def test_header_refuses_a_missing_model_file(pdk):
    (pdk / "rescap/res_low__cap_low__lin.spice").unlink()
    with pytest.raises(FileNotFoundError, match="res_low__cap_low__lin"):
        kit.header(kit.condition("ss", "low", 1.62, -40))
    with pytest.raises(FileNotFoundError, match="parameters_fet_ff"):
        kit.header(kit.condition("ff", "low", 1.62, -40))


@pytest.mark.parametrize("args", [("xx", "low"), ("ss", "medium"), ("ss", "typical")])
def test_condition_refuses_unknown_corners(args):
    with pytest.raises(KeyError):
        kit.condition(*args)


def test_bare_process_keeps_its_own_passives():
    assert kit.corner("ss") == {"name": "ss", "process": "ss", "vdd": 1.8, "temp": 27.0, "res": "high", "cap": "high"}
    assert "res" not in kit.corner("tt")
    assert kit.corner("ff_hot")["vdd"] == 1.98


def test_netlist_from_a_copy_of_the_cells(tmp_path):
    lines = kit.netlist(cells=tmp_path).splitlines()
    assert lines == [f".include {tmp_path / name}.spice" for name in kit.LEAVES + kit.PARENTS]
