import argparse
import csv
import re
import sys
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.sparse import csgraph
from scipy.sparse import linalg as sparse_linalg

from notalo import datasheet, kit, lna, spice
from notalo.spice import SpiceError

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
MOS_MODELS = (NFET, NFET_LVT, PFET)
RESISTOR = re.compile(r"sky130_fd_pr__res_high_po_\w+")
ROLES = {"mos": ("drain", "gate", "source", "body"), "resistor": ("end", "end", "body"), "mim": ("top", "bottom")}
CARRYING = {"drain", "source", "end", "top", "bottom"}  # gates and bodies carry no wire current

# Device groups by model and gate net
GROUPS = {
    "M1": (NFET, "gate"),
    "M2": (NFET_LVT, "casg"),
    "M3": (PFET, "g2"),
    "MF": (NFET, "fg"),
    "MT": (NFET, "vb"),
}
INNER = {"x1": ("M1", "M2"), "fs": ("MF", "MT")}  # nets without a port, found between two groups
# Shorting every terminal of a net lets a capacitor plate near the port bypass the wire to the
# transistors, so these nets are also measured to their transistor group alone.
PORT_GROUPS = {"src": "M1", "out1": "M2", "out2": "M3"}

TIGHT_PORTS = ("rfin", "lga", "src", "rfout")
LOOSE_PORTS = ("out1", "g2", "out2", "fg")
GATES = {"M1": 3.0, "M3": 3.0, "MF": None}
DC_NETS = ("vdd", "src", "x1", "out1", "out2", "mid", "fs", "vss")
CORNERS = ("tt", "ff_hot")
DENSITY_CORNER = "ff_hot"

BUDGETS = {
    "tight_port_ohm": 0.5,
    "loose_port_ohm": 1.0,
    "drop_mv": 10.0,
    "density": 1.0,
    "area_mm2": 0.10,
}

# Kit technology LEF at 90 C
METAL_LIMITS = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 10.2}  # mA per um of width
VIA_LIMITS = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}  # mA a cut
WIRE_COLUMNS = ["net", "layer", "width_um", "cuts", "share", "where"]

# Magic's contact resistance a cut, from its sky130A technology file. signoff reduces Magic's network before
# it writes the RC netlist, which folds each cut into the wires around it, so the contacts are taken from
# Magic's own netlist of the same extraction, which keeps one resistor a cut at exactly these values.
CONTACTS = {185.0: "licon n+", 585.0: "licon p+", 152.0: "licon poly", 9.3: "mcon", 4.5: "via1",
            3.41: "via2/3", 0.38: "via4"}
CONTACT_SLACK = 1e-3  # ohm
CURRENT_FLOOR = 1e-6  # share of a path's current under which a cut is not on the path
AGREEMENT = 1e-3  # relative difference allowed between the unreduced network and the RC netlist
UNREDUCED = (kit.ROOT / "build" / "signoff" / f"{kit.CORE}.extract.{kit.CORE}" / "cells" / kit.CORE / "rc"
             / "flat.spice")

FOLDER = kit.ROOT / "build" / "wiring"
WIRES = kit.ROOT / "build" / "layout" / "wires.csv"
TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)


class WiringError(SpiceError):
    """The extraction, its operating point or the wire table cannot give a figure."""


def base(node):
    return node.split("__", 1)[0]


# EXTRACTED NETLIST

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    kind: str
    nodes: tuple

    def terminals(self):
        return list(zip(ROLES[self.kind], self.nodes))

    def node(self, role):
        return dict(self.terminals())[role]


@dataclass
class Net:
    name: str
    port: str | None = None
    resistors: list = field(default_factory=list)  # (element, node, node, ohms)
    terminals: list = field(default_factory=list)  # (device, role, node)

    def carrying(self, devices=None):
        """Nodes of the terminals that carry wire current, of the given devices or of all."""
        return {node for device, role, node in self.terminals
                if role in CARRYING and (devices is None or device in devices)}


@dataclass
class Extraction:
    cell: str
    ports: list
    nets: dict
    devices: dict
    where: str = "netlist"
    capacitors: list = field(default_factory=list)  # (element, node, node, farads)

    def net(self, name):
        if name.lower() not in self.nets:
            raise WiringError(f"{self.where}: no net {name}")
        return self.nets[name.lower()]

    def group(self, label):
        """Names of the MOS devices of a group of GROUPS."""
        model, gate = GROUPS[label]
        found = {device.name for device in self.devices.values()
                 if device.model == model and base(device.node("gate")) == gate}
        if not found:
            raise WiringError(f"{self.where}: no {model} with its gate on {gate} ({label})")
        return found

    def channel_nets(self, devices):
        return {base(self.devices[name].node(role)) for name in devices for role in ("drain", "source")}


