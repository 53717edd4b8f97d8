import argparse
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from notalo import kit, lna, sparams, spice

SOURCE = kit.ROOT / "model" / "notalo.va"
MODULE = "notalo_model"
GRID = (2.2e9, 2.7e9, 26)  # block runs, 20 MHz steps with 2.44 GHz on the grid
STATES = [(gmode, code) for gmode in (1, 0) for code in range(8)]
BASE_STATE = (1, lna.UNTRIMMED)
BANK_CODES = (0, 1, 2, 4)
PRIOR = 1e-3  # weight of the linear fit's values in the port fit
REFINE_STEPS = 30
SWEEP_V = 0.1  # DC sweeps for the cubic terms, either side of the operating point
SWEEP_STEP_V = 0.005

# Core nets held at their operating voltages in the block runs; the inductors join them in the IP
PORTS = ["RFIN", "LGA", "GATE", "SRC", "OUT1", "G2", "OUT2", "FG", "RFOUT", "MID", "VDD"]
# Nets inside the core, probed: (block instance, net), the block None for the core's own nets
INNER = {
    "CASG": (None, "casg"),
    "X1": ("xinput", "x1"),
    "FS": ("xfollower", "fs"),
    "B0": ("xgain", "b0"),
    "B1": ("xgain", "b1"),
    "B2": ("xgain", "b2"),
    "N1": ("xrange", "n1"),
    "N2": ("xrange", "n2"),
    "N3": ("xrange", "n3"),
    "N4": ("xrange", "n4"),
}
NODES = PORTS + list(INNER)
INDUCTORS = {"lg": ("LGA", "GATE"), "ls": ("SRC", "VSS"), "l1": ("OUT1", "MID"), "l2": ("OUT2", "MID")}
FOLLOWER_DEVICE = "xmf"  # the follower transistor, copied for its DC sweep


@dataclass(frozen=True)
class Element:
    """A branch of the model: an admittance g + jwc from a to b, or a transconductance controlled by
    V(control) into a and out of b. state = (pin, level) for the branches that a control pin switches."""
    name: str
    a: str
    b: str
    control: tuple = None
    state: tuple = None

    @property
    def params(self):
        if self.control:
            return (f"gm_{self.name}", f"cm_{self.name}")
        return (f"g_{self.name}", f"c_{self.name}")


def switched(name, a, b, pin, on_level):
    return [Element(f"{name}_on", a, b, state=(pin, on_level)),
            Element(f"{name}_off", a, b, state=(pin, 1 - on_level))]


ELEMENTS = [
    # INPUT NETWORK
    Element("cin", "RFIN", "LGA"),
    Element("pad", "RFIN", "0"),
    Element("lga", "LGA", "0"),
    Element("gs1", "GATE", "SRC"),
    Element("gate", "GATE", "0"),
    Element("gate_out1", "GATE", "OUT1"),
    Element("src", "SRC", "0"),
    Element("m1", "X1", "SRC", control=("GATE", "SRC")),
    Element("ds1", "X1", "SRC"),
    Element("x1", "X1", "0"),
    Element("m2", "OUT1", "X1", control=("CASG", "X1")),
    Element("ds2", "OUT1", "X1"),
    Element("gs2", "CASG", "X1"),
    Element("gd2", "CASG", "OUT1"),
    Element("casg", "CASG", "0"),
    # STAGE 1 LOAD
    Element("r1", "OUT1", "MID"),
    Element("out1", "OUT1", "0"),
    Element("out1_vdd", "OUT1", "VDD"),
    # GAIN STAGE
    Element("cc2", "OUT1", "G2"),
    Element("g2", "G2", "0"),
    Element("gs3", "G2", "VDD"),
    Element("gd3", "G2", "OUT2"),
    Element("m3", "VDD", "OUT2", control=("VDD", "G2")),
    Element("ds3", "OUT2", "VDD"),
    Element("t2", "OUT2", "MID"),
    Element("out2", "OUT2", "0"),
    # TRIM BANK
    Element("cb0", "OUT2", "B0"),
    *switched("sw0", "B0", "0", "trim0", 1),
    Element("cb1", "OUT2", "B1"),
    *switched("sw1", "B1", "0", "trim1", 1),
    Element("cb2", "OUT2", "B2"),
    *switched("sw2", "B2", "0", "trim2", 1),
    Element("b01", "B0", "B1"),  # interleaved units
    Element("b02", "B0", "B2"),
    Element("b12", "B1", "B2"),
    # RANGE SHUNTS
    Element("cr", "OUT2", "N1"),
    Element("n1", "N1", "0"),
    Element("rr", "N1", "N2"),
    *switched("swr", "N2", "VDD", "gmode", 0),
    Element("cs1", "OUT1", "N3"),
    Element("n3", "N3", "0"),
    Element("rs1", "N3", "N4"),
    *switched("sws", "N4", "VDD", "gmode", 0),
    # FOLLOWER
    Element("cf", "OUT2", "FG"),
    Element("fg", "FG", "VDD"),
    Element("fg_vss", "FG", "0"),
    Element("mf", "VDD", "FS", control=("FG", "FS")),
    Element("gsf", "FG", "FS"),
    Element("dsf", "VDD", "FS"),
    Element("fs", "FS", "0"),
    Element("cout", "FS", "RFOUT"),
    Element("rfout", "RFOUT", "0"),
    Element("fg_rfout", "FG", "RFOUT"),
    # MID AND SUPPLY
    Element("mid", "MID", "0"),
    Element("vm", "MID", "VDD"),
    Element("vdd", "VDD", "0"),
]


