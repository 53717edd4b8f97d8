import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from scipy.sparse import csgraph

from notalo import kit, wiring
from notalo.spice import SpiceError

COMMAND = "python -m notalo.wires"

# Nets that join the outside, with the transistor group that the series resistance runs to (None for every
# terminal). Each gives notalo_wires an outer port and an inner one, NAME_CORE, on the core's port.
# OUT1 and OUT2 are tanks: the inductor's current, Q times the signal, flows into the capacitors, most of
# which sit near the port, while M2 and M3 drive them as current sources. Their series resistance therefore
# runs to every terminal. Taken to M2's and M3's drains it put the whole tank behind their strip contacts.
SERIES = {"rfin": None, "lga": None, "gate": "M1", "src": "M1", "out1": None, "out2": None, "rfout": None}
PORTED = ("g2", "fg")  # RF ports of the core that join nothing outside

# The range shunts, each a chain from its port through C_R or C_R1, N1 or N3, the shunt resistors and N2
# or N4 to the switch. The range block's pins on OUT1 and OUT2 get nodes of their own in the split core,
# behind the port wires to the shunt's MIMs and the chain's wires, which in low gain carry the shunt current
# in series with it.
SHUNTS = {"out1": ("OUT1_RANGE", ("xrange_n3", "xrange_n4")), "out2": ("OUT2_RANGE", ("xrange_n1", "xrange_n2"))}

# The follower's output current runs from MF's sources along FS to C_OUT, in series with RFOUT's wires,
# so RFOUT's series resistance adds FS's wires between MF and C_OUT's plates. MT's drain on FS carries
# little of it at RF. Other inner nets keep their resistance out of the schematic view.
FOLDED = {"rfout": ("fs", "MF")}

# Nets inside the core, placed by their hierarchical names in notalo_wired: the inner RF nets of
# wiring.INNER, and the nets behind the range shunts' and the trim bank's MIMs. Magic's overlap capacitance
# beside those MIMs couples them to OUT1 and OUT2, and would detune both tanks if it were taken to ground.
# N2 and N4 sit behind C_R and C_R1 and the shunt resistors, so in high gain their wires (70 and 40 fF,
# mostly to VDD under the switches) load OUT2 and OUT1 as if they were on them.
INSIDE = {"x1": "X1", "fs": "FS", "xrange_n1": "N1", "xrange_n2": "N2", "xrange_n3": "N3", "xrange_n4": "N4",
          "xgain_b0": "B0", "xgain_b1": "B1", "xgain_b2": "B2"}

# Supply loops that M3, the bank and stage 1 close through, and the ground of the bias and the follower.
# Each group of terminals is a node of the split core in notalo_wired, picked by the device kind and its
# gate net (mos), the net at its other channel terminal (channel) or the net at its other end; the net's
# other terminals stay on its port node. MB's sources sit several millivolts above the VSS pin, which
# raises VB and with it M1's and MT's currents.
LOOPS = {
    "vdd": {"VDD_GAIN": [("mos", ("g2",))], "VDD_CVM": [("mim", ("mid",))]},
    "vss": {"VSS_GAIN": [("mos", ("trim0", "trim1", "trim2")), ("mim", ("out2",))],
            "VSS_CMID": [("mim", ("mid",))],
            "VSS_BIAS": [("mos", ("xbias_ra",)), ("channel", ("vb",))],
            "VSS_FOLLOWER": [("channel", ("xfollower_fs",))]},
    "mid": {"MID_INPUT": [("resistor", ("out1",)), ("mim", ("out1",))], "MID_GAIN": [("resistor", ("out2", "tap"))],
            "MID_CMID": [("mim", ("vss",))], "MID_CVM": [("mim", ("vdd",))]},
}
LOOP_CEILING = 1e6  # ohm, a loop branch above it is left open

