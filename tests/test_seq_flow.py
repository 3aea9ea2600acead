import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "flow"))

import seq_flow as flow  # noqa: E402


# CORNER SLACK

def test_known_slacks():
    slacks = flow.corner_slacks(CASES / "flow_corner_slack.rpt")
    assert slacks[("slow", "setup")] == pytest.approx(30514.875)
    assert slacks[("fast", "setup")] == pytest.approx(30516.8652)
    assert slacks[("slow", "hold")] == pytest.approx(0.6884)
    assert slacks[("fast", "hold")] == pytest.approx(0.2171)


def test_worst_corner_in_both_orders():
    first = flow.corner_slacks(CASES / "flow_corner_slack.rpt")
    assert flow.worst_slack(first, "setup") == (pytest.approx(30514.875), "slow")
    assert flow.worst_slack(first, "hold") == (pytest.approx(0.2171), "fast")

    second = flow.corner_slacks(CASES / "flow_corner_slack_swapped.rpt")
    assert flow.worst_slack(second, "setup") == (pytest.approx(30400.25), "slow")
    assert flow.worst_slack(second, "hold") == (pytest.approx(-0.042), "fast")


def test_worst_group_within_a_corner():
    slacks = flow.corner_slacks(CASES / "flow_corner_slack_swapped.rpt")
    assert slacks[("slow", "setup")] == pytest.approx(30400.25)
    assert slacks[("fast", "hold")] == pytest.approx(-0.042)


def rewrite(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("== fast hold", "== fast hold_time", "unknown section"),
    ("clk                                     0.2171", "clk  0.2171 (MET)", "unreadable"),
    ("clk                                     0.2171", "No paths found.", "no timed paths"),
    ("== slow hold\n", "", "outside its own section"),
    ("== slow setup\n", "", "outside its own section"),
    ("Group                                    Slack\n", "", "unexpected"),
])
def test_garbled_slack_report_fails(tmp_path, old, new, message):
    path = rewrite(tmp_path, "flow_corner_slack.rpt", old, new)
    with pytest.raises(flow.ReportError, match=message):
        flow.corner_slacks(path)


def test_cut_slack_report_fails(tmp_path):
    text = (CASES / "flow_corner_slack.rpt").read_text()
    path = tmp_path / "cut.rpt"
    path.write_text(text[:text.index("== fast hold")])
    with pytest.raises(flow.ReportError, match="no slack for fast hold"):
        flow.corner_slacks(path)


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="no such report"):
        flow.corner_slacks(tmp_path / "6_corner_slack.rpt")


# ROUTING

def test_known_route_violations():
    counts = flow.route_violations(CASES / "flow_route.json")
    assert counts == {"detailedroute__route__drc_errors": 3,
                      "detailedroute__antenna__violating__nets": 1}


@pytest.mark.parametrize("change", [
    lambda metrics: metrics.pop("detailedroute__route__drc_errors"),
    lambda metrics: metrics.update({"detailedroute__antenna__violating__nets": "none"}),
    lambda metrics: metrics.update({"detailedroute__route__drc_errors": -1}),
])
def test_route_metrics_without_a_count_fail(tmp_path, change):
    metrics = json.loads((CASES / "flow_route.json").read_text())
    change(metrics)
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(flow.ReportError, match="no count"):
        flow.route_violations(path)


def test_garbled_or_missing_route_metrics_fail(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text((CASES / "flow_route.json").read_text()[:80])
    with pytest.raises(flow.ReportError, match="not JSON"):
        flow.route_violations(path)
    with pytest.raises(flow.ReportError, match="no such"):
        flow.route_violations(tmp_path / "absent.json")


# DERATE

def test_derate_smallest_side_in_both_orders():
    assert flow.derate_pct(CASES / "flow_final.sdc") == pytest.approx(4.0)
    assert flow.derate_pct(CASES / "flow_final_late.sdc") == pytest.approx(3.0)


@pytest.mark.parametrize("old, new, message", [
    ("set_timing_derate -late 1.0700\n", "", "both an early and a late"),
    ("-late 1.0700", "-late 1.07x", "unreadable derate"),
    ("-early 0.9600", "0.9600", "one of -early, -late"),
])
def test_garbled_derate_fails(tmp_path, old, new, message):
    path = rewrite(tmp_path, "flow_final.sdc", old, new)
    with pytest.raises(flow.ReportError, match=message):
        flow.derate_pct(path)


# STOCK METRICS

def test_slacks_agree_with_stock_metrics():
    slacks = flow.corner_slacks(CASES / "flow_corner_slack.rpt")
    flow.check_stock_slacks(slacks, CASES / "flow_report.json")


@pytest.mark.parametrize("key, value, message", [
    ("finish__timing__hold__ws", 0.6884, "fast corner's hold slack"),
    ("finish__timing__setup__ws", 30516.87, "slow corner's setup slack"),
    ("finish__timing__hold__ws", None, "no slack under"),
])
def test_disagreeing_or_missing_stock_metric_fails(tmp_path, key, value, message):
    metrics = json.loads((CASES / "flow_report.json").read_text())
    if value is None:
        metrics.pop(key)
    else:
        metrics[key] = value
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(metrics))
    slacks = flow.corner_slacks(CASES / "flow_corner_slack.rpt")
    with pytest.raises(flow.ReportError, match=message):
        flow.check_stock_slacks(slacks, path)