class ModelError(RuntimeError):
    """The block runs or the fit cannot give a model."""


def state_levels(gmode, code):
    return {"gmode": gmode, "trim0": code & 1, "trim1": (code >> 1) & 1, "trim2": (code >> 2) & 1}


def present(element, state):
    return element.state is None or state_levels(*state)[element.state[0]] == element.state[1]


# BLOCK RUNS

@dataclass
class Run:
    """One small-signal block run: the state, the driven port, and every node's voltage and current."""
    state: tuple
    drive: str
    freq: np.ndarray
    volts: dict
    amps: dict  # port currents into the core; inner nodes carry none


def inner_paths(netlist):
    """Probe names of the inner nets, on an extracted core (flat, nets named block_net) or a schematic one."""
    cells = spice.subcircuits(netlist)
    if kit.CORE not in cells:
        raise ModelError(f"the netlist defines no {kit.CORE}")
    hierarchical = any(line.split()[0].lower().startswith("x") and line.split()[-1].lower() == "notalo_input"
                       for line in cells[kit.CORE])
    paths = {}
    for node, (block, net) in INNER.items():
        if block is None:
            paths[node] = f"xcore.{net}"
        else:
            paths[node] = f"xcore.{block}.{net}" if hierarchical else f"xcore.{block}_{net}"
    return paths


def run_tags():
    tags = [(BASE_STATE, port) for port in PORTS]
    tags += [(state, port) for state in STATES for port in ("OUT2", "OUT1") if state != BASE_STATE]
    return tags


def bank_tags():
    """The block runs that give the bank's weights: OUT2 driven in high gain at codes 0, 1, 2 and 4."""
    return [((1, code), "OUT2") for code in BANK_CODES]


def tag_name(state, drive):
    return f"block_g{state[0]}_t{state[1]}_{drive.lower()}"


def op_probes(setup):
    probes = {port: f"v(xdut.{port.lower()})" for port in PORTS if port not in ("RFIN", "RFOUT", "VDD")}
    probes.update(RFIN="v(rfin)", RFOUT="v(rfout)", VDD="v(vdd)", IREF="v(iref)",
                  FS=f"v(xdut.{inner_paths(setup.netlist)['FS']})")
    return probes


def transistor_run(setup, name="transistors"):
    """One run of the whole circuit, transistors and inductors: the operating point at the base state, then
    S21 over the band in every state. Returns the operating point, the grid and {state: S21}."""
    probes = op_probes(setup)
    control = ["op", "write op.raw " + " ".join(probes.values()) + " i(vsupply)"]
    freq, curves = s21_states(setup, name, control)
    return read_operating_point(setup.folder / "op.raw", probes), freq, curves


def operating_point(setup):
    """Whole circuit, transistors and inductors, at the base state: the voltage of every held net."""
    probes = op_probes(setup)
    control = ["op", "write op.raw " + " ".join(probes.values()) + " i(vsupply)"]
    lna.stepped(lna.simulate(setup, lna.deck(setup, "operating point", lna.base_params(*BASE_STATE), lna.AC_SOURCE,
                                             control, options=lna.SESSION_OPTIONS), "op"), setup.folder / "op")
    return read_operating_point(setup.folder / "op.raw", probes)


