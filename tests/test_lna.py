import ast

import numpy as np
import pytest

from notalo import kit, lna, spice, wires
from notalo.spice import SpiceError


# WIRE LOADS

def cell_lines(name):
    return spice.subcircuits(kit.cell_file(name).read_text())[name]


def cell_ports(name):
    lines = spice.logical_lines(kit.cell_file(name).read_text())
    return next(line for line in lines if line.lower().startswith(f".subckt {name}")).split()[2:]


def positional(line):
    return [word for word in line.split() if "=" not in word]


def instance(lines, cell):
    """Nodes of the one instance of cell among a subcircuit's lines."""
    (line,) = [line for line in lines if positional(line)[-1].lower() == cell]
    return positional(line)[1:-1]


def nets(lines):
    return {word.lower() for line in lines for word in positional(line)[1:-1]}


def test_wired_top_cell_matches_the_plain_one():
    plain, wired = cell_lines(kit.TOP), cell_lines(kit.WIRED)
    assert cell_ports(kit.WIRED) == cell_ports(kit.TOP)
    assert [line for line in wired if kit.INDUCTOR in line] == [line for line in plain if kit.INDUCTOR in line]
    expected = [f"{node}_CORE" if node.lower() in wires.SERIES else node for node in instance(plain, kit.CORE)]
    loops = [group for groups in wires.LOOPS.values() for group in groups]
    assert instance(wired, kit.SPLIT_CORE) == expected + loops + wires.shunt_ports()


def test_split_core_joined_is_the_core():
    cells = spice.subcircuits(kit.cell_file(kit.WIRED).read_text())
    split, core = cells[kit.SPLIT_CORE], cell_lines(kit.CORE)
    join = {group.lower(): net.lower() for net, groups in wires.LOOPS.items() for group in groups}
    join |= {node.lower(): net for net, (node, _) in wires.SHUNTS.items()}
    joined = [" ".join(join.get(word.lower(), word.lower()) for word in line.split()) for line in split]
    assert joined == [line.lower() for line in core]
    assert {word.lower() for line in split for word in line.split()} >= set(join)  # every group is used
    lines = spice.logical_lines(kit.cell_file(kit.WIRED).read_text())
    ports = next(line for line in lines if line.lower().startswith(f".subckt {kit.SPLIT_CORE}")).split()[2:]
    loops = [group for groups in wires.LOOPS.values() for group in groups]
    assert ports == cell_ports(kit.CORE) + loops + wires.shunt_ports()


def test_wire_loads_sit_between_the_core_and_the_inductors():
    nodes = dict(zip(wires.ports(), instance(cell_lines(kit.WIRED), kit.WIRES), strict=True))
    for name in wires.SERIES:
        assert nodes[name.upper()] == name.upper() and nodes[f"{name.upper()}_CORE"] == f"{name.upper()}_CORE"
    assert all(nodes[name.upper()] == name.upper() for name in wires.PORTED) and nodes["VSS"] == "VSS"
    assert all(nodes[port] == port for port in wires.loop_ports() + wires.shunt_ports())


def test_inner_nodes_of_the_wire_loads_exist():
    # a misspelt hierarchical node would float without an error, so every one is looked up
    nodes = dict(zip(wires.ports(), instance(cell_lines(kit.WIRED), kit.WIRES), strict=True))
    cells = spice.subcircuits(kit.netlist(wires=True))
    core = cells[kit.SPLIT_CORE]
    for extracted, port in wires.INSIDE.items():
        top, block, net = nodes[port].split(".")
        assert top == "xcore" and net.upper() == port
        (line,) = [line for line in core if line.split()[0].lower() == block.lower()]
        assert net.lower() in nets(cells[positional(line)[-1].lower()])
        assert extracted in (net.lower(), f"{block}_{net}".lower())  # x1/n becomes x1_n in the extraction


def test_wired_harness_differs_in_the_dut_alone():
    assert lna.harness() == f".include {lna.HARNESS}"
    plain, wired = lna.HARNESS.read_text().splitlines(), lna.harness(wires=True).splitlines()
    changed = [(old, new) for old, new in zip(plain, wired, strict=True) if old != new]
    assert len(changed) == 1
    (old, new), = changed
    assert old.split()[0] == "xdut" and new.split() == old.split()[:-1] + [kit.WIRED]


