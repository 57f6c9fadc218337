"""Tests of flow/flow_report.py, the reader of rx_ctrl's OpenROAD flow reports (bench `flow`).

Inputs: report excerpts in tests/cases/flow/ (made by tests/cases/flow/make_cases.py in the formats
that ORFS and OpenSTA write: report_checks sections of flow/final_corners.tcl, write_sdc output,
ORFS metrics json).
"""
import json
import shutil
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases" / "flow"
import flow_report as fr  # flow/flow_report.py (pytest.ini pythonpath)


def text(name):
    return (CASES / name).read_text()


# --- per-corner slacks


def test_known_answer_negative_setup_at_slow_negative_hold_at_fast():
    per = fr.parse_corner_slacks(text("corner_slack_slow_setup_fast_hold.rpt"))
    assert per == {"slow": {"max": -0.1234, "min": 0.0567}, "fast": {"max": 1.2, "min": -0.02}}
    setup, hold, sc, hc = fr.worst_slacks(per)
    assert (setup, hold, sc, hc) == (-0.1234, -0.02, "slow", "fast")


def test_worst_picked_in_the_other_order_positive_slacks():
    per = fr.parse_corner_slacks(text("corner_slack_fast_setup_slow_hold.rpt"))
    # the smaller of two groups' paths in one section, fast sections first in the file
    assert per == {"fast": {"max": 0.315, "min": 0.18}, "slow": {"max": 0.7, "min": 0.042}}
    setup, hold, sc, hc = fr.worst_slacks(per)
    assert (setup, hold, sc, hc) == (0.315, 0.042, "fast", "slow")


def test_worst_of_two_corners_both_orders_of_the_dict():
    a = {"slow": {"max": 0.5, "min": 0.3}, "fast": {"max": 0.9, "min": 0.1}}
    b = {"fast": {"max": 0.9, "min": 0.1}, "slow": {"max": 0.5, "min": 0.3}}
    assert fr.worst_slacks(a) == fr.worst_slacks(b) == (0.5, 0.1, "slow", "fast")
    c = {"slow": {"max": 0.9, "min": 0.1}, "fast": {"max": 0.5, "min": 0.3}}
    assert fr.worst_slacks(c) == (0.5, 0.1, "fast", "slow")


@pytest.mark.parametrize("name", [
    "corner_slack_no_fast.rpt",          # a corner missing
    "corner_slack_no_paths.rpt",         # a section with "No paths found."
    "corner_slack_garbled.rpt",          # a slack that is not a number
    "corner_slack_sign.rpt",             # negative slack marked MET
    "corner_slack_wrong_corner.rpt",     # a path of the other corner in a section
    "corner_slack_truncated.rpt",        # cut off before its last slack
])
def test_bad_corner_reports_raise(name):
    with pytest.raises(fr.FlowReportError):
        fr.parse_corner_slacks(text(name))


def test_empty_and_missing_report_raise(tmp_path):
    with pytest.raises(fr.FlowReportError):
        fr.parse_corner_slacks("")
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(fr.FlowReportError):
        fr._text(tmp_path / "empty.rpt")
    with pytest.raises(fr.FlowReportError):
        fr._text(tmp_path / "absent.rpt")


# --- the SDC that the flow timed


def test_derate_and_period_from_write_sdc_output():
    sdc = text("final_good.sdc")
    assert fr.parse_sdc_derate(sdc) == pytest.approx(5.0)
    assert fr.parse_sdc_period(sdc, "ckw") == pytest.approx(10.6666)
    assert fr.parse_sdc_period(sdc, "ckd") == pytest.approx(5.3333)


def test_derate_is_the_smallest_of_its_sides_and_kinds():
    assert fr.parse_sdc_derate(text("final_split.sdc")) == pytest.approx(2.0)    # net early 0.98
    assert fr.parse_sdc_derate(text("final_uneven.sdc")) == pytest.approx(3.0)   # early 0.97, late 1.06


@pytest.mark.parametrize("name", ["final_no_derate.sdc", "final_no_late.sdc", "final_no_net.sdc",
                                  "final_garbled_derate.sdc"])
def test_bad_derate_raises(name):
    with pytest.raises(fr.FlowReportError):
        fr.parse_sdc_derate(text(name))


@pytest.mark.parametrize("name", ["final_no_ckw.sdc", "final_garbled_period.sdc"])
def test_bad_period_raises(name):
    with pytest.raises(fr.FlowReportError):
        fr.parse_sdc_period(text(name), "ckw")


# --- metrics


def test_route_violations_known_counts():
    assert fr.parse_route_metrics(json.loads(text("route_good.json"))) == (3, 1)
    assert fr.parse_route_metrics(json.loads(text("route_clean.json"))) == (0, 0)


@pytest.mark.parametrize("name", ["route_no_drc.json", "route_string.json"])
def test_bad_route_metrics_raise(name):
    with pytest.raises(fr.FlowReportError):
        fr.parse_route_metrics(json.loads(text(name)))


def test_garbled_json_raises():
    with pytest.raises(fr.FlowReportError):
        fr._json(CASES / "route_garbled.json")


# --- a whole work tree


def tree(tmp_path, rpt, route, final, sdc):
    tail = Path("ihp-sg13g2") / "rx_ctrl" / "base"
    for sub, name, src in (("reports", "6_corner_slack.rpt", rpt), ("logs", "5_2_route.json", route),
                           ("logs", "6_report.json", final), ("results", "6_final.sdc", sdc)):
        d = tmp_path / sub / tail
        d.mkdir(parents=True, exist_ok=True)
        if src is not None:
            shutil.copy(CASES / src, d / name)
    return tmp_path


def test_collect_known_answer(tmp_path):
    fig = fr.collect(tree(tmp_path, "corner_slack_slow_setup_fast_hold.rpt", "route_good.json",
                          "final_metrics.json", "final_good.sdc"))
    assert fig["route_violations"] == 4
    assert fig["setup_slack_ns"] == -0.1234 and fig["setup_corner"] == "slow"
    assert fig["hold_slack_ns"] == -0.02 and fig["hold_corner"] == "fast"
    assert fig["derate_pct"] == pytest.approx(5.0)
    assert fig["period_ns"] == pytest.approx(10.6666)
    assert fig["cells"] == 14210 and fig["core_area_um2"] == pytest.approx(401234.5)


def test_collect_raises_where_the_merged_slack_disagrees(tmp_path):
    # the flow's own merged worst slack (0.315 / 0.042) is not the corners' worst (-0.1234 / -0.02)
    with pytest.raises(fr.FlowReportError):
        fr.collect(tree(tmp_path, "corner_slack_slow_setup_fast_hold.rpt", "route_clean.json",
                        "final_metrics_positive.json", "final_good.sdc"))


def test_collect_agrees_in_the_other_order(tmp_path):
    fig = fr.collect(tree(tmp_path, "corner_slack_fast_setup_slow_hold.rpt", "route_clean.json",
                          "final_metrics_positive.json", "final_good.sdc"))
    assert (fig["setup_slack_ns"], fig["hold_slack_ns"], fig["route_violations"]) == (0.315, 0.042, 0)


@pytest.mark.parametrize("missing", ["rpt", "route", "final", "sdc"])
def test_collect_raises_on_a_missing_file(tmp_path, missing):
    files = {"rpt": "corner_slack_fast_setup_slow_hold.rpt", "route": "route_clean.json",
             "final": "final_metrics_positive.json", "sdc": "final_good.sdc"}
    files[missing] = None
    with pytest.raises(fr.FlowReportError):
        fr.collect(tree(tmp_path, files["rpt"], files["route"], files["final"], files["sdc"]))
