import re

import numpy as np
import pytest

from conftest import ROOT
from notalo import kit, lna, model, spice

# A linear stand-in for the core: every element of the model's table with a value picked below, the
# switched ones set by the trim and gmode parameters of the block deck, and each transcapacitance built
# from native elements. ngspice solves it, so the fit sees currents that none of its own code made.
K3 = {"m1": -0.12, "m3": 0.02, "mf": -0.08}
FOLLOWER_GM = 0.03
INNER_NETS = {node: (f"{block}_{net}" if block else net) for node, (block, net) in model.INNER.items()}


def known_values():
    values = {}
    for number, element in enumerate(model.ELEMENTS):
        if element.control:
            values[element.params[0]] = 0.02 + 0.005 * (number % 4)
            values[element.params[1]] = -(1 + number % 3) * 2e-14
        else:
            values[element.params[0]] = 1e-3 * (1 + number % 5)
            values[element.params[1]] = 1e-13 * (1 + number % 7)
    return values


def net(node):
    return {"0": "VSS"}.get(node, INNER_NETS.get(node, node))


def level(state):
    pin, on = state
    bit = f"v({pin.upper()},VSS)/1.8"
    return bit if on == 1 else f"(1-{bit})"


def known_core(values):
    # the switched elements follow the control pins' voltages, as the core's switches do
    ports = "RFIN RFOUT IREF GMODE TRIM0 TRIM1 TRIM2 VDD VSS LGA GATE SRC OUT1 G2 OUT2 FG MID"
    lines = [f".subckt {kit.CORE} {ports}", "riref IREF VSS 10k"]
    for element in model.ELEMENTS:
        g, c = (values[name] for name in element.params)
        a, b = net(element.a), net(element.b)
        if element.state:
            current = f"{g:.9g}*v({a},{b})+i(v_{element.name})"
            lines += [f"e_{element.name} copy_{element.name} VSS {a} {b} 1",
                      f"c_{element.name} copy_{element.name} sense_{element.name} {c:.9g}",
                      f"v_{element.name} sense_{element.name} VSS 0",
                      f"b_{element.name} {a} {b} i={level(element.state)}*({current})"]
        elif element.control:
            plus, minus = (net(node) for node in element.control)
            lines += [f"g_{element.name} {a} {b} {plus} {minus} {g:.9g}",
                      f"e_{element.name} copy_{element.name} VSS {plus} {minus} 1",
                      f"c_{element.name} copy_{element.name} sense_{element.name} {c:.9g}",
                      f"v_{element.name} sense_{element.name} VSS 0",
                      f"f_{element.name} {a} {b} v_{element.name} 1"]
        else:
            lines += [f"g_{element.name} {a} {b} {a} {b} {g:.9g}", f"c_{element.name} {a} {b} {c:.9g}"]
    lines += [f"b_k3_m1 {net('X1')} SRC i={K3['m1']}*v(GATE,SRC)**3",
              f"b_k3_m3 VDD OUT2 i={K3['m3']}*v(VDD,G2)**3"]
    lines += [f".ends {kit.CORE}"]
    follower = [".subckt notalo_follower OUT2 FG RFOUT VB VDD VSS",
                "xmf VDD FG FS VSS known_fet w=100 l=0.15 nf=40", ".ends notalo_follower",
                ".subckt known_fet d g s b w=1 l=1 nf=1",
                f"b_drain d s i={FOLLOWER_GM}*v(g,s)+{K3['mf']}*v(g,s)**3", ".ends known_fet"]
    return "\n".join(lines + follower) + "\n"


@pytest.fixture(scope="module")
def known_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    values = known_values()
    netlist = (known_core(values) + f".include {kit.cell_file(kit.INDUCTOR)}\n"
               f".include {kit.cell_file(kit.TOP)}\n")
    setup = lna.Setup(".param vdd=1.8\n.temp 27\n", netlist, 27.0, folder)
    # VDD at 0 V keeps the cubic sources out of the small-signal runs
    op = {port: 0.0 for port in model.PORTS} | {"FG": 1.2, "FS": 0.4}
    spice.run(model.block_deck(setup, op), folder, "blocks")
    return folder, netlist, values, op


def relative_error(fitted, known):
    return abs(fitted - known) / abs(known)


