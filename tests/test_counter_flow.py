import json
from pathlib import Path

import pytest

from wacbiasguard import counter_flow
from wacbiasguard.counter_flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# routing reports
def test_clean_route():
    log = case("counter_route.log")
    assert counter_flow.drc_violations("", log) == 0
    assert counter_flow.antenna_violations(log) == 0


def test_route_with_violations_takes_the_last_iteration():
    log = case("counter_route_violations.log")
    assert counter_flow.drc_violations(case("counter_route_violations.rpt"), log) == 2
    assert counter_flow.antenna_violations(log) == 1


def test_drc_report_that_disagrees_with_the_router_fails():
    with pytest.raises(FlowError, match="counts 2 DRC violations but its report lists 0"):
        counter_flow.drc_violations("", case("counter_route_violations.log"))
    with pytest.raises(FlowError, match="counts 0 DRC violations but its report lists 2"):
        counter_flow.drc_violations(case("counter_route_violations.rpt"), case("counter_route.log"))


@pytest.mark.parametrize("text", ["", "[INFO DRT-0199]   Number of violations = two.\n"])
def test_route_log_without_a_count_fails(text):
    with pytest.raises(FlowError, match="no count of violations"):
        counter_flow.drc_violations("", text)


def test_route_log_without_an_antenna_check_fails():
    log = case("counter_route.log")
    with pytest.raises(FlowError, match="no antenna check"):
        counter_flow.antenna_violations(log.replace("ANT-0002", "ANT-2000"))
    with pytest.raises(FlowError, match="gives 0 nets but 3 pins"):
        counter_flow.antenna_violations(log + "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n")


# timing logs
def test_timing_logs():
    slow = counter_flow.parse_timing(case("counter_timing_slow.log"), "slow")
    fast = counter_flow.parse_timing(case("counter_timing_fast.log"), "fast")
    assert slow["setup_slack"] == pytest.approx(6.8435) and slow["hold_slack"] == pytest.approx(0.4247)
    assert fast["setup_slack"] == pytest.approx(7.3988) and fast["hold_slack"] == pytest.approx(0.1468)
    assert slow["electrical_violations"] == 0 and fast["setup_endpoints_failing"] == 0


def test_negative_slack_keeps_its_sign():
    log = case("counter_timing_fast.log").replace("hold_slack 0.1468", "hold_slack -0.0312")
    assert counter_flow.parse_timing(log, "fast")["hold_slack"] == pytest.approx(-0.0312)


@pytest.mark.parametrize(
    "damage, corner, message",
    [
        (lambda log: log, "fast", "not fast"),
        (lambda log: log.replace("COUNTER hold_slack 0.4247\n", ""), "slow", "0 values of hold_slack"),
        (lambda log: log + "COUNTER setup_slack 5.0\n", "slow", "2 values of setup_slack"),
        (lambda log: log.replace("6.8435", "6.8.435"), "slow", "not a number"),
        (lambda log: log.replace("6.8435", "1000000000000000019884624838656.0000"), "slow", "no path was timed"),
        (lambda log: log + "[ERROR STA-0001] cannot open file\n", "slow", "reported an error"),
        (lambda log: log.split("COUNTER corner")[0], "slow", "names the corners"),
        (lambda log: "", "slow", "names the corners"),
    ],
)
def test_garbled_or_truncated_timing_log_fails(damage, corner, message):
    with pytest.raises(FlowError, match=message):
        counter_flow.parse_timing(damage(case("counter_timing_slow.log")), corner)


# worst of the two corners
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    figures = {"slow": {"setup_slack": 6.84, "hold_slack": 0.42}, "fast": {"setup_slack": 7.40, "hold_slack": 0.15}}
    ordered = {corner: figures[corner] for corner in order}
    assert counter_flow.worst(ordered, "setup_slack") == (6.84, "slow")
    assert counter_flow.worst(ordered, "hold_slack") == (0.15, "fast")

    swapped = {"slow": {"setup_slack": 7.40, "hold_slack": 0.15}, "fast": {"setup_slack": 6.84, "hold_slack": 0.42}}
    swapped = {corner: swapped[corner] for corner in order}
    assert counter_flow.worst(swapped, "setup_slack") == (6.84, "fast")
    assert counter_flow.worst(swapped, "hold_slack") == (0.15, "slow")


def test_negative_slack_is_the_worst():
    figures = {"slow": {"hold_slack": 0.2}, "fast": {"hold_slack": -0.3}}
    assert counter_flow.worst(figures, "hold_slack") == (-0.3, "fast")


def test_worst_needs_both_corners():
    with pytest.raises(FlowError, match="not for slow, fast"):
        counter_flow.worst({"slow": {"setup_slack": 1.0}}, "setup_slack")


# constraints and metrics
def test_check_setup_report():
    assert counter_flow.constraint_issues("\n") == []
    issues = counter_flow.constraint_issues("Warning: There are 8 unconstrained endpoints.\n  count[0]\n")
    assert len(issues) == 2


def test_core_area():
    assert counter_flow.core_area({"finish__design__core__area": 6023.81}) == pytest.approx(6023.81)
    for metrics in ({}, {"finish__design__core__area": "N/A"}, {"finish__design__core__area": 0}):
        with pytest.raises(FlowError, match="no core area"):
            counter_flow.core_area(metrics)


def test_missing_reports_fail(tmp_path):
    run = counter_flow.Run(tmp_path)
    with pytest.raises(FlowError, match="5_2_route.log is missing"):
        counter_flow.measure(run)

    run.logs.mkdir(parents=True)
    run.reports.mkdir(parents=True)
    (run.logs / "5_2_route.log").write_text(case("counter_route.log"))
    with pytest.raises(FlowError, match="5_route_drc.rpt is missing"):
        counter_flow.measure(run)

    (run.reports / "5_route_drc.rpt").write_text("")
    with pytest.raises(FlowError, match="drt_antennas.log is missing"):
        counter_flow.measure(run)

    (run.reports / "drt_antennas.log").write_text("")
    (run.logs / "6_report.json").write_text("{\"finish__design__core__area\": ")
    with pytest.raises(FlowError, match="not JSON"):
        counter_flow.measure(run)

    (run.logs / "6_report.json").write_text(json.dumps({"finish__design__core__area": 6023.81}))
    with pytest.raises(FlowError, match="6_final.odb is missing"):
        counter_flow.measure(run)


def test_missing_flow_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(FlowError, match="FLOW_HOME"):
        counter_flow.flow_home()
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(FlowError, match="FLOW_HOME"):
        counter_flow.flow_home()
