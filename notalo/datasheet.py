import argparse
import csv
import datetime
import hashlib
import itertools
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import matplotlib
import numpy as np

from notalo import kit, lna, sparams, spice

matplotlib.use("Agg")
from matplotlib.figure import Figure  # noqa: E402

EXTRACTED = "RC extraction"
SCHEMATIC = "schematic view"
BOTH = "both views"
RTL = "RTL"
SOURCES = {  # bench: view that its figures come from
    "rf": EXTRACTED,
    "model": EXTRACTED,
    "bank": EXTRACTED,
    "iip3": SCHEMATIC,
    "headroom": SCHEMATIC,
    "supply": SCHEMATIC,
    "tone": SCHEMATIC,
    "views": BOTH,
    "cal_logic": RTL,
    "flow": RTL,
    "cal": SCHEMATIC,
    "detector": SCHEMATIC,
    "compare": SCHEMATIC,
}
NOT_BUILT = "not built"
NOT_RUN = "not run"
LABELS = {
    "s21_hg": "S21, high gain, lowest in band",
    "nf_hg": "Noise figure at 2.44 GHz, high gain",
    "s11": "S11, highest in band, both ranges",
    "gain_step": "Gain step at 2.44 GHz",
    "iip3_lg": "IIP3, low gain",
    "rollett_k": "Rollett K, lowest from 0.1 to 10 GHz",
    "supply_current": "Supply current",
    "s11_stretch": "S11, highest in band, both ranges",
    "nf_hg_stretch": "Noise figure at 2.44 GHz, high gain",
    "mid_node": "MID at 1.62 V",
    "startup": "Start-up settling",
    "function_tt": "Tone gain at code 4, high gain",
    "function": "Tone gain at code 4, high gain",
    "s21_hg_mismatch": "S21, high gain, lowest in band, mismatch",
    "model_s21": "Model S21 error at 2.44 GHz",
    "m1_saturation": "M1 saturation margin",
    "m2_saturation": "M2 saturation margin",
    "m3_saturation": "M3 saturation margin",
    "mt_saturation": "MT saturation margin",
    "supply_current_mismatch": "Supply current, mismatch",
    "mid_node_mismatch": "MID at 1.62 V, mismatch",
    "trim_bank_bit1": "Trim bank bit 1 over bit 0",
    "trim_bank_bit2": "Trim bank bit 2 over bit 0",
    "views_s21_hg": "S21 at 2.44 GHz, high gain, view difference",
    "views_s21_lg": "S21 at 2.44 GHz, low gain, view difference",
    "views_nf": "Noise figure at 2.44 GHz, view difference",
    "views_peak": "Peak frequency over the codes, view difference",
    "views_code": "Chosen trim code, view difference",
    "views_supply": "Supply current, view difference",
    "views_mid": "MID, view difference",
    "detector_load": "Detector load on RFOUT",
    "detector_settle": "Detector settling after a code change",
    "detector_off": "Detector current, disabled",
    "compare_margin": "Detector 0.5 dB step over comparator error, mismatch",
    "compare_offset": "Comparator offset over a sweep, mismatch",
    "compare_current": "Comparator current while calibrating",
    "cal_function_tt": "Calibration loss, tone at -32 dBm",
    "cal_function": "Calibration loss, tone at -35 and -29 dBm",
    "cal_logic_bench": "Calibration logic bench failures",
    "cal_logic_reset": "Calibration logic outputs unknown after reset",
    "flow_routed": "Calibration logic routing violations",
    "flow_setup_slow": "Calibration logic setup slack, slow",
    "flow_setup_fast": "Calibration logic setup slack, fast",
    "flow_hold_slow": "Calibration logic hold slack, slow",
    "flow_hold_fast": "Calibration logic hold slack, fast",
}
DECIMALS = {"dB": 2, "dBm": 2, "mA": 2, "V": 3, "us": 2, "ns": 3, "MHz": 1, "mV": 1, "%": 2, "": 2}

RF_FIGURES = ("trim_code", "s21_untrimmed_peak_db", "f_untrimmed_peak_ghz", "s21_untrimmed_min_db",
              "s21_hg_min_db", "nf_hg_db")
MODEL_FIGURES = ("s21_err_db", "s21_band_err_db")
PENDING_LINE = re.compile(r"(?P<item>\S+)\s+(?P<reason>\S.*)")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(?P<corner>[A-Za-z0-9_]+)(?P<conditions>(?: [a-z_]+=\S+)*)"
                   r"(?: sample (?P<sample>[1-9][0-9]*)|, (?P<statistic>\S+) of (?P<count>[1-9][0-9]*) samples)?")
CONDITION = re.compile(r" (?P<key>[a-z_]+)=(?P<value>[^ ,]+)")
CONDITION_UNITS = {"vdd": "V", "tone_dbm": "dBm"}  # the conditions a row may be set at
STATISTICS = {"3sigma": "the mean less and plus three sigma"}  # each is printed as its two ends
CELL_SPLIT = re.compile(r"(?<!\\)\|")

RECORD_COLUMNS = {
    "linearity_summary.csv": ("corner", "range", "gain_db", "p1db_in_dbm", "iip3_dbm", "status"),
    "linearity.csv": ("corner", "range", "pin_dbm", "fund_dbm", "im3_dbm"),
    "trim_summary.csv": ("corner", "chosen_code", "untrimmed_min_db", "trimmed_min_db", "status"),
    "trim.csv": ("corner", "code", "peak_ghz", "peak_db", "min_in_band_db"),
}
RANGES = ("high", "low")
CODES = range(8)
CORE_CELL = "notalo_core"
PLOTS = {
    "sparams": "datasheet_sparams.png",
    "nf": "datasheet_nf.png",
    "trim": "datasheet_trim.png",
    "linearity": "datasheet_linearity.png",
}
FIGURE_SIZE = (6, 3.5)  # inches, at 100 dpi
DPI = 100


class DatasheetError(RuntimeError):
    """An input of the datasheet is missing, incomplete or cannot be read."""


def number(text, where):
    text = str(text).strip()
    if text.lower().lstrip("+-") in ("nan", "inf", "infinity"):
        raise DatasheetError(f"{where}: non-finite number {text!r}")
    if not spice.NUMBER.fullmatch(text):
        raise DatasheetError(f"{where}: cannot read number {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: non-finite number {text!r}")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path.read_text(errors="replace")


# CONFIGURATION

def load_config(path, root=kit.ROOT):
    """Corners, rows, benches and cells of a sign-off configuration, the included files' first."""
    path = Path(path)
    try:
        table = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}") from None
    found = {key: [] for key in ("corner", "spec", "bench", "cell")}
    included = table.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, items in load_config(Path(root) / name, root).items():
            found[key] += items
    for key in found:
        found[key] += table.get(key, [])
    return found


def read_pending(path, config_name, rows):
    """({row: reason} of rows the configuration leaves pending, {row: reason} of bare items named as a row)."""
    names = {row["name"] for row in rows}
    prefix = f"{config_name}:spec:"
    pending, notes = {}, {}
    for number_in_file, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = PENDING_LINE.fullmatch(line.strip())
        if not match:
            raise DatasheetError(f"{path}, line {number_in_file}: an item without its reason")
        item, reason = match["item"], match["reason"].strip()
        if item.startswith(prefix):
            name = item[len(prefix):]
            if name not in names:
                raise DatasheetError(f"{path}, line {number_in_file}: {item} names no row of the configuration")
            if name in pending:
                raise DatasheetError(f"{path}, line {number_in_file}: {item} given twice")
            pending[name] = reason
        elif item in names:
            notes[item] = reason
    return pending, notes


