import numpy as np
import pytest

from notalo import kit, spice, wires, wiring
from notalo.spice import SpiceError


@pytest.fixture
def core_text(cases):
    return (cases / "wires_core.spice").read_text()


@pytest.fixture
def generated(cases, tmp_path):
    out = tmp_path / "notalo_wires.spice"
    assert wires.main(["--netlist", str(cases / "wires_core.spice"), "--out", str(out)]) == 0
    return out


def elements(path):
    """{element name: (nodes, value)} of the one subcircuit in a file."""
    cells = spice.subcircuits(path.read_text(), path.parent, str(path))
    found = {}
    for line in cells[kit.WIRES]:
        name, *nodes, value = line.split()
        found[name.lower()] = (nodes, value)
    return found


def subckt_ports(path):
    lines = spice.logical_lines(path.read_text(), str(path))
    return next(line for line in lines if line.lower().startswith(".subckt")).split()[2:]


# KNOWN ANSWERS

def test_series_resistance_of_each_outside_net(cases):
    found = wires.loads(wiring.read(cases / "wires_core.spice"))
    ohms = {series.net: series.ohms for series in found.series}
    # OUT1 and OUT2 run to every terminal but the range shunt's: M2's drain at 5 ohm beside R1 at 1, M3's
    # at 6 beside the bank at 2. RFOUT adds FS's 3 ohm from MF to C_OUT to its own 2 ohm.
    assert ohms == pytest.approx({"rfin": 2, "lga": 1, "gate": 4, "src": 3, "out1": 5 / 6, "out2": 1.5, "rfout": 5})
    assert {series.net: series.terminals for series in found.series}["gate"] == "1 gate of M1"
    assert {series.net: series.terminals for series in found.series}["out2"] == "2 terminals"
    # each range shunt: port to its MIM, then N1 and N2 (N3 and N4) to the switch
    assert {shunt.node: shunt.ohms for shunt in found.shunts} == pytest.approx({"OUT1_RANGE": 4, "OUT2_RANGE": 5.5})


def test_supply_loops(cases):
    found = wires.loads(wiring.read(cases / "wires_core.spice"))
    loops = {(first, second): ohms for loop in found.loops for first, second, ohms in loop.branches}
    # VDD's port, M3's sources and C_VM's plate meet at one star point: 1, 2 and 3 ohm make 11/3, 11/2 and 11
    # MB's and MA's sources reach VSS through C_MID's plate alone, MT's sources directly
    assert loops == pytest.approx({("VDD", "VDD_GAIN"): 11 / 3, ("VDD", "VDD_CVM"): 11 / 2, ("VDD_GAIN", "VDD_CVM"): 11,
                                   ("VSS", "VSS_GAIN"): 0.2, ("VSS", "VSS_CMID"): 0.4, ("VSS", "VSS_FOLLOWER"): 0.5,
                                   ("VSS_CMID", "VSS_BIAS"): 1,
                                   ("MID", "MID_INPUT"): 1, ("MID", "MID_GAIN"): 2, ("MID", "MID_CMID"): 0.5,
                                   ("MID", "MID_CVM"): 4})
    assert {loop.net: loop.groups for loop in found.loops}["mid"] == \
        {"MID": 1, "MID_INPUT": 1, "MID_GAIN": 1, "MID_CMID": 1, "MID_CVM": 1}
    assert {loop.net: loop.groups for loop in found.loops}["vss"]["VSS_BIAS"] == 1  # MB and MA share VSS__b


def test_capacitance_sums_and_couplings(cases):
    found = wires.loads(wiring.read(cases / "wires_core.spice"))
    femto = {port: farads * 1e15 for port, farads in found.ground.items() if farads}
    # GATE__m sits halfway along the gate wire, GATE__g at the gates, OUT1__c on C_S1's terminal, and N2 and
    # N4 behind the range shunts are placed. VDD__a is the VDD star point, 1, 2 and 3 ohm from the port, M3's
    # sources and C_VM's plate, so its 11 fF to VSS goes 6, 3 and 2 fF to those nodes.
    assert femto == pytest.approx({"GATE": 5, "GATE_CORE": 5, "OUT1_CORE": 3, "G2": 0.5, "FG": 0.5, "X1": 6, "N1": 8,
                                   "N4": 3, "MID_CMID": 50, "VDD": 6, "VDD_GAIN": 3, "VDD_CVM": 2})
    assert found.quiet["OUT1_CORE"] * 1e15 == pytest.approx(3)  # to vb, a bias net
    assert found.quiet["N4"] * 1e15 == pytest.approx(3)  # to GMODE, a control net
    couplings = {pair: farads * 1e15 for pair, farads in found.coupling.items()}
    assert couplings == pytest.approx({("LGA_CORE", "RFIN_CORE"): 30, ("B2", "OUT2_CORE"): 20, ("N1", "N2"): 2,
                                       ("GATE", "SRC_CORE"): 2, ("GATE_CORE", "SRC_CORE"): 2, ("GATE_CORE", "VDD"): 2,
                                       ("MID", "OUT1_CORE"): 1, ("N2", "VDD"): 7})
    assert found.folded * 1e15 == pytest.approx(0.5)  # G2 to FG, under the floor


