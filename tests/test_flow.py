from pathlib import Path

import pytest

from flow.run import FlowError, clock_period_ns, derate_pct, read_text, route_violations, worst_slacks

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_route_count_is_the_last_iteration():
    assert route_violations(case("flow_route_clean.log"), "") == 0
    assert route_violations(case("flow_route_dirty.log"), "") == 2


def test_route_report_entries_count_too():
    assert route_violations(case("flow_route_clean.log"), case("flow_route_drc.rpt")) == 2


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowError):
        route_violations(case("flow_route_stopped.log"), "")


def test_period_and_derate_of_the_written_sdc():
    sdc = case("flow_final.sdc")
    assert clock_period_ns(sdc) == 50.0
    assert derate_pct(sdc) == pytest.approx(5.0)


def test_period_of_the_clock_port_among_two():
    sdc = case("flow_two_clocks.sdc")
    assert clock_period_ns(sdc) == 50.0
    assert clock_period_ns(sdc, port="spi_clk") == 100.0


def test_derate_is_the_smaller_side():
    assert derate_pct(case("flow_two_clocks.sdc")) == pytest.approx(3.0)
    assert derate_pct(case("flow_late_derate_small.sdc")) == pytest.approx(2.0)


def test_derate_missing_on_a_part_fails():
    with pytest.raises(FlowError):
        derate_pct(case("flow_net_derate_missing.sdc"))
    with pytest.raises(FlowError):
        derate_pct(case("flow_clock_early_missing.sdc"))


def test_sdc_without_the_clock_fails():
    with pytest.raises(FlowError):
        clock_period_ns(case("flow_late_derate_small.sdc"), port="spi_clk")


def test_slacks_of_a_corner_session():
    assert worst_slacks(case("flow_sta_slow.log")) == (pytest.approx(13.6945), pytest.approx(0.3616))


def test_slacks_keep_their_sign():
    assert worst_slacks(case("flow_sta_setup_negative.log")) == (pytest.approx(-0.25), pytest.approx(0.0312))
    assert worst_slacks(case("flow_sta_hold_negative.log")) == (pytest.approx(13.6945), pytest.approx(-0.042))


def test_missing_or_unconstrained_slack_fails():
    with pytest.raises(FlowError):
        worst_slacks(case("flow_sta_no_hold.log"))
    with pytest.raises(FlowError):
        worst_slacks(case("flow_sta_unconstrained.log"))


def test_missing_report_fails():
    with pytest.raises(FlowError):
        read_text(CASES / "flow_absent.rpt")
