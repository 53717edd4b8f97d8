import gdstk
import pytest

from notalo import kit, wiring
from notalo.spice import SpiceError


@pytest.fixture
def ladder_text(cases):
    return (cases / "wiring_ladder.spice").read_text()


@pytest.fixture
def ladder(cases):
    return wiring.read(cases / "wiring_ladder.spice")


# READER

def test_ladder_nets_and_roles(ladder):
    assert ladder.ports == ["gate", "src", "out1", "vss"]
    assert ladder.net("SRC").port == "src" and ladder.net("xinput_x1").port is None
    assert len(ladder.net("src").resistors) == 4
    assert ("x1", "source", "src__t2") not in ladder.net("src").terminals
    assert ("x1", "drain", "src__t2") in ladder.net("src").terminals  # read across the continuation
    assert ("x5", "body", "src__b") in ladder.net("src").terminals
    assert ("x6", "bottom", "casg") in ladder.net("casg").terminals
    assert ladder.group("M1") == {"x0", "x1"} and ladder.group("M2") == {"x2", "x3"}


@pytest.mark.parametrize("old, new, reason", [
    ("Rw3 SRC__a SRC__t2 2", "Rw3 SRC__a SRC__t2 2O", "cannot parse"),
    ("Rw3 SRC__a SRC__t2 2", "Rw3 SRC__a SRC__t2", "two nodes and a value"),
    ("Rw3 SRC__a SRC__t2 2", "Rw3 SRC__a SRC__t2 -2", "positive"),
    ("Rw3 SRC__a SRC__t2 2", "Rw3 SRC__a GATE__a 2", "joins nets"),
    ("Cw0 GATE__a VSS__b 1.2e-15", "Cw0 GATE__a VSS__b 1.2e-1S", "cannot parse"),
    ("X0 xinput_x1__d1 GATE__g1 SRC__t1 VSS__b", "X0 xinput_x1__d1 GATE__g1 SRC__t1", "3 nodes"),
    ("X6 OUT1__c casg", "X6 OUT1__c casg VSS__b", "3 nodes"),
    ("ps=2.83 w=2.5 l=0.15\n", "ps=2.83 w=2,5 l=0.15\n", "cannot parse"),
    ("X5 GATE__r vb SRC__b sky130_fd_pr__res_high_po_0p35", "X5 GATE__r vb SRC__b res_x", "not a kit device"),
    ("Rw17 VSS VSS__b 0.5", "L1 VSS VSS__b 1n", "unexpected element"),
    ("Rw17 VSS VSS__b 0.5", "Rw1 VSS VSS__b 0.5", "given twice"),
    (".ends notalo_core\n", "", "no .ends"),
    (".subckt notalo_core GATE SRC OUT1 VSS\n", "", "outside the subcircuit"),
    (".subckt notalo_core", ".subckt notalo", "expected .subckt notalo_core"),
])
def test_garbled_netlist_refused(tmp_path, ladder_text, old, new, reason):
    assert old in ladder_text
    path = tmp_path / "garbled.spice"
    path.write_text(ladder_text.replace(old, new, 1))
    with pytest.raises(SpiceError, match=reason):
        wiring.read(path)


def test_netlist_without_subckt_or_wire_resistance_refused(tmp_path, ladder_text):
    with pytest.raises(SpiceError, match="no .subckt"):
        wiring.parse("* nothing\n")
    capacitance_only = "\n".join(line for line in ladder_text.splitlines() if not line.startswith("Rw"))
    with pytest.raises(SpiceError, match="no wire resistors"):
        wiring.parse(capacitance_only)
    with pytest.raises(SpiceError, match="no such netlist"):
        wiring.read(tmp_path / "absent.spice")


# RESISTANCE