def read_operating_point(path, probes):
    vectors = spice.read_raw(path)
    values = {}
    for node, probe in probes.items():
        if probe not in vectors:
            raise ModelError(f"operating point: no vector {probe}")
        values[node] = float(np.real(vectors[probe][0]))
    if "i(vsupply)" not in vectors:
        raise ModelError("operating point: no supply current")
    values["IDD"] = -float(np.real(vectors["i(vsupply)"][0]))
    # A failed operating point turns into a transient one without a word, so its result is checked
    if not 0 < values["IDD"] < 0.05 or not 0.3 < values["MID"] < values["VDD"]:
        raise ModelError(f"operating point is not the amplifier's: MID {values['MID']:.3f} V, "
                         f"supply {values['IDD'] * 1e3:.2f} mA")
    return values


def top_inductors(netlist):
    """{name: (value, nets)} of the IP's lumped inductors, read from its top cell."""
    cells = spice.subcircuits(netlist)
    if kit.TOP not in cells:
        raise ModelError(f"the netlist defines no {kit.TOP}")
    found = {}
    for line in cells[kit.TOP]:
        words = line.split()
        if words[0].lower().startswith("x") and kit.INDUCTOR in (word.lower() for word in words):
            name = words[0].lower()[1:]
            value = dict(word.split("=", 1) for word in words if "=" in word)
            found[name] = (value["l"], (words[1].upper(), words[2].upper()))
    if {name: nets for name, (_, nets) in found.items()} != INDUCTORS:
        raise ModelError(f"the top cell's inductors {sorted(found)} do not join the nets that the model assumes")
    return {name: value for name, (value, _) in found.items()}


def follower_device(netlist):
    """Kit device and instance parameters of the follower transistor, from its block."""
    # The drawn core is flat, so its geometry comes from the block's schematic, which LVS matches
    cells = spice.subcircuits(netlist)
    if "notalo_follower" not in cells:
        cells = spice.subcircuits(kit.cell_file("notalo_follower").read_text())
    lines = cells.get("notalo_follower")
    for line in lines or []:
        words = line.split("$")[0].split()
        if words and words[0].lower() == FOLLOWER_DEVICE:
            return words[5], " ".join(word for word in words[6:] if "=" in word)
    raise ModelError(f"no {FOLLOWER_DEVICE} in notalo_follower")


# With every port net held, Newton's direct attempt converges, and each point of a DC sweep starts from
# the last one. Going straight to a stepping method would find the whole operating point again at every
# point of a sweep (70 s against 19 s a sweep at tt).
BLOCK_OPTIONS = (".option klu",)


