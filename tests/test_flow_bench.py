import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_bench  # noqa: E402
from flow_bench import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return flow_bench.read_file(os.path.join(CASES, name))


def swapped(text):
    """The report with its path blocks in reverse order, the worst slack line kept last."""
    body, worst = text.rsplit("worst slack", 1)
    blocks = body.split("Startpoint:")[1:]
    return "".join("Startpoint:" + block for block in reversed(blocks)) + "worst slack" + worst


# SLACK
def test_setup_known_answer():
    assert flow_bench.read_slack(case("flow_setup_slow.rpt"), "max") == pytest.approx(0.9413, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    assert flow_bench.read_slack(case("flow_setup_violated.rpt"), "max") == pytest.approx(-0.1234, abs=1e-6)


@pytest.mark.parametrize("name, side, worst", [
    ("flow_setup_slow.rpt", "max", 0.9413),
    ("flow_setup_violated.rpt", "max", -0.1234),
    ("flow_hold_fast.rpt", "min", 0.0891),
])
def test_worse_path_in_both_orders(name, side, worst):
    text = case(name)
    reordered = swapped(text)
    assert reordered != text
    assert flow_bench.read_slack(text, side) == pytest.approx(worst, abs=1e-6)
    assert flow_bench.read_slack(reordered, side) == pytest.approx(worst, abs=1e-6)


def test_hold_report_read_as_setup_fails():
    with pytest.raises(BenchError):
        flow_bench.read_slack(case("flow_hold_fast.rpt"), "max")


@pytest.mark.parametrize("name", ["flow_setup_sign_garbled.rpt", "flow_setup_cut.rpt"])
def test_garbled_report_fails(name):
    with pytest.raises(BenchError):
        flow_bench.read_slack(case(name), "max")


def test_worst_line_that_disagrees_fails():
    text = case("flow_setup_slow.rpt").replace("worst slack max 0.941300", "worst slack max 0.470650")
    with pytest.raises(BenchError):
        flow_bench.read_slack(text, "max")


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\nworst slack max INF\n",
    "worst slack max 0.941300\n",
])
def test_empty_report_fails(text):
    with pytest.raises(BenchError):
        flow_bench.read_slack(text, "max")


def test_missing_report_fails():
    with pytest.raises(BenchError):
        flow_bench.read_file(os.path.join(CASES, "flow_setup_absent.rpt"))


def test_missing_worst_line_fails():
    text = case("flow_setup_slow.rpt").replace("worst slack max 0.941300\n", "")
    with pytest.raises(BenchError):
        flow_bench.read_slack(text, "max")


def test_unconstrained_path_fails():
    with pytest.raises(BenchError):
        flow_bench.check_constrained(case("flow_check_setup.rpt"))


def test_silent_check_setup_passes():
    flow_bench.check_constrained("\n")


# ROUTE
def test_route_known_answer():
    # the last iteration's two violations, and the antenna check's last pass clean
    assert flow_bench.read_route_violations(case("flow_route_log.txt"), case("flow_route_drc.rpt")) == 2


def test_route_antenna_nets_count():
    log = case("flow_route_log.txt").replace("Found 0 net violations", "Found 3 net violations")
    assert flow_bench.read_route_violations(log, case("flow_route_drc.rpt")) == 5


def test_route_clean():
    log = case("flow_route_log.txt").replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow_bench.read_route_violations(log, "") == 0


def test_route_report_that_disagrees_fails():
    with pytest.raises(BenchError):
        flow_bench.read_route_violations(case("flow_route_log.txt"), "")


@pytest.mark.parametrize("log", [
    "",
    "[INFO DRT-0199]   Number of violations = 2.\n",
    "[INFO DRT-0199]   Number of violations = two.\n[INFO ANT-0002] Found 0 net violations.\n",
])
def test_route_log_garbled_fails(log):
    with pytest.raises(BenchError):
        flow_bench.read_route_violations(log, case("flow_route_drc.rpt"))