def test_linear_fit_returns_the_known_network(known_runs):
    folder, netlist, values, _ = known_runs
    runs = model.read_runs(folder, netlist)
    fitted, spread = model.fit_elements(runs)
    worst = max(values, key=lambda name: relative_error(fitted[name], values[name]))
    assert relative_error(fitted[worst], values[worst]) < 1e-3, worst
    assert max(spread.values()) < 1e-4


def test_port_fit_keeps_the_known_network(known_runs):
    folder, netlist, values, _ = known_runs
    runs = model.read_runs(folder, netlist)
    fitted, _ = model.fit_elements(runs)
    refined, error = model.refine(fitted, runs)
    assert error < 1e-4
    for name, value in values.items():
        assert relative_error(refined[name], value) < 1e-3, name


def test_cubic_terms_and_inductors_are_returned(known_runs):
    folder, netlist, values, op = known_runs
    cubic = model.fit_sweeps(folder, op, values, netlist)
    for name, value in K3.items():
        assert relative_error(cubic[f"k3_{name}"], value) < 0.02, name
    inductors = model.fit_inductors(folder / "inductors.raw")
    for name, value in {"lg": 7.0e-9, "ls": 0.45e-9, "l1": 2.5e-9, "l2": 2.2e-9}.items():
        assert relative_error(inductors[f"l_{name}"], value) < 1e-3
        assert relative_error(inductors[f"r_{name}"], 2 * np.pi * 2.44e9 * value / 10) < 1e-3


def test_a_missing_block_run_fails(known_runs, tmp_path):
    folder, netlist, _, _ = known_runs
    for path in folder.glob("block_*.raw"):
        (tmp_path / path.name).write_text(path.read_text())
    (tmp_path / f"{model.tag_name(model.BASE_STATE, 'G2')}.raw").unlink()
    with pytest.raises(spice.SpiceError):
        model.read_runs(tmp_path, netlist)


def test_a_garbled_block_run_fails(known_runs, tmp_path):
    folder, netlist, _, _ = known_runs
    for path in folder.glob("block_*.raw"):
        (tmp_path / path.name).write_text(path.read_text())
    victim = tmp_path / f"{model.tag_name((0, 3), 'OUT2')}.raw"
    text = victim.read_text().splitlines()
    values = next(number for number, line in enumerate(text) if line.startswith("Values:"))
    text[values + 3] = "\t1.0e-03,garbage"
    victim.write_text("\n".join(text) + "\n")
    with pytest.raises(spice.SpiceError):
        model.read_runs(tmp_path, netlist)


def test_a_run_without_a_probe_fails(known_runs, tmp_path):
    folder, netlist, _, _ = known_runs
    for path in folder.glob("block_*.raw"):
        text = path.read_text()
        if path.name == f"{model.tag_name(model.BASE_STATE, 'GATE')}.raw":
            text = text.replace("v(xcore.xinput_x1)", "v(xcore.elsewhere)")
        (tmp_path / path.name).write_text(text)
    with pytest.raises(model.ModelError):
        model.read_runs(tmp_path, netlist)


def test_an_element_that_no_run_reaches_fails(known_runs):
    folder, netlist, _, _ = known_runs
    runs = [run for run in model.read_runs(folder, netlist) if run.state[0] == 1]
    with pytest.raises(model.ModelError, match="swr_on"):
        model.fit_elements(runs)


