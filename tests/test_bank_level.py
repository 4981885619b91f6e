from pathlib import Path

import pytest

from trivane.bank_level import (bit_pwl, code_schedule, decision_times, largest_departure, read_levels,
                                write_pins)
from trivane.ngspice import SimulationError, parse_log

CASES = Path(__file__).parent / "cases"
NS = 1e-9


# calibration timing

def test_schedule_wakes_from_code_15_and_steps_every_two_cycles():
    schedule = code_schedule()
    assert schedule[0] == (0.0, 15)
    assert schedule[1] == pytest.approx((125 * NS, 0))
    assert schedule[2] == pytest.approx((325 * NS, 1))
    assert schedule[16] == pytest.approx((1725 * NS, 15))
    assert schedule[-1] == pytest.approx((1825 * NS, 7))
    assert [code for _, code in schedule[1:17]] == list(range(16))


def test_each_decision_falls_one_cycle_after_its_code():
    decisions = decision_times()
    assert len(decisions) == 16
    assert decisions[0] == pytest.approx(275 * NS)
    assert decisions[15] == pytest.approx(1775 * NS)
    applied = dict((code, time_s) for time_s, code in code_schedule()[2:17])
    for code in range(1, 16):
        assert decisions[code] - applied[code] == pytest.approx(50 * NS)


# pin waveforms

def test_top_bit_falls_at_code_0_and_rises_at_code_8():
    points = bit_pwl(code_schedule(), 3, 1.2)
    expected = [(0.0, 1.2), (125 * NS, 1.2), (125.1 * NS, 0.0), (1025 * NS, 0.0),
                (1025.1 * NS, 1.2), (1825 * NS, 1.2), (1825.1 * NS, 0.0)]
    assert len(points) == len(expected)
    for point, want in zip(points, expected):
        assert point == pytest.approx(want)


def test_bottom_bit_toggles_with_every_code():
    points = bit_pwl(code_schedule(), 0, 1.0)
    levels = [volts for _, volts in points]
    assert levels[:5] == [1.0, 1.0, 0.0, 0.0, 1.0]
    assert points[3][0] == pytest.approx(325 * NS)
    assert points[4][0] - points[3][0] == pytest.approx(100e-12)


def test_schedule_out_of_order_or_late_start_fails():
    with pytest.raises(ValueError, match="out of order"):
        bit_pwl([(0.0, 15), (300 * NS, 0), (200 * NS, 1)], 0, 1.2)
    with pytest.raises(ValueError, match="start at time 0"):
        bit_pwl([(10 * NS, 15), (300 * NS, 0)], 0, 1.2)


def test_pins_file_names_the_level_node_and_every_decision(tmp_path):
    write_pins(tmp_path, 1.08, "xrf.xbank.level")
    text = (tmp_path / "bank_level_pins.spice").read_text()
    assert text.count("find v(xrf.xbank.level) at=") == 18
    assert "level_decision15 find v(xrf.xbank.level) at=1.775e-06" in text
    assert text.splitlines()[0].startswith("vb0 b0 0 pwl(0 1.08 1.25e-07 1.08 1.251e-07 0 ")


# largest departure

def test_largest_departure_known_answer():
    departure, code = largest_departure(0.6, [0.59, 0.52, 0.57, 0.55])
    assert departure == pytest.approx(-0.08)
    assert code == 1


def test_largest_departure_in_both_orders():
    assert largest_departure(0.6, [0.55, 0.5]) == pytest.approx((-0.1, 1))
    assert largest_departure(0.6, [0.5, 0.55]) == pytest.approx((-0.1, 0))


def test_a_rise_counts_as_a_departure_with_its_sign():
    assert largest_departure(0.6, [0.58, 0.65]) == pytest.approx((0.05, 1))
    assert largest_departure(0.6, [0.65, 0.58]) == pytest.approx((0.05, 0))


def test_no_levels_fails():
    with pytest.raises(ValueError, match="no level"):
        largest_departure(0.6, [])


# bench log

def test_levels_read_from_a_bench_log():
    rest, levels = read_levels(parse_log((CASES / "bank_level_fast_cold.log").read_text()))
    assert rest == pytest.approx(0.7333286)
    assert len(levels) == 16
    assert levels[8] == pytest.approx(0.6655819)
    assert largest_departure(rest, levels) == pytest.approx((0.6655819 - 0.7333286, 8))


def test_missing_level_fails():
    with pytest.raises(SimulationError, match="level_decision15"):
        read_levels(parse_log((CASES / "bank_level_missing.log").read_text()))


def test_failed_measure_fails():
    with pytest.raises(SimulationError, match="measure"):
        parse_log((CASES / "bank_level_failed_measure.log").read_text())


def test_level_out_of_range_fails():
    figures = parse_log((CASES / "bank_level_fast_cold.log").read_text())
    figures["level_decision3"] = -0.2
    with pytest.raises(SimulationError, match="no reading"):
        read_levels(figures)
