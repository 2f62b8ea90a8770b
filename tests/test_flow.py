"""Routed logic figures"""

import pytest

from conftest import ROOT
from tetcap import flow_report
from tetcap.flow_report import ReportError

CASES = ROOT / "tests" / "cases"
MET = (CASES / "flow_sta_met.log").read_text()
VIOLATED = (CASES / "flow_sta_violated.log").read_text()
GARBLED = (CASES / "flow_sta_garbled.log").read_text()
DRC = (CASES / "flow_drc.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
STAGE = (CASES / "flow_report_stage.log").read_text()


def fake_flow(folder, drc=DRC, route=ROUTE, stage=STAGE):
    """A flow folder with the files that the report reads, but no real layout."""
    results = folder / flow_report.RESULTS
    reports = folder / flow_report.REPORTS
    logs = folder / flow_report.LOGS
    for path in (results, reports, logs):
        path.mkdir(parents=True)
    (results / "6_final.odb").write_text("")
    (results / "6_final.spef").write_text("")
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.log").write_text(route)
    (logs / "6_report.log").write_text(stage)
    return folder


def runner_of(texts):
    """Stand-in for OpenROAD that answers each corner's script with a case."""
    def run(script, log):
        corner = script.stem.split("_")[-1]
        assert "sky130_fd_sc_hd__" in script.read_text()
        log.write_text(texts[corner])
        return texts[corner]
    return run


def test_met_slacks_pick_the_worst():
    print("flow_report: the smaller slack wins, second in setup and first in hold")
    assert flow_report.worst_slack(flow_report.section(MET, "setup")) == pytest.approx(14.3948)
    assert flow_report.worst_slack(flow_report.section(MET, "hold")) == pytest.approx(0.1129)


def test_violated_slacks_stay_negative():
    print("flow_report: violated slacks come out negative")
    assert flow_report.worst_slack(flow_report.section(VIOLATED, "setup")) == pytest.approx(-0.4127)
    assert flow_report.worst_slack(flow_report.section(VIOLATED, "hold")) == pytest.approx(-0.0213)


def test_sections_do_not_mix():
    print("flow_report: the setup section ends at the hold marker")
    setup = flow_report.section(MET, "setup")
    assert "0.1129" not in setup
    assert "14.6066" in setup


def test_garbled_slack_fails():
    print("flow_report: an unreadable slack must fail")
    with pytest.raises(ReportError, match="unreadable slack"):
        flow_report.worst_slack(flow_report.section(GARBLED, "setup"))


def test_slack_sign_against_state_fails():
    print("flow_report: a negative slack marked MET must fail")
    line = "az (output)    40.6002   40.8002   -0.2000 (MET)\n"
    with pytest.raises(ReportError, match="marked MET"):
        flow_report.worst_slack(line)


def test_no_paths_fails():
    print("flow_report: a section with no timed path must fail")
    with pytest.raises(ReportError, match="no timed path"):
        flow_report.worst_slack(flow_report.section(GARBLED, "hold"))


def test_missing_section_fails():
    print("flow_report: a report without its hold section must fail")
    with pytest.raises(ReportError, match="no 'hold' section"):
        flow_report.section(MET.split("==== hold")[0], "hold")


def test_layout_figures():
    print("flow_report: antennas, area and cells of the final design")
    layout = flow_report.section(VIOLATED, "layout")
    assert flow_report.antenna_violations(layout) == 2
    assert flow_report.design_area(layout) == (3968.0, 51.0)
    assert flow_report.cell_count(flow_report.section(MET, "layout")) == 369


def test_garbled_layout_fails():
    print("flow_report: unreadable antenna and area lines must fail")
    layout = flow_report.section(GARBLED, "layout")
    with pytest.raises(ReportError, match="antenna"):
        flow_report.antenna_violations(layout)
    with pytest.raises(ReportError, match="design area"):
        flow_report.design_area(layout)
    with pytest.raises(ReportError, match="cell usage"):
        flow_report.cell_count(layout)


def test_drc_count():
    print("flow_report: two markers and the router's last count agree")
    assert flow_report.drc_violations(DRC, ROUTE) == 2
    assert flow_report.drc_violations("", ROUTE.replace("= 2.", "= 0.")) == 0


def test_drc_disagreement_fails():
    print("flow_report: a clean DRC report beside a router count of 2 must fail")
    with pytest.raises(ReportError, match="lists 0 violations"):
        flow_report.drc_violations("", ROUTE)


def test_drc_without_router_count_fails():
    print("flow_report: a route log without its count must fail")
    with pytest.raises(ReportError, match="violation count"):
        flow_report.drc_violations(DRC, "[INFO DRT-0198] Complete detail routing.\n")


def test_corner_libraries():
    print("flow_report: each corner's Liberty comes from the flow's log")
    libraries = flow_report.corner_libraries(STAGE)
    assert libraries["slow"].endswith("ss_n40C_1v60.lib")
    assert libraries["fast"].endswith("ff_n40C_1v95.lib")
    with pytest.raises(ReportError, match="fast corner"):
        flow_report.corner_libraries(STAGE.replace("-corner fast", "-corner typical"))


def test_measure_sums_violations(tmp_path):
    print("flow_report: route_violations adds DRC markers and antenna nets")
    flow = fake_flow(tmp_path)
    figures = dict(flow_report.measure(flow, runner_of({"slow": VIOLATED, "fast": MET})))
    assert figures["route_violations"] == 4
    assert figures["slow_setup_slack_ns"] == pytest.approx(-0.4127)
    assert figures["slow_hold_slack_ns"] == pytest.approx(-0.0213)
    assert figures["fast_setup_slack_ns"] == pytest.approx(14.3948)
    assert figures["fast_hold_slack_ns"] == pytest.approx(0.1129)
    assert (flow / "report_slow.tcl").is_file()


def test_measure_stopped_session_fails(tmp_path):
    print("flow_report: a session cut short must fail")
    flow = fake_flow(tmp_path)
    cut = MET.split("==== end")[0]
    with pytest.raises(ReportError, match="stopped early"):
        flow_report.measure(flow, runner_of({"slow": MET, "fast": cut}))


def test_missing_flow_exits_nonzero(tmp_path, capsys):
    print("flow_report: an empty folder must exit non-zero and print no figure")
    assert flow_report.main(["flow_report", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "6_final.odb is missing" in captured.err
    assert "=" not in captured.out


def test_missing_drc_report_exits_nonzero(tmp_path, capsys):
    print("flow_report: a missing DRC report must exit non-zero")
    flow = fake_flow(tmp_path)
    (flow / flow_report.REPORTS / "5_route_drc.rpt").unlink()
    assert flow_report.main(["flow_report", str(flow)]) == 1
    assert "5_route_drc.rpt is missing" in capsys.readouterr().err
