import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from notalo import iip3, kit, noise, sparams, spice, trim

BAND = (2.4e9, 2.5e9)
CENTER = 2.44e9
UNTRIMMED = 4
# The LNA's peak moves 44 to 77 MHz a code at tt on the extracted core, most at the low codes,
# where the bank is a larger share of the tank. The designed step sits near the middle.
TRIM_STEP_HZ = 60e6
SWEEP = (2.0e9, 2.9e9, 91)  # trim search, 10 MHz steps
WIDE = (0.1e9, 10e9, 100)  # points a decade, stability
BAND_POINTS = 21  # 5 MHz steps, 2.44 GHz on the grid
TONES = (2.44e9, 2.46e9)
TWO_TONE_NS = 150
ANALYSED_NS = 100
HARNESS = kit.ROOT / "benches" / "harness.sp"


@dataclass
class Setup:
    header: str
    netlist: str
    temp: float
    folder: Path
    wires: bool = False  # the schematic's estimated wire loads, for the iip3 bench and make sim
    init: tuple = ()  # extra .spiceinit lines, such as the model's OSDI library

    @classmethod
    def from_environment(cls, corner="tt", vdd=None, temp=None, folder=None, wires=False):
        """Sign-off's header and cells when it runs us, else the kit's models and our cells."""
        if "SIGNOFF_HEADER" in os.environ:
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            return cls(header, cells + parents(cells, wires), float(os.environ["SIGNOFF_TEMP"]),
                       Path(os.environ["SIGNOFF_DIR"]), wires)
        spec = kit.corner(corner)
        folder = folder or kit.ROOT / "build" / "sim" / corner
        return cls.at(spec, folder, vdd=vdd, temp=temp, wires=wires)

    @classmethod
    def at(cls, spec, folder, vdd=None, temp=None, wires=False, core=None, cells=None):
        """Any corner or condition of kit.condition, with the schematic core or an extracted one."""
        temp = spec["temp"] if temp is None else temp
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        return cls(kit.header(spec, vdd=vdd, temp=temp), kit.netlist(wires=wires, core=core, cells=cells),
                   float(temp), folder, wires)


def simulate(setup, text, name):
    """Run a deck in the setup's folder with its .spiceinit lines; returns the log."""
    return spice.run(text, setup.folder, name, init=setup.init)


def parents(cells, wires=False):
    """Include lines for the inductor model and the levels above the leaves that the netlist lacks."""
    defined = spice.subcircuits(cells)
    return "".join(f".include {kit.cell_file(name)}\n" for name in [kit.INDUCTOR, *kit.parents(wires)]
                   if name not in defined)


def harness(wires=False):
    """The shared harness as an include line, or its text with the DUT on the wired top cell."""
    if not wires:
        return f".include {HARNESS}"
    lines = HARNESS.read_text().splitlines()
    duts = [number for number, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == "xdut"]
    if len(duts) != 1 or lines[duts[0]].split()[-1].lower() != kit.TOP:
        raise spice.SpiceError(f"{HARNESS}: expected one xdut line on {kit.TOP}")
    words = lines[duts[0]].split()
    lines[duts[0]] = " ".join(words[:-1] + [kit.WIRED])
    return "\n".join(lines)


def deck(setup, title, params, source, control, options=()):
    values = " ".join(f"{name}={value}" for name, value in params.items())
    return "\n".join([
        f"Notalo {title}",
        setup.header,
        setup.netlist,
        *options,
        f".param {values}",
        harness(setup.wires),
        source,
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        *control,
        ".endc",
        ".end",
        "",
    ])


# Every operating point of the RC extraction starts from zero, even after an alter, and Newton's direct
# attempt fails there. With KLU at tt, gmin stepping fails in its dynamic form and then finds the point
# in 9 to 13 s, adaptive source stepping in about 5 s, and ten fixed source steps in 2 to 3 s, which
# also found the gmin stepping's point within 0.1 mV at ss_cold and ff_hot. A failed source step falls
# back to a transient operating point without an error line, which these runs refuse. KLU breaks .noise,
# so noise runs keep the default solver and gmin stepping.
SESSION_OPTIONS = (".option klu", ".option noopiter", ".option gminsteps=0", ".option srcsteps=10")
NOISE_OPTIONS = (".option noopiter",)
TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)