def device_kind(model):
    if model in MOS_MODELS:
        return "mos"
    if model == MIM:
        return "mim"
    if RESISTOR.fullmatch(model):
        return "resistor"
    return None


def resistor_ohms(words, line, where):
    if len(words) != 4:
        raise WiringError(f"{where}: resistor line {line!r} needs two nodes and a value")
    ohms = spice._number(words[3], f"{where}: {line!r}")
    if ohms <= 0:
        raise WiringError(f"{where}: {line!r} is not a positive resistance")
    return ohms


def parse(text, cell=kit.CORE, where="netlist"):
    """Nets of a flat Magic extraction with wire resistance. Every line is read or refused."""
    cell = cell.lower()
    ports, nets, devices, names = None, {}, {}, set()
    resistors, capacitors, state = [], [], "before"

    def net(node):
        return nets.setdefault(base(node), Net(base(node)))

    for line in spice.logical_lines(text, where):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if state != "before":
                raise WiringError(f"{where}: a second .subckt in {line!r}")
            if len(words) < 2 or words[1].lower() != cell:
                raise WiringError(f"{where}: expected .subckt {cell}, got {line!r}")
            ports = [word.lower() for word in words[2:]]
            state = "inside"
            continue
        if keyword == ".ends":
            if state != "inside" or (len(words) > 1 and words[1].lower() != cell) or len(words) > 2:
                raise WiringError(f"{where}: unexpected {line!r}")
            state = "after"
            continue
        if keyword == ".end" and state == "after" and len(words) == 1:
            state = "end"
            continue
        if state != "inside":
            raise WiringError(f"{where}: {line!r} outside the subcircuit {cell}")
        if keyword in names:
            raise WiringError(f"{where}: element {words[0]} given twice")
        names.add(keyword)

        if keyword.startswith("r"):
            ohms = resistor_ohms(words, line, where)
            first, second = words[1].lower(), words[2].lower()
            if base(first) != base(second):
                raise WiringError(f"{where}: {line!r} joins nets {base(first)} and {base(second)}")
            net(first).resistors.append((words[0], first, second, ohms))
            resistors.append(words[0])
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise WiringError(f"{where}: capacitor line {line!r} needs two nodes and a value")
            farads = spice._number(words[3], f"{where}: {line!r}")
            capacitors.append((words[0], words[1].lower(), words[2].lower(), farads))
        elif keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if words[1:len(positional) + 1] != positional:
                raise WiringError(f"{where}: {line!r} has a parameter among its nodes")
            for word in words[len(positional) + 1:]:
                key, _, value = word.partition("=")
                if not key:
                    raise WiringError(f"{where}: {line!r} has a parameter without a name")
                spice._number(value, f"{where}: {line!r}, {key}")
            if not positional:
                raise WiringError(f"{where}: {line!r} has no model")
            model = positional[-1].lower()
            kind = device_kind(model)
            if kind is None:
                raise WiringError(f"{where}: {line!r} is not a kit device read here ({model})")
            nodes = tuple(node.lower() for node in positional[:-1])
            if len(nodes) != len(ROLES[kind]):
                raise WiringError(f"{where}: {line!r} has {len(nodes)} nodes, a {kind} has {len(ROLES[kind])}")
            device = Device(keyword, model, kind, nodes)
            devices[keyword] = device
            for role, node in device.terminals():
                net(node).terminals.append((keyword, role, node))
        else:
            raise WiringError(f"{where}: unexpected element line {line!r}")

    if state == "before":
        raise WiringError(f"{where}: no .subckt {cell}")
    if state == "inside":
        raise WiringError(f"{where}: subcircuit {cell} has no .ends")
    if not resistors:
        raise WiringError(f"{where}: no wire resistors, extract with parasitics rc")
    for name in ports:
        if name in nets:
            nets[name].port = name
    return Extraction(cell, ports, nets, devices, where, capacitors)


def read(path, cell=kit.CORE):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    return parse(path.read_text(errors="replace"), cell, str(path))


# RESISTANCE

def resistance(net, first, second):
    """Resistance of a net's wires between two sets of nodes, each set shorted together."""
    return potentials(net, first, second)[0]


