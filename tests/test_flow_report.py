"""Tests of the flow bench's report parser on report excerpts with a known answer."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import flow_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


def corners(slow="flow_slow_clean.txt", fast="flow_fast_clean.txt"):
    return {"slow": flow_bench.parse_corner_report(text(slow)),
            "fast": flow_bench.parse_corner_report(text(fast))}


def clean_routing():
    return flow_bench.parse_drc_report(text("flow_drc_clean.rpt")), \
        flow_bench.route_log_count(text("flow_route_clean.log"))


def test_clean_reports():
    figures = flow_bench.judge(corners(), *clean_routing())
    assert figures == {"violations": 0, "setup_slack_ns": 0.214, "hold_slack_ns": 0.1107}


def test_clean_report_contents():
    slow = corners()["slow"]
    assert slow["cells"] == 5394
    assert slow["clocks"] == {"REF": 20.0, "FB": 9.0}
    assert slow["setup"]["end"] == "core.spread.profile.offset[21]$_DFF_NN0_/D"
    assert not slow["setup"]["bound"]
    assert corners()["fast"]["setup"]["bound"]
    assert slow["crossings_bound"][("REF", "FB", "max")] == 30


def test_worst_corner_sets_the_slack():
    figures = flow_bench.judge(corners(slow="flow_slow_negative.txt"), *clean_routing())
    assert figures["setup_slack_ns"] == -0.3125
    assert figures["hold_slack_ns"] == 0.1107


def test_missing_section():
    with pytest.raises(flow_bench.ReportError, match="missing hold"):
        flow_bench.parse_corner_report(text("flow_slow_missing_hold.txt"))


def test_empty_report():
    with pytest.raises(flow_bench.ReportError, match="missing corner"):
        flow_bench.parse_corner_report("")


def test_unparsed_line():
    with pytest.raises(flow_bench.ReportError, match="line 14 not understood"):
        flow_bench.parse_corner_report(text("flow_slow_unparsed.txt"))


def test_line_after_the_end():
    with pytest.raises(flow_bench.ReportError, match="after the end"):
        flow_bench.parse_corner_report(text("flow_slow_clean.txt") + "hold 1.0 a b REF REF check\n")


def test_check_setup_finding_fails():
    with pytest.raises(flow_bench.ReportError, match="2 check_setup findings"):
        flow_bench.judge(corners(slow="flow_slow_unconstrained.txt"), *clean_routing())


def test_crossing_without_bound_fails():
    with pytest.raises(flow_bench.ReportError, match="1 crossings without a bound"):
        flow_bench.judge(corners(slow="flow_slow_crossing.txt"), *clean_routing())


def test_drc_count():
    types = flow_bench.parse_drc_report(text("flow_drc.rpt"))
    assert types == ["Metal Spacing", "Short", "Metal Spacing"]
    figures = flow_bench.judge(corners(), types, flow_bench.route_log_count(text("flow_route.log")))
    assert figures["violations"] == 3


def test_drc_report_and_route_log_disagree():
    types = flow_bench.parse_drc_report(text("flow_drc.rpt"))
    with pytest.raises(flow_bench.ReportError, match="route log 0"):
        flow_bench.judge(corners(), types, flow_bench.route_log_count(text("flow_route_clean.log")))


def test_unknown_drc_line():
    with pytest.raises(flow_bench.ReportError, match="line 4 not understood"):
        flow_bench.parse_drc_report(text("flow_drc.rpt").replace("violation type: Short", "Short"))


def test_route_log_without_count():
    with pytest.raises(flow_bench.ReportError, match="no violation count"):
        flow_bench.route_log_count("[INFO DRT-0194] Start detail routing.\n")


def test_antenna_and_unrouted_nets_count():
    report = text("flow_slow_clean.txt").replace("antenna_nets 0", "antenna_nets 2").replace(
        "unrouted_nets 0", "unrouted_net _1234_\nunrouted_nets 1")
    fast = text("flow_fast_clean.txt").replace("antenna_nets 0", "antenna_nets 2").replace(
        "unrouted_nets 0", "unrouted_net _1234_\nunrouted_nets 1")
    parsed = {"slow": flow_bench.parse_corner_report(report), "fast": flow_bench.parse_corner_report(fast)}
    assert flow_bench.judge(parsed, *clean_routing())["violations"] == 3


def test_unrouted_count_must_match_list():
    with pytest.raises(flow_bench.ReportError, match="1 counted"):
        flow_bench.parse_corner_report(text("flow_slow_clean.txt").replace("unrouted_nets 0", "unrouted_nets 1"))


def test_worst_path_for_each_clock():
    slow = corners()["slow"]
    assert slow["by_clock"][("setup", "REF")]["end"] == "core.control.bands.best_error[5]$_DFFE_PN0P_/D"
    without = "\n".join(line for line in text("flow_slow_clean.txt").splitlines() if not line.startswith("hold_to REF"))
    with pytest.raises(flow_bench.ReportError, match="worst paths by clock"):
        flow_bench.parse_corner_report(without + "\n")