def bench_view(bench_table, drawn):
    cells = bench_table.get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    if not cells:
        return RTL
    inside = [cell in drawn for cell in cells]
    return EXTRACTED if all(inside) else SCHEMATIC if not any(inside) else BOTH


def checked_config(path, pending=None, root=kit.ROOT):
    """(corners, rows) of a configuration whose benches each run the view that the datasheet names."""
    found = load_config(path, root)
    corners, rows = found["corner"], found["spec"]
    pending = pending or {}
    names = [corner["name"] for corner in corners]
    if not names or len(set(names)) != len(names):
        raise DatasheetError(f"{path}: corners missing or named twice: {names}")
    drawn = {cell["name"] for cell in found["cell"] if cell.get("layout")}
    benches = set()
    for entry in found["bench"]:
        name = entry.get("name")
        if name not in SOURCES:
            raise DatasheetError(f"{path}: bench {name!r} has no view in the datasheet")
        made = bench_view(entry, drawn)
        if made != SOURCES[name]:
            raise DatasheetError(f"{path}: bench {name}: its cells make {made or 'no view'}, "
                                 f"the datasheet says {SOURCES[name]}")
        benches.add(name)
    seen = set()
    for row in rows:
        if row.get("name") in seen:
            raise DatasheetError(f"{path}: row {row.get('name')} given twice")
        seen.add(row.get("name"))
        if bench(row) not in benches and row["name"] not in pending:
            raise DatasheetError(f"{path}: row {row['name']} is from bench {bench(row)}, which is neither "
                                 "configured nor pending")
        unknown = sorted(set(row.get("corners", [])) - set(names))
        if unknown:
            raise DatasheetError(f"{path}: row {row['name']} names unknown corners {unknown}")
        if row["name"] not in pending and set(row.get("at", {})) - set(CONDITION_UNITS):
            raise DatasheetError(f"{path}: row {row['name']} is set at {row['at']}, which is not read here")
    return corners, rows


def bench(row):
    figure = str(row.get("figure", ""))
    name, dot, rest = figure.partition(".")
    if not (name and dot and rest):
        raise DatasheetError(f"row {row.get('name')}: figure {figure!r} names no bench")
    return name


def view(row):
    return SOURCES.get(bench(row), NOT_BUILT)


def row_corners(row, corners):
    return row.get("corners", [corner["name"] for corner in corners])


def allowed(setting):
    return setting if isinstance(setting, list) else [setting]


def varied(row):
    """The conditions that a row is judged at more than one value of, in the row's order."""
    return [key for key, setting in row.get("at", {}).items() if len(allowed(setting)) > 1]


def condition_points(row):
    """Every combination of the row's varied conditions, in the row's order."""
    return list(itertools.product(*(map(float, allowed(row["at"][key])) for key in varied(row))))


# SIGN-OFF RUN

def read_values(path, rows, corners, benches=None):
    """{row: {corner: value}}, with {sample: value} for a row with samples, {(condition values): value} for a
    row set at several conditions and (low, high) for a row judged by a statistic in place of the value. A
    value is refused for a row whose bench the configuration (benches) or the datasheet (SOURCES) does not have."""
    built = set(SOURCES) if benches is None else set(SOURCES) & set(benches)
    text = read_text(path)
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    by_name = {row["name"]: row for row in rows}
    values = {}
    for number_in_file, cells in enumerate(lines[1:], start=2):
        where = f"{path}, line {number_in_file}"
        if len(cells) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(cells)} columns, expected {len(VALUES_HEADER)}")
        name, place, text_value, unit, netlist = cells
        if name not in by_name:
            raise DatasheetError(f"{where}: unknown row {name!r}")
        row = by_name[name]
        corner, key = parse_where(place, row, corners, where)
        if unit != row.get("unit", ""):
            raise DatasheetError(f"{where}: unit {unit!r}, the row's is {row.get('unit', '')!r}")
        if bench(row) not in built:
            raise DatasheetError(f"{where}: a value for {name}, whose bench {bench(row)} is not built")
        # Sign-off calls a bench's netlist schematic when any block it lists has no layout
        if netlist == "schematic" and SOURCES[bench(row)] == EXTRACTED:
            raise DatasheetError(f"{where}: a schematic value for bench {bench(row)}, which runs the "
                                 f"{SOURCES[bench(row)]}")
        value = number(text_value, where)
        found = values.setdefault(name, {})
        if key is None:
            if corner in found:
                raise DatasheetError(f"{where}: {name} at {corner} given twice")
            found[corner] = value
        elif "statistic" in row:
            ends = found.setdefault(corner, [])
            if len(ends) == 2:
                raise DatasheetError(f"{where}: {name} at {corner} has more than two ends of its {row['statistic']}")
            ends.append(value)
        else:
            keyed = found.setdefault(corner, {})
            if key in keyed:
                raise DatasheetError(f"{where}: {name} at {corner} {place!r} given twice")
            keyed[key] = value

    for name, found in values.items():
        row = by_name[name]
        missing = [corner for corner in row_corners(row, corners) if corner not in found]
        if missing:
            raise DatasheetError(f"{path}: row {name} has no value at {', '.join(missing)}")
        if "statistic" in row:
            for corner, ends in found.items():
                if len(ends) != 2:
                    raise DatasheetError(f"{path}: row {name} at {corner} has {len(ends)} end of its "
                                         f"{row['statistic']}, expected 2")
                found[corner] = tuple(sorted(ends))
        elif "samples" in row:
            for corner, samples in found.items():
                if sorted(samples) != list(range(1, row["samples"] + 1)):
                    raise DatasheetError(f"{path}: row {name} at {corner} has samples {sorted(samples)}, "
                                         f"expected 1 to {row['samples']}")
        elif varied(row):
            wanted = set(condition_points(row))
            for corner, keyed in found.items():
                if set(keyed) != wanted:
                    raise DatasheetError(f"{path}: row {name} at {corner} is given at {sorted(keyed)} of "
                                         f"{', '.join(varied(row))}, expected {sorted(wanted)}")
    return values


def parse_where(text, row, corners, where):
    match = WHERE.fullmatch(text)
    if not match:
        raise DatasheetError(f"{where}: cannot read where {text!r}")
    corner = match["corner"]
    if corner not in row_corners(row, corners):
        raise DatasheetError(f"{where}: row {row['name']} has no corner {corner!r}")
    conditions = parse_conditions(match["conditions"], row, where)
    sample = int(match["sample"]) if match["sample"] else None
    statistic = match["statistic"]
    if statistic is not None:
        if statistic != row.get("statistic") or int(match["count"]) != row.get("samples"):
            raise DatasheetError(f"{where}: {text!r} and the row's statistic ({row.get('statistic')} of "
                                 f"{row.get('samples')} samples) disagree")
        if statistic not in STATISTICS:
            raise DatasheetError(f"{where}: statistic {statistic!r} is not read here")
        if conditions:
            raise DatasheetError(f"{where}: a statistic at several conditions is not read here")
        return corner, statistic
    if "statistic" in row:
        raise DatasheetError(f"{where}: {text!r} gives no {row['statistic']}, which the row is judged by")
    if (sample is None) != ("samples" not in row):
        raise DatasheetError(f"{where}: {text!r} and the row's samples ({row.get('samples')}) disagree")
    if sample is not None and sample > row["samples"]:
        raise DatasheetError(f"{where}: sample {sample} beyond the row's {row['samples']}")
    if sample is not None and conditions:
        raise DatasheetError(f"{where}: samples at several conditions are not read here")
    return corner, sample if sample is not None else conditions