def potentials(net, first, second):
    """Resistance between two sets of nodes, each shorted, and {node: potential} of every node that the
    wires reach, 0 at the first set and 1 at the second. Where the sets touch, the resistance is 0 and every
    node is put at 1."""
    first, second = set(first), set(second)
    if not first or not second:
        raise WiringError(f"net {net.name}: an empty set of nodes")
    if not net.resistors:
        raise WiringError(f"net {net.name}: no wire resistance extracted")

    # connectivity before the sets are shorted
    nodes = sorted({node for _, a, b, _ in net.resistors for node in (a, b)} | first | second)
    index = {node: number for number, node in enumerate(nodes)}
    parent = list(range(len(nodes)))

    def root(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    for _, a, b, _ in net.resistors:
        parent[root(index[a])] = root(index[b])
    start = root(index[min(first)])
    unreached = sorted(node for node in first | second if root(index[node]) != start)
    if unreached:
        raise WiringError(f"net {net.name}: {len(unreached)} of the nodes are not reached from "
                          f"{min(first)}, such as {unreached[0]}")
    if first & second:
        return 0.0, {node: 1.0 for node in nodes if root(index[node]) == start}

    # Laplacian with first as ground and second as one node
    merged = {node: 0 for node in first} | {node: 1 for node in second}
    size = 2
    for node in nodes:
        if node not in merged and root(index[node]) == start:
            merged[node] = size
            size += 1
    rows, cols, values = [], [], []
    for _, a, b, ohms in net.resistors:
        if a not in merged:
            continue
        i, j = merged[a], merged[b]
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        values += [1 / ohms, 1 / ohms, -1 / ohms, -1 / ohms]
    laplacian = sparse.csc_matrix((values, (rows, cols)), shape=(size, size))
    current = np.zeros(size - 1)
    current[0] = 1.0
    with warnings.catch_warnings():
        warnings.simplefilter("error", sparse_linalg.MatrixRankWarning)
        try:
            voltage = np.atleast_1d(sparse_linalg.spsolve(laplacian[1:, 1:], current))
        except (RuntimeError, sparse_linalg.MatrixRankWarning) as exc:
            raise WiringError(f"net {net.name}: resistor network cannot be solved ({exc})") from None
    if not np.isfinite(voltage[0]) or voltage[0] <= 0:
        raise WiringError(f"net {net.name}: resistance comes out as {voltage[0]}")
    voltage = np.concatenate([[0.0], voltage])
    return float(voltage[1]), {node: float(np.clip(voltage[number] / voltage[1], 0, 1))
                               for node, number in merged.items()}


def reduced(net, groups, shares=False):
    """Conductance matrix between groups of a net's nodes, each group shorted and every other node
    eliminated: the exact resistive network that the groups see of each other. With shares, also
    {node: weight of each group}, the node's potential with that group at 1 and the others at 0, for every
    node on the groups' piece of the net."""
    nodes = sorted({node for _, a, b, _ in net.resistors for node in (a, b)})
    if not net.resistors:
        raise WiringError(f"net {net.name}: no wire resistance extracted")
    owner = {}
    for number, group in enumerate(groups):
        if not group:
            raise WiringError(f"net {net.name}: group {number} holds no node")
        for node in group:
            if node in owner:
                raise WiringError(f"net {net.name}: node {node} lies in two groups")
            owner[node] = number
    count = len(groups)
    position, size = {}, count
    for node in nodes:
        if node in owner:
            position[node] = owner[node]
        else:
            position[node] = size
            size += 1
    missing = sorted(set(owner) - set(position))
    if missing:
        raise WiringError(f"net {net.name}: node {missing[0]} is on none of its wires")
    rows, cols, values = [], [], []
    for _, a, b, ohms in net.resistors:
        i, j = position[a], position[b]
        if i != j:
            rows += [i, j, i, j]
            cols += [i, j, j, i]
            values += [1 / ohms, 1 / ohms, -1 / ohms, -1 / ohms]
    laplacian = sparse.csr_matrix((values, (rows, cols)), shape=(size, size))

    # the groups' own piece of the net
    _, labels = csgraph.connected_components(laplacian, directed=False)
    if len(set(labels[:count])) != 1:
        raise WiringError(f"net {net.name}: its wires do not join every group")
    keep = np.flatnonzero(labels == labels[0])
    laplacian = laplacian[keep][:, keep].tocsc()
    boundary, inner = laplacian[:count, :count].toarray(), laplacian[count:, count:]
    solved = np.zeros((0, count))
    if inner.shape[0]:
        with warnings.catch_warnings():
            warnings.simplefilter("error", sparse_linalg.MatrixRankWarning)
            try:
                solved = sparse_linalg.splu(inner).solve(laplacian[count:, :count].toarray())
            except (RuntimeError, sparse_linalg.MatrixRankWarning) as exc:
                raise WiringError(f"net {net.name}: resistor network cannot be solved ({exc})") from None
    matrix = boundary - laplacian[:count, count:] @ solved
    if not shares:
        return matrix
    weights = {node: np.eye(count)[number] for node, number in owner.items()}
    row = {index: number for number, index in enumerate(keep[count:])}
    for node, index in position.items():
        if index >= count and index in row:
            weights[node] = np.clip(-solved[row[index]], 0, 1)
    return matrix, weights


def port_terminals(extraction, name, label=None):
    """Nodes of a port's resistance: the terminals on the net that carry wire current, of one group or of
    all, or the group's gates where the net is its gate net."""
    net = extraction.net(name)
    if net.port is None:
        raise WiringError(f"{extraction.where}: net {name} has no port")
    if label is not None and GROUPS[label][1] == net.name:
        terminals = {extraction.devices[device].node("gate") for device in extraction.group(label)}
    else:
        terminals = net.carrying(None if label is None else extraction.group(label))
    if not terminals:
        raise WiringError(f"{extraction.where}: net {name} has no device terminal" + (f" of {label}" if label else ""))
    return terminals


def port_resistance(extraction, name, label=None):
    """Port node to the terminals of port_terminals, all shorted."""
    net = extraction.net(name)
    terminals = port_terminals(extraction, name, label)
    return resistance(net, {net.port}, terminals), len(terminals)


def gate_resistance(extraction, label):
    """Port of a group's gate net to the gate terminals of the group, shorted."""
    _, gate = GROUPS[label]
    net = extraction.net(gate)
    if net.port is None:
        raise WiringError(f"{extraction.where}: gate net {gate} of {label} has no port")
    gates = {extraction.devices[name].node("gate") for name in extraction.group(label)}
    return resistance(net, {net.port}, gates), len(gates)


def inner_net(extraction, label):
    """Name of the one net that holds channel terminals of both groups of INNER."""
    first, second = INNER[label]
    shared = (extraction.channel_nets(extraction.group(first))
              & extraction.channel_nets(extraction.group(second)))
    if len(shared) != 1:
        raise WiringError(f"{extraction.where}: {first} and {second} share {len(shared)} nets, expected one")
    return shared.pop()


def between(extraction, label):
    """Resistance between the two groups' channel terminals on the inner net, each group shorted."""
    first, second = INNER[label]
    net = extraction.net(inner_net(extraction, label))
    return resistance(net, net.carrying(extraction.group(first)), net.carrying(extraction.group(second)))


def net_name(extraction, label):
    """Net of a report label: an inner net of INNER or a net of the extraction."""
    return inner_net(extraction, label) if label in INNER else extraction.net(label).name


# CONTACTS

@dataclass
class Unreduced:
    nets: dict  # net of the RC netlist: Net with Magic's unreduced resistors, nodes named as in the RC netlist
    where: str

    def net(self, name):
        if name not in self.nets:
            raise WiringError(f"{self.where}: no resistors on net {name}")
        return self.nets[name]


@dataclass
class ContactPart:
    ohms: float
    cuts: dict  # kind: count of Magic's contact resistors that carry the path's current

    def count(self):
        return sum(self.cuts.values())

    def note(self):
        return ", ".join(f"{count} {kind}" for kind, count in sorted(self.cuts.items(), key=lambda item: -item[1]))


def contact_kind(ohms):
    # Magic adds half a milliohm of metal to each via and mcon cut
    for value, kind in CONTACTS.items():
        if abs(ohms - value) <= CONTACT_SLACK:
            return kind
    return None


def parse_unreduced(text, extraction, where="unreduced netlist"):
    """Magic's netlist of the extraction before signoff reduces it, renamed onto the RC netlist's nodes.

    Magic names a net's nodes PREFIX.SUFFIX and the RC netlist NET__PREFIXSUFFIX, with the port node bare.
    The devices, in the same order in both, give each prefix its net, and every device terminal must then
    carry the RC netlist's own node name."""
    resistors, devices = [], []
    for line in spice.logical_lines(text, where):
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".subckt", ".ends", ".end") or keyword.startswith("c"):
            continue
        if keyword.startswith("r"):
            ohms = resistor_ohms(words, line, where)
            resistors.append((words[0], words[1].lower(), words[2].lower(), ohms))
        elif keyword.startswith("x"):
            devices.append((keyword, [word.lower() for word in words[1:] if "=" not in word][:-1]))
        else:
            raise WiringError(f"{where}: unexpected element line {line!r}")
    if not resistors:
        raise WiringError(f"{where}: no resistors")
    if sorted(name for name, _ in devices) != sorted(extraction.devices):
        raise WiringError(f"{where}: its {len(devices)} devices are not those of {extraction.where}")

    prefixes = {}
    for name, nodes in devices:
        for node in nodes:
            prefix = node.split(".", 1)[0]
            net = base(extraction.devices[name].nodes[nodes.index(node)])
            if prefixes.setdefault(prefix, net) != net:
                raise WiringError(f"{where}: {prefix} lies on nets {prefixes[prefix]} and {net}")

    # signoff may give a net without a port one of its terminals as its bare name, so terminals are renamed
    # from the devices themselves
    terminals = {}
    for name, nodes in devices:
        for node, final in zip(nodes, extraction.devices[name].nodes):
            terminals[node] = final

    def rename(node):
        if node in terminals:
            return terminals[node]
        prefix, dot, suffix = node.partition(".")
        if prefix not in prefixes:
            return None
        return f"{prefixes[prefix]}__{prefix}{suffix}" if dot else prefixes[prefix]

    nets, names = {}, {}
    for element, a, b, ohms in resistors:
        first, second = rename(a), rename(b)
        if first is None and second is None:
            continue  # a net without devices
        if first is None or second is None or base(first) != base(second):
            raise WiringError(f"{where}: {element} joins {a} and {b}, which lie on different nets")
        for node, renamed in ((a, first), (b, second)):
            if names.setdefault(renamed, node) != node:
                raise WiringError(f"{where}: nodes {names[renamed]} and {node} both stand for {renamed}")
        net = nets.setdefault(base(first), Net(base(first), extraction.nets[base(first)].port))
        net.resistors.append((element, first, second, ohms))
    return Unreduced(nets, where)


