import math

import numpy as np
import pytest

from trivane import rf
from trivane.spice_data import DataError, column, read_wrdata

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_gain_is_referred_to_half_the_emf():
    # 5 V out for a 1 V EMF is 10 times the available 0.5 V
    assert rf.voltage_gain_db(5.0, 1.0) == pytest.approx(20.0, abs=1e-9)


def test_gain_at_interpolates_on_the_sweep():
    frequency = [2.40e9, 2.48e9]
    assert rf.gain_at_db(frequency, [5.0, 5.0], 1.0, 2.44e9) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        rf.gain_at_db(frequency, [5.0, 5.0], 1.0, 2.6e9)


def test_gain_and_ripple_from_a_table():
    table = read_wrdata(CASES / "ac_gain.txt")
    frequency = column(table, "frequency")
    v_out = column(table, "v(out)")
    assert np.iscomplexobj(v_out)
    assert rf.gain_at_db(frequency, v_out, 1.0) == pytest.approx(20.0)
    # 8, 10 and 10 times: the peak less the least is 20 log10(10/8)
    ripple = rf.ripple_db(frequency, v_out, 1.0, band=(2.40e9, 2.48e9))
    assert ripple == pytest.approx(20 * math.log10(10 / 8))


def test_ripple_refuses_a_sweep_short_of_the_band():
    with pytest.raises(ValueError):
        rf.ripple_db([2.43e9, 2.44e9, 2.45e9], [1, 2, 3], 1.0)


def test_s11_sign_and_magnitude():
    # 100 ohm on a 50 ohm source: port at 2/3 of the EMF, S11 = +1/3
    assert rf.s11_from_port(2 / 3, 1.0) == pytest.approx(1 / 3)
    # 25 ohm: port at 1/3, S11 = -1/3
    assert rf.s11_from_port(1 / 3, 1.0) == pytest.approx(-1 / 3)


def test_worst_s11_picks_the_largest_in_either_order():
    frequency = [2.402e9, 2.44e9, 2.48e9]
    good, bad = 0.5, 2 / 3
    forward = rf.worst_s11_db(frequency, [good, good, bad], 1.0)
    backward = rf.worst_s11_db(frequency, [bad, good, good], 1.0)
    assert forward == pytest.approx(20 * math.log10(1 / 3))
    assert backward == pytest.approx(forward)


def test_noise_figure_of_a_noiseless_and_a_doubling_amplifier():
    source = math.sqrt(4 * rf.BOLTZMANN * 290 * 50)
    frequency = [2.4e9, 2.5e9]
    assert rf.noise_figure_db(frequency, [source, source], 50) == pytest.approx(0.0, abs=1e-9)
    doubled = source * math.sqrt(2)
    assert rf.noise_figure_db(frequency, [doubled, doubled], 50) == pytest.approx(3.0103, abs=1e-3)


def test_noise_figure_refuses_a_source_that_is_too_quiet():
    source = math.sqrt(4 * rf.BOLTZMANN * 250 * 50)
    with pytest.raises(ValueError):
        rf.noise_figure_db([2.4e9, 2.5e9], [source, source], 50)


def test_best_code_in_both_orders():
    assert rf.best_code([10.0, 12.5, 11.0]) == (1, 12.5)
    assert rf.best_code([11.0, 12.5, 10.0]) == (1, 12.5)
    assert rf.best_code([12.5, 10.0])[0] == 0
    assert rf.best_code([10.0, 12.5])[0] == 1
    with pytest.raises(ValueError):
        rf.best_code([])
    with pytest.raises(ValueError):
        rf.best_code([1.0, float("nan")])


def test_missing_and_garbled_tables_fail():
    with pytest.raises(DataError):
        read_wrdata(CASES / "no_such_table.txt")
    with pytest.raises(DataError):
        read_wrdata(CASES / "ac_garbled.txt")
    table = read_wrdata(CASES / "ac_gain.txt")
    with pytest.raises(DataError):
        column(table, "v(nothing)")


def test_peak_position_of_a_parabola():
    levels = [-(code - 5.3) ** 2 for code in range(10)]
    assert rf.peak_position(levels) == pytest.approx(5.3, abs=1e-9)
    assert rf.peak_position(levels[::-1]) == pytest.approx(3.7, abs=1e-9)


def test_peak_position_near_a_tie():
    assert rf.peak_position([24.80, 24.86, 24.87, 24.79, 24.64]) == pytest.approx(1.611, abs=1e-3)
    assert rf.peak_position([24.64, 24.79, 24.87, 24.86, 24.80]) == pytest.approx(2.389, abs=1e-3)


def test_peak_position_at_an_end():
    assert rf.peak_position([3.0, 2.0, 1.0]) == 0.0
    assert rf.peak_position([1.0, 2.0, 3.0]) == 2.0


def test_peak_position_refuses_bad_input():
    with pytest.raises(ValueError):
        rf.peak_position([1.0, 2.0])
    with pytest.raises(ValueError):
        rf.peak_position([1.0, float("nan"), 0.5])