# The extraction puts each coupling of a net in equal parts on a few of the net's nodes, and where several
# nodes are alike, as the plates of one MIM array are, it picks among them afresh on each run: two runs on
# one GDS put a quarter of MID's plate capacitance, 380 fF, on C_MID's plate or on C_VM's. Split nodes that
# a branch under JOINED joins (C_MID's and C_VM's plates on MID, 0.014 ohm; VDD's port and C_VM's plate,
# 0.007 ohm) are one node at RF, so a plate's share of them is pooled and divided by their device terminals.
JOINED = 0.1  # ohm

COUPLING_FLOOR = 1e-15  # smaller couplings go to ground at both ends
GROUND_PORT = "VSS"


def loop_ports():
    return [port for net, groups in LOOPS.items() for port in [net.upper(), *groups] if port != GROUND_PORT]


def shunt_ports():
    return [node for node, _ in SHUNTS.values()]


def ports():
    pairs = [port for name in SERIES for port in (name.upper(), f"{name.upper()}_CORE")]
    return (pairs + shunt_ports() + [name.upper() for name in PORTED] + list(INSIDE.values()) + loop_ports()
            + [GROUND_PORT])


@dataclass
class Series:
    net: str
    ohms: float
    terminals: str  # what the resistance runs to, such as "58 gates of M1"
    potentials: dict  # node: 0 at the port, 1 at the terminals


@dataclass
class Shunt:
    net: str
    node: str  # node of the split core
    ohms: float
    terminals: str


@dataclass
class Loop:
    net: str
    groups: dict  # node of the split core: number of terminals
    branches: list  # (node, node, ohms)
    shares: dict = field(default_factory=dict)  # node of the net's wires: {node of the split core: weight}
    joined: list = field(default_factory=list)  # ({node of the split core: device terminals}, ...) under JOINED


@dataclass
class Loads:
    series: list = field(default_factory=list)
    shunts: list = field(default_factory=list)
    loops: list = field(default_factory=list)
    ground: dict = field(default_factory=lambda: defaultdict(float))  # port: farads
    quiet: dict = field(default_factory=lambda: defaultdict(float))  # port: farads from unplaced nets
    coupling: dict = field(default_factory=lambda: defaultdict(float))  # (port, port): farads
    folded: float = 0.0  # couplings under the floor, counted once


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def joining(extraction, net, other):
    """Devices on a net that also have a terminal on another net."""
    return {device for device, _, _ in net.terminals
            if any(wiring.base(end) == other for _, end in extraction.devices[device].terminals())}


def touching(extraction, net, other):
    """Current-carrying terminals on a net of the devices that also have a terminal on another net."""
    devices = joining(extraction, net, other)
    return {node for device, role, node in net.terminals if role in wiring.CARRYING and device in devices}


def shunt_resistance(extraction, name):
    """Port to the range shunt's MIMs, then along each net of its chain from the devices of the net before
    to those of the net after, the last ending at the switch."""
    node, chain = SHUNTS[name]
    net = extraction.net(name)
    start = touching(extraction, net, chain[0])
    if not start:
        raise wiring.WiringError(f"{extraction.where}: no device joins {name} to {chain[0]}")
    ohms = wiring.resistance(net, {net.port}, start)
    previous = name
    for number, link in enumerate(chain):
        inner = extraction.net(link)
        ends = (touching(extraction, inner, chain[number + 1]) if number + 1 < len(chain)
                else {terminal for device, role, terminal in inner.terminals if role in ("drain", "source")
                      and extraction.devices[device].kind == "mos"})
        begins = touching(extraction, inner, previous)
        if not begins or not ends:
            raise wiring.WiringError(f"{extraction.where}: the range shunt breaks on {link}")
        ohms += wiring.resistance(inner, begins, ends)
        previous = link
    nets = " and ".join(link.split("_")[-1].upper() for link in chain)
    return Shunt(net.name, node, ohms, f"{plural(len(start), 'terminal')} of the range shunt, with {nets} to its switch")