def test_joined_plates_share_their_capacitance_wherever_it_sits(core_text, tmp_path):
    # C_VM's plate 0.01 ohm from C_MID's is one node at RF: MID's 50 fF to VSS divides between the two by their
    # one device terminal each, on whichever plate the extraction put it
    joined = core_text.replace("Rw27 ", "Rw28 MID__t MID__v 0.01\nRw27 ")
    path = tmp_path / "core.spice"
    found = []
    for text in (joined, joined.replace("Cw9 MID__t VSS", "Cw9 MID__v VSS")):
        path.write_text(text)
        loads = wires.loads(wiring.read(path))
        assert {loop.net: loop.joined for loop in loads.loops}["mid"] == [{"MID_CMID": 1, "MID_CVM": 1}]
        found.append({port: farads * 1e15 for port, farads in loads.ground.items() if port.startswith("MID") and farads})
        lines = wires.subcircuit(loads, path).splitlines()
        assert "* joined under 0.1 ohm, plates shared by device terminals: MID_CMID 1 and MID_CVM 1" in lines
    assert found[0] == pytest.approx({"MID_CMID": 25, "MID_CVM": 25})
    assert found[1] == pytest.approx(found[0])


def test_joined_groups_pool_their_share_by_device_terminals():
    # A and C joined by 0.05 ohm, B 0.2 ohm from A: only A and C pool, and the port A has no terminal of its own
    matrix = -np.array([[0, 5, 20], [5, 0, 0], [20, 0, 0]], dtype=float)
    assert wires.joined_groups(["A", "B", "C"], matrix) == [["A", "C"]]
    assert wires.pooled({"A": 0.2, "B": 0.6, "C": 0.2}, [{"A": 0, "C": 3}]) == pytest.approx({"B": 0.6, "C": 0.4})


def test_generated_cell(generated):
    first = generated.read_text().splitlines()[0]
    assert first.startswith(f"* Generated by `{wires.COMMAND} --netlist ") and "wires_core.spice" in first
    assert subckt_ports(generated) == wires.ports()
    found = elements(generated)
    assert found["rgate"] == (["GATE", "GATE_CORE"], "4")
    assert found["rmid_mid_cvm"] == (["MID", "MID_CVM"], "4")
    assert found["rvdd_gain_vdd_cvm"] == (["VDD_GAIN", "VDD_CVM"], "11")
    assert found["cgate_core"] == (["GATE_CORE", "VSS"], "5f")
    assert found["cout2_core_b2"] == (["OUT2_CORE", "B2"], "20f")
    assert found["crfin_core_lga_core"] == (["RFIN_CORE", "LGA_CORE"], "30f")
    assert found["cmid_cmid"] == (["MID_CMID", "VSS"], "50f")  # C_MID's plate to VSS
    assert found["cn2_vdd"] == (["N2", "VDD"], "7f")


def test_generated_cell_runs_in_ngspice(generated, tmp_path):
    nodes = " ".join(f"n{number}" for number in range(len(wires.ports()) - 1))
    loads = "\n".join(f"r{number} n{number} 0 1k" for number in range(1, len(wires.ports()) - 1))
    deck = f"wire loads alone\n.include {generated}\nxwires {nodes} 0 {kit.WIRES}\n{loads}\n" \
           "i1 0 n0 1m\n.control\nop\nprint v(n0)\n.endc\n.end\n"
    log = spice.run(deck, tmp_path / "run", "wires")
    assert "v(n0) = 1.002000e+00" in log  # RFIN's 2 ohm in series with 1 kohm at RFIN_CORE
    vss = wires.ports().index("VSS_CMID")
    deck = deck.replace("i1 0 n0 1m", f"i1 0 n{vss} 1m").replace("print v(n0)", f"print v(n{vss})")
    log = spice.run(deck, tmp_path / "loop", "wires")
    assert f"v(n{vss}) = 3.996804e-04" in log  # C_MID's 0.4 ohm to VSS across 1 kohm, and 1 ohm to VSS_BIAS's