def test_cubic_fit_known_answer():
    drive = np.linspace(-0.1, 0.1, 41)
    linear, cubic = model.fit_cubic(drive, 0.04 * drive - 0.15 * drive ** 3 + 0.01 * drive ** 2)
    assert linear == pytest.approx(0.04, rel=1e-6)
    assert cubic == pytest.approx(-0.15, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.fit_cubic(drive[:5], drive[:5])
    with pytest.raises(model.ModelError):
        model.fit_cubic(drive, np.where(drive > 0.05, np.nan, drive))


def curves(errors):
    freq = np.linspace(lna.BAND[0], lna.BAND[1], lna.BAND_POINTS)
    transistors = {state: np.full(freq.size, 5.0 + 0j) for state in model.STATES}
    built = {state: transistors[state] * 10 ** (errors.get(state, 0.0) / 20) for state in model.STATES}
    return freq, built, transistors


@pytest.mark.parametrize("order", [1, -1])
def test_compare_takes_the_worst_state_in_either_order(order):
    errors = {(1, 2): 0.3, (0, 6): -0.7}
    freq, built, transistors = curves(errors)
    table = compare_table(freq, built, transistors, order)
    assert max(abs(row["centre_err_db"]) for row in table.values()) == pytest.approx(0.7, abs=1e-9)
    assert table[(0, 6)]["centre_err_db"] == pytest.approx(-0.7, abs=1e-9)


def compare_table(freq, built, transistors, order):
    states = list(built)[::order]
    return model.compare(freq, {state: built[state] for state in states},
                         {state: transistors[state] for state in states})


def test_compare_refuses_a_missing_state_or_a_dead_curve():
    freq, built, transistors = curves({})
    del built[(0, 7)]
    with pytest.raises(model.ModelError):
        model.compare(freq, built, transistors)
    freq, built, transistors = curves({})
    built[(1, 0)] = np.zeros(freq.size, complex)
    with pytest.raises(model.ModelError):
        model.compare(freq, built, transistors)


def test_every_fitted_value_is_a_parameter_of_the_verilog_a():
    source = (ROOT / "model" / "notalo.va").read_text()
    declared = set(re.findall(r"\b([a-z][a-z0-9_]*)\s*=\s*[-0-9.e]+", source.split("analog begin")[0]))
    fitted = {name for element in model.ELEMENTS for name in element.params}
    fitted |= {f"k3_{name}" for name in model.SWEEPS} | {f"{kind}_{name}" for name in model.INDUCTORS
                                                       for kind in ("l", "r")} | {"idd", "r_iref"}
    assert fitted <= declared, sorted(fitted - declared)
    unfitted = declared - fitted - {"c_hold", "r_hold", "v_edge"}
    assert not unfitted, sorted(unfitted)


def bank_runs(steps):
    freq = np.linspace(model.GRID[0], model.GRID[1], model.GRID[2])
    runs = []
    for code in range(8):
        added = sum(steps[bit] for bit in range(3) if code >> bit & 1)
        amps = {port: np.zeros(freq.size, complex) for port in model.PORTS}
        amps["OUT2"] = (2e-3 + 1j * (40e-3 + added)) * np.ones(freq.size)
        runs.append(model.Run((1, code), "OUT2", freq, {}, amps))
    return runs


@pytest.mark.parametrize("steps, weights", [((1.7e-3, 3.5e-3, 6.9e-3), (3.5 / 1.7, 6.9 / 1.7)),
                                            ((1.7e-3, 6.9e-3, 3.5e-3), (6.9 / 1.7, 3.5 / 1.7))])
def test_bank_weights_from_the_susceptance_steps(steps, weights):
    found = model.bank_weights(bank_runs(steps))
    assert (found[1], found[2]) == pytest.approx(weights)


def test_bank_weights_refuse_a_missing_code_or_a_dead_bit():
    runs = [run for run in bank_runs((1.7e-3, 3.5e-3, 6.9e-3)) if run.state[1] != 4]
    with pytest.raises(model.ModelError, match="codes 0, 1, 2 or 4"):
        model.bank_weights(runs)
    with pytest.raises(model.ModelError, match="no capacitance"):
        model.bank_weights(bank_runs((0.0, 3.5e-3, 6.9e-3)))


def test_bank_runs_alone_give_the_weights_of_the_full_block_runs(known_runs, tmp_path):
    folder, netlist, _, op = known_runs
    setup = lna.Setup(".param vdd=1.8\n.temp 27\n", netlist, 27.0, tmp_path)
    spice.run(model.block_deck(setup, op, model.bank_tags()), tmp_path, "bank")
    alone = model.bank_weights(model.read_runs(tmp_path, netlist, model.bank_tags()))
    full = model.bank_weights(model.read_runs(folder, netlist))
    assert abs(full[2] - full[1]) > 0.01 * abs(full[1])
    assert (alone[1], alone[2]) == pytest.approx((full[1], full[2]), rel=1e-6)


def test_a_missing_bank_run_fails(known_runs, tmp_path):
    folder, netlist, _, _ = known_runs
    for state, drive in model.bank_tags()[1:]:
        name = f"{model.tag_name(state, drive)}.raw"
        (tmp_path / name).write_text((folder / name).read_text())
    with pytest.raises(spice.SpiceError):
        model.read_runs(tmp_path, netlist, model.bank_tags())
