import pytest

from notalo import flow


def test_drc_known_report(cases):
    report = (cases / "flow_route_drc.rpt").read_text()
    assert flow.read_drc(report, (cases / "flow_route.log").read_text()) == 2


def test_drc_clean_report_needs_the_log():
    log = "[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.read_drc("", log) == 0
    with pytest.raises(ValueError, match="no count"):
        flow.read_drc("", "")


def test_drc_refuses_garbled_report(cases):
    with pytest.raises(ValueError, match="unparsed"):
        flow.read_drc((cases / "flow_route_drc_garbled.rpt").read_text(), (cases / "flow_route.log").read_text())


def test_drc_report_must_agree_with_log(cases):
    log = "[INFO DRT-0199]   Number of violations = 0.\n"
    with pytest.raises(ValueError, match="route log ends on 0"):
        flow.read_drc((cases / "flow_route_drc.rpt").read_text(), log)


def test_slacks_known_report(cases):
    figures = flow.read_slacks((cases / "flow_slack.rpt").read_text())
    assert figures["setup_slack_slow_ns"] == pytest.approx(7.5329)
    assert figures["setup_slack_fast_ns"] == pytest.approx(9.8506)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.488)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.147)
    assert figures["die_width_um"] == 100.0 and figures["die_height_um"] == 90.0
    assert figures["cell_count"] == 107


def test_slacks_refuse_garbled_report(cases):
    with pytest.raises(ValueError, match="unparsed"):
        flow.read_slacks((cases / "flow_slack_garbled.rpt").read_text())


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("hold_slack_fast_ns 0.1470\n", ""), "lacks hold_slack_fast_ns"),
    (lambda text: text.replace("9.8506", "1e+30"), "nothing is timed"),
    (lambda text: text + "cell_count 12\n", "twice"),
    (lambda text: "", "lacks"),
])
def test_slacks_refuse_incomplete_report(cases, change, reason):
    with pytest.raises(ValueError, match=reason):
        flow.read_slacks(change((cases / "flow_slack.rpt").read_text()))


def test_figures_fail_without_reports(tmp_path):
    with pytest.raises(FileNotFoundError):
        flow.figures(tmp_path)