def series_resistance(extraction, name, label):
    net = extraction.net(name)
    terminals = wiring.port_terminals(extraction, name, label)
    if name in SHUNTS:
        shunt = joining(extraction, net, SHUNTS[name][1][0])
        terminals = {node for device, role, node in net.terminals if role in wiring.CARRYING and device not in shunt}
    ohms, potentials = wiring.potentials(net, {net.port}, terminals)
    count = len(terminals)
    if label is None:
        what = plural(count, "terminal")
    elif wiring.GROUPS[label][1] == net.name:
        what = f"{plural(count, 'gate')} of {label}"
    else:
        what = f"{plural(count, 'terminal')} of {label}"
    if name in FOLDED:
        inner, source = FOLDED[name]
        folded = folded_resistance(extraction, net.name, inner, source)
        ohms += folded
        what += f", and {folded:.4g} ohm of {inner.upper()} from {source}"
    return Series(net.name, ohms, what, potentials)


def folded_resistance(extraction, name, inner, source):
    """Resistance of an inner net between a transistor group's channel terminals and the plates of the
    devices that also join the named net."""
    net = extraction.net(wiring.inner_net(extraction, inner))
    sources = net.carrying(extraction.group(source))
    ends = touching(extraction, net, name)
    if not sources or not ends:
        raise wiring.WiringError(f"{extraction.where}: {net.name} joins no {source} or no device on {name}")
    return wiring.resistance(net, sources, ends)


def loop_terminals(extraction, name, selectors):
    """Current-carrying terminals on a net of the devices that the selectors pick."""
    found = set()
    for device, role, node in extraction.net(name).terminals:
        part = extraction.devices[device]
        if role not in wiring.CARRYING:
            continue
        for kind, nets in selectors:
            if part.kind != ("mos" if kind == "channel" else kind):
                continue
            if kind == "mos":
                ends = {wiring.base(part.node("gate"))}
            elif kind == "channel":
                ends = {wiring.base(part.node("source" if role == "drain" else "drain"))}
            else:
                ends = {wiring.base(other) for other_role, other in part.terminals()
                        if other_role in wiring.CARRYING and wiring.base(other) != name}
            if ends & set(nets):
                found.add(node)
    return found


def supply_loop(extraction, name):
    """The resistive network between a supply net's port and its groups of LOOPS, reduced to one branch
    between each pair."""
    net = extraction.net(name)
    if net.port is None:
        raise wiring.WiringError(f"{extraction.where}: net {name} has no port")
    groups = {net.port.upper(): {net.port}}
    for group, selectors in LOOPS[name].items():
        found = loop_terminals(extraction, name, selectors)
        if not found:
            raise wiring.WiringError(f"{extraction.where}: no terminal on {name} for {group}")
        if net.port in found:
            raise wiring.WiringError(f"{extraction.where}: the port node of {name} is a terminal of {group}")
        groups[group] = found
    matrix, weights = wiring.reduced(net, list(groups.values()), shares=True)
    names = list(groups)
    branches = []
    for i in range(len(names)):
        for j in range(i + 1, len(names)):
            if -matrix[i, j] > 1 / LOOP_CEILING:
                branches.append((names[i], names[j], float(-1 / matrix[i, j])))
    devices = {group: sum(1 for _, role, node in net.terminals if role in wiring.CARRYING and node in nodes)
               for group, nodes in groups.items()}
    joined = [{group: devices[group] for group in cluster} for cluster in joined_groups(names, matrix)]
    shares = {node: pooled({names[i]: float(weight) for i, weight in enumerate(row) if weight > 0}, joined)
              for node, row in weights.items()}
    return Loop(name, {group: len(nodes) for group, nodes in groups.items()}, branches, shares, joined)


def joined_groups(names, matrix):
    """The sets of two or more groups that branches under JOINED join, from the loop's reduced conductance
    matrix, in the loop's order."""
    _, labels = csgraph.connected_components(-matrix > 1 / JOINED, directed=False)
    clusters = {}
    for name, label in zip(names, labels):
        clusters.setdefault(label, []).append(name)
    return [cluster for cluster in clusters.values() if len(cluster) > 1]


def pooled(share, joined):
    """{group: weight} of a plate, with the weight on each set of joined groups divided among them by their
    device terminals. Only the port's group can have none, and a set holds at least one other."""
    found = dict(share)
    for cluster in joined:
        total = sum(found.pop(group, 0.0) for group in cluster)
        count = sum(cluster.values())
        for group, terminals in cluster.items():
            if total > 0 and terminals:
                found[group] = total * terminals / count
    return found