def test_top_cell_holds_no_wire_loads():
    assert kit.WIRES not in kit.cell_file(kit.TOP).read_text()
    assert "notalo_wire" not in kit.netlist()
    lines = kit.netlist(wires=True).splitlines()
    assert f".include {kit.cell_file(kit.WIRES)}" in lines and f".include {kit.cell_file(kit.WIRED)}" in lines
    assert f".include {kit.cell_file(kit.TOP)}" not in lines


def dut(text):
    (line,) = [line for line in text.splitlines() if line.split()[:1] == ["xdut"]]
    return line.split()[-1]


def test_wire_loads_only_in_a_wired_deck(tmp_path):
    plain = lna.Setup("* header\n", kit.netlist(), 27.0, tmp_path)
    wired = lna.Setup("* header\n", kit.netlist(wires=True), 27.0, tmp_path, wires=True)
    params = lna.base_params()
    assert "notalo_wire" not in lna.deck(plain, "t", params, lna.AC_SOURCE, [])
    assert dut(lna.deck(wired, "t", params, lna.AC_SOURCE, [])) == kit.WIRED
    assert dut(lna.plain_deck(wired, kit.ROOT / "benches" / "supply.sp")) == kit.WIRED


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    """Sign-off's variables for a bench whose netlist holds the given text."""
    def make(text):
        (tmp_path / "header.spice").write_text("* header\n")
        (tmp_path / "netlist.spice").write_text(text)
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
        monkeypatch.setenv("SIGNOFF_TEMP", "27")
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return make


def test_signoff_iip3_bench_carries_the_wire_loads(signoff_env):
    blocks = [name for name in kit.LEAVES if name != kit.INDUCTOR] + [kit.WIRES]
    signoff_env("".join(f".include {kit.cell_file(name)}\n" for name in blocks))
    setup = lna.Setup.from_environment(wires=True)
    text = lna.deck(setup, "t", lna.base_params(), lna.AC_SOURCE, [])
    assert dut(text) == kit.WIRED and f".include {kit.cell_file(kit.WIRED)}" in text.splitlines()
    assert f".include {kit.cell_file(kit.TOP)}" not in text.splitlines()


def test_signoff_benches_on_the_extracted_core_carry_no_wire_loads(signoff_env):
    signoff_env(".subckt notalo_core RFIN RFOUT IREF GMODE TRIM0 TRIM1 TRIM2 VDD VSS LGA GATE SRC OUT1 G2 OUT2 "
                "FG MID\n.ends notalo_core\n")
    setup = lna.Setup.from_environment()
    decks = [lna.deck(setup, "t", lna.base_params(), lna.AC_SOURCE, [])]
    decks += [lna.plain_deck(setup, kit.ROOT / "benches" / name) for name in ("supply.sp", "tone.sp", "tone_core.sp")]
    for text in decks:
        assert "notalo_wire" not in text and lna.harness() in text.splitlines()


