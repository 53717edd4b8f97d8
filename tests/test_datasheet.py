import hashlib
import os
import shutil
from pathlib import Path

import gdstk
import numpy as np
import pytest

from notalo import datasheet, sparams
from notalo.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
CONFIG = CASE / "notalo.toml"
PENDING, NOTES = datasheet.read_pending(CASE / "pending", "notalo", datasheet.load_config(CONFIG, ROOT)["spec"])
BENCHES = {entry["name"] for entry in datasheet.load_config(CONFIG, ROOT)["bench"]}
CORNERS, ROWS = datasheet.checked_config(CONFIG, PENDING, ROOT)
NAMES = [corner["name"] for corner in CORNERS]


@pytest.fixture
def case(tmp_path):
    """A copy of the hand-made run and records that a test may spoil."""
    shutil.copytree(CASE / "run", tmp_path / "run")
    shutil.copytree(CASE / "records", tmp_path / "records")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def reverse_body(path, header_lines=1):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:header_lines] + lines[header_lines:][::-1]) + "\n")


def read_logs(run):
    datasheet.rf_figures(run, CORNERS)
    datasheet.supply_currents(run, CORNERS, ROWS)


def read_records(folder):
    datasheet.read_linearity(folder, CORNERS)
    datasheet.read_trim_records(folder, CORNERS)


# CONFIGURATION

def test_pending_known_answers():
    assert PENDING == {
        "model_s21": "model bench left out of this case",
        "cal_function_tt": "start-up calibration not built yet",
        "cal_function": "start-up calibration not built yet",
        "views_s21_hg": "schematic view 0.68 to 1.01 dB above the RC extraction",
    }
    assert NOTES == {"nf_hg_stretch": "stretch row out of reach at ss_hot"}
    assert [row["name"] for row in ROWS] == [
        "s21_hg", "iip3_lg", "supply_current", "nf_hg_stretch", "mid_node", "model_s21", "cal_function_tt",
        "cal_function", "trim_bank_bit1", "views_s21_hg", "supply_current_mismatch"]


@pytest.mark.parametrize("old, new, reason", [
    ("notalo:spec:cal_function_tt    start", "notalo:spec:cal_function_tt\nstart", "without its reason"),
    ("notalo:spec:model_s21   ", "notalo:spec:model_s22   ", "names no row"),
    ("notalo:spec:cal_function    ", "notalo:spec:cal_function_tt    ", "given twice"),
])
def test_pending_refused(tmp_path, old, new, reason):
    path = tmp_path / "pending"
    path.write_text((CASE / "pending").read_text())
    edit(path, old, new)
    rows = datasheet.load_config(CONFIG, ROOT)["spec"]
    with pytest.raises(DatasheetError, match=reason):
        datasheet.read_pending(path, "notalo", rows)
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_pending(tmp_path / "missing", "notalo", rows)


def test_views_of_the_benches():
    assert datasheet.SOURCES["supply"] == datasheet.SOURCES["tone"] == datasheet.SOURCES["iip3"] == "schematic view"
    assert datasheet.SOURCES["rf"] == datasheet.SOURCES["bank"] == datasheet.SOURCES["model"] == "RC extraction"
    assert datasheet.SOURCES["views"] == "both views"
    project = datasheet.load_config(ROOT / "signoff" / "notalo.toml", ROOT)
    drawn = {cell["name"] for cell in project["cell"] if cell.get("layout")}
    assert {entry["name"]: datasheet.bench_view(entry, drawn) for entry in project["bench"]} == datasheet.SOURCES


@pytest.mark.parametrize("old, new, reason", [
    ('benches/schematic.py benches/supply.sp"\ncell = ["notalo_input"',
     'benches/schematic.py benches/supply.sp"\ncell = ["notalo_core", "notalo_input"',
     "bench supply: its cells make both views, the datasheet says schematic view"),
    ('name = "bank"', 'name = "trim"', "bench 'trim' has no view"),
    ('layout = "build/layout/notalo_core.gds"\n', "", "bench rf: its cells make schematic view"),
    ('[[bench]]\nname = "bank"\ncommand = "build/venv/bin/python benches/bank.py"\ncell = ["notalo_core"]\n', "",
     "bench bank, which is neither configured nor pending"),
    ('corners = ["tt"]\nabout = "supply current over', 'corners = ["typ"]\nabout = "supply current over',
     "unknown corners"),
])
def test_config_refused(tmp_path, old, new, reason):
    config = tmp_path / "notalo.toml"
    config.write_text((CASE / "notalo.toml").read_text())
    edit(config, old, new)
    with pytest.raises(DatasheetError, match=reason):
        datasheet.checked_config(config, PENDING, ROOT)