def parse_conditions(text, row, where):
    """The values of the row's varied conditions as a tuple, or None when it has none. Every condition of the
    row must be given, at one of its values."""
    matches = list(CONDITION.finditer(text))
    if "".join(match[0] for match in matches) != text:
        raise DatasheetError(f"{where}: cannot read conditions {text.strip()!r}")
    given = {match["key"]: number(match["value"], where) for match in matches}
    settings = row.get("at", {})
    if set(given) != set(settings):
        raise DatasheetError(f"{where}: conditions {sorted(given)}, the row's are {sorted(settings)}")
    chosen = {}
    for key, value in given.items():
        if key not in CONDITION_UNITS:
            raise DatasheetError(f"{where}: condition {key!r} is not read here")
        chosen[key] = next((float(setting) for setting in allowed(settings[key])
                            if math.isclose(value, float(setting))), None)
        if chosen[key] is None:
            raise DatasheetError(f"{where}: {key}={value:g} is not one of the row's {settings[key]}")
    return tuple(chosen[key] for key in varied(row)) or None


def table_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"not a table line: {line!r}")
    return [cell.strip().replace("\\|", "|") for cell in CELL_SPLIT.split(line[1:-1])]


def read_statuses(path, rows):
    """{row: status wording} from the run's summary table, whose rows follow the configuration."""
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    if not all(set(cell) <= set("-:") and cell for cell in table_cells(lines[1])):
        raise DatasheetError(f"{path}: second line is not a table rule")
    body = [table_cells(line) for line in lines[2:]]
    if len(body) != len(rows):
        raise DatasheetError(f"{path}: {len(body)} rows, the configuration has {len(rows)}")
    statuses = {}
    for row, cells in zip(rows, body):
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: row {cells[0]!r} has {len(cells)} cells")
        label = row.get("about", row["name"])
        if cells[0] != label:
            raise DatasheetError(f"{path}: found row {cells[0]!r} where {row['name']} ({label!r}) belongs")
        if not cells[-1]:
            raise DatasheetError(f"{path}: row {row['name']} has no status")
        statuses[row["name"]] = cells[-1]
    return statuses


def spec_results(values, statuses, rows, pending, notes, benches):
    """Every row with its values, status and the reason it stands open; only a pending row may lack values."""
    results = []
    for row in rows:
        name = row["name"]
        status = statuses[name]
        found = values.get(name)
        if not found and name not in pending:
            raise DatasheetError(f"row {name} ({status}) has no values in the run and is not pending")
        if not found and status.startswith("met"):
            raise DatasheetError(f"row {name} is {status!r} yet has no values")
        if found and status.startswith("not measured"):
            raise DatasheetError(f"row {name} is {status!r} yet has values")
        reason = pending.get(name, notes.get(name) if not status.startswith("met") else None)
        results.append({"row": row, "values": found or {}, "status": status, "open": reason,
                        "built": bool(found), "bench_built": bench(row) in benches})
    return results


def bench_figures(path, names):
    """Named figures from a bench's 'name = value' log."""
    try:
        figures = spice.read_figures(read_text(path))
    except spice.SpiceError as exc:
        raise DatasheetError(f"{path}: {exc}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
    return {name: figures[name] for name in names}


def rf_figures(run, corners):
    found = {}
    for corner in corners:
        path = Path(run) / "spec" / "rf" / corner["name"] / "command.log"
        figures = bench_figures(path, RF_FIGURES)
        code = figures["trim_code"]
        if code not in CODES:
            raise DatasheetError(f"{path}: trim_code {code:g} is not a code")
        figures["trim_code"] = int(code)
        found[corner["name"]] = figures
    return found


def supply_currents(run, corners, rows):
    """({corner: idd_ma}, {corner: {sample: idd_ma}}) from the supply bench's own folders."""
    folder = Path(run) / "spec" / "supply"
    nominal = {corner["name"]: bench_figures(folder / corner["name"] / "command.log", ["idd_ma"])["idd_ma"]
               for corner in corners}
    sampled = {}
    for row in rows:
        if row["figure"] != "supply.idd_ma" or "samples" not in row:
            continue
        for corner in row_corners(row, corners):
            sampled[corner] = {
                sample: bench_figures(folder / f"{corner}_sample_{sample}" / "command.log", ["idd_ma"])["idd_ma"]
                for sample in range(1, row["samples"] + 1)}
    return nominal, sampled


def model_figures(run, corners, results):
    """{corner: figures} of the model bench, or None when its rows are pending and the run holds no model bench."""
    folder = Path(run) / "spec" / "model"
    measured = [result["row"]["name"] for result in results if bench(result["row"]) == "model" and result["built"]]
    if not folder.exists() and not measured:
        return None
    return {corner["name"]: bench_figures(folder / corner["name"] / "command.log", MODEL_FIGURES)
            for corner in corners}


def read_report(run):
    path = Path(run) / "report.json"
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}") from None
    if not isinstance(report, dict) or not report.get("verdict"):
        raise DatasheetError(f"{path}: no verdict")
    return report


def run_stamp(run, report):
    """Date and commit of the run, from its report if it records them, else the values' file time."""
    if report.get("date") and report.get("commit"):
        return f"dated {report['date']} at commit {report['commit']}"
    path = Path(run) / "spec" / "values.csv"
    written = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return (f"whose values were written at {written:%Y-%m-%d %H:%M} UTC (file time, since the run records no "
            f"date or commit), with the project at {project_commit()}")


def project_commit():
    """HEAD of the project's checkout, and whether sources outside doc/ differ from it."""
    try:
        head, changed = kit.checkout(".", ":(exclude)doc")
    except (OSError, subprocess.CalledProcessError) as exc:
        raise DatasheetError(f"cannot read the project's commit: {exc}") from None
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def check_input(report, path, root=kit.ROOT):
    """Refuse a project file that differs from the copy that the run recorded."""
    path = Path(path)
    key = shown(path, root)
    recorded = report.get("inputs", {}).get(str(key))
    if recorded is None:
        raise DatasheetError(f"the run records no digest of {key}")
    if hashlib.sha256(path.read_bytes()).hexdigest() != recorded:
        raise DatasheetError(f"{key} has changed since the run; run sign-off again")