def test_benches_of_the_schematic_view_ask_for_wire_loads():
    asked = {}
    for path in sorted((kit.ROOT / "benches").glob("*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Call) and getattr(node.func, "attr", None) == "from_environment":
                wired = [keyword.value for keyword in node.keywords if keyword.arg == "wires"]
                asked[path.stem] = bool(wired) and ast.literal_eval(wired[0])
    assert asked == {"bank": False, "cal": True, "headroom": True, "iip3": True, "model": False, "rf": False,
                     "schematic": True}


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
    assert lna.parents("* cells\n", wires=True).splitlines()[-1] == f".include {kit.cell_file(kit.WIRED)}"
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


# HARNESS STATE BY ALTER

def test_harness_state_lines():
    assert lna.harness_state(1.8, 5, 0, 2) == [
        "alter vtrim0 dc = 1.8", "alter vtrim1 dc = 0", "alter vtrim2 dc = 1.8", "alter vgmode dc = 0",
        "alter vport1 acmag = 0", "alter vport2 acmag = 1"]
    for code, gmode, port in ((8, 1, 1), (3, 2, 1), (3, 1, 3)):
        with pytest.raises(ValueError, match="no harness state"):
            lna.harness_state(1.8, code, gmode, port)


def test_supply_read_from_the_header(tmp_path):
    assert lna.supply(lna.Setup(".temp 27\n.param vdd=1.62\n", "", 27.0, tmp_path)) == 1.62
    for header in ("* no supply\n", ".param vdd=1.62\n.param vdd=1.98\n"):
        with pytest.raises(SpiceError, match="supply"):
            lna.supply(lna.Setup(header, "", 27.0, tmp_path))


def test_session_sets_pins_and_ports_by_alter(tmp_path, cases):
    setup = lna.Setup(".param vdd=1.6\n", f".include {cases / 'pin_loads.spice'}\n", 27.0, tmp_path)
    with lna.session(setup, "pins", "pins") as run:
        run.command(*lna.harness_state(1.6, 6, 0, 2), "op", "write pins_op.raw v(trim0) v(trim1) v(trim2) v(gmode)",
                    "ac lin 1 1e9 1e9", "write pins_ac.raw v(rfin) v(rfout)")
    levels = spice.read_raw(tmp_path / "pins_op.raw")
    ports = spice.read_raw(tmp_path / "pins_ac.raw")
    # each pin sees its level through 1 kohm into 1 kohm, and the driven port half its EMF
    assert [float(levels[f"v({pin})"][0]) for pin in ("trim0", "trim1", "trim2", "gmode")] \
        == pytest.approx([0, 0.8, 0.8, 0], abs=1e-9)
    assert [abs(ports[f"v({port})"][0]) for port in ("rfin", "rfout")] == pytest.approx([0, 0.5], abs=1e-9)
    deck = (tmp_path / "pins.sp").read_text()
    assert ".option klu" in deck.splitlines() and "reset" not in deck


def test_noise_run_has_no_klu(tmp_path, cases, monkeypatch):
    decks = []
    monkeypatch.setattr(lna, "simulate", lambda setup, text, name: decks.append(text))
    lna.noise_run(lna.Setup(".param vdd=1.8\n", "", 27.0, tmp_path), 3, 1, {"band": lna.spans()["band"]})
    assert ".option klu" not in decks[0] and "noise v(rfout) vport1 lin 21" in decks[0]
    assert "trim=3" in decks[0] and "write c3_g1_band_noise.raw onoise_spectrum" in decks[0]


def test_each_bench_lists_the_blocks_of_its_view():
    import tomllib

    with open(kit.ROOT / "signoff" / "notalo.toml", "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    schematic = sorted([name for name in kit.LEAVES if name != kit.INDUCTOR] + [kit.WIRES])
    views = {name: sorted(bench["cell"]) for name, bench in benches.items()}
    assert views == {"rf": [kit.CORE], "model": [kit.CORE], "bank": [kit.CORE], "cal_logic": [], "flow": [],
                     "views": sorted([kit.CORE, *schematic]),
                     **{name: schematic for name in ("iip3", "headroom", "supply", "tone")},
                     "detector": ["notalo_bias", "notalo_detector"],
                     "compare": ["notalo_bias", "notalo_compare", "notalo_detector"],
                     "cal": sorted(schematic + ["notalo_detector", "notalo_compare"])}
    with open(kit.ROOT / "signoff" / "notalo_core.toml", "rb") as handle:
        (tone,) = tomllib.load(handle)["bench"]
    assert ".option klu" in (kit.ROOT / tone["deck"]).read_text().splitlines()


def test_a_transient_operating_point_is_refused():
    clean = "Note: Starting source stepping\nNo. of Data Rows : 21\n"
    assert lna.stepped(clean, "run") == clean
    with pytest.raises(spice.SpiceError, match="only by a transient"):
        lna.stepped("Warning: source stepping failed\nNote: Transient op started\n", "run")
    assert ".option srcsteps=10" in lna.SESSION_OPTIONS and ".option gminsteps=0" in lna.SESSION_OPTIONS