def stepped(text, where):
    """The output of a run on the session options, refused where a transient found an operating point."""
    if TRANSIENT_OP.search(text):
        raise spice.SpiceError(f"{where}: an operating point was found only by a transient")
    return text


class StateSession(spice.Session):
    """A session on the session options, whose every operating point comes from source stepping."""

    def command(self, *lines):
        return stepped(super().command(*lines), self.where)


def base_params(gmode=1, trim_code=UNTRIMMED):
    return {"gmode": gmode, "gmode_after": gmode, "t_gmode": 1, "trim": trim_code,
            "ramp": 0, "t_ramp": "1n", "port1_ac": 1, "port2_ac": 0}


AC_SOURCE = "vport1 PORT1 0 dc 0 ac {port1_ac}"


SECTION = re.compile(r"\* [A-Z0-9 ]+")


def harness_sections(*titles):
    """Lines of the named sections of the shared harness, for decks that hold the core in another way."""
    lines, keep, found = [], False, set()
    for line in HARNESS.read_text().splitlines():
        if SECTION.fullmatch(line):
            keep = line[2:] in titles
            found |= {line[2:]} if keep else set()
        if keep:
            lines.append(line)
    missing = set(titles) - found
    if missing:
        raise spice.SpiceError(f"{HARNESS}: no section {', '.join(sorted(missing))}")
    return "\n".join(lines)


# HARNESS STATE BY ALTER
# On the RC extraction a reset costs a reload and a fresh operating point, so benches move between
# states by altering the harness's own sources, and the next analysis starts from the last solution.

VDD_PARAM = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def supply(setup):
    """VDD of the setup's header, which sets the control pins' high level."""
    found = VDD_PARAM.findall(setup.header)
    if len(found) != 1:
        raise spice.SpiceError(f"the header gives {len(found)} supply lines, expected one .param vdd")
    return float(found[0])


def harness_state(vdd, code, gmode, port):
    """Control lines that set the trim code, the range and the driven port (1, 2, or 0 for none)."""
    if code not in range(8) or gmode not in (0, 1) or port not in (0, 1, 2):
        raise ValueError(f"no harness state for code {code}, range {gmode}, port {port}")
    levels = [vdd * (code >> bit & 1) for bit in range(3)]
    return [*(f"alter vtrim{bit} dc = {level:.9g}" for bit, level in enumerate(levels)),
            f"alter vgmode dc = {vdd * gmode:.9g}",
            f"alter vport1 acmag = {int(port == 1)}",
            f"alter vport2 acmag = {int(port == 2)}"]


def sweep_lines(analysis, write):
    """An analysis and its write, after dropping the plots already written."""
    # ngspice keeps every node of every analysis in memory, about 150 MB an AC sweep on the RC extraction
    return ["destroy all", analysis, write]


def ac_lin(start, stop, points):
    return f"ac lin {points} {start:.6g} {stop:.6g}"


# TRIM SEARCH

def session(setup, title, name):
    """An ngspice session on the setup's netlist with KLU, read once, that moves between states by alter."""
    return StateSession(deck(setup, title, base_params(), AC_SOURCE, [], SESSION_OPTIONS), setup.folder, name,
                        init=setup.init)


def trim_sweep(setup, gmode=1):
    """High-gain S21 over the search span at all eight codes, one ngspice run."""
    with session(setup, "trim sweep", "trim") as run:
        return search(run, setup, gmode)


def search(run, setup, gmode=1):
    """The trim search's sweep at all eight codes in a session; returns its curves."""
    vdd = supply(setup)
    for code in range(8):
        run.command(*harness_state(vdd, code, gmode, 1),
                    *sweep_lines(ac_lin(*SWEEP), f"write trim_{code}.raw v(rfout)"))
    return read_trim_curves(setup.folder)


