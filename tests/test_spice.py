import numpy as np
import pytest

from notalo import spice
from notalo.spice import SpiceError


# ------------------------------------------------------------------ raw files

def test_good_raw_file(cases):
    vectors = spice.read_raw(cases / "good_ac.raw")
    assert list(vectors) == ["frequency", "v(b)"]
    assert vectors["v(b)"].dtype == complex and vectors["v(b)"].shape == (5,)
    assert vectors["frequency"][2] == 2e8
    assert vectors["v(b)"][0] == pytest.approx(7.169568003248978e-01 - 4.504772433683886e-01j)


@pytest.mark.parametrize("name, reason", [
    ("truncated.raw", "value lines"),              # last point lost its value line
    ("truncated_mid_number.raw", "truncated"),     # cut in the middle of a number
    ("garbled_number.raw", "cannot parse"),        # 2.8840O4... (letter O)
    ("wrong_point_count.raw", "value lines"),      # says 6 points, holds 5
    ("wrong_point_count_low.raw", "value lines"),  # says 4 points, holds 5
    ("wrong_variable_count.raw", "variable"),      # says 3 variables, lists 2
    ("missing_header.raw", "Flags"),               # no Flags: line
    ("nan_value.raw", "non-finite"),
    ("empty.raw", "empty"),
    ("no_such_file.raw", "no such raw file"),
])
def test_bad_raw_refused(cases, name, reason):
    with pytest.raises(SpiceError, match=reason):
        spice.read_raw(cases / name)


def test_raw_with_two_plots_needs_plot(cases):
    with pytest.raises(SpiceError, match="2 plots"):
        spice.read_raw(cases / "two_plots.raw")
    assert spice.read_raw(cases / "two_plots.raw", plot=0)["v(b)"].dtype == complex
    noise = spice.read_raw(cases / "two_plots.raw", plot=1)
    assert noise["onoise_spectrum"].dtype == float
    assert np.array_equal(noise["frequency"], [1e8, 2e8, 3e8])
    by_name = spice.read_raw(cases / "two_plots.raw", plot="Noise Spectral Density Curves")
    assert np.array_equal(by_name["onoise_spectrum"], noise["onoise_spectrum"])
    with pytest.raises(SpiceError, match="no plot 2"):
        spice.read_raw(cases / "two_plots.raw", plot=2)


def test_op_plot_repeats_its_scale(cases):
    """ngspice writes the scale v(a) of an op plot twice; same data, kept once."""
    assert spice.read_raw(cases / "op_plot.raw") == {"v(a)": [1.0], "v(b)": [1.0]}


def test_raw_refuses_other_garbling(tmp_path, cases):
    good = (cases / "good_ac.raw").read_text()
    for bad in (good.replace(" 3\t", " 7\t"),                      # point index out of order
                good.replace("Flags: complex", "Flags: real"),      # complex data in real plot
                good.replace("Values:", "Values"),                  # header broken
                good.replace("0.000000000000000e+00\n", "0.0e+00 1\n", 1),  # two values on a line
                "junk\n" + good):                                   # not starting with Title
        (tmp_path / "bad.raw").write_text(bad)
        with pytest.raises(SpiceError):
            spice.read_raw(tmp_path / "bad.raw")


# -------------------------------------------------------------------- figures

def test_figures_from_a_real_log(cases):
    figures = spice.read_figures((cases / "clean_figures.log").read_text())
    assert figures == {"gain_db": -4.11474, "mag(v(b)[2])": 0.622677,
                       "vmax": 0.846733, "vat": 0.622677, "f_peak_hz": 2.44e9}


def test_figures_from_netlist_meas_log(cases):
    """Netlist-mode .meas; the log ends with a usage report ('Stack = 0 bytes.')."""
    text = (cases / "clean_netlist_meas.log").read_text()
    assert spice.log_problem(text) is None
    assert spice.read_figures(text) == {"vmax": 0.7169568, "vat": 0.3877266}


@pytest.mark.parametrize("text, reason", [
    ("gain_db = abc", "does not parse"),
    ("v(b)[1] = 3.877266e-01,-4.87232e-01", "does not parse"),   # complex print
    ("gain_db =", "does not parse"),
    ("gain_db = nan", "non-finite"),
    ("gain_db = 1.0\ngain_db = 2.0", "twice"),
])
def test_bad_figures_refused(text, reason):
    with pytest.raises(SpiceError, match=reason):
        spice.read_figures(text)


def test_repeated_figure_with_same_value_kept():
    assert spice.read_figures("a = 1.0\nb = 2\na = 1.0e0\n") == {"a": 1.0, "b": 2.0}


# ----------------------------------------------------------------------- logs