def block_deck(setup, op, tags=None):
    """The core alone, each signal net held at its operating voltage, driven one net at a time. Given
    tags, only those block runs, without the inductors' runs and the DC sweeps."""
    probes = " ".join(f"v({path})" for path in inner_paths(setup.netlist).values())
    currents = " ".join(f"i(vh_{port.lower()})" for port in PORTS)
    inductors = top_inductors(setup.netlist)
    device, geometry = follower_device(setup.netlist)
    full = tags is None
    lines = [
        "Notalo block runs",
        setup.header,
        setup.netlist,
        *BLOCK_OPTIONS,
        ".param " + " ".join(f"{name}={value}" for name, value in lna.base_params(*BASE_STATE).items()),
        "xcore RFIN RFOUT IREF GMODE TRIM0 TRIM1 TRIM2 VDD 0 LGA GATE SRC OUT1 G2 OUT2 FG MID notalo_core",
        *(f"vh_{port.lower()} {port} 0 dc {op[port]:.9g} ac 0" for port in PORTS),
        lna.harness_sections("REFERENCE CURRENT FROM VDD", "CONTROL PINS THROUGH 1 KOHM"),
        "* the harness's port sources, idle here, so that its state lines apply unchanged",
        "vport1 PORT1 0 dc 0 ac 0",
        "vport2 PORT2 0 dc 0 ac 0",
        "* INDUCTORS ALONE",
        *(f"xind_{name} IND_{name.upper()} 0 {kit.INDUCTOR} l={value}\nvind_{name} IND_{name.upper()} 0 dc 0 ac 1"
          for name, value in inductors.items()),
        "* FOLLOWER DEVICE AT ITS OPERATING POINT",
        f"xmf_copy MF_D MF_G MF_S 0 {device} {geometry}",
        f"vmf_d MF_D 0 dc {op['VDD']:.9g}",
        f"vmf_g MF_G 0 dc {op['FG']:.9g}",
        f"vmf_s MF_S 0 dc {op['FS']:.9g}",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
    ]
    # States and drives move by alter on the sources, since a reset would read the RC netlist again
    vdd, driven = lna.supply(setup), None
    for state, drive in run_tags() if full else tags:
        lines += lna.harness_state(vdd, state[1], state[0], 0)
        if driven != drive:
            lines += [f"alter vh_{driven.lower()} acmag = 0"] if driven else []
            lines += [f"alter vh_{drive.lower()} acmag = 1"]
            driven = drive
        lines += lna.sweep_lines(f"ac lin {GRID[2]} {GRID[0]:.6g} {GRID[1]:.6g}",
                                 f"write {tag_name(state, drive)}.raw {currents} {probes}")
    if not full:
        return "\n".join(lines + [".endc", ".end", ""])
    lines += [f"write inductors.raw " + " ".join(f"i(vind_{name})" for name in inductors)]
    lines += lna.harness_state(vdd, BASE_STATE[1], BASE_STATE[0], 0) + [f"alter vh_{driven.lower()} acmag = 0"]
    cascode = inner_paths(setup.netlist)["X1"]
    for name, (source, held, *_) in SWEEPS.items():
        centre = op[held]
        lines += [f"dc {source} {centre - SWEEP_V:.6g} {centre + SWEEP_V:.6g} {SWEEP_STEP_V:g}",
                  f"write dc_{name}.raw i(vh_src) i(vh_out2) i(vmf_d) v({cascode})"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_runs(folder, netlist, tags=None):
    """Every block run of a folder, or those of the tags; a missing or garbled run raises."""
    folder = Path(folder)
    runs = []
    probes = {node: f"v({path})".lower() for node, path in inner_paths(netlist).items()}
    for state, drive in run_tags() if tags is None else tags:
        vectors = spice.read_raw(folder / f"{tag_name(state, drive)}.raw")
        freq = np.real(vectors["frequency"])
        volts = {port: np.full(freq.shape, 1.0 if port == drive else 0.0, complex) for port in PORTS}
        amps = {}
        for port in PORTS:
            name = f"i(vh_{port.lower()})"
            if name not in vectors:
                raise ModelError(f"{tag_name(state, drive)}: no vector {name}")
            amps[port] = -vectors[name]  # ngspice counts a source's current into its plus node
        for node, probe in probes.items():
            if probe not in vectors:
                raise ModelError(f"{tag_name(state, drive)}: no vector {probe}")
            volts[node] = vectors[probe]
        runs.append(Run(state, drive, freq, volts, amps))
    grids = {tuple(run.freq) for run in runs}
    if len(grids) != 1:
        raise ModelError("block runs differ in their frequency grids")
    return runs


# FIT

def stamps(element, volts):
    """{node: factor} with the current that the element draws out of each node per unit of its value."""
    if element.control:
        plus, minus = element.control
        drive = volts[plus] - (0 if minus == "0" else volts[minus])
        result = {element.a: drive, element.b: -drive}
    else:
        across = (0 if element.a == "0" else volts[element.a]) - (0 if element.b == "0" else volts[element.b])
        result = {element.a: across, element.b: -across}
    result.pop("0", None)
    return result


def fit_elements(runs, elements=ELEMENTS, nodes=NODES):
    """Least-squares conductance and capacitance of every element from the block runs.

    Each run gives, at each frequency and node, one complex equation: the current that the elements
    draw from the node equals the port current, or zero at an inner node. The equations are linear in
    the elements' values, so one weighted least-squares solve returns them all."""
    if not runs:
        raise ModelError("no block runs")
    columns = [(element, kind) for element in elements for kind in ("g", "c")]
    index = {node: position for position, node in enumerate(nodes)}

    blocks, targets, row_nodes = [], [], []
    for run in runs:
        omega = 2 * np.pi * run.freq
        matrix = np.zeros((len(nodes), len(run.freq), len(columns)), complex)
        for column, (element, kind) in enumerate(columns):
            if not present(element, run.state):
                continue
            for node, factor in stamps(element, run.volts).items():
                matrix[index[node], :, column] = factor * (1 if kind == "g" else 1j * omega)
        target = np.array([run.amps.get(node, np.zeros(run.freq.shape)) for node in nodes])
        blocks.append(matrix.reshape(-1, len(columns)))
        targets.append(target.reshape(-1))
        row_nodes += [node for node in nodes for _ in run.freq]
    matrix = np.concatenate(blocks)
    target = np.concatenate(targets)
    row_nodes = np.array(row_nodes)

    empty = [f"{element.name} ({kind})" for column, (element, kind) in enumerate(columns)
             if not np.any(matrix[:, column])]
    if empty:
        raise ModelError(f"the block runs hold nothing on {', '.join(empty)}")
    if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(target))):
        raise ModelError("the block runs hold non-finite values")

    # Rows are weighted by the size of the currents at their node, so that the small gate and G2 currents
    # count as much as the supply's.
    weights = np.ones(len(target))
    for _ in range(2):
        values = solve(matrix * weights[:, None], target * weights)
        terms = np.abs(matrix * values[None, :])
        for node in nodes:
            rows = row_nodes == node
            scale = np.sqrt(np.mean(np.max(terms[rows], axis=1) ** 2))
            if not scale > 0:
                raise ModelError(f"node {node} carries no current in any block run")
            weights[rows] = 1 / scale
    residual = (matrix @ values - target) * weights
    spread = {node: float(np.sqrt(np.mean(np.abs(residual[row_nodes == node]) ** 2))) for node in nodes}

    params = {}
    for (element, kind), value in zip(columns, values):
        name = element.params[0 if kind == "g" else 1]
        params[name] = float(value)
    return params, spread


