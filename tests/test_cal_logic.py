import shutil

import pytest

from notalo import cal_logic

LOG = "cal_logic_bench.log"


def test_figures_known_answer(cases):
    figures = cal_logic.read_figures((cases / LOG).read_text())
    assert figures == {"failures": 3, "unknown_outputs": 1}


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("end of bench\n", ""),
    lambda text: text.replace("unknown_outputs = 1\n", ""),
    lambda text: text.replace("failures = 3", "failures = 3x"),
    lambda text: text.replace("failures = 3", "failures = 3\nfailures = 0"),
])
def test_figures_refuse_broken_logs(cases, edit):
    with pytest.raises(cal_logic.BenchError):
        cal_logic.read_figures(edit((cases / LOG).read_text()))


def test_garbled_table_stops_the_bench(cases, tmp_path):
    root = tmp_path / "root"
    for source in cal_logic.SOURCES:
        (root / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(cal_logic.ROOT / source, root / source)
    shutil.copy(cases / "cal_logic_garbled_table.txt", root / cal_logic.TABLE)
    log = cal_logic.run(tmp_path / "work", root=root)
    assert "unparsed line" in log
    with pytest.raises(cal_logic.BenchError):
        cal_logic.read_figures(log)


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(cal_logic.shutil, "which", lambda name: None)
    with pytest.raises(cal_logic.BenchError):
        cal_logic.run(tmp_path)
