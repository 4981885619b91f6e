from pathlib import Path

import pytest

from trivane.ngspice import SimulationError, parse_log
from trivane.threshold import (settled, slope_mv_per_db, staircase_bracket_mv, staircase_steps,
                               staircase_threshold_mv)

CASES = Path(__file__).parent / "cases"


def test_slope_of_a_known_step():
    assert slope_mv_per_db(0.8565, 0.8578) == pytest.approx(13.0)
    assert slope_mv_per_db(0.5, 0.5005, step_db=0.05) == pytest.approx(10.0)


def test_falling_detector_fails():
    with pytest.raises(SimulationError):
        slope_mv_per_db(0.8578, 0.8565)
    with pytest.raises(SimulationError):
        slope_mv_per_db(0.8, 0.8)


def test_settling_either_sign():
    assert settled(0.05, 1.3)
    assert settled(-0.05, 1.3)
    assert not settled(0.2, 1.3)
    assert not settled(-0.2, 1.3)


def test_threshold_from_a_recorded_staircase():
    figures = parse_log((CASES / "threshold_staircase.log").read_text())
    steps = staircase_steps(figures)
    assert len(steps) == 6
    assert staircase_threshold_mv(steps) == pytest.approx((0.5255 + 0.7897) / 2)


def test_bracket_edges_in_order():
    figures = parse_log((CASES / "threshold_staircase.log").read_text())
    assert staircase_bracket_mv(staircase_steps(figures)) == pytest.approx((0.5255, 0.7897))
    assert staircase_bracket_mv([(0.0, False), (0.06, False), (0.12, True)]) == pytest.approx((0.06, 0.12))
    assert staircase_bracket_mv([(0.0, False), (0.06, True), (0.12, True)]) == pytest.approx((0.0, 0.06))


def test_first_win_counts_not_later_ones():
    steps = [(-0.2, False), (0.1, True), (0.4, False), (0.7, True)]
    assert staircase_threshold_mv(steps) == pytest.approx(-0.05)
    steps = [(-0.2, False), (0.1, False), (0.4, True), (0.7, False)]
    assert staircase_threshold_mv(steps) == pytest.approx(0.25)


def test_negative_threshold_keeps_its_sign():
    steps = [(-0.6, False), (-0.3, True), (0.0, True)]
    assert staircase_threshold_mv(steps) == pytest.approx(-0.45)


def test_staircase_out_of_range_fails():
    with pytest.raises(SimulationError):
        staircase_threshold_mv([(-0.2, True), (0.1, True)])
    with pytest.raises(SimulationError):
        staircase_threshold_mv([(-0.2, False), (0.1, False)])


def test_falling_staircase_fails():
    with pytest.raises(SimulationError):
        staircase_threshold_mv([(0.3, False), (0.1, True)])


def test_garbled_log_fails():
    with pytest.raises(SimulationError):
        parse_log((CASES / "threshold_garbled.log").read_text())
    figures = {"step_mv_code2": -0.5, "better_code2": 0.0, "step_mv_code3": -0.2, "better_code3": 0.6}
    with pytest.raises(SimulationError):
        staircase_steps(figures)


def test_missing_half_of_a_step_fails():
    with pytest.raises(SimulationError):
        staircase_steps({"step_mv_code2": -0.5, "better_code2": 0.0, "step_mv_code3": -0.2})
    with pytest.raises(SimulationError):
        staircase_steps({})