def test_port_on_a_terminal_gives_a_short(core_text, tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(core_text.replace("X5 RFIN__t LGA__t", "X5 RFIN__t LGA"))
    found = wires.loads(wiring.read(path))
    assert {series.net: series.ohms for series in found.series}["lga"] == 0
    assert "vlga LGA LGA_CORE 0  $ port node among 1 terminal" in wires.subcircuit(found, path).splitlines()


def test_missing_loop_group_or_port_terminal_refused(core_text, tmp_path):
    path = tmp_path / "core.spice"
    for old, new, reason in (("X15 VDD__c MID__v", "X15 VDD__c OUT1__c", "no terminal on vdd for VDD_CVM"),
                             ("X12 MID__t VSS__m", "X12 MID VSS__m", "port node of mid is a terminal of MID_CMID"),
                             ("Rw19 VSS VSS__m 0.4\n", "", "do not join every group")):
        path.write_text(core_text.replace(old, new, 1))
        with pytest.raises(SpiceError, match=reason):
            wires.loads(wiring.read(path))


def test_committed_cell_is_regenerated_from_the_present_extraction(tmp_path):
    # make layout writes the extraction; without it the committed cell is unchecked, which fails here
    assert kit.EXTRACTED_CORE.is_file(), f"no extraction at {kit.EXTRACTED_CORE}: run make layout"
    out = tmp_path / "notalo_wires.spice"
    assert wires.main(["--netlist", str(kit.EXTRACTED_CORE), "--out", str(out)]) == 0
    assert out.read_text() == kit.cell_file(kit.WIRES).read_text(), \
        f"cells/{kit.WIRES}.spice differs from the extraction: run {wires.COMMAND} and commit it"


def test_ports_match_the_committed_cell_and_the_wired_top():
    assert subckt_ports(kit.cell_file(kit.WIRES)) == wires.ports()
    line = next(line for line in spice.subcircuits(kit.cell_file(kit.WIRED).read_text())[kit.WIRED]
                if line.split()[-1] == kit.WIRES)
    assert len(line.split()) - 2 == len(wires.ports())


# REFUSED NETLISTS

@pytest.mark.parametrize("old, new, reason", [
    ("Cw0 GATE__m VSS 10e-15", "Cw0 GATE__m VSS 10e-1S", "cannot parse"),
    ("Cw0 GATE__m VSS 10e-15", "Cw0 GATE__m VSS", "two nodes and a value"),
    ("Cw0 GATE__m VSS 10e-15", "Cw0 GATE__m VSS -10e-15", "negative"),
    ("Cw0 GATE__m VSS 10e-15", "Cw0 GATE__x VSS 10e-15", "do not reach"),
    ("Cw9 MID__t VSS 50e-15", "Cw9 MID__x VSS 50e-15", "do not join"),  # a plate off MID's wires
    ("X11 OUT2__b xgain_b2", "X11 OUT2__b VSS", "no net xgain_b2"),
    ("X4 xfollower_fs vb", "X4 VSS vb", "share 0 nets"),
    ("Rw3 GATE__m GATE__g 2\n", "", "not reached"),
    ("Rw4 SRC SRC__s 3\n", "", "no wire resistance"),
    ("Rw23 xfollower_fs xfollower_fs__c 2\n", "", "not reached"),  # FS no longer reaches C_OUT
    ("Rw25 xrange_n2__r xrange_n2__m 4\n", "", "no wire resistance"),  # N2 without its wire
    (".ends notalo_core\n", "", "no .ends"),
])
def test_garbled_netlist_refused(core_text, tmp_path, old, new, reason):
    assert old in core_text
    path = tmp_path / "garbled.spice"
    path.write_text(core_text.replace(old, new, 1))
    with pytest.raises(SpiceError, match=reason):
        wires.loads(wiring.read(path))


@pytest.mark.parametrize("prefix, reason", [("Rw", "no wire resistors"), ("Cw", "no capacitors")])
def test_netlist_without_resistors_or_capacitors_refused(core_text, tmp_path, prefix, reason):
    path = tmp_path / "bare.spice"
    path.write_text("\n".join(line for line in core_text.splitlines() if not line.startswith(prefix)) + "\n")
    out = tmp_path / "notalo_wires.spice"
    with pytest.raises(SystemExit, match=reason):
        wires.main(["--netlist", str(path), "--out", str(out)])
    assert not out.exists()


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(SystemExit, match="no such netlist"):
        wires.main(["--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path / "out.spice")])