def test_ladder_resistances(ladder):
    assert wiring.port_resistance(ladder, "src") == (pytest.approx(2.0), 2)  # the resistor body is left out
    assert wiring.port_resistance(ladder, "src", "M1") == (pytest.approx(2.0), 2)
    assert wiring.port_resistance(ladder, "gate") == (pytest.approx(10.0), 1)  # gates are left out
    assert wiring.port_resistance(ladder, "out1") == (pytest.approx(1.5), 3)
    assert wiring.port_resistance(ladder, "out1", "M2") == (pytest.approx(2.0), 2)
    assert wiring.gate_resistance(ladder, "M1") == (pytest.approx(5.0), 2)  # the PMOS gate is left out
    assert wiring.inner_net(ladder, "x1") == "xinput_x1"
    assert wiring.between(ladder, "x1") == pytest.approx(2.0)


def test_ladder_potentials(ladder):
    net = ladder.net("gate")
    gates = wiring.port_terminals(ladder, "gate", "M1")
    assert gates == {"gate__g1", "gate__g2"}
    ohms, potentials = wiring.potentials(net, {"gate"}, gates)
    assert ohms == pytest.approx(5.0)
    assert potentials["gate__a"] == pytest.approx(0.6) and potentials["gate__g1"] == pytest.approx(1.0)
    assert potentials["gate__r"] == 0.0 and potentials["gate"] == 0.0  # a stub sits where it leaves the wire
    assert wiring.port_resistance(ladder, "gate", "M1") == (pytest.approx(5.0), 2)
    assert wiring.potentials(net, {"gate", "gate__a"}, {"gate__a"}) == (0.0, {node: 1.0 for node in potentials})


def test_unreached_terminal_refused(tmp_path, ladder_text):
    for line, net in (("Rw15 OUT1 OUT1__d2 4\n", "out1"), ("Rw13 xinput_x1__m xinput_x1__s2 3\n", "x1")):
        path = tmp_path / "open.spice"
        path.write_text(ladder_text.replace(line, ""))
        extraction = wiring.read(path)
        with pytest.raises(SpiceError, match="not reached"):
            if net == "x1":
                wiring.between(extraction, net)
            else:
                wiring.port_resistance(extraction, net)


def test_missing_group_and_portless_net_refused(ladder):
    with pytest.raises(SpiceError, match="no sky130_fd_pr__pfet_01v8 with its gate on g2"):
        ladder.group("M3")
    with pytest.raises(SpiceError, match="no net g2"):
        wiring.gate_resistance(ladder, "M3")
    with pytest.raises(SpiceError, match="has no port"):
        wiring.port_resistance(ladder, "xinput_x1")
    with pytest.raises(SpiceError, match="no net"):
        wiring.port_resistance(ladder, "rfin")


# OPERATING POINT

LADDER_VOLTS = {
    "src": 0.010, "src__a": 0.007, "src__b": 0.010, "src__t1": 0.004, "src__t2": 0.006,
    "xinput_x1__d1": 0.50, "xinput_x1__d2": 0.52, "xinput_x1__m": 0.49,
    "xinput_x1__s1": 0.46, "xinput_x1__s2": 0.47,
}


@pytest.mark.parametrize("swap", [False, True])
def test_dc_drop_takes_the_worst_terminal(ladder, swap):
    volts = dict(LADDER_VOLTS, src__b=-0.5)
    if swap:
        volts["src__t1"], volts["src__t2"] = volts["src__t2"], volts["src__t1"]
        volts["xinput_x1__d1"], volts["xinput_x1__s1"] = volts["xinput_x1__s1"], volts["xinput_x1__d1"]
    assert wiring.dc_drop(ladder, "src", volts) == pytest.approx(0.006)  # the body node is left out
    assert wiring.dc_drop(ladder, "xinput_x1", volts) == pytest.approx(0.06)


def test_net_current(ladder):
    assert wiring.net_current(ladder, "src", LADDER_VOLTS) == pytest.approx(3e-3)  # port KCL, Rw4 carries none
    assert wiring.net_current(ladder, "xinput_x1", LADDER_VOLTS) == pytest.approx(30e-3)  # Rw11, the largest
    volts = dict(LADDER_VOLTS)
    del volts["src__a"]
    with pytest.raises(SpiceError, match="no voltage for node src__a"):
        wiring.net_current(ladder, "src", volts)