def test_unbuilt_bench_needs_a_pending_row():
    left = dict(PENDING)
    del left["cal_function"]
    with pytest.raises(DatasheetError, match="cal_function is from bench cal"):
        datasheet.checked_config(CONFIG, left, ROOT)


# SIGN-OFF RUN

def test_values_known_answers(case):
    values = datasheet.read_values(case / "run" / "spec" / "values.csv", ROWS, CORNERS)
    assert values["s21_hg"]["ff_hot"] == 16.2424
    assert values["iip3_lg"]["ss_cold"] == -6.81798
    assert values["mid_node"]["ss_cold"] == 0.824921
    assert values["supply_current"] == {"tt": 9.18044}
    assert values["supply_current_mismatch"]["tt"] == {1: 9.46605, 2: 8.32456}
    assert values["trim_bank_bit1"]["ss_hot"] == 1.9512
    assert values["views_s21_hg"]["ss_cold"] == 1.0112
    assert not {"model_s21", "cal_function_tt", "cal_function"} & set(values)


def test_values_in_both_orders(case):
    path = case / "run" / "spec" / "values.csv"
    forward = datasheet.read_values(path, ROWS, CORNERS)
    reverse_body(path)
    backward = datasheet.read_values(path, ROWS, CORNERS)
    assert backward == forward
    assert datasheet.spread(backward["supply_current_mismatch"]["tt"].values()) == (8.32456, 9.46605)
    assert datasheet.spread([9.46605, 8.32456]) == datasheet.spread([8.32456, 9.46605]) == (8.32456, 9.46605)


@pytest.mark.parametrize("old, new, reason", [
    ("s21_hg,ss_hot,18.7641,dB,configured\n", "", "no value at ss_hot"),
    ("supply_current_mismatch,tt sample 2,8.32456,mA,configured\n", "", r"samples \[1\]"),
    ("18.7641", "18.76.41", "cannot read number"),
    ("18.7641", "nan", "non-finite"),
    ("18.7641", "18_7641", "cannot read number"),
    ("s21_hg,ss_hot", "s21_hg,ss_warm", "no corner 'ss_warm'"),
    ("s21_hg,ss_hot", "s21_lg,ss_hot", "unknown row"),
    ("s21_hg,ss_hot,18.7641,dB", "s21_hg,ss_hot,18.7641,dBm", "unit"),
    ("mid_node,tt vdd=1.62", "mid_node,tt", "condition"),
    ("tt sample 2", "tt sample 3", "beyond"),
    ("supply_current,tt,", "supply_current,tt sample 1,", "samples"),
    ("s21_hg,tt,19.0667,dB,configured", "s21_hg,tt,19.0667,dB,schematic", "schematic value for bench rf"),
    ("trim_bank_bit1,tt,1.9987,,configured", "trim_bank_bit1,tt,1.9987,,schematic", "schematic value for bench bank"),
    ("supply_current,tt,9.18044,mA,configured\n", "supply_current,tt,9.18044,mA,configured\n"
     "cal_function_tt,tt,0.1,dB,configured\n", "bench cal is not built"),
    ("trim_bank_bit1,tt,1.9987,,configured", "trim_bank_bit1,tt,1.9987,dB,configured", "unit"),
    ("s21_hg,tt,19.0667,dB,configured\n", "s21_hg,tt,19.0667,dB,configured\ns21_hg,tt,19.0667,dB,configured\n",
     "given twice"),
    ("row,where,value,unit,netlist", "row,where,value,unit", "header"),
])
def test_values_refused(case, old, new, reason):
    path = case / "run" / "spec" / "values.csv"
    edit(path, old, new)
    with pytest.raises(DatasheetError, match=reason):
        datasheet.read_values(path, ROWS, CORNERS, BENCHES)


CAL_LOSSES = {"tt": (0.40381, 0.40381), "ss_cold": (0.503152, 0.503152), "ss_hot": (0.0, 0.0),
              "ff_cold": (0.0890824, 0.0890824), "ff_hot": (0.0, 0.179376)}