def read_trim_curves(folder):
    """(frequency, high-gain S21 in dB at each code) from a trim sweep's raw files."""
    freq, curves = None, []
    for code in range(8):
        vectors = spice.read_raw(Path(folder) / f"trim_{code}.raw")
        grid = np.real(vectors["frequency"])
        if freq is not None and not np.allclose(grid, freq):
            raise spice.SpiceError(f"{folder}: trim_{code}.raw has another frequency grid")
        freq = grid
        curves.append(sparams.db20(2 * vectors["v(rfout)"]))
    return freq, np.array(curves)


def pick(setup):
    freq, curves = trim_sweep(setup)
    code, table = trim.pick_code(freq, curves, TRIM_STEP_HZ, band=BAND)
    return code, table, freq, curves


# S-PARAMETERS AND NOISE

def spans(points_per_decade=WIDE[2]):
    return {"wide": f"dec {points_per_decade} {WIDE[0]:.6g} {WIDE[1]:.6g}",
            "band": f"lin {BAND_POINTS} {BAND[0]:.6g} {BAND[1]:.6g}"}


def state_tag(code, gmode):
    return f"c{code}_g{gmode}"


def two_port_lines(vdd, code, gmode, sweeps):
    """Control lines: each port driven in turn over every span, at one code and range."""
    control = []
    for port in (1, 2):
        control += harness_state(vdd, code, gmode, port)
        for span, sweep in sweeps.items():
            control += sweep_lines(f"ac {sweep}", f"write {state_tag(code, gmode)}_p{port}_{span}.raw v(rfin) v(rfout)")
    return control


def noise_run(setup, code, gmode, sweeps):
    """.noise over each span at one code and range, in a run of its own since KLU breaks .noise."""
    tag = state_tag(code, gmode)
    control = []
    for span, sweep in sweeps.items():
        control += [f"noise v(rfout) vport1 {sweep}", "setplot previous",
                    f"write {tag}_{span}_noise.raw onoise_spectrum"]
    simulate(setup, deck(setup, "noise", base_params(gmode, code), AC_SOURCE, control, NOISE_OPTIONS), f"noise_{tag}")


def networks(setup, tag, names):
    result = {}
    for span in names:
        drive1 = spice.read_raw(setup.folder / f"{tag}_p1_{span}.raw")
        drive2 = spice.read_raw(setup.folder / f"{tag}_p2_{span}.raw")
        freq = np.real(drive1["frequency"])
        if not np.allclose(freq, np.real(drive2["frequency"])):
            raise spice.SpiceError(f"{tag} {span}: the two drives have different frequency grids")
        result[span] = sparams.two_port(freq, drive1["v(rfin)"], drive1["v(rfout)"],
                                        drive2["v(rfin)"], drive2["v(rfout)"])
    return result


def noise_figure(setup, tag, network):
    spectrum = spice.read_raw(setup.folder / f"{tag}_noise.raw")
    if not np.allclose(np.real(spectrum["frequency"]), network.f):
        raise spice.SpiceError("noise and AC grids differ")
    gain = network.s[:, 1, 0] / 2  # EMF of 1 V to RFOUT
    return noise.nf_ieee_db(np.abs(spectrum["onoise_spectrum"]) ** 2, gain, setup.temp)


