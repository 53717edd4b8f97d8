import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np

from notalo import iip3, kit, lna, sparams, spice, trim

TONE_HZ = 2.448e9
TONE_DBM = -32.0
CLOCK_HZ = 32e6
STEPS_PER_TONE = 32
RESET_NS = 100
SWEEP_NS = 687.5
# CAL_DONE comes 22 periods after the third clock edge that follows the reset's release, or within one period of that
DONE_NS = RESET_NS + 3 / CLOCK_HZ * 1e9 + SWEEP_NS
GAIN_WINDOW_NS = (40, 80)  # after CAL_DONE, the tone's gain at the chosen code
STOP_NS = DONE_NS + GAIN_WINDOW_NS[1] + 5
LOGIC_SOURCES = ["rtl/notalo_cal.sv", "rtl/tb/sky130_fd_sc_hd__dlclkp_1.v"]
DETECTOR = "notalo_detector"
COMPARATOR = "notalo_compare"
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" \
    / "sky130_fd_sc_hd.spice"
DRIVER = "sky130_fd_sc_hd__buf_2"
INVERTER = "sky130_fd_sc_hd__inv_2"


class ChainError(RuntimeError):
    """The chain did not run from reset to CAL_DONE, or its record is incomplete."""


# LOGIC

def compile_logic(folder):
    """The calibration logic compiled for ivlng into folder; returns the image's path."""
    if shutil.which("iverilog") is None:
        raise ChainError("iverilog is not on the PATH")
    image = Path(folder) / "notalo_cal.vvp"
    image.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-s", "notalo_cal", "-o", str(image),
                           *(str(kit.ROOT / source) for source in LOGIC_SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise ChainError(f"iverilog failed: {done.stderr.strip()}")
    return image


def standard_cell(name, library=STANDARD_CELLS):
    """One subcircuit of the kit's standard cell netlist, as text."""
    text = Path(library).read_text()
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ChainError(f"{library}: no subcircuit {name}")
    return match.group(0) + "\n"


# DECK

def harness_without_pins():
    """The wired harness, less its 1 kohm TRIM and GMODE sources, which the drivers replace here."""
    lines, keep = [], True
    for line in lna.harness(wires=True).splitlines():
        if lna.SECTION.fullmatch(line):
            keep = line[2:] != "CONTROL PINS THROUGH 1 KOHM"
        if keep:
            lines.append(line)
    text = "\n".join(lines)
    if "vtrim0" in text.lower() or "xdut" not in text.lower():
        raise ChainError("the harness's control pins could not be told apart")
    return text


def chain_circuit(image, emf, trim_pins=lna.UNTRIMMED, gmode_pin=1):
    """The detector, comparator, logic and drivers around the harness's LNA, from the logic's supply."""
    period = 1 / CLOCK_HZ
    pins = "\n".join(f"vtrim{bit} TRIM{bit}_PIN 0 dc {{vdd*{trim_pins >> bit & 1}}}" for bit in range(3))
    return f"""
* TONE
vport1 PORT1 0 dc 0 ac {{port1_ac}} sin(0 {emf:.6g} {TONE_HZ:.6g})

* LOGIC SUPPLY THROUGH ITS OWN BOND WIRE
lbonddigital VBOND VBWD 1n
rbonddigital VBWD VDDD 0.1

* PINS OF THE LOGIC
vclock CAL_CLK 0 pulse(0 {{vdd}} {period / 2:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})
vreset RST_N 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.1}n {{vdd}})
venable CAL_EN 0 dc {{vdd}}
{pins}
vgmodepin GMODE_PIN 0 dc {{vdd*{gmode_pin}}}

* DETECTOR AND COMPARATOR
* The latch resets through each auto-zero and decides at the clock edge that ends it. No block makes
* the threshold's decision yet, so THRESHOLD_ABOVE is held high and CAL_FAIL cannot rise here.
xdetector RFOUT DETECTOR_EN IREF DET DREF VDD 0 {DETECTOR}
xcompare DET DREF DETECTOR_EN TAKE LATCH COMPARE_ABOVE IREF VDD 0 VDDD 0 {COMPARATOR}
vthreshold THRESHOLD_ABOVE 0 dc {{vdd}}

* LOGIC
ainputs [CAL_CLK RST_N CAL_EN TRIM2_PIN TRIM1_PIN TRIM0_PIN GMODE_PIN COMPARE_ABOVE THRESHOLD_ABOVE]
+ [d_clock d_reset d_enable d_trim2 d_trim1 d_trim0 d_gmode d_above d_threshold] to_logic
* One threshold: a bridge that passes through unknown makes 0 to x and x to 1 two rising edges
* for Icarus, and with steps shorter than the clock's edge the sweep then counts every period twice
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
acal [d_clock d_reset d_enable d_trim2 d_trim1 d_trim0 d_gmode d_above d_threshold]
+ [d_bank2 d_bank1 d_bank0 d_gain d_detector d_zero d_hold d_done d_fail d_code2 d_code1 d_code0] cal
.model cal d_cosim simulation="ivlng" sim_args=["{image}"]
aoutputs [d_bank2 d_bank1 d_bank0 d_gain d_detector d_zero d_hold d_done d_fail]
+ [BANK2 BANK1 BANK0 GAIN_HIGH DETECTOR_ON AUTO_ZERO HOLD CAL_DONE CAL_FAIL] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=200p t_fall=200p)

* DRIVERS
xtrim0 BANK0 0 0 VDDD VDDD TRIM0 {DRIVER}
xtrim1 BANK1 0 0 VDDD VDDD TRIM1 {DRIVER}
xtrim2 BANK2 0 0 VDDD VDDD TRIM2 {DRIVER}
xgmode GAIN_HIGH 0 0 VDDD VDDD GMODE {DRIVER}
xdetectoron DETECTOR_ON 0 0 VDDD VDDD DETECTOR_EN {DRIVER}
xtake HOLD 0 0 VDDD VDDD TAKE {DRIVER}
xlatch AUTO_ZERO 0 0 VDDD VDDD LATCH {INVERTER}
"""


def transient_control(step):
    stop = STOP_NS * 1e-9
    return [
        "save v(rfout) v(cal_done) v(cal_fail) v(trim0) v(trim1) v(trim2)",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "meas tran done_s when v(cal_done)=0.9 rise=1",
        *(f"meas tran bank{bit}_v find v(trim{bit}) at={stop:.6g}" for bit in range(3)),
        f"meas tran fail_v find v(cal_fail) at={stop:.6g}",
        "write chain.raw v(rfout)",
    ]


def blocks(setup, names=(DETECTOR, COMPARATOR)):
    """Include lines for the calibration's blocks that sign-off has not handed over."""
    defined = spice.subcircuits(setup.netlist)
    return "".join(f".include {kit.cell_file(name)}\n" for name in names if name not in defined)


def chain_deck(setup, image, emf):
    step = 1 / (TONE_HZ * STEPS_PER_TONE)
    netlist = setup.netlist + blocks(setup) + standard_cell(DRIVER) + standard_cell(INVERTER)
    return "\n".join([
        "Notalo calibration chain",
        setup.header,
        netlist,
        ".option klu",
        ".param gmode=1 gmode_after=1 t_gmode=1 trim=0 ramp=0 t_ramp=1n port1_ac=0 port2_ac=0",
        harness_without_pins(),
        chain_circuit(image, emf),
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        *transient_control(step),
        ".endc",
        ".end",
        "",
    ])


# FIGURES

MEASURE = re.compile(r"^(done_s|bank[0-2]_v|fail_v)\s*=\s*(\S+)", re.MULTILINE)


def read_measures(log):
    """CAL_DONE's time and the bank and CAL_FAIL levels at the end, each once; a failed measure fails."""
    found = {}
    for name, text in MEASURE.findall(log):
        if name in found:
            raise ChainError(f"{name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise ChainError(f"unparsed measure: {name} = {text}") from None
    missing = [name for name in ("done_s", "bank0_v", "bank1_v", "bank2_v", "fail_v") if name not in found]
    if missing:
        raise ChainError(f"no {', '.join(missing)} in the chain's log (CAL_DONE never rose?)")
    return found


def logic_level(volts, vdd, name):
    """0 or 1 from a driver's output, refused between a third and two thirds of the supply."""
    if volts < vdd / 3:
        return 0
    if volts > 2 * vdd / 3:
        return 1
    raise ChainError(f"{name} sits at {volts:.3g} V, neither low nor high")


def tone_amplitude(time, wave, freq, start, stop):
    """Amplitude of the component at freq by a least-squares fit of a sine, cosine and offset in the window."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8 * (stop - start) * freq:
        raise ChainError(f"too few points in the window {start:.4g} to {stop:.4g} s")
    phase = 2 * np.pi * freq * time[inside]
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, wave[inside], rcond=None)
    return float(np.hypot(sine, cosine))


def loss(freq, curves, code):
    """The picker's code and the lowest in-band S21 at it less that at code."""
    best, table = trim.pick_code(freq, curves, lna.TRIM_STEP_HZ, band=lna.BAND)
    return best, table[best]["min_in_band_db"] - table[code]["min_in_band_db"]


# BENCH

def trim_sweep(setup):
    """High-gain S21 at all eight codes through the harness's pins, with the detector on RFOUT switched off."""
    source = f"{lna.AC_SOURCE}\nvdetector DETECTOR_EN 0 dc 0\nxdetector RFOUT DETECTOR_EN IREF DET DREF VDD 0 {DETECTOR}"
    setup = replace(setup, netlist=setup.netlist + blocks(setup, [DETECTOR]))
    deck = lna.deck(setup, "trim sweep with the detector", lna.base_params(), source, [], lna.SESSION_OPTIONS)
    with lna.StateSession(deck, setup.folder, "trim", init=setup.init) as run:
        return lna.search(run, setup)


def bench(setup, tone_dbm=TONE_DBM):
    emf = iip3.emf_amplitude(tone_dbm)
    image = compile_logic(setup.folder)
    log = lna.simulate(setup, chain_deck(setup, image, emf), "chain")
    measures = read_measures(log)
    vdd = lna.supply(setup)
    code = sum(logic_level(measures[f"bank{bit}_v"], vdd, f"TRIM{bit}") << bit for bit in range(3))
    failed = logic_level(measures["fail_v"], vdd, "CAL_FAIL")

    done = measures["done_s"]
    vectors = spice.read_raw(setup.folder / "chain.raw")
    start, stop = (done + window * 1e-9 for window in GAIN_WINDOW_NS)
    amplitude = tone_amplitude(np.real(vectors["time"]), np.real(vectors["v(rfout)"]), TONE_HZ, start, stop)

    freq, curves = trim_sweep(setup)
    _, loss_db = loss(freq, curves, code)
    return {
        "cal_code": code,
        "cal_loss_db": loss_db,
        "cal_done_ns": done * 1e9,
        "cal_gain_db": float(sparams.db20(2 * amplitude / emf)),
        "cal_fail": failed,
    }


def tone_from_environment():
    text = os.environ.get("SIGNOFF_TONE_DBM")
    return TONE_DBM if text is None else float(text)