def checked_inputs(report, netlist, drawn, root=kit.ROOT):
    """The top netlist if the run recorded it, else the drawn core's files, which must then all be recorded.
    Returns the top netlist's standing for the document."""
    # Sign-off records the blocks that its benches list, and no bench lists the top cell once the core is
    # drawn, so the inductors then come from the working tree beside a checked drawing
    if str(shown(netlist, root)) in report.get("inputs", {}):
        check_input(report, netlist, root)
        return "matches the copy that the run recorded"
    for path in drawn:
        check_input(report, path, root)
    return ("is not among the run's recorded inputs and was read from the working tree, beside a drawn core "
            "(" + ", ".join(f"`{shown(path, root)}`" for path in drawn) + ") that matches the run's copy")


# RAW FILES

def rf_curves(folder, temp, code):
    """Networks of both ranges at the chosen code over the band and the wide span, and high-gain NF over the band."""
    setup = lna.Setup(header="", netlist="", temp=float(temp), folder=Path(folder))
    try:
        high = lna.networks(setup, lna.state_tag(code, 1), ("band", "wide"))
        low = lna.networks(setup, lna.state_tag(code, 0), ("band", "wide"))
        nf = lna.noise_figure(setup, f"{lna.state_tag(code, 1)}_band", high["band"])
    except (spice.SpiceError, ValueError) as exc:
        raise DatasheetError(f"{folder}: {exc}") from None
    return {"high": high, "low": low, "nf": nf}


def check_printed(curves, figures, where, tolerance_db=0.01):
    """The raw files must give the figures that the bench printed, so neither is stale."""
    band = curves["high"]["band"]
    centre = int(np.argmin(np.abs(band.f - lna.CENTER)))
    pairs = {"s21_hg_min_db": float(np.min(sparams.db20(band.s[:, 1, 0]))),
             "nf_hg_db": float(curves["nf"][centre])}
    for name, value in pairs.items():
        if abs(value - figures[name]) > tolerance_db:
            raise DatasheetError(f"{where}: raw files give {name} {value:.4f}, the bench printed {figures[name]:.4f}")


def trim_curves(folder):
    """(frequency, high-gain S21 in dB of each code) from the trim search's raw files."""
    try:
        return lna.read_trim_curves(folder)
    except spice.SpiceError as exc:
        raise DatasheetError(str(exc)) from None


# RECORDS

def read_record(path, columns):
    """(header lines, rows as dicts of text) of a records file."""
    lines = read_text(path).splitlines()
    header = []
    while lines and lines[0].startswith("# "):
        header.append(lines.pop(0)[2:].strip())
    if not header:
        raise DatasheetError(f"{path}: no '# ' lines naming the run that wrote it")
    rows = list(csv.reader(lines))
    if not rows or rows[0] != list(columns):
        found = rows[0] if rows else []
        raise DatasheetError(f"{path}: columns {found}, expected {list(columns)}")
    records = []
    for line_number, cells in enumerate(rows[1:], start=len(header) + 2):
        if len(cells) != len(columns):
            raise DatasheetError(f"{path}, line {line_number}: {len(cells)} cells, expected {len(columns)}")
        records.append(dict(zip(columns, cells), line=line_number))
    return header, records


def record_corner(record, corners, path):
    if record["corner"] not in corners:
        raise DatasheetError(f"{path}, line {record['line']}: unknown corner {record['corner']!r}")
    return record["corner"]


def record_status(record, path):
    status = record["status"].strip()
    if status != "ok" and not status.startswith("failed"):
        raise DatasheetError(f"{path}, line {record['line']}: unknown status {status!r}")
    return status


def record_number(record, column, path):
    return number(record[column], f"{path}, line {record['line']}, {column}")


def optional_number(record, column, path, status):
    """A figure, which a failed record may leave empty."""
    if status != "ok" and not record[column].strip():
        return None
    return record_number(record, column, path)


def record_code(record, column, path):
    value = record_number(record, column, path)
    if value not in CODES:
        raise DatasheetError(f"{path}, line {record['line']}: {column} {record[column]!r} is not a code")
    return int(value)


def read_linearity(folder, corners):
    """Summary {(corner, range): entry} and curves {(corner, range): arrays}, with each file's header."""
    names = [corner["name"] for corner in corners]
    path = Path(folder) / "linearity_summary.csv"
    header, records = read_record(path, RECORD_COLUMNS[path.name])
    summary = {}
    for record in records:
        key = (record_corner(record, names, path), record["range"])
        if key[1] not in RANGES:
            raise DatasheetError(f"{path}, line {record['line']}: unknown range {key[1]!r}")
        if key in summary:
            raise DatasheetError(f"{path}, line {record['line']}: {key[0]} {key[1]} given twice")
        status = record_status(record, path)
        summary[key] = {"status": status, **{column: optional_number(record, column, path, status)
                                             for column in ("gain_db", "p1db_in_dbm", "iip3_dbm")}}
    missing = [f"{corner} {span}" for corner in names for span in RANGES if (corner, span) not in summary]
    if missing:
        raise DatasheetError(f"{path}: no record for {', '.join(missing)}")

    curves_path = Path(folder) / "linearity.csv"
    curves_header, records = read_record(curves_path, RECORD_COLUMNS[curves_path.name])
    points = {}
    for record in records:
        key = (record_corner(record, names, curves_path), record["range"])
        if key not in summary:
            raise DatasheetError(f"{curves_path}, line {record['line']}: unknown range {key[1]!r}")
        points.setdefault(key, []).append(
            [record_number(record, column, curves_path) for column in ("pin_dbm", "fund_dbm", "im3_dbm")])
    curves = {}
    for key, entry in summary.items():
        found = np.array(sorted(points.get(key, [])))
        if entry["status"] == "ok" and len(found) < 2:
            raise DatasheetError(f"{curves_path}: {key[0]} {key[1]} has {len(found)} points")
        if len(found) and np.any(np.diff(found[:, 0]) <= 0):
            raise DatasheetError(f"{curves_path}: {key[0]} {key[1]} repeats an input power")
        if len(found):
            curves[key] = {"pin_dbm": found[:, 0], "fund_dbm": found[:, 1], "im3_dbm": found[:, 2]}
    return summary, curves, {path.name: header, curves_path.name: curves_header}


def read_trim_records(folder, corners):
    """Summary {corner: entry} and the table {(corner, code): entry}, with each file's header."""
    names = [corner["name"] for corner in corners]
    path = Path(folder) / "trim_summary.csv"
    header, records = read_record(path, RECORD_COLUMNS[path.name])
    summary = {}
    for record in records:
        corner = record_corner(record, names, path)
        if corner in summary:
            raise DatasheetError(f"{path}, line {record['line']}: {corner} given twice")
        status = record_status(record, path)
        code = record_code(record, "chosen_code", path) if status == "ok" or record["chosen_code"].strip() else None
        summary[corner] = {"status": status, "chosen_code": code,
                           **{column: optional_number(record, column, path, status)
                              for column in ("untrimmed_min_db", "trimmed_min_db")}}
    missing = [corner for corner in names if corner not in summary]
    if missing:
        raise DatasheetError(f"{path}: no record for {', '.join(missing)}")

    table_path = Path(folder) / "trim.csv"
    table_header, records = read_record(table_path, RECORD_COLUMNS[table_path.name])
    table = {}
    for record in records:
        key = (record_corner(record, names, table_path), record_code(record, "code", table_path))
        if key in table:
            raise DatasheetError(f"{table_path}, line {record['line']}: {key[0]} code {key[1]} given twice")
        table[key] = {column: record_number(record, column, table_path)
                      for column in ("peak_ghz", "peak_db", "min_in_band_db")}
    for corner, entry in summary.items():
        missing = [str(code) for code in CODES if (corner, code) not in table]
        if entry["status"] == "ok" and missing:
            raise DatasheetError(f"{table_path}: {corner} has no code {', '.join(missing)}")
    return summary, table, {path.name: header, table_path.name: table_header}


