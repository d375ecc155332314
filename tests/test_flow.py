# ============================================================================
# test_flow.py  reading the stock flow's reports
# ============================================================================
import shutil
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402


# ----------------------------------------------------------------------------
# routing and antenna reports
# ----------------------------------------------------------------------------
def test_drc_violations_are_counted():
    assert flow.drc_count(CASES / "flow_drc_two.rpt") == 2


def test_a_clean_route_leaves_an_empty_drc_report(tmp_path):
    (tmp_path / "clean.rpt").write_text("")
    assert flow.drc_count(tmp_path / "clean.rpt") == 0


def test_antenna_nets_are_counted():
    assert flow.antenna_count(CASES / "flow_antenna_one.rpt") == 1


@pytest.mark.parametrize("read, name", [
    (flow.drc_count, "flow_drc_garbled.rpt"),
    (flow.drc_count, "missing.rpt"),
    (flow.antenna_count, "flow_antenna_clean_net.rpt"),
    (flow.antenna_count, "missing.rpt"),
])
def test_bad_violation_reports_fail(read, name):
    with pytest.raises(flow.FlowError):
        read(CASES / name)


# ----------------------------------------------------------------------------
# slack
# ----------------------------------------------------------------------------
def test_slack_of_each_corner_is_read():
    slacks = flow.corner_slacks(CASES / "flow_slack.rpt")
    assert slacks["slow", "setup"] == 1752.215
    assert slacks["fast", "hold"] == 0.0908


@pytest.mark.parametrize("name", ["flow_slack_no_fast.rpt", "flow_slack_untimed.rpt",
                                  "flow_slack_garbled.rpt", "missing.rpt"])
def test_bad_slack_reports_fail(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(CASES / name)


# ----------------------------------------------------------------------------
# whole run
# ----------------------------------------------------------------------------
def flow_folder(root, drc="flow_drc_two.rpt"):
    places = {kind: root / kind / flow.PLACE for kind in ("reports", "logs", "results")}
    for folder in places.values():
        folder.mkdir(parents=True)
    shutil.copy(CASES / drc, places["reports"] / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_antenna_one.rpt", places["reports"] / "drt_antennas.log")
    shutil.copy(CASES / "flow_slack.rpt", places["reports"] / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_route.log", places["logs"] / "5_2_route.log")
    shutil.copy(CASES / "flow_report.json", places["logs"] / "6_report.json")
    shutil.copy(CASES / "flow_fill.sdc", places["results"] / "6_1_fill.sdc")
    return places


def test_figures_of_a_run(tmp_path):
    flow_folder(tmp_path)
    found = flow.figures(tmp_path)
    assert found["violations"] == 3
    assert found["setup_slack_ns"] == 1752.215
    assert found["hold_slack_ns"] == 0.0908
    assert found["cells"] == 191


def test_reports_that_disagree_with_the_log_fail(tmp_path):
    places = flow_folder(tmp_path)
    (places["reports"] / "5_route_drc.rpt").write_text("")
    with pytest.raises(flow.FlowError, match="gives 2 and 1"):
        flow.figures(tmp_path)


def test_timing_without_the_derates_fails(tmp_path):
    places = flow_folder(tmp_path)
    (places["results"] / "6_1_fill.sdc").write_text("create_clock -name clk -period 3906.2500 [get_ports {clk}]\n")
    with pytest.raises(flow.FlowError, match="derate"):
        flow.figures(tmp_path)