def solve(matrix, target):
    stacked = np.concatenate([matrix.real, matrix.imag])
    right = np.concatenate([target.real, target.imag])
    norms = np.linalg.norm(stacked, axis=0)
    values, _, rank, _ = np.linalg.lstsq(stacked / norms, right, rcond=None)
    if rank < stacked.shape[1]:
        raise ModelError(f"the block runs cannot separate the elements (rank {rank} of {stacked.shape[1]})")
    return values / norms


def network(elements, nodes):
    """Each element's entries in the node admittance matrix: (row, column, sign)."""
    index = {node: position for position, node in enumerate(nodes)}
    entries = []
    for element in elements:
        if element.control:
            plus, minus = element.control
            pairs = [(element.a, plus, 1), (element.a, minus, -1), (element.b, plus, -1), (element.b, minus, 1)]
        else:
            pairs = [(element.a, element.a, 1), (element.b, element.b, 1), (element.a, element.b, -1),
                     (element.b, element.a, -1)]
        entries.append([(index[row], index[col], sign) for row, col, sign in pairs if "0" not in (row, col)])
    return entries


def port_admittance(values, runs, elements, nodes, entries, slopes=True):
    """Port admittance matrix of the element network at each run's state and frequency, with the
    inner nodes eliminated, and its derivative against every element value."""
    ports = [position for position, node in enumerate(nodes) if node in PORTS]
    inner = [position for position, node in enumerate(nodes) if node not in PORTS]
    states = sorted({run.state for run in runs})
    omega = 2 * np.pi * runs[0].freq
    result = {}
    for state in states:
        matrix = np.zeros((omega.size, len(nodes), len(nodes)), complex)
        live = [present(element, state) for element in elements]
        for number, element in enumerate(elements):
            if not live[number]:
                continue
            admittance = values[2 * number] + 1j * omega * values[2 * number + 1]
            for row, col, sign in entries[number]:
                matrix[:, row, col] += sign * admittance
        # Y = L A R with L = [1, -A_pn A_nn^-1] and R = [1; -A_nn^-1 A_np], and dY = L dA R
        inner_block = matrix[:, inner][:, :, inner]
        into = np.linalg.solve(inner_block, matrix[:, inner][:, :, ports])
        out_of = np.swapaxes(np.linalg.solve(np.swapaxes(inner_block, 1, 2),
                                             np.swapaxes(matrix[:, ports][:, :, inner], 1, 2)), 1, 2)
        left = np.zeros((omega.size, len(ports), len(nodes)), complex)
        left[:, :, ports] = np.eye(len(ports))
        left[:, :, inner] = -out_of
        right = np.zeros((omega.size, len(nodes), len(ports)), complex)
        right[:, ports, :] = np.eye(len(ports))
        right[:, inner, :] = -into
        reduced = np.einsum("fpi,fij,fjq->fpq", left, matrix, right)
        if not slopes:
            result[state] = (reduced, None)
            continue
        derivative = np.zeros((2 * len(elements), omega.size, len(ports), len(ports)), complex)
        for number in range(len(elements)):
            if not live[number]:
                continue
            for row, col, sign in entries[number]:
                outer = sign * left[:, :, row, None] * right[:, None, col, :]
                derivative[2 * number] += outer
                derivative[2 * number + 1] += 1j * omega[:, None, None] * outer
        result[state] = (reduced, derivative)
    return result


def thinned(run, step):
    keep = slice(None, None, step)
    return Run(run.state, run.drive, run.freq[keep], {node: value[keep] for node, value in run.volts.items()},
               {node: value[keep] for node, value in run.amps.items()})