# PICKS

def spread(values):
    """(least, greatest)."""
    values = list(values)
    if not values:
        raise DatasheetError("no values to spread")
    return min(values), max(values)


def lowest(summary, column, corners, span):
    """(corner, value) of the lowest figure in one range among the records that hold it, the first corner on a tie."""
    order = {corner["name"]: index for index, corner in enumerate(corners)}
    found = [(entry[column], order[corner], corner)
             for (corner, where), entry in summary.items() if where == span and entry["status"] == "ok"]
    if not found:
        raise DatasheetError(f"no record holds {column} in {span} gain")
    value, _, corner = min(found)
    return corner, value


# LAYOUT AND NETLIST

def core_size(path, cell=CORE_CELL):
    """(width, height) in um of the cell's bounding box."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such layout; run make layout")
    library = gdstk.read_gds(str(path))
    found = [item for item in library.cells if item.name == cell]
    if len(found) != 1:
        raise DatasheetError(f"{path}: holds {len(found)} cells named {cell}")
    box = found[0].bounding_box()
    if box is None:
        raise DatasheetError(f"{path}: cell {cell} is empty")
    (x0, y0), (x1, y1) = box
    scale = library.unit / 1e-6
    return (x1 - x0) * scale, (y1 - y0) * scale


def inductors(path, top=kit.TOP, model=kit.INDUCTOR):
    """[(name, node, node, nH)] of the lumped inductors in the top cell."""
    try:
        cells = spice.subcircuits(read_text(path), Path(path).parent, str(path))
    except spice.SpiceError as exc:
        raise DatasheetError(str(exc)) from None
    if top not in cells:
        raise DatasheetError(f"{path}: no subcircuit {top}")
    found = []
    for line in cells[top]:
        words = line.split()
        if model not in [word.lower() for word in words]:
            continue
        values = [word for word in words if word.lower().startswith("l=")]
        match = re.fullmatch(r"l=([0-9.]+)n", values[0], re.IGNORECASE) if len(values) == 1 else None
        if len(words) != 5 or not match:
            raise DatasheetError(f"{path}: cannot read inductor line {line!r}")
        found.append((words[0][1:].capitalize(), words[1], words[2], number(match[1], path)))
    if not found:
        raise DatasheetError(f"{path}: no {model} in {top}")
    return found


# PLOTS

def new_figure(columns=1):
    figure = Figure(figsize=FIGURE_SIZE, dpi=DPI, layout="constrained")
    return figure, figure.subplots(1, columns)


def save(figure, path):
    figure.savefig(path, pil_kwargs={"optimize": True})


def shade_band(axes):
    axes.axvspan(lna.BAND[0] / 1e9, lna.BAND[1] / 1e9, color="0.9", zorder=0)


def merged(network, other, row, column):
    """One trace over both grids of a corner, sorted by frequency."""
    freq = np.concatenate([network.f, other.f])
    trace = np.concatenate([network.s[:, row, column], other.s[:, row, column]])
    order = np.argsort(freq)
    return freq[order] / 1e9, sparams.db20(trace[order])


def plot_sparams(curves, corners, path, span=(1.0, 4.0)):
    figure, (left, right) = new_figure(2)
    for index, corner in enumerate(corners):
        colour = f"C{index}"
        for gain, style in (("high", "-"), ("low", "--")):
            networks = curves[corner["name"]][gain]
            for axes, (row, column) in ((left, (1, 0)), (right, (0, 0))):
                freq, trace = merged(networks["wide"], networks["band"], row, column)
                inside = (freq >= span[0]) & (freq <= span[1])
                label = corner["name"] if gain == "high" and axes is left else None
                axes.plot(freq[inside], trace[inside], style, color=colour, linewidth=1, label=label)
    for axes, title in ((left, "S21 (dB)"), (right, "S11 (dB)")):
        shade_band(axes)
        axes.set_xlim(*span)
        axes.set_xlabel("Frequency (GHz)")
        axes.set_title(title, fontsize=9)
        axes.grid(linewidth=0.3)
    left.legend(fontsize=7, title="solid high, dashed low", title_fontsize=7)
    save(figure, path)


def plot_nf(curves, corners, limits, path):
    figure, axes = new_figure()
    for index, corner in enumerate(corners):
        band = curves[corner["name"]]["high"]["band"]
        axes.plot(band.f / 1e9, curves[corner["name"]]["nf"], color=f"C{index}", label=corner["name"])
    for value, style in limits:
        axes.axhline(value, color="k", linestyle=style, linewidth=0.8)
    axes.set_ylim(0, max([value for value, _ in limits], default=0) + 1)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("NF, high gain (dB)")
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, ncols=3, loc="lower right")
    save(figure, path)


def plot_trim(freq, curves, chosen, corner, path):
    figure, axes = new_figure()
    shade_band(axes)
    for code, trace in enumerate(curves):
        width, colour = (2.0, "k") if code == chosen else (0.9, f"C{code}")
        axes.plot(freq / 1e9, trace, color=colour, linewidth=width, label=f"code {code}")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(f"S21, high gain, {corner} (dB)")
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, ncols=2)
    save(figure, path)


def linearity_plot(inputs):
    return any((inputs["linearity_corner"], span) in inputs["linearity_curves"] for span in RANGES)


def plot_linearity(curves, corner, path):
    figure, axes = new_figure()
    for span, style in (("high", "-"), ("low", "--")):
        if (corner, span) not in curves:
            continue
        record = curves[(corner, span)]
        axes.plot(record["pin_dbm"], record["fund_dbm"], style, color="C0", marker=".", label=f"fundamental, {span} gain")
        axes.plot(record["pin_dbm"], record["im3_dbm"], style, color="C3", marker=".", label=f"IM3, {span} gain")
    axes.set_xlabel("Input power per tone (dBm)")
    axes.set_ylabel(f"Output power per tone, {corner} (dBm)")
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


# DOCUMENT

DESCRIPTION = (
    "Notalo is a 2.4 GHz low-noise amplifier for the radio of a wireless microcontroller, built from SKY130 "
    "devices at 1.8 V. Two gain stages are stacked between VDD and VSS and share one bias current. An inductively "
    "degenerated NMOS cascode takes the 50 ohm input, a PMOS common-source stage with an LC tank gives most of "
    "the gain, and a source follower drives the 50 ohm output. GMODE selects the high-gain or low-gain range, and "
    "TRIM[2:0] centres the second tank on the band for each die."
)
PINS = [
    ("RFIN", "input", "0 V DC, 50 ohm", "RF input, DC-blocked on chip"),
    ("RFOUT", "output", "0 V DC, 50 ohm", "RF output from the source follower, DC-blocked on chip"),
    ("IREF", "input", "100 uA into the pin", "Reference current, sourced from VDD by the host"),
    ("GMODE", "input", "CMOS, VSS to VDD", "High selects high gain, low selects low gain"),
    ("TRIM[2:0]", "input", "CMOS, VSS to VDD", "Tank trim code, binary, code 4 at reset"),
    ("VDD", "supply", "1.62 to 1.98 V", "Supply"),
    ("VSS", "supply", "0 V", "Ground"),
]
DIAGRAM = r"""
 RFIN - C_IN - Lg - GATE - M1 - M2 - OUT1 - C_C2 - G2 - M3 - OUT2 - C_F - MF - C_OUT - RFOUT
                     |      |    |    |    |          |          |    |           |
                   R_ISO   SRC  CASG  |  range    TAP = MID     |  range        MT tail
                     |      |         |  shunt    - 0.25 V      |  shunt         |
 IREF - MA - MP2 - VB       Ls   L1 || R1 || C_T1   (R_SH)   L2 || C_T || bank  VSS
                 `- MB (VB) -- MT                                 |
                                     MID                          MID

 VDD - M3 - OUT2 - L2 - MID - L1 - OUT1 - M2 - M1 - SRC - Ls - VSS    stack
 VDD - MF - MT - VSS                                                 follower
""".strip("\n")


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return text + ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in line) + " |" for line in lines]


def fixed(value, unit):
    decimals = DECIMALS.get(unit)
    return f"{value:.3g}" if decimals is None else f"{value:.{decimals}f}"


def judged(value, row):
    """The value at the unit's decimals, with more where rounding would carry it across a limit it misses."""
    unit = row.get("unit", "")
    decimals = DECIMALS.get(unit)
    if decimals is None:
        return fixed(value, unit)
    low, high = row.get("min"), row.get("max")
    while decimals < 6 and ((high is not None and value > high >= round(value, decimals))
                            or (low is not None and value < low <= round(value, decimals))):
        decimals += 1
    return f"{value:.{decimals}f}"


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = with_unit(f"{low:g} to {high:g}", unit)
    elif low is not None:
        text = with_unit(f"at least {low:g}", unit)
    elif high is not None:
        text = with_unit(f"at most {high:g}", unit)
    else:
        text = ""
    return text


def row_label(row):
    label = LABELS.get(row["name"], row.get("about", row["name"]))
    return f"{label} (stretch)" if row.get("stretch") else label


def corner_cell(result, corner, corners):
    row = result["row"]
    if corner not in row_corners(row, corners):
        return ""
    if not result["values"]:
        return NOT_RUN if result["bench_built"] else NOT_BUILT
    value = result["values"][corner]
    if isinstance(value, tuple):
        low, high = value
        return f"{judged(low, row)} to {judged(high, row)} ({STATISTICS[row['statistic']]}, {row['samples']} samples)"
    if isinstance(value, dict) and varied(row):
        keys = varied(row)
        return ", ".join(f"{judged(value[point], row)} at " + " ".join(
            f"{setting:g} {CONDITION_UNITS[key]}" for key, setting in zip(keys, point))
            for point in condition_points(row))
    if isinstance(value, dict):
        least, greatest = spread(value.values())
        return f"{judged(least, row)} to {judged(greatest, row)} ({len(value)} samples)"
    return judged(value, row)


def spec_section(results, corners):
    names = [corner["name"] for corner in corners]
    lines = [(f"`{result['row']['name']}`", row_label(result["row"]), limit_text(result["row"]),
              *(corner_cell(result, name, corners) for name in names), status_text(result),
              view(result["row"]) if result["bench_built"] else NOT_BUILT) for result in results]
    open_lines = [(f"`{result['row']['name']}`", result["status"], result["open"])
                  for result in results if result["open"]]
    conditions = [(corner["name"], corner["process"], passives(corner), f"{corner['vdd']:g} V", f"{corner['temp']:g} C")
                  for corner in corners]
    return [
        "## Specification",
        "",
        f"Every row of the Notalo specification and the project's own rows were judged at the {count(len(corners))} "
        "sign-off corners below. Passives are the kit's resistor and capacitor corners.",
        "",
        *table(["Corner", "Process", "Passives", "VDD", "Temperature"], conditions),
        "",
        "Rows on the rf and iip3 benches are taken after the trim search at each corner, and the tone rows at "
        "the reset code 4. A blank cell is a corner where the row does not apply. Mismatch rows give the least "
        "and greatest value over the fixed-seed samples, or the two ends of the statistic that the row is judged "
        "by. A row set at several conditions gives its value at each, and the status is the sign-off run's own "
        "wording. "
        "Stretch rows gate nothing. The last column names the view that the row's bench simulates. A row marked "
        "open stands in the project's pending list. A row that is not run has its bench but no figure in this run, "
        "and one that is not built has no bench yet.",
        "",
        *table(["Row", "Figure", "Limit", *names, "Status", "View"], lines),
        "",
        *open_section(open_lines),
    ]


def status_text(result):
    if not result["built"]:
        return f"{NOT_RUN if result['bench_built'] else NOT_BUILT}, open"
    return f"{result['status']}, open" if result["open"] else result["status"]


def open_section(lines):
    if not lines:
        return []
    return [
        "## Open rows",
        "",
        "These rows stand in the project's pending list, which gives the reasons below.",
        "",
        *table(["Row", "Sign-off status", "Reason"], lines),
        "",
    ]


def count(value):
    words = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten")
    return words[value] if 0 <= value < len(words) else str(value)


def passives(corner):
    res, cap = corner.get("res"), corner.get("cap")
    if res is None and cap is None:
        return "typical"
    return res if res == cap else f"res {res}, cap {cap}"


def trim_section(size, rf, corners):
    width, height = size
    lines = [(corner["name"], f"{rf[corner['name']]['s21_untrimmed_peak_db']:.2f}",
              f"{rf[corner['name']]['f_untrimmed_peak_ghz']:.3f}", f"{rf[corner['name']]['s21_untrimmed_min_db']:.2f}",
              rf[corner["name"]]["trim_code"], f"{rf[corner['name']]['s21_hg_min_db']:.2f}")
             for corner in corners]
    return [
        "## Area and trim",
        "",
        f"The core measures {width:.1f} x {height:.1f} um ({width * height / 1e6:.3f} mm2), the bounding box of "
        f"cell `{CORE_CELL}` in the drawn layout. The four inductors are lumped models outside the "
        "core, and their area is not included.",
        "",
        "The trim search sweeps the eight codes in high gain and keeps the code whose lowest S21 over 2.4 to "
        "2.5 GHz is highest. The table gives the high-gain S21 at the reset code 4 and after trim, from the rf "
        "bench on the RC extraction.",
        "",
        *table(["Corner", "Peak at code 4 (dB)", "Peak frequency at code 4 (GHz)", "Lowest in band at code 4 (dB)",
                "Chosen code", "Lowest in band after trim (dB)"], lines),
        "",
    ]


def supply_section(nominal, sampled, corners):
    lines = [(corner["name"], f"{corner['vdd']:g} V", f"{nominal[corner['name']]:.2f}") for corner in corners]
    for corner, samples in sampled.items():
        least, greatest = spread(samples.values())
        lines.append((f"{corner}, {len(samples)} mismatch samples", f"{corner_vdd(corners, corner):g} V",
                      f"{least:.2f} to {greatest:.2f}"))
    return [
        "## Supply current",
        "",
        "The supply current includes the follower and the reference current. It is read from a transient after "
        "a supply ramp, at the reset code in high gain, on the schematic view.",
        "",
        *table(["Corner", "VDD", "Supply current (mA)"], lines),
        "",
    ]


def corner_vdd(corners, name):
    return next(corner["vdd"] for corner in corners if corner["name"] == name)


def model_section(model, corners):
    text = ["## Model agreement", ""]
    if model is None:
        return text + ["The model bench was not run in this sign-off run, so the model row (`model_s21`) stands "
                       "open with no figure and the model's S21 has not been compared with the transistors.", ""]
    lines = [(corner["name"], f"{model[corner['name']]['s21_err_db']:.2f}",
              f"{model[corner['name']]['s21_band_err_db']:.2f}") for corner in corners]
    return text + [
        "The model bench fits the Verilog-A model from block runs of the RC extraction at each corner and compares "
        "its S21 with the transistors, over both ranges and the eight trim codes.",
        "",
        *table(["Corner", "Largest S21 error at 2.44 GHz (dB)", "Largest S21 error over 2.4 to 2.5 GHz (dB)"], lines),
        "",
    ]


def optional(value, decimals=2):
    return "" if value is None else f"{value:.{decimals}f}"


def linearity_section(summary, corners):
    lines = [(corner["name"], span, optional(entry["gain_db"]), optional(entry["p1db_in_dbm"]),
              optional(entry["iip3_dbm"]), entry["status"])
             for corner in corners for span in RANGES for entry in [summary[(corner["name"], span)]]]
    held = [span for span in RANGES
            if any(where == span and entry["status"] == "ok" for (_, where), entry in summary.items())]
    worst = [f"{value:.2f} dBm in {span} gain ({corner})"
             for span in held for corner, value in [lowest(summary, "iip3_dbm", corners, span)]]
    if not held:
        closing = "No record holds an IIP3 or a P1dB: every linearity sweep failed, as the status column says."
    elif len(worst) < len(RANGES):
        closing = f"The lowest IIP3 in the records is {worst[0]}, and no record of the other range holds one."
    else:
        closing = f"The lowest IIP3 in the records is {worst[0]} and {worst[1]}."
    return [
        "## Linearity records",
        "",
        "These records come from the model, not from the transistors. Gain, input 1 dB compression point and "
        "IIP3 are given for each range at each corner. The sign-off row on low-gain IIP3 is taken on the "
        "schematic view and stands in the specification table.",
        "",
        *table(["Corner", "Range", "Gain (dB)", "Input P1dB (dBm)", "IIP3 (dBm)", "Status"], lines),
        "",
        closing,
        "",
    ]


def trim_records_section(summary, rf, corners):
    lines = [(corner["name"], "" if entry["chosen_code"] is None else entry["chosen_code"],
              rf[corner["name"]]["trim_code"], optional(entry["untrimmed_min_db"]),
              optional(entry["trimmed_min_db"]), entry["status"])
             for corner in corners for entry in [summary[corner["name"]]]]
    return [
        "## Trim search records",
        "",
        "The model's own trim search gives the codes below, beside the code that the rf bench chose on the "
        "RC extraction. The in-band figures are the model's lowest high-gain S21 over 2.4 to 2.5 GHz.",
        "",
        *table(["Corner", "Model code", "Code on the RC extraction", "Lowest in band at code 4 (dB)",
                "Lowest in band after trim (dB)", "Status"], lines),
        "",
    ]


def plots_section(trim_corner, linearity_corner, linearity_plot=True):
    return [
        "## Plots",
        "",
        "S21 (left) and S11 (right) of the RC extraction from 1 to 4 GHz in both ranges at each corner, after "
        "trim. The band is shaded.",
        "",
        f"![S21 and S11]({PLOTS['sparams']})",
        "",
        "High-gain noise figure over the band at each corner, after trim, with the limit and the stretch limit.",
        "",
        f"![Noise figure]({PLOTS['nf']})",
        "",
        f"High-gain S21 at the eight trim codes at {trim_corner}, RC extraction. The chosen code is drawn in black.",
        "",
        f"![Trim curves]({PLOTS['trim']})",
        "",
        *([f"Two-tone record of the model at {linearity_corner}, fundamental and third-order product per tone, "
           "both ranges.",
           "",
           f"![Linearity record]({PLOTS['linearity']})"] if linearity_plot else
          [f"No two-tone plot: the model's two-tone records at {linearity_corner} failed."]),
        "",
        "The drawn core, without its inductors.",
        "",
        "![Notalo core](notalo_core.png)",
        "",
    ]


def conditions_section(inputs):
    run = inputs["run"]
    sources = [
        ("Specification", f"values and statuses of the run in `{run}`", "the view in each row's last column"),
        ("Open rows", f"the pending list `{inputs['pending']}`", ""),
        ("Area and trim", f"the drawn layout `{inputs['layout']}` for the area, the rf bench for the trim",
         f"drawn core, and the {EXTRACTED}"),
        ("Supply current", "supply bench", SCHEMATIC),
        ("Model agreement", "model bench", f"model against the {EXTRACTED}"),
        ("Linearity records", f"records in `{inputs['records']}`", "model"),
        ("Trim search records", "records, and the rf bench's chosen code", f"model, and the {EXTRACTED}"),
        ("Plots of S21, S11, NF and trim", "rf bench's raw files", EXTRACTED),
        ("Plot of the two-tone record", "records", "model"),
        ("Operating conditions, inductors", f"the top netlist `{inputs['netlist']}`", "schematic"),
    ]
    text = [
        "## Conditions of these figures",
        "",
        f"The sign-off run is `signoff run {inputs['config']}` (verdict SIGNOFF {inputs['verdict']}). Two views "
        "are signed off. The rf, model and bank benches simulate the RC extraction of the drawn core "
        f"`{CORE_CELL}` with its four lumped inductors. The iip3, headroom, supply and tone benches simulate the "
        "schematic view, which is the leaf blocks with the drawn core's wire loads `notalo_wires`. The views "
        "bench simulates both and gives their differences as magnitudes.",
        "",
        *table(["Table", "Source", "View"], sources),
        "",
        "NF is the IEEE noise figure from .noise, with the source noise taken at the corner temperature and "
        "referred to 290 K. The rf bench's raw files give the same S21 and NF as the bench printed. The top "
        f"netlist {inputs['netlist_standing']}.",
        "",
        "The records files name the run that wrote them:",
        "",
    ]
    for name, header in inputs["record_headers"].items():
        text.append(f"- `{name}`: " + "; ".join(header))
    text += ["", "Not run or not included:", ""]
    text += [f"- {item}" for item in inputs["not_run"]]
    return text + [""]


def not_run(results, model, linearity, trim_summary, corners):
    items = []
    if model is None:
        items.append("the model bench, in this sign-off run")
    for result in results:
        if not result["built"]:
            state = NOT_RUN if result["bench_built"] else NOT_BUILT
            items.append(f"row `{result['row']['name']}`, {state}: {result['open']}")
    for (corner, span), entry in linearity.items():
        if entry["status"] != "ok":
            items.append(f"the linearity record at {corner} in {span} gain, {entry['status']}")
    for corner in corners:
        entry = trim_summary[corner["name"]]
        if entry["status"] != "ok":
            items.append(f"the model's trim search at {corner['name']}, {entry['status']}")
    items += [
        f"the crossings of process, passives, supply and temperature beyond the {count(len(corners))} corners",
        "layout of the inductors, so their area and parasitics are not included",
    ]
    return items


def render(inputs):
    corners = inputs["corners"]
    lines = [
        "# Notalo 2.4 GHz low-noise amplifier",
        "",
        f"This file is generated by `make datasheet` from the sign-off run named under Conditions, "
        f"{inputs['stamp']}, and must not be edited by hand.",
        "",
        DESCRIPTION,
        "",
        "## Pins",
        "",
        *table(["Pin", "Direction", "Level", "Function"], PINS),
        "",
        "The drawn core also brings out LGA, GATE, SRC, OUT1, OUT2 and MID, where the four inductors connect.",
        "",
        "## Block diagram",
        "",
        "```",
        DIAGRAM,
        "```",
        "",
        "MID is an AC ground for both stages. M3's gate is fed from a tap held below MID, so MID follows VDD, "
        "and IREF sets the currents of M1 and the follower tail MT through the mirror MB.",
        "",
        "## Operating conditions",
        "",
        *table(["Condition", "Value"], [
            ("Supply VDD", "1.62 to 1.98 V, 1.8 V typical"),
            ("Temperature", "-40 to 85 C"),
            ("Reference current IREF", "100 uA, sourced from VDD"),
            ("Source and load", "50 ohm"),
            ("Ground", "VSS is tied directly to the ground of both RF ports. An inductance shared by VSS and the "
             "ports' ground, such as a package's ground bond wires, adds to Ls and feeds the output current back "
             "to the input, and breaks the input match and the stability margin, so VSS needs a ground as direct "
             "as the benches' (down-bonds or an exposed pad)."),
            ("Band", "2.4 to 2.5 GHz"),
            *((f"{name} ({first} to {second})", f"{value:g} nH, Q = 10 at 2.44 GHz, outside the core")
              for name, first, second, value in inputs["inductors"]),
        ]),
        "",
        *spec_section(inputs["results"], corners),
        *trim_section(inputs["size"], inputs["rf"], corners),
        *supply_section(inputs["nominal"], inputs["sampled"], corners),
        *model_section(inputs["model"], corners),
        *linearity_section(inputs["linearity"], corners),
        *trim_records_section(inputs["trim_summary"], inputs["rf"], corners),
        *plots_section(inputs["trim_corner"], inputs["linearity_corner"], linearity_plot(inputs)),
        *conditions_section(inputs),
    ]
    return "\n".join(lines).rstrip("\n") + "\n"


