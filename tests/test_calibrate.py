import numpy as np
import pytest

from trivane.calibrate import logic_edges, quiet_levels, short_clock_pulses, transitions_after
from trivane.ngspice import SimulationError

VDD = 1.2
CLOCK_PERIOD = 50e-9


def latch_output(times, pulses, high=VDD, width=20e-9, rise=0.2e-9):
    """A latch output that rises at each pulse start and falls width later, with linear edges."""
    wave = np.zeros_like(times)
    for start in pulses:
        up = np.clip((times - start) / rise, 0, 1)
        down = np.clip((times - start - width) / rise, 0, 1)
        wave = np.maximum(wave, high * (up - down))
    return wave


def clock_n(times, edges, width=25e-9, fall=0.1e-9):
    """Latch clock, high at rest and low for width after each rising clk edge."""
    wave = np.full_like(times, VDD)
    for edge in edges:
        down = np.clip((times - edge) / fall, 0, 1)
        up = np.clip((times - edge - width) / fall, 0, 1)
        wave -= VDD * (down - up)
    return wave


TIMES = np.linspace(0, 1e-6, 200001)


def test_edges_of_known_pulses():
    wave = latch_output(TIMES, [100e-9, 300e-9])
    edges = logic_edges(TIMES, wave, VDD)
    assert [level for _, level in edges] == [1, 0, 1, 0]
    assert [time for time, _ in edges] == pytest.approx([100.11e-9, 120.11e-9, 300.11e-9, 320.11e-9], abs=0.02e-9)


def test_count_after_start_and_last_transition():
    wave = latch_output(TIMES, [100e-9, 300e-9, 500e-9])
    count, last = transitions_after(TIMES, wave, VDD, 250e-9)
    assert count == 4
    assert last == pytest.approx(520.16e-9, abs=0.02e-9)
    assert transitions_after(TIMES, wave, VDD, 600e-9) == (0, pytest.approx(520.16e-9, abs=0.02e-9))


def test_a_pulse_that_began_before_start_counts_only_its_fall():
    wave = latch_output(TIMES, [240e-9])
    assert transitions_after(TIMES, wave, VDD, 250e-9)[0] == 1


def test_ripple_inside_the_band_is_no_transition():
    wave = 0.5 * VDD + 0.04 * np.sin(2 * np.pi * 2.44e9 * TIMES)
    assert logic_edges(TIMES, wave, VDD) == []
    wave = 0.02 * np.sin(2 * np.pi * 2.44e9 * TIMES)
    assert transitions_after(TIMES, wave, VDD, 0.0)[0] == 0
    wave = latch_output(TIMES, [700e-9], high=0.35 * VDD)
    assert transitions_after(TIMES, wave, VDD, 650e-9)[0] == 0


def test_a_latch_runt_short_of_half_supply_counts():
    wave = latch_output(TIMES, [700e-9], high=0.49 * VDD)
    assert transitions_after(TIMES, wave, VDD, 650e-9)[0] == 2
    assert logic_edges(TIMES, wave, VDD) == []


def test_garbled_waveforms_fail():
    with pytest.raises(SimulationError, match="matching"):
        logic_edges(TIMES, TIMES[:-1], VDD)
    with pytest.raises(SimulationError, match="finite"):
        logic_edges(TIMES, np.where(TIMES > 5e-7, np.nan, 0.0), VDD)
    with pytest.raises(SimulationError, match="rise"):
        logic_edges(TIMES[::-1], np.zeros_like(TIMES), VDD)
    with pytest.raises(SimulationError, match="before the count"):
        transitions_after(TIMES, np.zeros_like(TIMES), VDD, 2e-6)


def test_full_pulses_at_every_decision_edge():
    edges = [25e-9 + n * CLOCK_PERIOD for n in range(2, 18)]
    wave = clock_n(TIMES, edges)
    decisions = [25e-9 + (5 + 2 * k) * CLOCK_PERIOD for k in range(1, 7)]
    assert short_clock_pulses(TIMES, wave, VDD, decisions) == 0


def test_runt_or_missing_pulse_is_short():
    edges = [25e-9 + n * CLOCK_PERIOD for n in range(2, 18)]
    decisions = [25e-9 + (5 + 2 * k) * CLOCK_PERIOD for k in range(1, 7)]
    runt = [edge for edge in edges if edge != decisions[2]]
    wave = np.minimum(clock_n(TIMES, runt), clock_n(TIMES, [decisions[2]], width=5e-9))
    assert short_clock_pulses(TIMES, wave, VDD, decisions) == 1
    missing = [edge for edge in edges if edge not in (decisions[0], decisions[4])]
    assert short_clock_pulses(TIMES, clock_n(TIMES, missing), VDD, decisions) == 2