OFFSET = {"name": "compare_offset", "figure": "compare.comp_offset_uv", "max": 160, "unit": "uV", "samples": 10,
          "statistic": "3sigma", "corners": ["tt"]}


def with_cal_losses(path):
    lines = [f"cal_function,{corner} tone_dbm={tone},{loss},dB,schematic\n"
             for corner, losses in CAL_LOSSES.items() for tone, loss in zip((-35, -29), losses)]
    path.write_text(path.read_text() + "".join(lines))


def result_of(row, values):
    return {"row": row, "values": values, "bench_built": True}


def test_values_at_conditions_known_answers(case):
    path = case / "run" / "spec" / "values.csv"
    with_cal_losses(path)
    values = datasheet.read_values(path, ROWS, CORNERS)
    assert values["cal_function"]["ff_hot"] == {(-35.0,): 0.0, (-29.0,): 0.179376}
    assert values["mid_node"]["ss_cold"] == 0.824921
    reverse_body(path)
    assert datasheet.read_values(path, ROWS, CORNERS) == values
    row = next(row for row in ROWS if row["name"] == "cal_function")
    result = result_of(row, values["cal_function"])
    assert datasheet.corner_cell(result, "ff_hot", CORNERS) == "0.00 at -35 dBm, 0.18 at -29 dBm"
    assert datasheet.corner_cell(result, "ss_cold", CORNERS) == "0.503 at -35 dBm, 0.503 at -29 dBm"


@pytest.mark.parametrize("old, new, reason", [
    ("ff_hot tone_dbm=-29,0.179376", "ff_hot tone_dbm=-32,0.179376", "not one of the row's"),
    ("cal_function,ff_hot tone_dbm=-29,0.179376,dB,schematic\n", "", r"ff_hot is given at \[\(-35.0,\)\]"),
    ("ff_hot tone_dbm=-29", "ff_hot tone=-29", "the row's are"),
    ("ff_hot tone_dbm=-29", "ff_hot tone_dbm=-29 vdd=1.8", "the row's are"),
    ("ff_hot tone_dbm=-29", "ff_hot tone_dbm=-2x9", "cannot read number"),
    ("ff_hot tone_dbm=-29,0.179376,dB,schematic\n", "ff_hot tone_dbm=-29,0.179376,dB,schematic\n"
     "cal_function,ff_hot tone_dbm=-29.0,0.2,dB,schematic\n", "given twice"),
    ("ff_hot tone_dbm=-29", "ff_hot", "the row's are"),
])
def test_values_at_conditions_refused(case, old, new, reason):
    path = case / "run" / "spec" / "values.csv"
    with_cal_losses(path)
    edit(path, old, new)
    with pytest.raises(DatasheetError, match=reason):
        datasheet.read_values(path, ROWS, CORNERS)


def test_condition_not_read_here(tmp_path):
    config = tmp_path / "notalo.toml"
    config.write_text((CASE / "notalo.toml").read_text().replace(
        'about = "bank bit 1 over bit 0"', 'at = {cload = "1p"}\nabout = "bank bit 1 over bit 0"'))
    with pytest.raises(DatasheetError, match="trim_bank_bit1 is set at"):
        datasheet.checked_config(config, PENDING, ROOT)


def offset_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"compare_offset,{line},uV,schematic\n"
                                                                 for line in lines))
    return datasheet.read_values(path, [OFFSET], CORNERS)


def test_statistic_known_answers(tmp_path):
    ends = ['"tt, 3sigma of 10 samples",-88.5191142019545', '"tt, 3sigma of 10 samples",17.815954201954497']
    values = offset_values(tmp_path, ends)
    assert values == {"compare_offset": {"tt": (-88.5191142019545, 17.815954201954497)}}
    assert offset_values(tmp_path, ends[::-1]) == values
    cell = datasheet.corner_cell(result_of(OFFSET, values["compare_offset"]), "tt", CORNERS)
    assert cell == "-88.5 to 17.8 (the mean less and plus three sigma, 10 samples)"