def refine(params, runs, elements=ELEMENTS, nodes=NODES):
    """Element values moved from the linear fit to the least error in the port admittances of every
    block run, each entry taken relative to the admittances of its two ports."""
    from scipy.optimize import least_squares

    runs = [thinned(run, 2) for run in runs]  # every other frequency halves the time and loses nothing
    entries = network(elements, nodes)
    start = np.array([params[name] for element in elements for name in element.params])
    scale = np.where(start != 0, start, 1.0)
    port = {name: position for position, name in enumerate(PORTS)}
    base = [run for run in runs if run.state == BASE_STATE]
    self_admittance = {name: np.abs(next(run for run in base if run.drive == name).amps[name]) for name in PORTS}

    def evaluate(x, slopes):
        admittance = port_admittance(x * scale, runs, elements, nodes, entries, slopes)
        residuals, rows = [], []
        for run in runs:
            reduced, derivative = admittance[run.state]
            column = port[run.drive]
            norm = np.sqrt(np.array([self_admittance[name] for name in PORTS]) * self_admittance[run.drive]).T
            measured = np.array([run.amps[name] for name in PORTS]).T
            error = (reduced[:, :, column] - measured) / norm
            residuals += [error.real.ravel(), error.imag.ravel()]
            if slopes:
                slope = derivative[:, :, :, column] / norm[None]
                rows += [slope.real.reshape(len(x), -1).T, slope.imag.reshape(len(x), -1).T]
        # a weak pull towards the linear fit keeps elements that the ports cannot see where it put them
        residuals.append(PRIOR * (x - 1))
        if not slopes:
            return np.concatenate(residuals)
        rows.append(np.diag(PRIOR / scale))
        return np.concatenate(rows) * scale[None, :]

    solution = least_squares(lambda x: evaluate(x, False), np.ones_like(start),
                             jac=lambda x: evaluate(x, True), method="lm", max_nfev=REFINE_STEPS)
    if solution.status < 0 or not np.all(np.isfinite(solution.x)):
        raise ModelError(f"the port fit did not converge: {solution.message}")
    values = solution.x * scale
    refined = dict(params)
    for number, element in enumerate(elements):
        refined[element.params[0]] = float(values[2 * number])
        refined[element.params[1]] = float(values[2 * number + 1])
    return refined, float(np.sqrt(np.mean(solution.fun ** 2)))


def fit_inductors(path):
    """Inductance and series resistance of each lumped inductor from its own AC run."""
    vectors = spice.read_raw(path)
    omega = 2 * np.pi * np.real(vectors["frequency"])
    params = {}
    for name in INDUCTORS:
        probe = f"i(vind_{name})"
        if probe not in vectors:
            raise ModelError(f"inductor run: no vector {probe}")
        impedance = -1 / vectors[probe]
        basis = np.stack([np.ones_like(omega), omega], axis=1)
        (resistance, _), *_ = np.linalg.lstsq(basis, np.real(impedance), rcond=None)
        (_, inductance), *_ = np.linalg.lstsq(basis, np.imag(impedance), rcond=None)
        params[f"r_{name}"], params[f"l_{name}"] = float(resistance), float(inductance)
    return params


def fit_cubic(drive, amps):
    """Linear and cubic coefficients of a transconductor's current against its drive from the operating point."""
    drive, amps = np.asarray(drive, float), np.asarray(amps, float)
    if drive.shape != amps.shape or drive.size < 7:
        raise ModelError("a DC sweep needs at least seven points of voltage and current")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(amps))):
        raise ModelError("a DC sweep holds non-finite values")
    coefficients = np.polynomial.polynomial.polyfit(drive, amps, 5)
    return float(coefficients[1]), float(coefficients[3])


SWEEPS = {  # transconductor: swept source, its operating net, current probe, sign of drive and of current
    "m1": ("vh_gate", "GATE", "i(vh_src)", 1, 1),  # VGS up, drain current out through SRC
    "m3": ("vh_g2", "G2", "i(vh_out2)", -1, 1),  # VSG rises as G2 falls, current into OUT2
    "mf": ("vmf_g", "FG", "i(vmf_d)", 1, -1),  # drain current drawn from its source
}


