import math
from pathlib import Path

import numpy as np
import pytest

from trivane.detector import (FALL_AT, RISE_AT, STOP_AT, TONE_HZ, period_average, read_det, settling, window_mean,
                              write_tone)
from trivane.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"
STEP_S = 8e-12
LOW_V = 0.84
SLOPE_V_PER_DB = 14e-3
PERIOD_S = 1 / TONE_HZ


def expected_ns(tau_s):
    """An exponential enters a 5 % band after tau ln 20; the one-period mean lags it by about half a period."""
    return 1e9 * (tau_s * math.log(20) + PERIOD_S / 2)


def detector_wave(rise_tau, fall_tau, ripple_v=1.5e-3, slope=SLOPE_V_PER_DB, start_v=LOW_V, start_tau=2e-9,
                  stop_at=STOP_AT):
    """det through both steps: exponential approaches with the given time constants, and a ripple at the tone."""
    times = np.arange(0, stop_at + STEP_S / 2, STEP_S)
    high = LOW_V + slope
    det = LOW_V + (start_v - LOW_V) * np.exp(-times / start_tau)
    rising = times >= RISE_AT
    det[rising] = high - (high - det[rising][0]) * np.exp(-(times[rising] - RISE_AT) / rise_tau)
    falling = times >= FALL_AT
    det[falling] = LOW_V + (det[falling][0] - LOW_V) * np.exp(-(times[falling] - FALL_AT) / fall_tau)
    return times, det + ripple_v * np.sin(2 * np.pi * TONE_HZ * times)


# known answers

def test_slower_fall_sets_the_figure():
    result = settling(*detector_wave(rise_tau=4e-9, fall_tau=8e-9))
    assert result["settle_rise_ns"] == pytest.approx(expected_ns(4e-9), abs=0.1)
    assert result["settle_fall_ns"] == pytest.approx(expected_ns(8e-9), abs=0.1)
    assert result["settle_ns"] == result["settle_fall_ns"]
    assert result["slope_mv_per_db"] == pytest.approx(14.0, rel=1e-3)
    assert result["band_mv"] == pytest.approx(0.7, rel=1e-3)
    assert result["det_low_v"] == pytest.approx(LOW_V, abs=1e-5)
    assert result["det_high_v"] == pytest.approx(LOW_V + SLOPE_V_PER_DB, abs=1e-5)


def test_slower_rise_sets_the_figure():
    result = settling(*detector_wave(rise_tau=8e-9, fall_tau=4e-9))
    assert result["settle_rise_ns"] == pytest.approx(expected_ns(8e-9), abs=0.1)
    assert result["settle_fall_ns"] == pytest.approx(expected_ns(4e-9), abs=0.1)
    assert result["settle_ns"] == result["settle_rise_ns"]


def test_band_follows_the_slope():
    # at half the slope the band halves with it, so the same time constant settles at the same time
    steep = settling(*detector_wave(rise_tau=6e-9, fall_tau=6e-9))
    shallow = settling(*detector_wave(rise_tau=6e-9, fall_tau=6e-9, slope=SLOPE_V_PER_DB / 2, ripple_v=0.7e-3))
    assert shallow["band_mv"] == pytest.approx(steep["band_mv"] / 2, rel=1e-3)
    assert shallow["settle_ns"] == pytest.approx(steep["settle_ns"], abs=0.1)


def test_ripple_at_the_tone_is_averaged_out():
    # 3 mV peak to peak of ripple is four times the band, and must not move the figure
    clean = settling(*detector_wave(rise_tau=5e-9, fall_tau=5e-9, ripple_v=0.0))
    rippled = settling(*detector_wave(rise_tau=5e-9, fall_tau=5e-9, ripple_v=1.5e-3))
    assert rippled["settle_ns"] == pytest.approx(clean["settle_ns"], abs=0.05)


def test_period_average_and_window_mean():
    times = np.arange(0, 20e-9, STEP_S)
    wave = 0.5 + 0.1 * np.sin(2 * np.pi * TONE_HZ * times)
    _, average = period_average(times, wave, PERIOD_S)
    assert np.max(np.abs(average - 0.5)) < 1e-5
    assert window_mean(times, times, 2e-9, 6e-9) == pytest.approx(4e-9, rel=1e-9)


def test_tone_file_holds_the_swing_and_a_1_db_step(tmp_path):
    write_tone(tmp_path, 0.1646)
    text = (tmp_path / "detector_tone.spice").read_text()
    assert "tone_peak=0.1646 " in text
    assert "step_ratio=1.12201845" in text
    assert f"rise_at={RISE_AT:.6g} fall_at={FALL_AT:.6g} stop_at={STOP_AT:.6g}" in text


# runs that must fail

def test_detector_falling_with_the_swing_fails():
    times, det = detector_wave(rise_tau=4e-9, fall_tau=4e-9, slope=-SLOPE_V_PER_DB)
    with pytest.raises(SimulationError, match="does not rise"):
        settling(times, det)


def test_flat_det_fails():
    times = np.arange(0, STOP_AT + STEP_S / 2, STEP_S)
    with pytest.raises(SimulationError, match="does not rise"):
        settling(times, np.full_like(times, LOW_V))


def test_step_still_settling_at_the_end_fails():
    with pytest.raises(SimulationError, match="not settled"):
        settling(*detector_wave(rise_tau=4e-9, fall_tau=30e-9))


def test_unsettled_start_fails():
    with pytest.raises(SimulationError, match="before the rising step"):
        settling(*detector_wave(rise_tau=4e-9, fall_tau=4e-9, start_v=0.7, start_tau=15e-9))


def test_short_or_garbled_waveform_fails():
    times, det = detector_wave(rise_tau=4e-9, fall_tau=4e-9)
    with pytest.raises(SimulationError, match="stops at"):
        settling(times[: len(times) // 2], det[: len(det) // 2])
    broken = det.copy()
    broken[1000] = np.nan
    with pytest.raises(SimulationError, match="not finite"):
        settling(times, broken)
    with pytest.raises(SimulationError, match="does not rise"):
        settling(times[::-1], det)
    with pytest.raises(SimulationError, match="matching"):
        settling(times, det[:-1])


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(SimulationError, match="no such raw file"):
        read_det(tmp_path / "detector.raw")
    with pytest.raises(SimulationError, match="no binary section"):
        read_det(CASES / "detector_garbled.raw")


def test_raw_without_det_fails(tmp_path):
    path = tmp_path / "detector.raw"
    header = ("Title: detector\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
              "Variables:\n\t0\ttime\ttime\n\t1\tv(hold)\tvoltage\nBinary:\n")
    path.write_bytes(header.encode() + np.array([0.0, 0.8, 1e-9, 0.81], dtype="<f8").tobytes())
    with pytest.raises(SimulationError, match="no time or v\\(det\\)"):
        read_det(path)
