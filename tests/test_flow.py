"""Flow bench report parsing"""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)


def case(name):
    return (CASES / f"flow_timing_{name}.rpt").read_text()


def test_corner_report_gives_its_worst_slacks():
    text = case("slow")
    assert flow_bench.parse_worst_slack(text, "max") == pytest.approx(93.4591)
    assert flow_bench.parse_worst_slack(text, "min") == pytest.approx(0.5465)
    flow_bench.parse_check_setup(text)


def test_setup_takes_the_slow_corner():
    reports = {"slow": case("slow"), "fast": case("fast")}
    assert flow_bench.worst_over_corners(reports, "max") == pytest.approx(93.4591)
    swapped = {"fast": case("fast"), "slow": case("slow")}
    assert flow_bench.worst_over_corners(swapped, "max") == pytest.approx(93.4591)


def test_hold_takes_the_fast_corner():
    reports = {"slow": case("slow"), "fast": case("fast")}
    assert flow_bench.worst_over_corners(reports, "min") == pytest.approx(0.1679)
    swapped = {"fast": case("fast"), "slow": case("slow")}
    assert flow_bench.worst_over_corners(swapped, "min") == pytest.approx(0.1679)


def test_cut_off_report_fails():
    text = case("slow")
    cut = text[: text.index("worst slack max")]
    with pytest.raises(flow_bench.ReportError):
        flow_bench.parse_worst_slack(cut, "max")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.worst_over_corners({"slow": cut, "fast": case("fast")}, "min")


def test_garbled_slack_fails():
    text = case("fast").replace("worst slack min 0.1679", "worst slack min 0.1679ns")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.parse_worst_slack(text, "min")


def test_missing_reports_fail():
    with pytest.raises(flow_bench.ReportError):
        flow_bench.parse_worst_slack("", "max")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.worst_over_corners({}, "max")


def test_unconstrained_design_fails():
    text = case("unconstrained")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.parse_worst_slack(text, "max")
    with pytest.raises(flow_bench.ReportError, match="missing set_input_delay"):
        flow_bench.parse_check_setup(text)


def test_router_count_takes_the_last_pass():
    log = "    Completing 90% with 4 violations.\n[INFO DRT-0199]   Number of violations = 4.\n" \
          "[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow_bench.parse_router_violations(log, "") == 0
    with pytest.raises(flow_bench.ReportError):
        flow_bench.parse_router_violations("[INFO DRT-0198] Complete detail routing.\n", "")
