import numpy as np
import pytest

from trivane.compression import (TONE_HZ, compression_point, emf_amplitude, fundamental_amplitude, source_line,
                                 step_windows)
from trivane.ngspice import SimulationError


def tone(amplitude, offset=0.0, harmonic=0.0, stop=4e-9, step=4e-12, phase=0.3):
    times = np.arange(0.0, stop, step)
    wave = offset + amplitude * np.sin(2 * np.pi * TONE_HZ * times + phase) \
        + harmonic * np.sin(4 * np.pi * TONE_HZ * times)
    return times, wave


def test_emf_of_minus_20_dbm_is_63_mv():
    assert emf_amplitude(-20) == pytest.approx(0.06325, rel=1e-3)
    assert emf_amplitude(-14) / emf_amplitude(-20) == pytest.approx(2.0, rel=3e-3)


def test_fundamental_of_a_known_tone():
    times, wave = tone(0.25, offset=1.2, harmonic=0.05)
    start = 2e-9
    stop = start + 4 / TONE_HZ
    assert fundamental_amplitude(times, wave, start, stop) == pytest.approx(0.25, rel=1e-3)


def test_fundamental_follows_the_amplitude():
    times, small = tone(0.1)
    _, large = tone(0.2)
    window = (1e-9, 1e-9 + 4 / TONE_HZ)
    ratio = fundamental_amplitude(times, large, *window) / fundamental_amplitude(times, small, *window)
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_fundamental_refuses_a_window_outside_the_run():
    times, wave = tone(0.1)
    with pytest.raises(SimulationError):
        fundamental_amplitude(times, wave, 3e-9, 5e-9)


def test_fundamental_refuses_garbled_waves():
    times, wave = tone(0.1)
    wave[10] = np.nan
    with pytest.raises(SimulationError):
        fundamental_amplitude(times, wave, 1e-9, 2e-9)
    with pytest.raises(SimulationError):
        fundamental_amplitude(times[::-1], wave, 1e-9, 2e-9)
    with pytest.raises(SimulationError):
        fundamental_amplitude(times[:5], wave[:4], 1e-9, 2e-9)


def test_fundamental_refuses_too_few_points():
    times, wave = tone(0.1, step=100e-12)
    with pytest.raises(SimulationError):
        fundamental_amplitude(times, wave, 1e-9, 1e-9 + 4 / TONE_HZ)


def test_compression_point_interpolates_the_one_db_drop():
    levels = [-30, -20, -15, -10]
    gains = [24.0, 23.8, 23.4, 22.4]
    assert compression_point(levels, gains) == pytest.approx(-13.0)


def test_compression_point_in_either_order():
    levels = [-30, -20, -15, -10]
    gains = [24.0, 23.8, 23.4, 22.4]
    assert compression_point(levels[::-1], gains[::-1]) == pytest.approx(-13.0)


def test_gain_expansion_does_not_count_as_compression():
    # a gain that rises first is compared with the lowest level's gain, not its own peak
    assert compression_point([-30, -20, -10, -5], [20.0, 20.5, 19.5, 18.0]) == pytest.approx(-10 + 5 * 0.5 / 1.5)


def test_no_compression_in_range_fails():
    with pytest.raises(SimulationError):
        compression_point([-30, -20, -10], [24.0, 23.9, 23.5])


def test_garbled_compression_inputs_fail():
    with pytest.raises(SimulationError):
        compression_point([-30, -20], [24.0])
    with pytest.raises(SimulationError):
        compression_point([-30, -20, -20], [24.0, 23.0, 22.0])
    with pytest.raises(SimulationError):
        compression_point([-30, -20], [24.0, float("nan")])


def test_windows_end_with_each_step():
    windows = step_windows(3, first=8e-9, step=6e-9, periods=5, frequency=TONE_HZ)
    assert [stop for _, stop in windows] == pytest.approx([8e-9, 14e-9, 20e-9])
    assert windows[0][1] - windows[0][0] == pytest.approx(5 / TONE_HZ)


def test_source_steps_through_the_levels():
    line = source_line([-30, -20], first=8e-9, step=6e-9, edge=20e-12)
    assert line.startswith("brf emf 0 v = pwl(time, 0, ")
    values = [float(value) for value in line.split("pwl(time,")[1].split(")")[0].split(",")]
    assert values[1] == pytest.approx(emf_amplitude(-30), rel=1e-5)
    assert values[2:4] == pytest.approx([8e-9, emf_amplitude(-30)], rel=1e-5)
    assert values[4:6] == pytest.approx([8.02e-9, emf_amplitude(-20)], rel=1e-5)
    assert values[6:] == pytest.approx([20e-9, emf_amplitude(-20)], rel=1e-5)