def test_a_pulse_that_starts_late_is_short():
    decisions = [375e-9]
    wave = clock_n(TIMES, [375e-9 + 5e-9])
    assert short_clock_pulses(TIMES, wave, VDD, decisions) == 1


# Quiet window after done: clk_n held high, both latch outputs held low
QUIET_START = 600e-9


def bump(times, start, width, height, edge=0.1e-9):
    """A trapezoid of the given height starting at start, flat for width."""
    up = np.clip((times - start) / edge, 0, 1)
    down = np.clip((times - start - width) / edge, 0, 1)
    return height * (up - down)


def test_quiet_levels_of_a_quiet_window():
    clock = clock_n(TIMES, [475e-9, 525e-9])
    latch = [latch_output(TIMES, [475e-9, 525e-9]), np.zeros_like(TIMES)]
    lowest, highest = quiet_levels(TIMES, clock, latch, VDD, QUIET_START)
    assert lowest == pytest.approx(1.0)
    assert highest == pytest.approx(0.0)


def test_a_clock_dip_after_the_start_is_caught():
    clock = clock_n(TIMES, [525e-9]) - bump(TIMES, 800e-9, 1e-9, 0.2 * VDD)
    lowest, _ = quiet_levels(TIMES, clock, [np.zeros_like(TIMES)], VDD, QUIET_START)
    assert lowest == pytest.approx(0.8)
    # a whole latch pulse after the start reads as a clock at vss
    lowest, _ = quiet_levels(TIMES, clock_n(TIMES, [625e-9]), [np.zeros_like(TIMES)], VDD, QUIET_START)
    assert lowest == pytest.approx(0.0)


def test_a_latch_runt_in_either_output_is_caught():
    clock = np.full_like(TIMES, VDD)
    quiet = 0.02 * VDD * np.sin(2 * np.pi * 2.44e9 * TIMES)
    runt = latch_output(TIMES, [900e-9], high=0.15 * VDD, width=0.5e-9)
    for latch in ([quiet, runt], [runt, quiet]):
        assert quiet_levels(TIMES, clock, latch, VDD, QUIET_START)[1] == pytest.approx(0.15)
    assert quiet_levels(TIMES, clock, [quiet, quiet], VDD, QUIET_START)[1] == pytest.approx(0.02, abs=1e-4)


def test_levels_before_the_start_do_not_count():
    clock = clock_n(TIMES, [560e-9], width=25e-9)
    latch = [latch_output(TIMES, [560e-9], width=20e-9), np.zeros_like(TIMES)]
    lowest, highest = quiet_levels(TIMES, clock, latch, VDD, QUIET_START)
    assert lowest == pytest.approx(1.0)
    assert highest == pytest.approx(0.0)
    # the same pulse ending inside the window shows
    lowest, highest = quiet_levels(TIMES, clock, latch, VDD, 575e-9)
    assert lowest == pytest.approx(0.0)
    assert highest == pytest.approx(1.0)


def test_garbled_or_missing_quiet_inputs_fail():
    clock = np.full_like(TIMES, VDD)
    latch = [np.zeros_like(TIMES)]
    with pytest.raises(SimulationError, match="matching"):
        quiet_levels(TIMES, clock[:-1], latch, VDD, QUIET_START)
    with pytest.raises(SimulationError, match="matching"):
        quiet_levels(TIMES, clock, [latch[0][:10]], VDD, QUIET_START)
    with pytest.raises(SimulationError, match="finite"):
        quiet_levels(TIMES, np.where(TIMES > 7e-7, np.nan, VDD), latch, VDD, QUIET_START)
    with pytest.raises(SimulationError, match="rise"):
        quiet_levels(TIMES[::-1], clock, latch, VDD, QUIET_START)
    with pytest.raises(SimulationError, match="no latch output"):
        quiet_levels(TIMES, clock, [], VDD, QUIET_START)
    with pytest.raises(SimulationError, match="before the quiet window"):
        quiet_levels(TIMES, clock, latch, VDD, 1e-6)
    with pytest.raises(SimulationError, match="positive"):
        quiet_levels(TIMES, clock, latch, 0.0, QUIET_START)