# MAIN

def shown(path, root=kit.ROOT):
    path = Path(path).resolve()
    return path.relative_to(Path(root).resolve()) if path.is_relative_to(Path(root).resolve()) else path


def collect(run, records, layout, config, netlist, root=kit.ROOT, pending_path=None):
    """Every input of the datasheet, read and checked."""
    run = Path(run)
    config = Path(config)
    pending_path = Path(pending_path or config.parent / "pending")
    pending, notes = read_pending(pending_path, config.stem, load_config(config, root)["spec"])
    corners, rows = checked_config(config, pending, root)
    values = read_values(run / "spec" / "values.csv", rows, corners,
                         [entry["name"] for entry in load_config(config, root)["bench"]])
    statuses = read_statuses(run / "spec" / "table.md", rows)
    report = read_report(run)
    standing = checked_inputs(report, netlist, (Path(layout), kit.cell_file(CORE_CELL)), root)
    linearity, linearity_curves, linearity_headers = read_linearity(records, corners)
    trim_summary, _, trim_headers = read_trim_records(records, corners)
    nominal, sampled = supply_currents(run, corners, rows)
    benches = {entry["name"] for entry in load_config(config, root)["bench"]}
    results = spec_results(values, statuses, rows, pending, notes, benches)
    model = model_figures(run, corners, results)
    return {
        "run": shown(run, root),
        "records": shown(records, root),
        "layout": shown(layout, root),
        "netlist": shown(netlist, root),
        "netlist_standing": standing,
        "config": shown(config, root),
        "pending": shown(pending_path, root),
        "verdict": report["verdict"],
        "stamp": run_stamp(run, report),
        "corners": corners,
        "rows": rows,
        "results": results,
        "rf": rf_figures(run, corners),
        "nominal": nominal,
        "sampled": sampled,
        "model": model,
        "linearity": linearity,
        "linearity_curves": linearity_curves,
        "trim_summary": trim_summary,
        "record_headers": linearity_headers | trim_headers,
        "size": core_size(layout),
        "inductors": inductors(netlist),
        "not_run": not_run(results, model, linearity, trim_summary, corners),
        "trim_corner": corners[0]["name"],
        "linearity_corner": corners[0]["name"],
    }