def fit_sweeps(folder, op, params, netlist):
    """Cubic term of each transconductor from its DC sweep. M1's current is taken less the part that
    reaches SRC through its own output conductance, as the cascode node moves with the sweep."""
    cascode = f"v({inner_paths(netlist)['X1']})".lower()
    cubics = {}
    for name, (source, held, probe, drive_sign, current_sign) in SWEEPS.items():
        vectors = spice.read_raw(Path(folder) / f"dc_{name}.raw")
        sweep = vectors.get("v(v-sweep)")  # ngspice's name for the swept source's value
        if sweep is None or probe not in vectors or cascode not in vectors:
            raise ModelError(f"dc_{name}: the sweep, {probe} or {cascode} is missing")
        current = current_sign * np.real(vectors[probe])
        if name == "m1":
            current = current - params["g_ds1"] * (np.real(vectors[cascode]) - op["SRC"])
        _, cubics[f"k3_{name}"] = fit_cubic(drive_sign * (np.real(sweep) - op[held]), current)
    return cubics


# MODEL

def model_card(params, name="notalo_fit"):
    lines = [f".model {name} {MODULE}"]
    lines += [f"+ {key}={value:.9g}" for key, value in sorted(params.items())]
    return "\n".join(lines) + "\n"


def model_netlist(params):
    """The IP as the compiled model, under the top cell's name and ports."""
    return ("* Notalo as its Verilog-A model\n"
            f".subckt {kit.TOP} RFIN RFOUT IREF GMODE TRIM0 TRIM1 TRIM2 VDD VSS\n"
            "nmodel RFIN RFOUT IREF GMODE TRIM0 TRIM1 TRIM2 VDD VSS notalo_fit\n"
            f".ends {kit.TOP}\n" + model_card(params))