def rf_figures(setup, code):
    """Figures of both ranges at one code, from the raw files of the session and of noise_run."""
    sweeps = spans()
    high = networks(setup, state_tag(code, 1), sweeps)
    low = networks(setup, state_tag(code, 0), sweeps)

    band = high["band"].f
    centre = int(np.argmin(np.abs(band - CENTER)))
    s21_high = sparams.db20(high["band"].s[:, 1, 0])
    s21_low = sparams.db20(low["band"].s[:, 1, 0])
    s11 = np.concatenate([sparams.db20(high["band"].s[:, 0, 0]), sparams.db20(low["band"].s[:, 0, 0])])
    stable_high, stable_low = sparams.stability(high["wide"]), sparams.stability(low["wide"])

    nf = noise_figure(setup, f"{state_tag(code, 1)}_band", high["band"])

    s11_centre = high["band"].s[centre, 0, 0]
    zin = 50 * (1 + s11_centre) / (1 - s11_centre)
    return {
        "s21_hg_min_db": float(np.min(s21_high)),
        "s11_max_db": float(np.max(s11)),
        "gain_step_db": float(s21_high[centre] - s21_low[centre]),
        "k_min": float(min(np.min(stable_high["k"]), np.min(stable_low["k"]))),
        "mu_min": float(min(np.min(stable_high["mu"]), np.min(stable_low["mu"]))),
        "delta_max": float(max(np.max(stable_high["delta"]), np.max(stable_low["delta"]))),
        "nf_hg_db": float(nf[centre]),
        "s21_hg_centre_db": float(s21_high[centre]),
        "s21_lg_centre_db": float(s21_low[centre]),
        "zin_re_ohm": float(np.real(zin)),
    }


# TWO TONES

def tones(setup, code, gmode, emf, freqs, name):
    """RFOUT over TWO_TONE_NS with a tone of EMF amplitude emf at each frequency; returns time, wave
    and the analysed window."""
    # sources in series make the port EMF
    nodes = ["0"] + [f"PORT1_{number}" for number in range(1, len(freqs))] + ["PORT1"]
    source = "\n".join(f"{'vport1' if number == 0 else f'vtone{number + 1}'} {nodes[number + 1]} {nodes[number]} "
                       f"dc 0 sin(0 {emf:.6g} {freq:.6g})" for number, freq in enumerate(freqs))
    stop = TWO_TONE_NS * 1e-9
    control = ["option reltol=1e-5", "save v(rfout)", f"tran 2p {stop:.6g} 0 2p", f"write {name}.raw v(rfout)"]
    simulate(setup, deck(setup, "tones", base_params(gmode, code), source, control), name)
    vectors = spice.read_raw(setup.folder / f"{name}.raw")
    return np.real(vectors["time"]), np.real(vectors["v(rfout)"]), (stop - ANALYSED_NS * 1e-9, stop)


def two_tone(setup, code, emf, gmode=0):
    """Two-tone transient at one EMF amplitude per tone, low gain unless gmode is 1; returns the iip3 dict."""
    time, wave, (start, stop) = tones(setup, code, gmode, emf, TONES, f"tones_{emf:.4g}")
    return iip3.iip3_two_tone(time, wave, emf, *TONES, start, stop)


# BENCHES

