import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from notalo import iip3, kit, noise, sparams, spice, trim

BAND = (2.4e9, 2.5e9)
CENTER = 2.44e9
UNTRIMMED = 4
# The tank moves 48 MHz a code, but the input match and OUT1's resonance hold the LNA's
# peak back, so its designed step at tt is 34 MHz.
TRIM_STEP_HZ = 34e6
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

    @classmethod
    def from_environment(cls, corner="tt", vdd=None, temp=None, folder=None):
        """Sign-off's header and cells when it runs us, else the kit's models and our cells."""
        if "SIGNOFF_HEADER" in os.environ:
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            parents = "".join(f".include {kit.ROOT / 'cells' / name}.spice\n" for name in kit.PARENTS)
            return cls(header, cells + parents, float(os.environ["SIGNOFF_TEMP"]),
                       Path(os.environ["SIGNOFF_DIR"]))
        spec = kit.corner(corner)
        temp = spec["temp"] if temp is None else temp
        folder = Path(folder or kit.ROOT / "build" / "sim" / corner)
        folder.mkdir(parents=True, exist_ok=True)
        return cls(kit.header(corner, vdd=vdd, temp=temp), kit.netlist(), float(temp), folder)


def deck(setup, title, params, source, control):
    values = " ".join(f"{name}={value}" for name, value in params.items())
    return "\n".join([
        f"Notalo {title}",
        setup.header,
        setup.netlist,
        f".param {values}",
        f".include {HARNESS}",
        source,
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        *control,
        ".endc",
        ".end",
        "",
    ])


def base_params(gmode=1, trim_code=UNTRIMMED):
    return {"gmode": gmode, "gmode_after": gmode, "t_gmode": 1, "trim": trim_code,
            "ramp": 0, "t_ramp": "1n", "port1_ac": 1, "port2_ac": 0}


AC_SOURCE = "vport1 PORT1 0 dc 0 ac {port1_ac}"


def alter(**params):
    return [f"alterparam {name} = {value}" for name, value in params.items()] + ["reset"]


def ac_lin(start, stop, points):
    return f"ac lin {points} {start:.6g} {stop:.6g}"


# TRIM SEARCH

def trim_sweep(setup, gmode=1):
    """High-gain S21 over the search span at all eight codes, one ngspice run."""
    control = []
    for code in range(8):
        control += alter(trim=code)
        control += [ac_lin(*SWEEP), f"write trim_{code}.raw v(rfout)"]
    spice.run(deck(setup, "trim sweep", base_params(gmode), AC_SOURCE, control), setup.folder, "trim")
    curves = []
    for code in range(8):
        vectors = spice.read_raw(setup.folder / f"trim_{code}.raw")
        freq = np.real(vectors["frequency"])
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


def two_port_runs(code, gmode, sweeps, noise_span=None):
    """Control lines: each port driven in turn over every span, and .noise over one of them."""
    tag = f"g{gmode}"
    control = alter(trim=code, gmode=gmode, gmode_after=gmode, port1_ac=1, port2_ac=0)
    for span, sweep in sweeps.items():
        control += [f"ac {sweep}", f"write {tag}_p1_{span}.raw v(rfin) v(rfout)"]
    if noise_span:
        control += [f"noise v(rfout) vport1 {sweeps[noise_span]}", "setplot previous",
                    f"write {tag}_noise.raw onoise_spectrum"]
    control += alter(port1_ac=0, port2_ac=1)
    for span, sweep in sweeps.items():
        control += [f"ac {sweep}", f"write {tag}_p2_{span}.raw v(rfin) v(rfout)"]
    return control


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
    sweeps = spans()
    control = two_port_runs(code, 1, sweeps, "band") + two_port_runs(code, 0, sweeps)
    spice.run(deck(setup, "two-port and noise", base_params(1, code), AC_SOURCE, control), setup.folder, "rf")
    high, low = networks(setup, "g1", sweeps), networks(setup, "g0", sweeps)

    band = high["band"].f
    centre = int(np.argmin(np.abs(band - CENTER)))
    s21_high = sparams.db20(high["band"].s[:, 1, 0])
    s21_low = sparams.db20(low["band"].s[:, 1, 0])
    s11 = np.concatenate([sparams.db20(high["band"].s[:, 0, 0]), sparams.db20(low["band"].s[:, 0, 0])])
    stable_high, stable_low = sparams.stability(high["wide"]), sparams.stability(low["wide"])

    nf = noise_figure(setup, "g1", high["band"])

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

def two_tone(setup, code, emf):
    """Low-gain two-tone transient at one EMF amplitude per tone; returns the iip3 dict."""
    f1, f2 = TONES
    # two sources in series make the port EMF
    source = (f"vport1 PORT1A 0 dc 0 sin(0 {emf:.6g} {f1:.6g})\n"
              f"vtone2 PORT1 PORT1A dc 0 sin(0 {emf:.6g} {f2:.6g})")
    stop = TWO_TONE_NS * 1e-9
    start = stop - ANALYSED_NS * 1e-9
    name = f"tones_{emf:.4g}"
    control = ["option reltol=1e-5", "save v(rfout)", f"tran 2p {stop:.6g} 0 2p", f"write {name}.raw v(rfout)"]
    params = base_params(0, code)
    spice.run(deck(setup, "two tones", params, source, control), setup.folder, name)
    vectors = spice.read_raw(setup.folder / f"{name}.raw")
    return iip3.iip3_two_tone(np.real(vectors["time"]), np.real(vectors["v(rfout)"]),
                              emf, f1, f2, start, stop)
