import argparse
import csv
import dataclasses
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from notalo import iip3, kit, lna, model, sparams, spice

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RANGES = {"high": 1, "low": 0}  # range: GMODE level
WORK = kit.ROOT / "build" / "records"
TWO_TONE_DBM = tuple(np.arange(-45, -4.9, 2.5))  # available power per tone
SINGLE_TONE_DBM = tuple(np.arange(-45, 5.1, 1.0))
LOAD_OHM = 50
LINEAR_DB = 0.1  # fitted points keep their gain this close to the lowest point's
MIN_FIT_POINTS = 3
FUND_SLOPE = (0.9, 1.1)  # dB per dB over the fitted points
IM3_SLOPE = (2.7, 3.3)
COMPRESSION_DB = 1
STOP_COMPRESSION_DB = 3  # the single-tone sweep ends once the gain has fallen this far
GAIN_AGREEMENT_DB = 0.5  # small-signal gain of a transient against the model's own AC S21
FLOOR_MESSAGE = "numerical noise"  # iip3.iip3_two_tone's words for an IM3 tone lost in the floor
REASON_CHARS = 160


class ExtractionError(ValueError):
    """A sweep that cannot give the figure."""


# EXTRACTION

def output_dbm(amplitude, load_ohm=LOAD_OHM):
    """Power of a tone of the given peak amplitude into the load."""
    amplitude = np.asarray(amplitude, float)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(amplitude ** 2 / (2 * load_ohm) / 1e-3)