def placed_nets(extraction):
    """{extraction net: Series, or the notalo_wires port of a net without one}."""
    placed = {}
    for name, label in SERIES.items():
        placed[extraction.net(name).name] = series_resistance(extraction, name, label)
    for name in PORTED:
        placed[extraction.net(name).name] = name.upper()
    for name, port in INSIDE.items():
        found = wiring.inner_net(extraction, name) if name in wiring.INNER else extraction.net(name).name
        if found in placed:
            raise wiring.WiringError(f"{extraction.where}: net {found} placed twice")
        placed[found] = port
    return placed


def split(placed, node, element, where):
    """{port: share} of a capacitor plate on a placed net; a series net's share goes by the plate's potential."""
    place = placed[wiring.base(node)]
    if isinstance(place, str):
        return {place: 1.0}
    if node not in place.potentials:
        raise wiring.WiringError(f"{where}: {element} sits on {node}, which the wires of {place.net} do not reach")
    inner = place.potentials[node]
    return {place.net.upper(): 1.0 - inner, f"{place.net.upper()}_CORE": inner}


def loads(extraction, floor=COUPLING_FLOOR):
    where = extraction.where
    if not extraction.capacitors:
        raise wiring.WiringError(f"{where}: no capacitors extracted")
    placed = placed_nets(extraction)
    found = Loads(series=[place for place in placed.values() if isinstance(place, Series)],
                  shunts=[shunt_resistance(extraction, name) for name in SHUNTS],
                  loops=[supply_loop(extraction, name) for name in LOOPS])
    loops = {loop.net: loop for loop in found.loops}

    def plate(node, element):
        """{port: share} of a capacitor plate, or None on a net that is not placed."""
        net = wiring.base(node)
        if net in loops:
            if node not in loops[net].shares:
                raise wiring.WiringError(f"{where}: {element} sits on {node}, which the wires of {net} do not join")
            return loops[net].shares[node]
        if net in placed:
            return split(placed, node, element, where)
        return None

    for element, first, second, farads in extraction.capacitors:
        if farads < 0:
            raise wiring.WiringError(f"{where}: {element} has a negative value")
        if wiring.base(first) == wiring.base(second):
            continue
        ends = [plate(first, element), plate(second, element)]
        if ends[0] is None and ends[1] is None:
            continue
        if None in ends:
            here = ends[0] or ends[1]
            for port, share in here.items():
                found.ground[port] += farads * share
                found.quiet[port] += farads * share
            continue
        for port_a, share_a in ends[0].items():
            for port_b, share_b in ends[1].items():
                found.coupling[tuple(sorted((port_a, port_b)))] += farads * share_a * share_b

    # capacitance to the ground port, and small couplings to ground at both ends
    for pair, farads in list(found.coupling.items()):
        if GROUND_PORT in pair:
            del found.coupling[pair]
            found.ground[pair[0] if pair[1] == GROUND_PORT else pair[1]] += farads
        elif farads < floor:
            del found.coupling[pair]
            found.folded += farads
            for port in pair:
                found.ground[port] += farads
    found.ground.pop(GROUND_PORT, None)
    found.quiet.pop(GROUND_PORT, None)
    return found


# OUTPUT

def femto(farads):
    return f"{farads * 1e15:.4g}f"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(kit.ROOT)) if path.is_relative_to(kit.ROOT) else str(path)