@pytest.mark.parametrize("lines, reason", [
    (['"tt, 3sigma of 10 samples",17.8'], "has 1 end"),
    (['"tt, 3sigma of 10 samples",17.8'] * 3, "more than two ends"),
    (['"tt, 3sigma of 9 samples",17.8', '"tt, 3sigma of 9 samples",-88.5'], "disagree"),
    (['"tt, sigma of 10 samples",17.8', '"tt, sigma of 10 samples",-88.5'], "disagree"),
    (['tt sample 1,17.8'], "gives no 3sigma"),
    (['tt,17.8'], "gives no 3sigma"),
    (['"tt, 3sigma of ten samples",17.8'], "cannot read where"),
])
def test_statistic_refused(tmp_path, lines, reason):
    with pytest.raises(DatasheetError, match=reason):
        offset_values(tmp_path, lines)


def test_statistic_not_read_here(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\ncompare_offset,"tt, sigma of 10 samples",5,uV,schematic\n')
    with pytest.raises(DatasheetError, match="statistic 'sigma' is not read here"):
        datasheet.read_values(path, [OFFSET | {"statistic": "sigma"}], CORNERS)


@pytest.mark.parametrize("value, row, text", [
    (0.503152, {"max": 0.5, "unit": "dB"}, "0.503"),
    (0.4951, {"max": 0.5, "unit": "dB"}, "0.50"),
    (0.5, {"max": 0.5, "unit": "dB"}, "0.50"),
    (9.9991, {"min": 10, "unit": "dB"}, "9.999"),
    (10.004, {"min": 10, "unit": "dB"}, "10.00"),
    (0.5000001, {"max": 0.5, "unit": "dB"}, "0.500000"),
    (1234.5, {"max": 1000, "unit": "nA"}, "1.23e+03"),
])
def test_judged_keeps_a_miss_visible(value, row, text):
    assert datasheet.judged(value, row) == text


def test_values_file_missing(case):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_values(case / "run" / "spec" / "nothing.csv", ROWS, CORNERS)


def test_statuses_known_answers(case):
    statuses = datasheet.read_statuses(case / "run" / "spec" / "table.md", ROWS)
    assert statuses["iip3_lg"] == "met on the schematic"
    assert statuses["nf_hg_stretch"] == "missed (stretch)"
    assert statuses["model_s21"] == statuses["cal_function"] == "not measured"
    assert statuses["views_s21_hg"] == "missed"


@pytest.mark.parametrize("old, new, reason", [
    ("| supply current | at most 12 | 9.1804 | mA | tt | 9.1804 | 9.1804 | met |\n", "", "10 rows"),
    ("| low-gain IIP3 |", "| low-gain IIP3 at 1.62 V |", "iip3_lg"),
    ("| Status |\n", "|\n", "header"),
    ("| missed (stretch) |", "| missed (stretch) | extra |", "9 cells"),
    ("3.7018 | missed (stretch) |", "3.7018 |  |", "no status"),
])
def test_statuses_refused(case, old, new, reason):
    path = case / "run" / "spec" / "table.md"
    edit(path, old, new)
    with pytest.raises(DatasheetError, match=reason):
        datasheet.read_statuses(path, ROWS)


def results_of(case):
    spec = case / "run" / "spec"
    values = datasheet.read_values(spec / "values.csv", ROWS, CORNERS)
    statuses = datasheet.read_statuses(spec / "table.md", ROWS)
    return values, statuses


def test_only_a_pending_row_may_lack_values(case):
    values, statuses = results_of(case)
    found = datasheet.spec_results(values, statuses, ROWS, PENDING, NOTES, BENCHES)
    results = {result["row"]["name"]: result for result in found}
    assert [name for name, result in results.items() if not result["built"]] == [
        "model_s21", "cal_function_tt", "cal_function"]
    assert results["cal_function"]["open"] == "start-up calibration not built yet"
    assert results["views_s21_hg"]["built"] and results["views_s21_hg"]["open"].startswith("schematic view 0.68")
    assert results["nf_hg_stretch"]["open"] == "stretch row out of reach at ss_hot"
    assert results["s21_hg"]["open"] is None and results["trim_bank_bit1"]["open"] is None
    assert results["model_s21"]["bench_built"] and not results["cal_function"]["bench_built"]
    del values["s21_hg"]
    with pytest.raises(DatasheetError, match="s21_hg .met. has no values in the run and is not pending"):
        datasheet.spec_results(values, statuses, ROWS, PENDING, NOTES, BENCHES)


def test_missing_figure_of_a_row_no_longer_pending(case):
    values, statuses = results_of(case)
    left = {name: reason for name, reason in PENDING.items() if name != "model_s21"}
    with pytest.raises(DatasheetError, match="model_s21 .not measured. has no values"):
        datasheet.spec_results(values, statuses, ROWS, left, NOTES, BENCHES)


def test_pending_row_without_values_cannot_be_met(case):
    values, statuses = results_of(case)
    statuses["cal_function_tt"] = "met"
    with pytest.raises(DatasheetError, match="cal_function_tt is 'met' yet has no values"):
        datasheet.spec_results(values, statuses, ROWS, PENDING, NOTES, BENCHES)


def test_unmeasured_row_cannot_have_values(case):
    values, statuses = results_of(case)
    statuses["views_s21_hg"] = "not measured"
    with pytest.raises(DatasheetError, match="views_s21_hg is 'not measured' yet has values"):
        datasheet.spec_results(values, statuses, ROWS, PENDING, NOTES, BENCHES)


def test_bench_logs_known_answers(case):
    rf = datasheet.rf_figures(case / "run", CORNERS)
    assert rf["ss_hot"]["trim_code"] == 2 and rf["ss_hot"]["s21_untrimmed_min_db"] == 17.5791
    assert rf["ff_cold"]["f_untrimmed_peak_ghz"] == 2.5612
    nominal, sampled = datasheet.supply_currents(case / "run", CORNERS, ROWS)
    assert nominal == {"tt": 9.18044, "ss_cold": 8.61, "ss_hot": 8.95, "ff_cold": 9.72, "ff_hot": 9.88}
    assert sampled == {"tt": {1: 9.46605, 2: 8.32456}}


@pytest.mark.parametrize("path, old, new, reason", [
    ("rf/ss_hot/command.log", "s21_untrimmed_min_db = 17.5791\n", "", "no figure s21_untrimmed_min_db"),
    ("rf/ss_hot/command.log", "17.5791", "17.57x91", "does not parse"),
    ("rf/ss_hot/command.log", "trim_code = 2", "trim_code = 2.5", "not a code"),
    ("supply/tt_sample_2/command.log", "idd_ma = 8.32456", "idd_ma = ", "does not parse"),
    ("supply/ff_hot/command.log", "idd_ma = 9.88", "idd_ma = 9.88\nidd_ma = 9.81", "given twice"),
])
def test_bench_logs_refused(case, path, old, new, reason):
    edit(case / "run" / "spec" / path, old, new)
    with pytest.raises(DatasheetError, match=reason):
        read_logs(case / "run")


@pytest.mark.parametrize("folder", ["rf/ff_hot", "supply/tt_sample_2"])
def test_bench_folder_missing(case, folder):
    shutil.rmtree(case / "run" / "spec" / folder)
    with pytest.raises(DatasheetError, match="no such file"):
        read_logs(case / "run")


def test_model_bench_read_when_present(case):
    values, statuses = results_of(case)
    results = datasheet.spec_results(values, statuses, ROWS, PENDING, NOTES, BENCHES)
    assert datasheet.model_figures(case / "run", CORNERS, results) is None
    measured = [dict(result, built=True) if result["row"]["name"] == "model_s21" else result for result in results]
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.model_figures(case / "run", CORNERS, measured)
    for name in NAMES:
        folder = case / "run" / "spec" / "model" / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("s21_err_db = 0.42\ns21_band_err_db = 0.61\n")
    assert datasheet.model_figures(case / "run", CORNERS, results)["ff_hot"] == {"s21_err_db": 0.42, "s21_band_err_db": 0.61}
    (case / "run" / "spec" / "model" / "ss_cold" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.model_figures(case / "run", CORNERS, results)


def test_run_stamp_from_file_time(case):
    run = case / "run"
    os.utime(run / "spec" / "values.csv", (0, 86400 + 3600))
    stamp = datasheet.run_stamp(run, datasheet.read_report(run))
    assert "1970-01-02 01:00 UTC" in stamp and "records no date or commit" in stamp
    assert datasheet.run_stamp(run, {"date": "D", "commit": "abc1234"}) == "dated D at commit abc1234"


def test_netlist_must_match_the_run(case):
    report = datasheet.read_report(case / "run")
    datasheet.check_input(report, CASE / "notalo.spice", ROOT)
    with pytest.raises(DatasheetError, match="no digest"):
        datasheet.check_input(report, CASE / "other.spice", ROOT)
    report["inputs"]["tests/cases/datasheet/notalo.spice"] = "0" * 64
    with pytest.raises(DatasheetError, match="has changed"):
        datasheet.check_input(report, CASE / "notalo.spice", ROOT)


def test_drawn_core_stands_in_for_an_unrecorded_top_netlist(tmp_path):
    layout, core, top = tmp_path / "core.gds", tmp_path / "notalo_core.spice", tmp_path / "notalo.spice"
    for path in (layout, core, top):
        path.write_text(path.name)
    digest = {path.name: hashlib.sha256(path.read_bytes()).hexdigest() for path in (layout, core, top)}
    report = {"inputs": dict(digest)}
    assert "matches the copy" in datasheet.checked_inputs(report, top, (layout, core), tmp_path)
    del report["inputs"][top.name]
    assert "read from the working tree" in datasheet.checked_inputs(report, top, (layout, core), tmp_path)
    del report["inputs"][core.name]
    with pytest.raises(DatasheetError, match="no digest"):
        datasheet.checked_inputs(report, top, (layout, core), tmp_path)
    report["inputs"][core.name] = "0" * 64
    with pytest.raises(DatasheetError, match="has changed"):
        datasheet.checked_inputs(report, top, (layout, core), tmp_path)


def test_raw_files_must_match_the_printed_figures():
    freq = np.linspace(2.4e9, 2.5e9, 21)
    ones = np.ones(freq.size)
    network = sparams.two_port(freq, 0.5 * ones, 5 * ones, 0.01 * ones, 0.5 * ones)  # S21 of 20 dB
    curves = {"high": {"band": network}, "nf": np.linspace(2.0, 4.0, freq.size)}  # 2.8 dB at 2.44 GHz
    datasheet.check_printed(curves, {"s21_hg_min_db": 20.0, "nf_hg_db": 2.8}, "case")
    with pytest.raises(DatasheetError, match="s21_hg_min_db"):
        datasheet.check_printed(curves, {"s21_hg_min_db": 20.1, "nf_hg_db": 2.8}, "case")
    with pytest.raises(DatasheetError, match="nf_hg_db"):
        datasheet.check_printed(curves, {"s21_hg_min_db": 20.0, "nf_hg_db": 2.9}, "case")


# RECORDS

def test_linearity_known_answers(case):
    summary, curves, headers = datasheet.read_linearity(case / "records", CORNERS)
    assert summary[("ss_cold", "low")] == {"status": "ok", "gain_db": 8.4, "p1db_in_dbm": -15.1, "iip3_dbm": -6.5}
    assert summary[("ss_hot", "high")]["status"].startswith("failed") and summary[("ss_hot", "high")]["iip3_dbm"] is None
    assert list(curves[("tt", "low")]["pin_dbm"]) == [-30, -20, -10]
    assert ("ss_hot", "high") not in curves
    assert headers["linearity.csv"] == ["command: make records", "date: hand-made test case", "commit: none"]


def test_lowest_iip3_in_both_orders(case):
    path = case / "records" / "linearity_summary.csv"
    forward = datasheet.read_linearity(case / "records", CORNERS)[0]
    reverse_body(path, header_lines=4)
    backward = datasheet.read_linearity(case / "records", CORNERS)[0]
    for summary in (forward, backward):
        assert datasheet.lowest(summary, "iip3_dbm", CORNERS, "low") == ("ss_cold", -6.5)
        assert datasheet.lowest(summary, "iip3_dbm", CORNERS, "high") == ("ss_cold", -13.9)


def test_lowest_tie_takes_the_first_corner():
    summary = {("ff_hot", "low"): {"status": "ok", "iip3_dbm": -4.0},
               ("ss_cold", "low"): {"status": "ok", "iip3_dbm": -4.0},
               ("tt", "low"): {"status": "failed: no sweep", "iip3_dbm": None}}
    assert datasheet.lowest(summary, "iip3_dbm", CORNERS, "low") == ("ss_cold", -4.0)
    assert datasheet.lowest(dict(reversed(summary.items())), "iip3_dbm", CORNERS, "low") == ("ss_cold", -4.0)


def test_trim_records_known_answers(case):
    summary, table, _ = datasheet.read_trim_records(case / "records", CORNERS)
    assert summary["ff_cold"] == {"status": "ok", "chosen_code": 6, "untrimmed_min_db": 16.1, "trimmed_min_db": 17.8}
    assert table[("ss_hot", 2)]["min_in_band_db"] == 18.7 and len(table) == 40


@pytest.mark.parametrize("name, old, new, reason", [
    ("linearity_summary.csv", "iip3_dbm,status", "iip3_dbm,oip3_dbm,status", "columns"),
    ("linearity_summary.csv", "-6.5,ok", "-6.5,passed", "unknown status 'passed'"),
    ("linearity_summary.csv", "-6.5,ok", "-6.5,", "unknown status ''"),
    ("linearity_summary.csv", "ff_hot,low,6.9,-11.3,-1.5,ok\n", "", "no record for ff_hot low"),
    ("linearity_summary.csv", "ss_cold,low,8.4", "ss_cold,mid,8.4", "unknown range"),
    ("linearity_summary.csv", "-15.1,-6.5", "-15.1,-6,5", "cells"),
    ("linearity_summary.csv", "-15.1,-6.5", "-15.1,-6.5.1", "cannot read number"),
    ("linearity_summary.csv", "# commit: none\n", "", None),
    ("linearity.csv", "tt,low,-10,-2.6,-17.0\n", "tt,low,-10,-2.6,-17.O\n", "cannot read number"),
    ("linearity.csv", "ff_hot,low,-20,-13.1,-50.1\n", "", "ff_hot low has 1 points"),
    ("linearity.csv", "ss_cold,low,-20", "ss_cold,low,-30", "repeats"),
    ("linearity.csv", "tt,high,-40", "tt_hot,high,-40", "unknown corner"),
    ("trim_summary.csv", "ss_hot,2,17.5,18.7,ok\n", "", "no record for ss_hot"),
    ("trim_summary.csv", "ss_hot,2,", "ss_hot,9,", "not a code"),
    ("trim_summary.csv", "16.2,ok", "16.2,done", "unknown status"),
    ("trim.csv", "ff_hot,7,2.41,17.1,16.1\n", "", "ff_hot has no code 7"),
    ("trim.csv", "min_in_band_db", "min_in_band_db,peak_q", "columns"),
    ("trim.csv", "tt,3,", "tt,4,", "given twice"),
])
def test_records_refused(case, name, old, new, reason):
    path = case / "records" / name
    edit(path, old, new)
    if reason is None:  # every header line gone
        path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("#")))
        reason = "naming the run"
    with pytest.raises(DatasheetError, match=reason):
        read_records(case / "records")