def sorted_sweep(pin_dbm, *curves):
    arrays = [np.asarray(values, float) for values in (pin_dbm, *curves)]
    if any(array.ndim != 1 or array.shape != arrays[0].shape for array in arrays):
        raise ExtractionError("input power and output curves must be 1-D and of one length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ExtractionError("the sweep holds non-finite values")
    order = np.argsort(arrays[0], kind="stable")
    arrays = [array[order] for array in arrays]
    if np.any(np.diff(arrays[0]) <= 0):
        raise ExtractionError("the sweep repeats an input power")
    return arrays


def small_signal_points(pin, out):
    """Count of the lowest points whose gain stays within LINEAR_DB of the lowest point's, at least
    MIN_FIT_POINTS of them, over which the output must rise about 1 dB per dB."""
    if pin.size < MIN_FIT_POINTS:
        raise ExtractionError(f"{pin.size} point(s) in the sweep, at least {MIN_FIT_POINTS} needed")
    gain = out - pin
    outside = np.flatnonzero(np.abs(gain - gain[0]) > LINEAR_DB)
    count = int(outside[0]) if outside.size else len(pin)
    if count < MIN_FIT_POINTS:
        raise ExtractionError(f"{count} point(s) in the small-signal regime from {pin[0]:.1f} dBm, "
                              f"at least {MIN_FIT_POINTS} needed")
    slope = np.polyfit(pin[:count], out[:count], 1)[0]
    if not FUND_SLOPE[0] <= slope <= FUND_SLOPE[1]:
        raise ExtractionError(f"the fundamental rises {slope:.2f} dB per dB at the lowest levels, not 1")
    return count


def intercept(pin_dbm, fund_dbm, im3_dbm):
    """IIP3 where a line of slope 1 through the fundamental meets a line of slope 3 through IM3,
    both fitted over the small-signal points of a two-tone sweep."""
    pin, fund, im3 = sorted_sweep(pin_dbm, fund_dbm, im3_dbm)
    count = small_signal_points(pin, fund)
    pin, fund, im3 = pin[:count], fund[:count], im3[:count]
    slope = np.polyfit(pin, im3, 1)[0]
    if not IM3_SLOPE[0] <= slope <= IM3_SLOPE[1]:
        raise ExtractionError(f"IM3 rises {slope:.2f} dB per dB over the small-signal points, not 3")
    gain = float(np.mean(fund - pin))
    offset = float(np.mean(im3 - 3 * pin))
    return {"iip3_dbm": (gain - offset) / 2, "gain_db": gain, "im3_slope": float(slope),
            "fit_dbm": (float(pin[0]), float(pin[-1]))}


def worse_side(pin_dbm, sides):
    """(name, intercept) of the two-tone side with the lower IIP3, the first given on a tie."""
    if not sides:
        raise ExtractionError("no two-tone side to fit")
    fits = [(name, intercept(pin_dbm, fund, im3)) for name, (fund, im3) in sides.items()]
    return min(fits, key=lambda item: item[1]["iip3_dbm"])


def compression_point(pin_dbm, pout_dbm):
    """Input power at which the single-tone gain has fallen 1 dB below its small-signal value, the mean
    over the lowest MIN_FIT_POINTS points, interpolated between the two points either side."""
    pin, pout = sorted_sweep(pin_dbm, pout_dbm)
    small_signal_points(pin, pout)
    gain = pout - pin
    reference = float(np.mean(gain[:MIN_FIT_POINTS]))
    below = np.flatnonzero(gain <= reference - COMPRESSION_DB)
    if not below.size:
        raise ExtractionError(f"no {COMPRESSION_DB} dB compression up to {pin[-1]:.1f} dBm")
    index = int(below[0])
    fraction = (reference - COMPRESSION_DB - gain[index - 1]) / (gain[index] - gain[index - 1])
    return {"p1db_in_dbm": float(pin[index - 1] + fraction * (pin[index] - pin[index - 1])),
            "gain_db": reference}


# RUNS

def reason(exc):
    """One line for a status cell: the first line of the message, without the deck's path."""
    lines = str(exc).strip().splitlines()
    text = lines[0] if lines else type(exc).__name__
    text = " ".join(re.sub(r"^\S+\.sp: ", "", text).split())
    text = re.sub(r"; time = \S+, timestep = \S+:", ":", text)
    return text if len(text) <= REASON_CHARS else text[:REASON_CHARS - 3] + "..."


def single_tone(setup, code, emf, gmode):
    """Output amplitude (peak) at 2.44 GHz for one tone of the given EMF."""
    frequency = lna.TONES[0]
    time, wave, (start, stop) = lna.tones(setup, code, gmode, emf, [frequency], f"tone_{emf:.4g}")
    return float(np.abs(iip3.tone_phasors(time, wave, [frequency], start, stop)[0]))


@dataclass
class RangeRecord:
    gain_db: float = None
    p1db_in_dbm: float = None
    iip3_dbm: float = None
    side: str = None
    tones: list = field(default_factory=list)  # (pin, fund, im3) of the worse side
    compression: list = field(default_factory=list)  # (pin, pout)
    notes: list = field(default_factory=list)
    errors: list = field(default_factory=list)

    @property
    def status(self):
        return "ok" if not self.errors else "failed: " + "; ".join(self.errors)


@dataclass
class CornerRecord:
    name: str
    codes: list = field(default_factory=list)  # (code, peak_ghz, peak_db, min_in_band_db)
    chosen_code: int = None
    trim_errors: list = field(default_factory=list)
    agreement: str = "not computed"
    ranges: dict = field(default_factory=lambda: {span: RangeRecord() for span in RANGES})
    seconds: float = 0.0

    @property
    def trim_status(self):
        return "ok" if not self.trim_errors else "failed: " + "; ".join(self.trim_errors)

    def fail(self, text):
        self.trim_errors.append(text)
        for entry in self.ranges.values():
            entry.errors.append(text)


def two_tone_sweep(setup, code, gmode, entry):
    """Rising two-tone levels until the first run that fails, and the text of that failure. IM3 under
    the numerical floor before any point has resolved it only leaves those points out."""
    results, unresolved, stop = [], [], None
    for level in TWO_TONE_DBM:
        try:
            result = lna.two_tone(setup, code, iip3.emf_amplitude(level), gmode=gmode)
        except (spice.SpiceError, ValueError, KeyError) as exc:
            if not results and FLOOR_MESSAGE in str(exc):
                unresolved.append(level)
                continue
            stop = f"two-tone sweep stopped at {level:.1f} dBm ({reason(exc)})"
            entry.notes.append(stop)
            break
        results.append(result)
    if unresolved:
        entry.notes.append(f"IM3 under the numerical floor at {', '.join(f'{level:.1f}' for level in unresolved)} dBm, "
                           "points left out")
    return results, stop


def single_tone_sweep(setup, code, gmode, entry):
    points, stop = [], None
    for level in SINGLE_TONE_DBM:
        try:
            amplitude = single_tone(setup, code, iip3.emf_amplitude(level), gmode)
        except (spice.SpiceError, ValueError, KeyError) as exc:
            stop = f"single-tone sweep stopped at {level:.1f} dBm ({reason(exc)})"
            entry.notes.append(stop)
            break
        points.append((float(level), float(output_dbm(amplitude))))
        gains = [pout - pin for pin, pout in points]
        if len(gains) > MIN_FIT_POINTS and gains[-1] < np.mean(gains[:MIN_FIT_POINTS]) - STOP_COMPRESSION_DB:
            break
    return points, stop


def check_gain(kind, measured, expected):
    if abs(measured - expected) > GAIN_AGREEMENT_DB:
        raise ExtractionError(f"{kind} small-signal gain {measured:.2f} dB differs from the AC S21 "
                              f"{expected:.2f} dB by more than {GAIN_AGREEMENT_DB} dB")


def linearity(setup, code, gmode, entry):
    results, stop = two_tone_sweep(setup, code, gmode, entry)
    pin = [result["pin_dbm"] for result in results]
    sides = {"2f1-f2": (output_dbm([result["amp_f1"] for result in results]),
                        output_dbm([result["amp_2f1_f2"] for result in results])),
             "2f2-f1": (output_dbm([result["amp_f2"] for result in results]),
                        output_dbm([result["amp_2f2_f1"] for result in results]))}
    try:
        entry.side, fit = worse_side(pin, sides)
        entry.tones = list(zip(pin, *sides[entry.side]))
        centre = intercept(pin, *sides["2f1-f2"])  # f1 is the 2.44 GHz tone
        check_gain("two-tone", centre["gain_db"], entry.gain_db)
        entry.iip3_dbm = fit["iip3_dbm"]
        entry.notes.append(f"IIP3 at {entry.side}, lines fitted from {fit['fit_dbm'][0]:.1f} to "
                           f"{fit['fit_dbm'][1]:.1f} dBm, IM3 slope {fit['im3_slope']:.2f}")
    except ExtractionError as exc:
        entry.tones = entry.tones or list(zip(pin, *sides["2f1-f2"]))
        entry.errors.append(f"IIP3: {stop if stop and len(results) < MIN_FIT_POINTS else exc}")

    entry.compression, stop = single_tone_sweep(setup, code, gmode, entry)
    try:
        pin, pout = zip(*entry.compression) if entry.compression else ((), ())
        fit = compression_point(pin, pout)
        check_gain("single-tone", fit["gain_db"], entry.gain_db)
        entry.p1db_in_dbm = fit["p1db_in_dbm"]
    except ExtractionError as exc:
        entry.errors.append(f"P1dB: {stop if stop and len(entry.compression) < MIN_FIT_POINTS else exc}")


def model_folder(msetup, folder):
    folder.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(msetup, folder=folder)


def run_corner(name, work, library):
    """Fit, trim search and linearity sweeps of the model at one corner; every failure is kept."""
    started = time.monotonic()
    record = CornerRecord(name)
    folder = Path(work) / name
    try:
        setup = lna.Setup.at(kit.corner(name), folder / "fit", core=kit.EXTRACTED_CORE)
        result = model.fit(setup)
        base = model.model_setup(setup, result.params, library)
        freq, curves = model.s21_states(model_folder(base, folder / "ac"), "model")
    except Exception as exc:
        record.fail(f"model fit: {type(exc).__name__}: {reason(exc)}")
        record.seconds = time.monotonic() - started
        return record
    centre = int(np.argmin(np.abs(freq - lna.CENTER)))

    # Agreement with the transistors is only reported, since the model row of sign-off judges it
    try:
        _, transistors = model.s21_states(setup, "transistors")
        table = model.compare(freq, curves, transistors)
        worst = max(table.values(), key=lambda row: abs(row["centre_err_db"]))
        record.agreement = f"worst error {worst['centre_err_db']:+.3f} dB over the {len(table)} states"
    except Exception as exc:
        record.agreement = f"not computed ({type(exc).__name__}: {reason(exc)})"

    # TRIM SEARCH
    try:
        code, table, _, _ = lna.pick(model_folder(base, folder / "trim"))
    except Exception as exc:
        record.fail(f"trim search: {type(exc).__name__}: {reason(exc)}")
        record.seconds = time.monotonic() - started
        return record
    record.chosen_code = code
    record.codes = [(number, row["peak_hz"] / 1e9, row["peak_db"], row["min_in_band_db"])
                    for number, row in enumerate(table)]

    # LINEARITY
    for span, gmode in RANGES.items():
        entry = record.ranges[span]
        entry.gain_db = float(sparams.db20(curves[gmode, code][centre]))
        try:
            linearity(model_folder(base, folder / span), code, gmode, entry)
        except Exception as exc:
            entry.errors.append(f"{type(exc).__name__}: {reason(exc)}")
    record.seconds = time.monotonic() - started
    return record


# FILES

COLUMNS = {
    "linearity.csv": ("corner", "range", "pin_dbm", "fund_dbm", "im3_dbm"),
    "linearity_summary.csv": ("corner", "range", "gain_db", "p1db_in_dbm", "iip3_dbm", "status"),
    "trim.csv": ("corner", "code", "peak_ghz", "peak_db", "min_in_band_db"),
    "trim_summary.csv": ("corner", "chosen_code", "untrimmed_min_db", "trimmed_min_db", "status"),
    "compression.csv": ("corner", "range", "pin_dbm", "pout_dbm"),
}
CONTENTS = {
    "linearity.csv": [
        "Two tones at 2.44 and 2.46 GHz at the chosen trim code, pin_dbm the available power per tone",
        "fund_dbm and im3_dbm are output powers into 50 ohm of the fundamental and third-order product "
        "on the side with the lower IIP3",
    ],
    "linearity_summary.csv": [
        "gain_db is the model's AC S21 at 2.44 GHz at the chosen trim code",
        f"iip3_dbm from lines of slope 1 and 3 through the lowest two-tone points whose gain stays within "
        f"{LINEAR_DB} dB of the lowest point's (at least {MIN_FIT_POINTS})",
        f"p1db_in_dbm is the input power where the single-tone gain at 2.44 GHz falls 1 dB below the mean "
        f"of its lowest {MIN_FIT_POINTS} points",
    ],
    "trim.csv": [
        "High-gain S21 of the model from 2.0 to 2.9 GHz at every trim code, lowest value over 2.4 to 2.5 GHz",
    ],
    "trim_summary.csv": [
        f"The code with the best lowest in-band S21 in high gain, the untrimmed figure at code {lna.UNTRIMMED}",
    ],
    "compression.csv": [
        "One tone at 2.44 GHz at the chosen trim code, pin_dbm available power and pout_dbm output power into 50 ohm",
    ],
}


def number(value, decimals=3):
    return "" if value is None else f"{value:.{decimals}f}"


def provenance(command, corners, records, started, revision):
    """Header lines common to every file."""
    lines = [f"command: {command}",
             f"date: {started:%Y-%m-%d %H:%M} UTC",
             f"commit: {revision}",
             "source: the Verilog-A model (model/notalo.va) fitted at each corner from block runs of the "
             "extracted core; no figure here comes from a transistor run"]
    lines += [f"model against the extracted core, S21 at 2.44 GHz, {name}: {records[name].agreement}"
              for name in corners]
    return lines


def commit():
    try:
        head, changed = kit.checkout()
    except (OSError, subprocess.CalledProcessError) as exc:
        return f"unknown, git failed ({reason(exc)})"
    return f"{head}, " + ("with uncommitted changes in the tree" if changed else "clean tree")


def write_table(path, header, rows):
    columns = COLUMNS[path.name]
    with open(path, "w", newline="") as handle:
        for line in header + CONTENTS[path.name]:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            if len(row) != len(columns):
                raise ValueError(f"{path.name}: row {row} does not match {columns}")
            writer.writerow(row)


def write_records(folder, corners, records, header):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spans = list(RANGES)
    tables = {
        "linearity.csv": [(name, span, number(pin, 2), number(fund), number(im3))
                          for name in corners for span in spans
                          for pin, fund, im3 in records[name].ranges[span].tones],
        "linearity_summary.csv": [(name, span, number(entry.gain_db), number(entry.p1db_in_dbm),
                                   number(entry.iip3_dbm), entry.status)
                                  for name in corners for span in spans for entry in [records[name].ranges[span]]],
        "trim.csv": [(name, code, number(peak_ghz, 4), number(peak_db), number(low_db))
                     for name in corners for code, peak_ghz, peak_db, low_db in records[name].codes],
        "trim_summary.csv": [(name, "" if record.chosen_code is None else record.chosen_code,
                              number(record.codes[lna.UNTRIMMED][3] if record.codes else None),
                              number(record.codes[record.chosen_code][3] if record.codes else None),
                              record.trim_status)
                             for name in corners for record in [records[name]]],
        "compression.csv": [(name, span, number(pin, 2), number(pout))
                            for name in corners for span in spans
                            for pin, pout in records[name].ranges[span].compression],
    }
    for name, rows in tables.items():
        write_table(folder / name, header, rows)


def readme(command, corners, records, header, elapsed, jobs):
    date, revision = header[1].split(": ", 1)[1], header[2].split(": ", 1)[1]
    rows = [f"| {name} | {'' if record.chosen_code is None else record.chosen_code} | {span} | "
            f"{number(entry.gain_db, 2)} | {number(entry.p1db_in_dbm, 2)} | {number(entry.iip3_dbm, 2)} | "
            f"{'ok' if not entry.errors else 'failed'} |"
            for name in corners for record in [records[name]] for span, entry in record.ranges.items()]
    failures = [f"- {name}, trim search: {record.trim_status}" for name in corners
                for record in [records[name]] if record.trim_errors]
    failures += [f"- {name}, {span} gain: {entry.status}" for name in corners
                 for span, entry in records[name].ranges.items() if entry.errors and not records[name].trim_errors]
    notes = [f"- {name}, {span} gain: {note}" for name in corners
             for span, entry in records[name].ranges.items() for note in entry.notes]
    agreement = [f"- {name}: {records[name].agreement}" for name in corners]
    lines = [
        "# Linearity and trim search records",
        "",
        "These records come from the Verilog-A model of Notalo, whose parameters are fitted at each corner "
        "from block runs of the extracted core. They are model figures, not transistor figures, and they are "
        "too long to run in CI. The model's trim search picks the code at each corner. At that code we sweep "
        "two tones at 2.44 and 2.46 GHz and one tone at 2.44 GHz in both gain ranges.",
        "",
        f"This file and the CSV files beside it were written by `{command}` (which `make records` runs) "
        f"on {date}, at commit {revision}. The run covered {', '.join(corners)}, at most {jobs} at a time, "
        f"and took {elapsed / 60:.1f} minutes.",
        "",
        "## Method",
        "",
        f"- The two-tone sweep runs from {TWO_TONE_DBM[0]:.0f} to {TWO_TONE_DBM[-1]:.0f} dBm per tone in "
        f"{TWO_TONE_DBM[1] - TWO_TONE_DBM[0]:.1f} dB steps, and the single-tone sweep from "
        f"{SINGLE_TONE_DBM[0]:.0f} dBm in {SINGLE_TONE_DBM[1] - SINGLE_TONE_DBM[0]:.0f} dB steps until the gain "
        f"has fallen {STOP_COMPRESSION_DB} dB. Each run is {lna.TWO_TONE_NS} ns long, and the last "
        f"{lna.ANALYSED_NS} ns are analysed. A sweep stops at the first run that fails.",
        f"- IIP3 is where lines of slope 1 and 3 meet, fitted to the fundamental and IM3 over the lowest points "
        f"whose gain stays within {LINEAR_DB} dB of the lowest point's. At least {MIN_FIT_POINTS} points are "
        f"needed, the fundamental must rise {FUND_SLOPE[0]} to {FUND_SLOPE[1]} dB per dB and IM3 "
        f"{IM3_SLOPE[0]} to {IM3_SLOPE[1]} dB per dB over them. The side (2f1-f2 or 2f2-f1) with the lower "
        "IIP3 is kept.",
        f"- P1dB is the input power where the single-tone gain falls 1 dB below the mean of its lowest "
        f"{MIN_FIT_POINTS} points, interpolated between the points either side.",
        f"- The gain is the model's AC S21 at 2.44 GHz. The small-signal gain of both transients must agree "
        f"with it within {GAIN_AGREEMENT_DB} dB, or the record fails.",
        "",
        "## Results",
        "",
        "| Corner | Code | Range | Gain (dB) | Input P1dB (dBm) | IIP3 (dBm) | Status |",
        "|---|---|---|---|---|---|---|",
        *rows,
        "",
        "## Failures",
        "",
        *(failures or ["Every corner and range gave its figures."]),
        "",
        "## Sweep notes",
        "",
        *(notes or ["No sweep stopped early."]),
        "",
        "## Model against the extracted core",
        "",
        "The worst difference of the model's S21 at 2.44 GHz from the extracted core over both ranges and all "
        "eight codes, at each corner:",
        "",
        *agreement,
        "",
        "## Files",
        "",
        "| File | Contents |",
        "|---|---|",
        "| `linearity.csv` | Two-tone sweeps, fundamental and IM3 output power against input power per tone |",
        "| `linearity_summary.csv` | Gain, input P1dB and IIP3 of each corner and range, with its status |",
        "| `compression.csv` | Single-tone sweeps, output power against input power |",
        "| `trim.csv` | Peak and lowest in-band high-gain S21 of every code |",
        "| `trim_summary.csv` | Chosen code and the lowest in-band S21 at code 4 and after trim |",
        "",
    ]
    return "\n".join(lines)


# COMMAND

def run(corners, jobs, out, command):
    started = datetime.now(timezone.utc)
    clock = time.monotonic()
    revision = commit()  # before the records themselves change the tree
    records = {}
    try:
        library = model.compile_model(WORK / "osdi")
    except Exception as exc:
        library = None
        for name in corners:
            records[name] = CornerRecord(name)
            records[name].fail(f"model compile: {type(exc).__name__}: {reason(exc)}")
    if library is not None:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            futures = {name: pool.submit(run_corner, name, WORK, library) for name in corners}
            for name, future in futures.items():
                try:
                    records[name] = future.result()
                except Exception as exc:
                    records[name] = CornerRecord(name)
                    records[name].fail(f"corner run: {type(exc).__name__}: {reason(exc)}")
                failed = records[name].trim_errors or any(entry.errors for entry in records[name].ranges.values())
                print(f"{name}: {'failed' if failed else 'ok'} after {records[name].seconds:.0f} s", flush=True)

    header = provenance(command, corners, records, started, revision)
    write_records(out, corners, records, header)
    elapsed = time.monotonic() - clock
    (Path(out) / "README.md").write_text(readme(command, corners, records, header, elapsed, jobs))
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m notalo.records")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=Path("doc/records"))
    args = parser.parse_args(argv)
    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    if not corners:
        parser.error("no corner given")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    for name in corners:
        try:
            kit.corner(name)
        except KeyError as exc:
            parser.error(str(exc))
    command = "python -m notalo.records " + shlex.join(sys.argv[1:] if argv is None else argv)
    records = run(corners, args.jobs, args.out, command)
    failed = [name for name, record in records.items()
              if record.trim_errors or any(entry.errors for entry in record.ranges.values())]
    for name in corners:
        record = records[name]
        for span, entry in record.ranges.items():
            print(f"{name} {span}: code {record.chosen_code}, gain {number(entry.gain_db, 2)} dB, "
                  f"P1dB {number(entry.p1db_in_dbm, 2)} dBm, IIP3 {number(entry.iip3_dbm, 2)} dBm, {entry.status}")
    print(f"records in {args.out}" + (f", failed at {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