def subcircuit(found, netlist):
    names = ports()
    lines = [
        f"* Generated by `{COMMAND} --netlist {shown(netlist)}` from the RC extraction of the drawn core",
        f".subckt {kit.WIRES} {' '.join(names[:14])}",
        *(f"+ {' '.join(names[start:start + 14])}" for start in range(14, len(names), 14)),
        "",
        "* SERIES RESISTANCE",
        "* Port node to the device terminals named, from the net's resistor network with the terminals shorted.",
        "* A port node on a terminal gives a zero-volt source.",
    ]
    for series in found.series:
        outer, inner = series.net.upper(), f"{series.net.upper()}_CORE"
        if series.ohms > 0:
            lines.append(f"r{series.net} {outer} {inner} {series.ohms:.4g}  $ to {series.terminals}")
        else:
            lines.append(f"v{series.net} {outer} {inner} 0  $ port node among {series.terminals}")
    for shunt in found.shunts:
        lines.append(f"r{shunt.node.lower()} {shunt.net.upper()} {shunt.node} {shunt.ohms:.4g}  $ to {shunt.terminals}")

    lines += [
        "",
        "* SUPPLY LOOPS",
        "* The wires of VDD, VSS and MID between the port and each group of terminals that the split core",
        "* gives a node of its own, every other node eliminated, as one resistor a pair.",
    ]
    for loop in found.loops:
        groups = ", ".join(f"{group} {plural(count, 'terminal')}" for group, count in loop.groups.items())
        lines.append(f"* {loop.net.upper()}: {groups}")
        for cluster in loop.joined:
            terminals = " and ".join(f"{group} {count}" for group, count in cluster.items())
            lines.append(f"* joined under {JOINED:g} ohm, plates shared by device terminals: {terminals}")
        for first, second, ohms in loop.branches:
            lines.append(f"r{first.lower()}_{second.lower()} {first} {second} {ohms:.4g}")

    lines += [
        "",
        "* CAPACITANCE TO GROUND",
        "* Every extracted capacitor of the net to VSS's port node and to the nets not placed here (bias,",
        "* control and supply decoupling), with couplings under "
        f"{femto(COUPLING_FLOOR)} ({femto(found.folded)} in all). A plate on VDD,",
        "* VSS or MID is shared among that net's port and split nodes by its potential with each of them at 1",
        "* and the others at 0, and its share of split nodes joined under "
        f"{JOINED:g} ohm is divided among them by their device",
        "* terminals, since the extraction picks which of such nodes carry a net's capacitance afresh on each run.",
        "* Devices, MIMs among them, are in the cells. Magic's metal3-to-metal4 overlap beside each MIM is an",
        "* extracted capacitor and is kept. On a net with a series resistor, each capacitor is shared between",
        "* the port and the core side by its node's place along the wire.",
    ]
    for port in names:
        if found.ground.get(port, 0.0) > 0:
            note = f"  $ {femto(found.quiet[port])} of it to unplaced nets" if found.quiet.get(port) else ""
            lines.append(f"c{port.lower()} {port} {GROUND_PORT} {femto(found.ground[port])}{note}")

    lines += ["", "* COUPLING"]
    order = {port: number for number, port in enumerate(names)}
    for pair in sorted(found.coupling, key=lambda pair: (order[pair[0]], order[pair[1]])):
        first, second = sorted(pair, key=order.get)
        lines.append(f"c{first.lower()}_{second.lower()} {first} {second} {femto(found.coupling[pair])}")
    lines += [f".ends {kit.WIRES}", ""]
    return "\n".join(lines)


def summary(found):
    rows = [f"{series.net}: {series.ohms:.3g} ohm to {series.terminals}" for series in found.series]
    rows += [f"{shunt.node}: {shunt.ohms:.3g} ohm to {shunt.terminals}" for shunt in found.shunts]
    rows += [f"{first}-{second}: {ohms:.3g} ohm" for loop in found.loops for first, second, ohms in loop.branches]
    rows += [f"{port}: {found.ground[port] * 1e15:.1f} fF to ground" for port in ports() if found.ground.get(port)]
    rows += [f"{first}-{second}: {farads * 1e15:.1f} fF" for (first, second), farads in
             sorted(found.coupling.items(), key=lambda item: -item[1])]
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--netlist", type=Path, default=kit.EXTRACTED_CORE)
    parser.add_argument("--out", type=Path, default=kit.cell_file(kit.WIRES))
    args = parser.parse_args(argv)
    try:
        found = loads(wiring.read(args.netlist))
    except SpiceError as exc:
        raise SystemExit(f"wires: {exc}") from None
    args.out.write_text(subcircuit(found, args.netlist))
    print(summary(found))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