@pytest.mark.parametrize("name, line", [
    ("error_missing_model.log", "can't find model"),
    ("error_meas_failed.log", "out of interval"),
    ("error_missing_vector.log", "not available"),
    ("error_ignored_line.log", "not a valid resistor"),
    ("error_op_failed.log", "singular matrix:  check node v1#branch"),  # two sources in parallel
    ("error_singular_matrix.log", "singular matrix"),
])
def test_log_with_error_is_caught(cases, name, line):
    assert line in spice.log_problem((cases / name).read_text())


@pytest.mark.parametrize("name", ["clean_sky130_tt.log", "clean_figures.log"])
def test_clean_log_passes(cases, name):
    assert spice.log_problem((cases / name).read_text()) is None


# ------------------------------------------------------------------------ run

GOOD = """* divider
V1 a 0 dc 1
R1 a b 1k
R2 b 0 1k
.control
op
print v(b)
.endc
.end
"""


def test_run_returns_the_log(tmp_path):
    log = spice.run(GOOD, tmp_path, "divider")
    assert spice.read_figures(log) == {"v(b)": 0.5}
    assert (tmp_path / ".spiceinit").read_text() == "set ngbehavior=hsa\nset num_threads=1\n"
    assert (tmp_path / "divider.sp").read_text() == GOOD


@pytest.mark.parametrize("deck, reason", [
    (GOOD.replace("R2 b 0 1k", "X2 b 0 nosub"), "unknown subckt"),        # exits 1
    (GOOD.replace("print v(b)", "print v(zz)"), "not available"),          # exits 0
    (GOOD.replace("op", "ac lin 3 1 2\nmeas ac x find v(b) at=10"), "out of interval"),
    (GOOD.replace("R2 b 0 1k", "R2 b 0"), "not a valid"),                  # exits 0
])
def test_failing_deck_raises(tmp_path, deck, reason):
    with pytest.raises(SpiceError, match=reason):
        spice.run(deck, tmp_path)


@pytest.mark.parametrize("line", [  # single lines copied from ngspice 45 logs
    "doAnalyses: OP:  Timestep too small; cause unrecorded.",
    "run simulation(s) aborted",
    "Error: The operating point could not be simulated successfully.",
    " .meas ac foo find v(a) at=10 failed!",
    "frobnicate: no such command available in ngspice",
    "Error: Could not find include file /no/such/file.spice",
    "Undefined parameter [vx]",
    "Error: unknown subckt: x1 a b nosub",
    "    Simulation interrupted due to error!",
    "ERROR: fatal error in ngspice, exit(1)",
    "Error during 'write': no writable vector found.",
    "Error: &q: no such variable.",
    "warning, can't find model 'nosuch' from line",
])
def test_error_line_caught(line):
    assert spice.log_problem("Note: fine\n" + line + "\n") == line.strip()


@pytest.mark.parametrize("line", [
    "Warning: Dynamic gmin stepping failed",   # then another method converges
    "Warning: source stepping failed",
    "Note: Transient op finished successfully",
    "Circuit: * error budget bench",           # the deck's own title
    "gain_error_db = 1.0e-01",
])
def test_benign_line_passes(line):
    assert spice.log_problem(line) is None


def test_run_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not installed"):
        spice.run(GOOD, tmp_path)


# SESSIONS

def test_session_moves_by_alter(tmp_path):
    deck = GOOD.replace("op\nprint v(b)\n", "")
    with spice.Session(deck, tmp_path, "divider") as run:
        assert spice.read_figures(run.command("op", "print v(b)")) == {"v(b)": 0.5}
        assert spice.read_figures(run.command("alter v1 dc = 3", "op", "print v(b)")) == {"v(b)": 1.5}
    assert "alter v1 dc = 3" in (tmp_path / "divider.log").read_text()


@pytest.mark.parametrize("line, reason", [
    ("frobnicate", "no such command"),
    ("print v(zz)", "not available"),
])
def test_session_command_error_raises(tmp_path, line, reason):
    with pytest.raises(SpiceError, match=reason):
        with spice.Session(GOOD.replace("op\nprint v(b)\n", ""), tmp_path) as run:
            run.command("op", line)


def test_session_with_a_broken_deck_raises(tmp_path):
    with pytest.raises(SpiceError, match="unknown subckt"):
        with spice.Session(GOOD.replace("R2 b 0 1k", "X2 b 0 nosub"), tmp_path):
            pass


def test_subcircuit_taken_out():
    text = (".subckt core A B\nr1 A B 1k\n.ends core\n.SUBCKT leaf A\n+ B\nr2 A B 2k\n.ends\n"
            ".subckt core_extra A\n.ends\n")
    left = spice.without_subcircuit(text, "CORE")
    assert set(spice.subcircuits(left)) == {"leaf", "core_extra"}
    assert "r1" not in left and "r2 A B 2k" in left
    for garbled in (text + ".subckt core A\n.ends\n", ".subckt core A\nr1 A 0 1k\n", ".subckt leaf A\n.ends\n"):
        with pytest.raises(SpiceError, match="definitions of core"):
            spice.without_subcircuit(garbled, "core")