LEVELS_DBM = (-30, -25)  # iip3, available power per tone
HEADROOM = {  # figure: device below the top cell
    "vds1_margin_v": "xcore.xinput.xm1",
    "m2_margin_v": "xcore.xinput.xm2",
    "m3_margin_v": "xcore.xgain.xm3",
    "mt_margin_v": "xcore.xfollower.xmt",
}
RAMP_US = 1
SETTLED_US = (9, 10)  # after the supply ramp, where the bias is read
INCLUDE = re.compile(r"\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def rf_bench(setup):
    sweeps = spans()
    with session(setup, "trim search and two-port", "rf") as run:
        freq, curves = search(run, setup)
        code, table = trim.pick_code(freq, curves, TRIM_STEP_HZ, band=BAND)
        for gmode in (1, 0):
            run.command(*two_port_lines(supply(setup), code, gmode, sweeps))
    noise_run(setup, code, 1, {"band": sweeps["band"]})
    untrimmed = table[UNTRIMMED]
    figures = {
        "trim_code": code,
        "s21_untrimmed_peak_db": untrimmed["peak_db"],
        "f_untrimmed_peak_ghz": untrimmed["peak_hz"] / 1e9,
        "s21_untrimmed_min_db": untrimmed["min_in_band_db"],
    }
    figures.update(rf_figures(setup, code))
    return figures


def iip3_bench(setup):
    code, _, _, _ = pick(setup)
    figures, results = {}, []
    for level in LEVELS_DBM:
        emf = iip3.emf_amplitude(level)
        results.append(two_tone(setup, code, emf))
        figures[f"iip3_at_{abs(level)}dbm_dbm"] = results[-1]["iip3_dbm"]
    rise = 20 * math.log10(results[1]["amp_2f1_f2"] / results[0]["amp_2f1_f2"])
    figures["trim_code"] = code
    figures["im3_slope"] = rise / (LEVELS_DBM[1] - LEVELS_DBM[0])
    figures["iip3_lg_dbm"] = min(result["iip3_dbm"] for result in results)
    return figures


def device_probe(setup, path, quantity):
    """Vector of a kit device inside the DUT, which exists on the schematic only."""
    model = spice.device_model(spice.subcircuits(setup.netlist), kit.top(setup.wires), path)
    return f"@m.xdut.{path}.m{model}[{quantity}]"


def saturation_margin(time, vds, vdsat, window):
    """|VDS| less |VDSAT|, each averaged over the time window."""
    time, vds, vdsat = (np.asarray(vector, dtype=float) for vector in (time, vds, vdsat))
    if time.ndim != 1 or vds.shape != time.shape or vdsat.shape != time.shape:
        raise ValueError("time, vds and vdsat must be 1-D of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vds)) and np.all(np.isfinite(vdsat))):
        raise ValueError("record holds non-finite values")
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points between {window[0]:g} and {window[1]:g} s")
    span = time[inside][-1] - time[inside][0]
    if not span > 0:
        raise ValueError("time must rise across the window")

    def mean(vector):
        return np.trapezoid(np.abs(vector[inside]), time[inside]) / span

    return float(mean(vds) - mean(vdsat))


def headroom_bench(setup):
    # Bias comes from a supply ramp rather than .op, because a failed operating point turns into a
    # transient one without a word.
    probes = {figure: (device_probe(setup, path, "vds"), device_probe(setup, path, "vdsat"))
              for figure, path in HEADROOM.items()}
    saved = " ".join(probe for pair in probes.values() for probe in pair)
    params = base_params(1, UNTRIMMED) | {"ramp": 1, "t_ramp": f"{RAMP_US}u"}
    control = [f"save {saved}", f"tran 5n {SETTLED_US[1]}u 0 10n", f"write headroom.raw {saved}"]
    simulate(setup, deck(setup, "headroom", params, AC_SOURCE, control), "headroom")

    vectors = spice.read_raw(setup.folder / "headroom.raw")
    window = (SETTLED_US[0] * 1e-6, SETTLED_US[1] * 1e-6)
    return {figure: saturation_margin(np.real(vectors["time"]), probed(vectors, vds), probed(vectors, vdsat), window)
            for figure, (vds, vdsat) in probes.items()}


def probed(vectors, probe):
    # ngspice writes a saved device quantity as v(@m...[vds])
    for name in (probe.lower(), f"v({probe.lower()})"):
        if name in vectors:
            return np.real(vectors[name])
    raise spice.SpiceError(f"no vector {probe} in the raw file")


def plain_deck(setup, path):
    """A plain deck of benches/, its own cell includes replaced by the setup's models and netlist."""
    path = Path(path)
    title, *body = path.read_text().splitlines()
    lines = [title, setup.header, setup.netlist]
    for line in body:
        match = INCLUDE.fullmatch(line)
        if match:
            target = (kit.ROOT / match.group(1)).resolve()
            if target.parent == kit.ROOT / "cells":
                continue
            if not target.is_file():
                raise spice.SpiceError(f"{path}: included file {target} does not exist")
            line = harness(setup.wires) if target == HARNESS.resolve() else f".include {target}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_deck(setup, path):
    path = Path(path)
    log = simulate(setup, plain_deck(setup, path), path.stem)
    figures = spice.read_figures(log)
    if not figures:
        raise spice.SpiceError(f"{path}: the run printed no figures")
    return figures