def read_unreduced(path, extraction):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no unreduced network, so the contacts' part cannot be taken")
    return parse_unreduced(path.read_text(errors="replace"), extraction, str(path))


def contact_part(unreduced, name, first, second, ohms):
    """Contacts' part of a path: its resistance less the same with every contact resistor shorted, and the
    contact resistors that carry its current. The unreduced network must give the RC netlist's resistance.

    Magic's own reduction already folds some contacts into star points with the wires around them, which
    then count as wire, so the part is a lower bound."""
    net = unreduced.net(name)
    total, potential = potentials(net, first, second)
    if abs(total - ohms) > AGREEMENT * max(ohms, 1.0):
        raise WiringError(f"{unreduced.where}: net {name} gives {total:.4g} ohm where the RC netlist gives "
                          f"{ohms:.4g} ohm")
    if total == 0:
        return ContactPart(0.0, {})

    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    cuts, wires = {}, []
    for element, a, b, value in net.resistors:
        kind = contact_kind(value)
        if kind is None:
            wires.append((element, a, b, value))
            continue
        parent[root(a)] = root(b)
        if a in potential and b in potential and abs(potential[a] - potential[b]) * total / value > CURRENT_FLOOR:
            cuts[kind] = cuts.get(kind, 0) + 1
    shorted = Net(name, net.port, [(element, root(a), root(b), value) for element, a, b, value in wires
                                   if root(a) != root(b)])
    ends = {root(node) for node in first}, {root(node) for node in second}
    rest = 0.0 if ends[0] & ends[1] else resistance(shorted, *ends)
    return ContactPart(total - rest, cuts)