def draw(inputs, run, folder):
    corners = inputs["corners"]
    curves = {}
    for corner in corners:
        name = corner["name"]
        curves[name] = rf_curves(Path(run) / "spec" / "rf" / name, corner["temp"], inputs["rf"][name]["trim_code"])
        check_printed(curves[name], inputs["rf"][name], f"rf at {name}")
    nf_limits = [(row["max"], ":" if row.get("stretch") else "-") for row in inputs["rows"]
                 if row["figure"] == "rf.nf_hg_db" and "max" in row]
    plot_sparams(curves, corners, folder / PLOTS["sparams"])
    plot_nf(curves, corners, nf_limits, folder / PLOTS["nf"])
    trim_corner = inputs["trim_corner"]
    freq, trim = trim_curves(Path(run) / "spec" / "rf" / trim_corner)
    plot_trim(freq, trim, inputs["rf"][trim_corner]["trim_code"], trim_corner, folder / PLOTS["trim"])
    if linearity_plot(inputs):
        plot_linearity(inputs["linearity_curves"], inputs["linearity_corner"], folder / PLOTS["linearity"])
    else:
        (folder / PLOTS["linearity"]).unlink(missing_ok=True)  # a plot of an earlier record would mislead


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make datasheet")
    parser.add_argument("--run", type=Path, default=kit.ROOT / "build" / "signoff" / "notalo")
    parser.add_argument("--records", type=Path, default=kit.ROOT / "doc" / "records")
    parser.add_argument("--layout", type=Path, default=kit.ROOT / "build" / "layout" / "notalo_core.gds")
    parser.add_argument("--out", type=Path, default=kit.ROOT / "doc" / "datasheet.md")
    parser.add_argument("--config", type=Path, default=kit.ROOT / "signoff" / "notalo.toml")
    args = parser.parse_args(argv)
    try:
        inputs = collect(args.run, args.records, args.layout, args.config, kit.cell_file(kit.TOP))
        text = render(inputs)
        draw(inputs, args.run, args.out.parent)
    except DatasheetError as exc:
        raise SystemExit(f"make datasheet: {exc}") from None
    args.out.write_text(text)
    print(f"{shown(args.out)}: {len(inputs['results'])} rows at {len(inputs['corners'])} corners, "
          f"{len(PLOTS) - (0 if linearity_plot(inputs) else 1)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