def compile_model(folder, source=SOURCE):
    """OpenVAF build of the model into folder; returns the OSDI library."""
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise ModelError("openvaf is not on PATH")
    if not Path(source).is_file():
        raise ModelError(f"no model source at {source}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "notalo.osdi"
    library.unlink(missing_ok=True)
    done = subprocess.run([openvaf, str(source), "-o", str(library)], capture_output=True, text=True)
    if done.returncode != 0 or not library.is_file():
        raise ModelError(f"openvaf failed on {source}:\n{done.stdout}{done.stderr}")
    return library


def model_setup(setup, params, library):
    condition = [line for line in setup.header.splitlines() if line.startswith((".temp", ".param vdd"))]
    if len(condition) != 2:
        raise ModelError("the header gives no temperature or supply")
    return lna.Setup("\n".join(condition) + "\n", model_netlist(params), setup.temp, setup.folder,
                     init=(f"osdi {library}",))


def s21_states(setup, name, first=()):
    """S21 over the band at every state, one ngspice run after the control lines first; {state: array},
    and the grid."""
    control, vdd = list(first), lna.supply(setup)
    for gmode, code in STATES:
        control += lna.harness_state(vdd, code, gmode, 1)
        control += lna.sweep_lines(lna.ac_lin(*lna.BAND, lna.BAND_POINTS), f"write {name}_g{gmode}_t{code}.raw v(rfout)")
    lna.stepped(lna.simulate(setup, lna.deck(setup, name, lna.base_params(*BASE_STATE), lna.AC_SOURCE, control,
                                             options=lna.SESSION_OPTIONS), name), setup.folder / name)
    curves = {}
    for gmode, code in STATES:
        vectors = spice.read_raw(setup.folder / f"{name}_g{gmode}_t{code}.raw")
        freq = np.real(vectors["frequency"])
        curves[gmode, code] = 2 * vectors["v(rfout)"]
    return freq, curves


def compare(freq, model, transistors):
    """Worst |dB difference| at 2.44 GHz and over the band, over every state."""
    centre = int(np.argmin(np.abs(freq - lna.CENTER)))
    if abs(freq[centre] - lna.CENTER) > 1e3:
        raise ModelError("2.44 GHz is not on the comparison grid")
    if set(model) != set(transistors) or set(model) != set(STATES):
        raise ModelError("the model and transistor runs do not cover the same states")
    table = {}
    for state in STATES:
        difference = sparams.db20(model[state]) - sparams.db20(transistors[state])
        if not np.all(np.isfinite(difference)):
            raise ModelError(f"state {state}: non-finite S21")
        table[state] = {"model_db": float(sparams.db20(model[state][centre])),
                        "transistors_db": float(sparams.db20(transistors[state][centre])),
                        "centre_err_db": float(difference[centre]),
                        "band_err_db": float(difference[np.argmax(np.abs(difference))])}
    return table


@dataclass
class Fit:
    params: dict
    spread: dict  # relative residual of the linear fit at each node
    port_error: float  # RMS relative error of the port admittances after the port fit
    op: dict


def bank_weights(runs):
    """Each bit's capacitance over bit 0's: the susceptance that switching it on adds at OUT2 at 2.44 GHz
    in high gain, read from the block runs themselves.

    On the RC extraction the model's own bank elements are not pinned down by the runs, whose bank nodes
    are many nodes apart (their fitted ratios wander from 0.5 to 10 while the model's S21 stays within
    1 dB in all sixteen states), so the weights are taken where the drawn core shows them."""
    found = {}
    for run in runs:
        if run.drive == "OUT2" and run.state[0] == 1 and run.state[1] in BANK_CODES:
            centre = int(np.argmin(np.abs(run.freq - lna.CENTER)))
            if abs(run.freq[centre] - lna.CENTER) > 1e3:
                raise ModelError("2.44 GHz is not on the block runs' grid")
            found[run.state[1]] = float(np.imag(run.amps["OUT2"][centre]))
    if sorted(found) != list(BANK_CODES):
        raise ModelError("the block runs lack OUT2 at codes 0, 1, 2 or 4 in high gain")
    unit = found[1] - found[0]
    if not unit > 0:
        raise ModelError(f"bit 0 adds no capacitance at OUT2 ({unit:.3g} S)")
    return {bit: (found[1 << bit] - found[0]) / unit for bit in (1, 2)}


def fit(setup, op=None):
    """Operating point (unless given), block runs and fit at the setup's corner."""
    op = op or operating_point(setup)
    lna.simulate(setup, block_deck(setup, op), "blocks")
    runs = read_runs(setup.folder, setup.netlist)
    params, spread = fit_elements(runs)
    params, port_error = refine(params, runs)
    params.update(fit_inductors(setup.folder / "inductors.raw"))
    params.update(fit_sweeps(setup.folder, op, params, setup.netlist))
    params["idd"] = op["IDD"] - 100e-6
    params["r_iref"] = op["IREF"] / 100e-6
    return Fit(params, spread, port_error, op)


def bank_bench(setup):
    """The bank's weights from the block runs that show them, at the operating point of the whole circuit."""
    op = operating_point(setup)
    lna.simulate(setup, block_deck(setup, op, bank_tags()), "bank")
    weights = bank_weights(read_runs(setup.folder, setup.netlist, bank_tags()))
    return {f"bank_bit{bit}_units": weights[bit] for bit in (1, 2)}


def model_bench(setup, library=None):
    op, freq, transistors = transistor_run(setup)
    result = fit(setup, op)
    library = library or compile_model(setup.folder / "osdi")
    _, model = s21_states(model_setup(setup, result.params, library), "model")
    table = compare(freq, model, transistors)
    params = result.params
    figures = {
        "s21_err_db": max(abs(row["centre_err_db"]) for row in table.values()),
        "s21_band_err_db": max(abs(row["band_err_db"]) for row in table.values()),
        "gm1_ms": params["gm_m1"] * 1e3,
        "gm3_ms": params["gm_m3"] * 1e3,
        "gmf_ms": params["gm_mf"] * 1e3,
        "bank_bit0_ff": params["c_cb0"] * 1e15,
        "fit_bank_bit1_units": params["c_cb1"] / params["c_cb0"],
        "fit_bank_bit2_units": params["c_cb2"] / params["c_cb0"],
        "port_fit_error_pct": result.port_error * 100,
    }
    return figures, table, result


def write_params(params, path):
    Path(path).write_text("".join(f"{name} = {value:.9g}\n" for name, value in sorted(params.items())))


def write_table(table, path):
    lines = ["gmode,code,model_db,transistors_db,centre_err_db,band_err_db"]
    lines += [f"{gmode},{code},{row['model_db']:.4f},{row['transistors_db']:.4f},{row['centre_err_db']:.4f},"
              f"{row['band_err_db']:.4f}" for (gmode, code), row in table.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(prog="make model")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    spec = kit.corner(args.corner)
    folder = kit.ROOT / "build" / "model" / args.corner
    setup = lna.Setup.at(spec, folder, core=kit.EXTRACTED_CORE)
    figures, table, result = model_bench(setup)
    write_params(result.params, folder / "model_params.txt")
    print(f"corner {args.corner}, extracted core, runs in {folder}")
    print(f"{'range':>5} {'code':>4} {'model dB':>9} {'transistors dB':>15} {'error dB':>9} {'band worst dB':>14}")
    for (gmode, code), row in table.items():
        print(f"{'high' if gmode else 'low':>5} {code:>4} {row['model_db']:9.3f} {row['transistors_db']:15.3f} "
              f"{row['centre_err_db']:+9.3f} {row['band_err_db']:+14.3f}")
    lna.report(figures)


if __name__ == "__main__":
    main()