# OPERATING POINT

def instance_nodes(path, cell):
    """Ports of the file's subcircuit (None for a plain deck) and the nodes of its one instance of cell."""
    ports, found = None, []
    for line in spice.logical_lines(Path(path).read_text(), str(path)):
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:]]
        elif words[0].lower().startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if nodes and nodes[-1] == cell:
                found.append(nodes[:-1])
    if len(found) != 1:
        raise WiringError(f"{path}: {len(found)} instances of {cell}, expected one")
    return ports, found[0]


def deck_nodes(ports):
    """Deck node of each core port, through the top cell and the harness's DUT line."""
    top_ports, core_nodes = instance_nodes(kit.cell_file(kit.TOP), kit.CORE)
    _, dut_nodes = instance_nodes(lna.HARNESS, kit.TOP)
    if len(core_nodes) != len(ports) or len(dut_nodes) != len(top_ports):
        raise WiringError(f"the extracted core has {len(ports)} ports, the top cell's instance {len(core_nodes)}")
    found = {}
    for port, node in zip(ports, core_nodes):
        found[port] = dut_nodes[top_ports.index(node)] if node in top_ports else f"xdut.{node}"
    return found


def check_op(log, where):
    """A failed operating point turns into a transient one, and only the log tells."""
    match = TRANSIENT_OP.search(log)
    if match:
        raise WiringError(f"{where}: the operating point failed and a transient one was taken instead")