def test_deck_nodes_of_the_core_ports():
    line = next(line for line in kit.cell_file(kit.CORE).read_text().splitlines() if line.startswith(".subckt"))
    ports = [word.lower() for word in line.split()[2:]]
    nodes = wiring.deck_nodes(ports)
    assert nodes["vdd"] == "vdd" and nodes["vss"] == "0" and nodes["rfin"] == "rfin"
    assert nodes["src"] == "xdut.src" and nodes["mid"] == "xdut.mid"
    with pytest.raises(SpiceError, match="ports"):
        wiring.deck_nodes(ports[:-1])


def test_transient_op_refused():
    wiring.check_op("Note: Starting dynamic gmin stepping\nop done\n", "op.sp")
    with pytest.raises(SpiceError, match="operating point failed"):
        wiring.check_op("Note: Transient op started\nNote: Transient op finished successfully\n", "op.sp")


# CURRENT DENSITY

def test_density_arithmetic(cases):
    wires = wiring.read_wires(cases / "wiring_wires.csv")
    metal, via, track = wires
    assert metal.ratio(4.0) == pytest.approx(2.0 / (2.0 * 2.8))
    assert via.ratio(4.0) == pytest.approx(2.0 / (4 * 0.29))
    assert track.ratio(2.0) == pytest.approx(2.0 / (0.5 * 6.8))


@pytest.mark.parametrize("order", [1, -1])
def test_density_takes_the_worst_row(cases, tmp_path, order):
    lines = (cases / "wiring_wires.csv").read_text().splitlines()
    path = tmp_path / "wires.csv"
    path.write_text("\n".join([lines[0], *lines[1:3][::order]]) + "\n")
    ratio, wire = wiring.worst_density(wiring.read_wires(path), 4.0)
    assert wire.layer == "via1" and ratio == pytest.approx(1.7241, abs=1e-4)


@pytest.mark.parametrize("row, reason", [
    ("SRC,met6,1,,1,x", "unknown layer"),
    ("SRC,met1,,,1,x", "cannot parse"),
    ("SRC,met1,1,2,1,x", "takes a width"),
    ("SRC,via1,,2.5,1,x", "whole number"),
    ("SRC,via1,1,2,1,x", "takes cuts"),
    ("SRC,met1,1,,1.5,x", "share"),
    ("SRC,met1,1,,1", "5 cells"),
])
def test_garbled_wire_row_refused(tmp_path, row, reason):
    path = tmp_path / "wires.csv"
    path.write_text(",".join(wiring.WIRE_COLUMNS) + "\n" + row + "\n")
    with pytest.raises(SpiceError, match=reason):
        wiring.read_wires(path)


def test_missing_wire_table_fails_every_density_line(ladder, tmp_path):
    rows = wiring.density_rows(ladder, tmp_path / "wires.csv", LADDER_VOLTS)
    assert [row.name for row in rows] == [f"{label}_density_ff_hot" for label in wiring.DC_NETS]
    assert all(row.verdict() == "failed" and "no such file" in row.error for row in rows)
    assert "no such file" in wiring.table(rows).splitlines()[1]


# REPORT

def test_verdicts_and_table():
    rows = [wiring.Row("a_ohm", 0.4, 0.5), wiring.Row("b_ohm", 0.6, 0.5), wiring.Row("c_ohm", 7.0),
            wiring.Row("d_ohm", budget=1.0, error="no net d")]
    assert [row.verdict() for row in rows] == ["ok", "over", "no budget", "failed"]
    lines = wiring.table(rows).splitlines()
    assert lines[2].split() == ["b_ohm", "=", "0.6", "<=", "0.5", "over"]
    assert lines[4].split()[:3] == ["d_ohm", "=", "-"] and lines[4].split()[-4:] == ["failed", "no", "net", "d"]


