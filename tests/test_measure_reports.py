import shutil
from pathlib import Path

import pytest

from measure import MeasureError
from measure.__main__ import main
from measure.reports import flow_figures, route_violations, summary_count, worst_slack

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def flow_folder(tmp_path, slow="sta_slow.rpt", fast="sta_fast.rpt",
                report="route_drc_clean.rpt", log="detail_route_clean.log"):
    for source, target in ((slow, "sta_slow.rpt"), (fast, "sta_fast.rpt"),
                           (report, "route_drc.rpt"), (log, "detail_route.log")):
        shutil.copy(CASES / source, tmp_path / target)
    return tmp_path


# summary lines
def test_summary_count_is_read_among_other_lines():
    text = "ok   after reset\nFAIL after writing code 3: imbalance\nfailures = 3\nreset_unknowns = 0\n"
    assert summary_count(text, "failures") == 3
    assert summary_count(text, "reset_unknowns") == 0


@pytest.mark.parametrize("text, problem", [
    ("ok   after reset\n", "without its summary"),
    ("", "without its summary"),
    ("failures = 2\nfailures = 0\n", "printed 2 times"),
    ("failures = x\n", "not a count"),
    ("failures = -1\n", "not a count"),
    ("failures = 1.5\n", "not a count"),
])
def test_missing_or_garbled_summary_fails(text, problem):
    with pytest.raises(MeasureError, match=problem):
        summary_count(text, "failures")


def test_a_longer_name_is_not_the_summary():
    with pytest.raises(MeasureError, match="without its summary"):
        summary_count("reset_failures = 0\n", "failures")


# detailed router
def test_clean_route_has_no_violations():
    assert route_violations(case("route_drc_clean.rpt"), case("detail_route_clean.log")) == 0


def test_records_of_the_final_report_are_counted():
    assert route_violations(case("route_drc_two.rpt"), case("detail_route_two.log")) == 2


def test_report_and_log_must_agree():
    with pytest.raises(MeasureError, match="holds 0 violations, the router log's last count is 2"):
        route_violations(case("route_drc_clean.rpt"), case("detail_route_two.log"))
    with pytest.raises(MeasureError, match="holds 2 violations, the router log's last count is 0"):
        route_violations(case("route_drc_two.rpt"), case("detail_route_clean.log"))


def test_unfinished_routing_fails():
    with pytest.raises(MeasureError, match="completed"):
        route_violations(case("route_drc_clean.rpt"), case("detail_route_unfinished.log"))


def test_garbled_report_fails():
    with pytest.raises(MeasureError, match="unexpected line"):
        route_violations(case("route_drc_garbled.rpt"), case("detail_route_clean.log"))


def test_log_without_count_fails():
    with pytest.raises(MeasureError, match="no count"):
        route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


# timing
def test_worst_slack_of_one_session():
    assert worst_slack(case("sta_slow.rpt")) == pytest.approx({"max": 11.645, "min": 0.490})


def test_negative_slack_keeps_its_sign():
    assert worst_slack(case("sta_negative.rpt"))["max"] == pytest.approx(-0.350)


@pytest.mark.parametrize("name, problem", [
    ("sta_port_not_found.rpt", "not found"),
    ("sta_unconstrained.rpt", "no constrained path"),
    ("sta_no_hold.rpt", "no worst min slack"),
    ("route_drc_garbled.rpt", "no worst max or min slack"),
])
def test_unusable_timing_report_fails(name, problem):
    with pytest.raises(MeasureError, match=problem):
        worst_slack(case(name))


def test_slack_printed_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        worst_slack(case("sta_slow.rpt") + "worst slack max 2.0\n")


# whole folder
def test_flow_figures_take_the_worst_corner(tmp_path):
    figures = dict(flow_figures(flow_folder(tmp_path)))
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(11.645)
    assert figures["hold_slack_ns"] == pytest.approx(0.102)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.490)


def test_worst_corner_in_either_order(tmp_path):
    figures = dict(flow_figures(flow_folder(tmp_path, slow="sta_fast.rpt", fast="sta_slow.rpt")))
    assert figures["setup_slack_ns"] == pytest.approx(11.645)
    assert figures["hold_slack_ns"] == pytest.approx(0.102)


def test_one_corner_with_negative_setup_sets_the_figure(tmp_path):
    figures = dict(flow_figures(flow_folder(tmp_path, fast="sta_negative.rpt")))
    assert figures["setup_slack_ns"] == pytest.approx(-0.350)
    assert figures["hold_slack_ns"] == pytest.approx(0.210)


def test_missing_corner_report_fails(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "sta_fast.rpt").unlink()
    with pytest.raises(MeasureError, match="sta_fast.rpt: no such file"):
        flow_figures(folder)


def test_command_prints_figures(tmp_path, capsys):
    assert main(["flow", str(flow_folder(tmp_path, report="route_drc_two.rpt", log="detail_route_two.log"))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 2" in lines
    assert "setup_slack_ns = 11.645000" in lines
    assert "hold_slack_ns = 0.102000" in lines


def test_command_fails_on_missing_folder(tmp_path, capsys):
    assert main(["flow", str(tmp_path / "none")]) == 2
    assert "no such directory" in capsys.readouterr().err