def operating_point(netlist, corner, folder=FOLDER):
    """All node voltages of the LNA with the extracted core, high gain at the untrimmed code."""
    setup = lna.Setup.at(kit.corner(corner), Path(folder) / corner, core=netlist)
    raw = setup.folder / "op.raw"
    raw.unlink(missing_ok=True)
    control = ["op", "write op.raw"]
    log = lna.simulate(setup, lna.deck(setup, "wiring operating point", lna.base_params(), lna.AC_SOURCE, control,
                                       options=lna.SESSION_OPTIONS), "op")
    check_op(log, setup.folder / "op.sp")
    return spice.read_raw(raw)


def core_voltages(extraction, vectors):
    """{core node: volts} from the op vectors; port nodes are read where the deck names them."""
    ports = deck_nodes(extraction.ports)
    found = {}
    for net in extraction.nets.values():
        for node in {node for _, a, b, _ in net.resistors for node in (a, b)} | {t[2] for t in net.terminals}:
            name = ports.get(node, f"xdut.xcore.{node}")
            if name in ("0", "gnd"):
                found[node] = 0.0
                continue
            vector = vectors.get(name, vectors.get(f"v({name})"))
            if vector is None:
                continue
            found[node] = float(np.real(vector[0]))
    return found


def voltage(voltages, node, where):
    if node not in voltages:
        raise WiringError(f"{where}: no voltage for node {node} in the operating point")
    return voltages[node]


def dc_drop(extraction, name, voltages):
    """Largest difference from the port to a current-carrying terminal, or across them without a port."""
    net = extraction.net(name)
    terminals = sorted(net.carrying())
    if not terminals:
        raise WiringError(f"{extraction.where}: net {name} has no device terminal")
    values = np.array([voltage(voltages, node, f"net {name}") for node in terminals])
    if net.port is None:
        return float(values.max() - values.min())
    return float(np.max(np.abs(values - voltage(voltages, net.port, f"net {name}"))))


def net_current(extraction, name, voltages):
    """DC current of a net: through the port node's resistors, or the largest in one resistor."""
    net = extraction.net(name)
    if not net.resistors:
        raise WiringError(f"{extraction.where}: net {name} has no wire resistance")
    where = f"net {name}"
    if net.port is None:
        return max(abs(voltage(voltages, a, where) - voltage(voltages, b, where)) / ohms
                   for _, a, b, ohms in net.resistors)
    total, touched = 0.0, False
    for _, a, b, ohms in net.resistors:
        if (a == net.port) == (b == net.port):
            continue
        other = b if a == net.port else a
        total += (voltage(voltages, net.port, where) - voltage(voltages, other, where)) / ohms
        touched = True
    if not touched:
        raise WiringError(f"{extraction.where}: no resistor at the port node of net {name}")
    return abs(total)


# CURRENT DENSITY

@dataclass(frozen=True)
class Wire:
    net: str
    layer: str
    width_um: float | None
    cuts: int | None
    share: float
    where: str
    line: int

    def capacity_ma(self):
        if self.layer in METAL_LIMITS:
            return METAL_LIMITS[self.layer] * self.width_um
        return VIA_LIMITS[self.layer] * self.cuts

    def ratio(self, current_ma):
        return current_ma * self.share / self.capacity_ma()