def test_core_area(tmp_path):
    library = gdstk.Library()
    library.new_cell(kit.CORE).add(gdstk.rectangle((0, 0), (200, 250)))
    library.write_gds(tmp_path / "core.gds")
    (row,) = wiring.area_rows(tmp_path / "core.gds")
    assert row.value == pytest.approx(0.05) and row.verdict() == "ok"
    (row,) = wiring.area_rows(tmp_path / "absent.gds")
    assert row.verdict() == "failed"


# CONTACTS

@pytest.fixture
def contacts(cases):
    return wiring.read(cases / "wiring_contacts.spice")


def test_contact_part_of_a_known_ladder(cases, contacts):
    magic = wiring.read_unreduced(cases / "wiring_contacts_magic.spice", contacts)
    (src,) = [row for row in wiring.resistance_rows(contacts, magic) if row.name == "src_port_ohm"]
    # 1 ohm of strap in series with two mcons and two terminal licons, each pair in parallel
    assert src.value == pytest.approx(98.15)
    assert src.contacts.ohms == pytest.approx(9.3005 / 2 + 185 / 2)
    assert src.contacts.cuts == {"mcon": 2, "licon n+": 2}  # the dead end's licon carries nothing
    (gate,) = [row for row in wiring.resistance_rows(contacts, magic) if row.name == "m1_gate_ohm"]
    assert gate.value == pytest.approx(0.5) and gate.contacts.ohms == pytest.approx(0) and not gate.contacts.cuts
    line = next(line for line in wiring.table([src]).splitlines() if line.startswith("src_port_ohm"))
    assert line.split()[6:8] == ["97.1503", "4"] and line.endswith("2 mcon, 2 licon n+")


def test_contact_kinds():
    assert [wiring.contact_kind(ohms) for ohms in (185, 585, 152, 9.3005, 4.5005, 3.4105, 0.3805, 9.2165)] == \
        ["licon n+", "licon p+", "licon poly", "mcon", "via1", "via2/3", "via4", None]


@pytest.mark.parametrize("old, new, reason", [
    ("R3 label1x.n1 label1x.t1 185", "R3 label1x.n1 label1x.t1 18S", "cannot parse"),
    ("R3 label1x.n1 label1x.t1 185", "R3 label1x.n1 label1x.t1", "two nodes and a value"),
    ("R3 label1x.n1 label1x.t1 185", "R3 label1x.n1 label0x.t1 185", "different nets"),
    ("R0 label1x label1x.n0 1", "R0 label1x label1x.n0 3", "gives 100.2 ohm where the RC netlist gives 98.15"),
    ("X1 label1x.t2", "X2 label1x.t2", "devices are not those"),
    ("X1 label1x.t2 label0x.t1 a_1_1.t2", "X1 label1x.t2 label2x.t1 a_1_1.t2", "lies on nets"),
    ("R8 label2x label2x.t1 0.1", "L8 label2x label2x.t1 1n", "unexpected element"),
])
def test_garbled_unreduced_network_fails_the_contacts(cases, contacts, tmp_path, old, new, reason):
    text = (cases / "wiring_contacts_magic.spice").read_text()
    assert old in text
    path = tmp_path / "magic.spice"
    path.write_text(text.replace(old, new, 1))
    try:
        magic = wiring.read_unreduced(path, contacts)
    except SpiceError as exc:
        magic = exc
    (src,) = [row for row in wiring.resistance_rows(contacts, magic) if row.name == "src_port_ohm"]
    assert src.value == pytest.approx(98.15) and src.contacts is None
    assert reason in src.contacts_error
    assert "failed" in wiring.table([src]).splitlines()[1]


def test_missing_unreduced_network_fails_the_contacts(contacts, tmp_path):
    with pytest.raises(SpiceError, match="no unreduced network"):
        wiring.read_unreduced(tmp_path / "flat.spice", contacts)