@pytest.mark.parametrize("name", sorted(datasheet.RECORD_COLUMNS))
def test_records_file_missing(case, name):
    (case / "records" / name).unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        read_records(case / "records")


def test_failed_record_may_leave_figures_empty(case):
    edit(case / "records" / "trim_summary.csv", "ff_hot,6,15.8,16.2,ok", "ff_hot,,,,failed: peak outside sweep")
    edit(case / "records" / "trim.csv", "ff_hot,7,2.41,17.1,16.1\n", "")
    summary, _, _ = datasheet.read_trim_records(case / "records", CORNERS)
    assert summary["ff_hot"]["chosen_code"] is None and summary["ff_hot"]["trimmed_min_db"] is None


# LAYOUT AND NETLIST

def test_core_size(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("notalo_core")
    cell.add(gdstk.rectangle((-5, 2), (120.5, 82)))
    library.write_gds(str(tmp_path / "core.gds"))
    assert datasheet.core_size(tmp_path / "core.gds") == pytest.approx((125.5, 80))
    with pytest.raises(DatasheetError, match="0 cells named notalo_top"):
        datasheet.core_size(tmp_path / "core.gds", "notalo_top")
    with pytest.raises(DatasheetError, match="no such layout"):
        datasheet.core_size(tmp_path / "missing.gds")


def test_inductors_from_the_netlist(tmp_path):
    assert datasheet.inductors(CASE / "notalo.spice") == [
        ("Lg", "LGA", "GATE", 8.5), ("Ls", "SRC", "VSS", 0.6), ("L1", "OUT1", "MID", 2.5), ("L2", "OUT2", "MID", 2.2)]
    garbled = tmp_path / "notalo.spice"
    garbled.write_text((CASE / "notalo.spice").read_text().replace("l=2.2n", "l=2.2e-9"))
    with pytest.raises(DatasheetError, match="cannot read inductor"):
        datasheet.inductors(garbled)


# DOCUMENT

def test_document_from_the_case(case, monkeypatch):
    monkeypatch.setattr(datasheet, "core_size", lambda path: (390.93, 473.43))
    inputs = datasheet.collect(case / "run", case / "records", case / "core.gds", CONFIG, CASE / "notalo.spice", ROOT)
    text = datasheet.render(inputs)
    lines = text.splitlines()
    assert lines[0] == "# Notalo 2.4 GHz low-noise amplifier"
    assert lines[2].startswith("This file is generated by `make datasheet` from the sign-off run named under ")
    assert lines[2].endswith("and must not be edited by hand.")
    assert ("| `s21_hg` | S21, high gain, lowest in band | at least 10 dB | 19.07 | 20.90 | 18.76 | 17.89 | 16.24 | "
            "met | RC extraction |") in text
    assert "| `iip3_lg` | IIP3, low gain | at least -8 dBm | -3.16 |" in text
    assert "| met on the schematic | schematic view |" in text
    assert ("| `supply_current_mismatch` | Supply current, mismatch | at most 12 mA | 8.32 to 9.47 (2 samples) "
            "|  |  |  |  | met | schematic view |") in text
    assert "| `model_s21` | Model S21 error at 2.44 GHz | at most 1 dB | not run | not run |" in text
    assert "| not run, open | RC extraction |" in text
    assert ("| `cal_function_tt` | Calibration loss, tone at -32 dBm | at most 0.5 dB | not built |  |  |  |  | "
            "not built, open | not built |") in text
    assert "| 0.84 | 1.01 | 0.93 | 0.75 | 0.68 | missed, open | both views |" in text
    assert "| `trim_bank_bit1` | Trim bank bit 1 over bit 0 | 1.6 to 2.4 | 2.00 | 1.97 | 1.95 | 2.03 | 2.01 | met " in text
    assert "| `views_s21_hg` | missed | schematic view 0.68 to 1.01 dB above the RC extraction |" in text
    assert "| `cal_function` | not measured | start-up calibration not built yet |" in text
    assert "- row `cal_function`, not built: start-up calibration not built yet" in text
    assert "| Supply current | supply bench | schematic view |" in text
    conditions = text[text.index("## Conditions"):]
    for source in (f"{case / 'run'}`", f"{case / 'records'}`", "tests/cases/datasheet/notalo.toml`",
                   "tests/cases/datasheet/pending`", "tests/cases/datasheet/notalo.spice`"):
        assert text.count(source) == conditions.count(source) == 1
    assert "(stretch) | at most 3.5 dB |" in text
    assert "| ss_hot | 19.10 | 2.359 | 17.58 | 2 | 18.76 |" in text
    assert "390.9 x 473.4 um (0.185 mm2)" in text
    assert "| tt, 2 mismatch samples | 1.8 V | 8.32 to 9.47 |" in text
    assert "The model bench was not run in this sign-off run" in text
    assert "-6.50 dBm in low gain (ss_cold)" in text
    assert "| Lg (LGA to GATE) | 8.5 nH," in text
    assert "- the linearity record at ss_hot in high gain, failed: no compression within the sweep" in text
    for name in datasheet.PLOTS.values():
        assert f"]({name})" in text


def test_linearity_section_when_every_record_failed():
    corners = [{"name": "tt"}, {"name": "ss_cold"}]
    failed = {"gain_db": 17.9, "p1db_in_dbm": None, "iip3_dbm": None, "status": "failed: sweep stopped"}
    summary = {(corner["name"], span): dict(failed) for corner in corners for span in datasheet.RANGES}
    text = "\n".join(datasheet.linearity_section(summary, corners))
    assert "No record holds an IIP3 or a P1dB" in text
    summary[("tt", "high")] = {"gain_db": 17.9, "p1db_in_dbm": -20.4, "iip3_dbm": -9.65, "status": "ok"}
    text = "\n".join(datasheet.linearity_section(summary, corners))
    assert "-9.65 dBm in high gain (tt), and no record of the other range holds one" in text