def read_wires(path):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such file, so current density cannot be checked")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [cell.strip() for cell in rows[0]] != WIRE_COLUMNS:
        raise WiringError(f"{path}: header must be {','.join(WIRE_COLUMNS)}")
    wires = []
    for line, cells in enumerate(rows[1:], start=2):
        where = f"{path}, line {line}"
        if not any(cell.strip() for cell in cells):
            continue
        if len(cells) != len(WIRE_COLUMNS):
            raise WiringError(f"{where}: {len(cells)} cells, expected {len(WIRE_COLUMNS)}")
        net, layer, width, cuts, share, place = (cell.strip() for cell in cells)
        layer = layer.lower()
        if not net:
            raise WiringError(f"{where}: no net")
        if layer in METAL_LIMITS:
            if cuts:
                raise WiringError(f"{where}: a {layer} row takes a width, not cuts")
            width, cuts = spice._number(width, where), None
            if width <= 0:
                raise WiringError(f"{where}: width {width} is not positive")
        elif layer in VIA_LIMITS:
            if width:
                raise WiringError(f"{where}: a {layer} row takes cuts, not a width")
            if not re.fullmatch(r"[1-9]\d*", cuts):
                raise WiringError(f"{where}: cuts {cuts!r} is not a positive whole number")
            width, cuts = None, int(cuts)
        else:
            raise WiringError(f"{where}: unknown layer {layer!r}")
        share = spice._number(share, where)
        if not 0 < share <= 1:
            raise WiringError(f"{where}: share {share} is not in (0, 1]")
        wires.append(Wire(net.lower(), layer, width, cuts, share, place, line))
    if not wires:
        raise WiringError(f"{path}: no rows")
    return wires


def worst_density(wires, current_ma):
    """(ratio, wire) of the wire with the highest current over its limit."""
    if not wires:
        raise WiringError("no wires to judge")
    return max(((wire.ratio(current_ma), wire) for wire in wires), key=lambda pair: pair[0])


# REPORT

@dataclass
class Row:
    name: str
    value: float | None = None
    budget: float | None = None
    note: str = ""
    error: str = ""
    contacts: ContactPart | None = None
    contacts_error: str = ""

    def verdict(self):
        if self.error:
            return "failed"
        if self.budget is None:
            return "no budget"
        return "ok" if self.value <= self.budget else "over"


def measure(rows, name, budget, compute):
    """Append a row from compute(), which returns (value, note); a failure becomes a failed row."""
    try:
        value, note = compute()
    except (SpiceError, OSError, datasheet.DatasheetError) as exc:
        rows.append(Row(name, budget=budget, error=str(exc).splitlines()[0]))
        return
    rows.append(Row(name, value, budget, note))


def resistance_paths(extraction):
    """(row name, budget, path) of every resistance row; path() gives (net, first nodes, second nodes, note)."""
    paths = []

    def port(name, label=None):
        net = extraction.net(name)
        terminals = port_terminals(extraction, name, label)
        return net, {net.port}, terminals, f"to {len(terminals)} terminals" + (f" of {label}" if label else "")

    def groups(label):
        first, second = INNER[label]
        net = extraction.net(inner_net(extraction, label))
        return (net, net.carrying(extraction.group(first)), net.carrying(extraction.group(second)),
                f"{first} to {second} on {net.name}")

    def gates(label):
        net = extraction.net(GROUPS[label][1])
        if net.port is None:
            raise WiringError(f"{extraction.where}: gate net {net.name} of {label} has no port")
        found = {extraction.devices[name].node("gate") for name in extraction.group(label)}
        return net, {net.port}, found, f"to {len(found)} gates"

    for names, budget in ((TIGHT_PORTS, BUDGETS["tight_port_ohm"]), (LOOSE_PORTS, BUDGETS["loose_port_ohm"])):
        for name in names:
            paths.append((f"{name}_port_ohm", budget, lambda name=name: port(name)))
            if name in PORT_GROUPS:
                label = PORT_GROUPS[name]
                paths.append((f"{name}_port_{label.lower()}_ohm", budget,
                               lambda name=name, label=label: port(name, label)))
    for label, (first, second) in INNER.items():
        paths.append((f"{label}_{first.lower()}_{second.lower()}_ohm", BUDGETS["loose_port_ohm"],
                      lambda label=label: groups(label)))
    for label, budget in GATES.items():
        paths.append((f"{label.lower()}_gate_ohm", budget, lambda label=label: gates(label)))
    return paths


def resistance_rows(extraction, unreduced=None):
    """Each path's resistance on the RC netlist, with its contacts' part where an unreduced network (or the
    error that stopped its reading) is given."""
    rows = []
    for name, budget, path in resistance_paths(extraction):
        try:
            net, first, second, note = path()
            ohms = resistance(net, first, second)
        except (SpiceError, OSError) as exc:
            rows.append(Row(name, budget=budget, error=str(exc).splitlines()[0]))
            continue
        row = Row(name, ohms, budget, note)
        if unreduced is not None:
            try:
                if isinstance(unreduced, Exception):
                    raise unreduced
                row.contacts = contact_part(unreduced, net.name, first, second, ohms)
            except (SpiceError, OSError) as exc:
                row.contacts_error = str(exc).splitlines()[0]
        rows.append(row)
    return rows


def drop_rows(extraction, voltages, corner):
    rows = []
    for label in DC_NETS:
        name = f"{label}_drop_{corner}_mv"
        if isinstance(voltages, Exception):
            rows.append(Row(name, budget=BUDGETS["drop_mv"], error=str(voltages).splitlines()[0]))
            continue
        measure(rows, name, BUDGETS["drop_mv"],
                lambda label=label: (1e3 * dc_drop(extraction, net_name(extraction, label), voltages), ""))
    return rows


def density_rows(extraction, wires_path, voltages, corner=DENSITY_CORNER):
    """Worst current over its limit on each DC net and on any other net of the wire table."""
    try:
        wires = read_wires(wires_path)
        if isinstance(voltages, Exception):
            raise voltages
        nets = {label: net_name(extraction, label) for label in DC_NETS}
        for wire in wires:
            if wire.net not in nets and wire.net not in nets.values():
                nets[wire.net] = extraction.net(wire.net).name
    except (SpiceError, OSError) as exc:
        reason = str(exc).splitlines()[0]
        return [Row(f"{label}_density_{corner}", budget=BUDGETS["density"], error=reason) for label in DC_NETS]

    rows = []
    for label, name in nets.items():
        def compute(label=label, name=name):
            chosen = [wire for wire in wires if wire.net in (label, name)]
            if not chosen:
                raise WiringError(f"no rows for {label} in {wires_path}")
            current_ma = 1e3 * net_current(extraction, name, voltages)
            ratio, wire = worst_density(chosen, current_ma)
            size = f"{wire.width_um:g} um" if wire.cuts is None else f"{wire.cuts} cuts"
            return ratio, f"{current_ma:.3g} mA x {wire.share:g} in {wire.layer} {size} ({wire.where})"
        measure(rows, f"{label}_density_{corner}", BUDGETS["density"], compute)
    return rows


def area_rows(gds):
    rows = []

    def compute():
        width, height = datasheet.core_size(gds)
        return width * height / 1e6, f"{width:.1f} x {height:.1f} um"

    measure(rows, "core_area_mm2", BUDGETS["area_mm2"], compute)
    return rows


def table(rows):
    width = max(len(row.name) for row in rows)
    lines = [f"{'figure':<{width + 2}} {'value':>10}  {'budget':<8}  {'result':<9}  {'contacts':>8}  {'count':>5}  note"]
    for row in rows:
        value = "-" if row.value is None else f"{row.value:.4g}"
        budget = "-" if row.budget is None else f"<= {row.budget:g}"
        contacts, cuts, note = "", "", row.error or row.note
        if row.contacts is not None:
            contacts, cuts = f"{row.contacts.ohms:.4f}", str(row.contacts.count())
            note += f"; {row.contacts.note()}" if row.contacts.cuts else ""
        elif row.contacts_error:
            contacts, cuts, note = "failed", "-", f"{note}; contacts: {row.contacts_error}"
        line = f"{row.name:<{width}} = {value:>10}  {budget:<8}  {row.verdict():<9}  {contacts:>8}  {cuts:>5}  {note}"
        lines.append(line.rstrip())
    return "\n".join(lines)


def figures(extraction, netlist, wires, gds=None, folder=FOLDER, unreduced=UNREDUCED):
    try:
        magic = read_unreduced(unreduced, extraction)
    except (SpiceError, OSError) as exc:
        magic = exc
    rows = resistance_rows(extraction, magic)
    voltages = {}
    for corner in CORNERS:
        try:
            voltages[corner] = core_voltages(extraction, operating_point(netlist, corner, folder))
        except (SpiceError, OSError) as exc:
            voltages[corner] = exc
        rows += drop_rows(extraction, voltages[corner], corner)
    rows += density_rows(extraction, wires, voltages[DENSITY_CORNER])
    if gds is not None:
        rows += area_rows(gds)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m notalo.wiring")
    parser.add_argument("--netlist", type=Path, default=kit.EXTRACTED_CORE)
    parser.add_argument("--wires", type=Path, default=WIRES)
    parser.add_argument("--gds", type=Path)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--unreduced", type=Path, default=UNREDUCED)
    args = parser.parse_args(argv)
    try:
        extraction = read(args.netlist)
    except SpiceError as exc:
        raise SystemExit(f"wiring: {exc}") from None
    rows = figures(extraction, args.netlist.resolve(), args.wires, args.gds, args.folder, args.unreduced)
    print(table(rows))
    failed = [row.name for row in rows if row.error or row.contacts_error]
    if failed:
        print(f"wiring: {len(failed)} figures could not be made", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
