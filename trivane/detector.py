"""Detector settling after a 1 dB step of the tank swing, up and back down, in dB of the tone."""

import resource
from pathlib import Path

import numpy as np

from .ngspice import (SimulationError, checked_waveform, environment, finish, need, need_files, prepare_run_folder,
                      print_figures, run_bench, start)
from .spice_data import DataError, read_raw

TONE_HZ = 2.44e9
STEP_DB = 1.0
BAND_DB = 0.05
RISE_AT = 60e-9
FALL_AT = 125e-9
STOP_AT = 190e-9

# Each final level is the mean over the last 16 whole periods (6.6 ns) before the next step,
# and must agree with the 16 periods before those to within half the band, so a step that
# takes longer than 52 ns fails the run rather than printing a figure. det must also start
# the rising step within the band of the level it returns to.
FINAL_PERIODS = 16
DRIFT_SHARE = 0.5

# A detector is some 5 to 15 mV/dB; below 0.1 mV/dB there is no step to read.
MIN_SLOPE_V_PER_DB = 1e-4


def integral_at(times, wave, points):
    """Integral of the wave, drawn as straight lines between its points, from its start to each point."""
    times, wave = checked_waveform(times, wave)
    running = np.concatenate(([0.0], np.cumsum(np.diff(times) * (wave[1:] + wave[:-1]) / 2)))
    points = np.asarray(points, dtype=float)
    index = np.clip(np.searchsorted(times, points, side="right") - 1, 0, len(times) - 2)
    partial = (wave[index] + np.interp(points, times, wave)) / 2 * (points - times[index])
    return running[index] + partial


def window_mean(times, wave, start, end):
    """Mean of the wave from start to end."""
    times, wave = checked_waveform(times, wave)
    if not times[0] <= start < end <= times[-1]:
        raise SimulationError(f"the window {start * 1e9:.3f} to {end * 1e9:.3f} ns lies outside the waveform")
    first, last = integral_at(times, wave, [start, end])
    return float((last - first) / (end - start))


def period_average(times, wave, period):
    """Mean over the one period that ends at each time point, from the first whole period on."""
    times, wave = checked_waveform(times, wave)
    if not period > 0 or times[-1] - times[0] < period:
        raise SimulationError(f"the waveform is shorter than one period ({period * 1e9:.4f} ns)")
    ends = times[times >= times[0] + period]
    return ends, (integral_at(times, wave, ends) - integral_at(times, wave, ends - period)) / period


def settling_time(times, average, step_at, end, final, band):
    """Time from step_at until the average enters the band about final and stays there up to end."""
    inside = (times >= step_at) & (times <= end)
    if np.count_nonzero(inside) < 2:
        raise SimulationError(f"no points between {step_at * 1e9:.3f} and {end * 1e9:.3f} ns")
    span, error = times[inside], np.abs(average[inside] - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        raise SimulationError(f"det never left the band after the step at {step_at * 1e9:.3f} ns, so no step was seen")
    last = outside[-1]
    if last == len(span) - 1:
        raise SimulationError(f"det is still outside the band at {end * 1e9:.3f} ns")
    return float(span[last + 1] - step_at)


def settled_level(times, wave, end, window, band, name):
    """Mean over the window before end, refused when the window before it differs by more than part of the band."""
    final = window_mean(times, wave, end - window, end)
    earlier = window_mean(times, wave, end - 2 * window, end - window)
    if abs(final - earlier) > DRIFT_SHARE * band:
        raise SimulationError(f"det has not settled before {end * 1e9:.3f} ns ({name}): it moved "
                              f"{1e3 * (final - earlier):.4f} mV against a band of {1e3 * band:.4f} mV")
    return final


def settling(times, wave, tone_hz=TONE_HZ, rise_at=RISE_AT, fall_at=FALL_AT, stop_at=STOP_AT,
             step_db=STEP_DB, band_db=BAND_DB, final_periods=FINAL_PERIODS):
    """Settling of det after the rising and the falling step, in ns, with the levels and slope they rest on."""
    times, wave = checked_waveform(times, wave)
    if times[-1] < stop_at * (1 - 1e-6):
        raise SimulationError(f"the waveform stops at {times[-1] * 1e9:.3f} ns, before {stop_at * 1e9:.3f} ns")
    period = 1 / tone_hz
    window = final_periods * period

    # levels and slope, judged against a band from their own difference
    high = window_mean(times, wave, fall_at - window, fall_at)
    low = window_mean(times, wave, stop_at - window, stop_at)
    slope = (high - low) / step_db
    if not slope > MIN_SLOPE_V_PER_DB:
        raise SimulationError(f"det does not rise with the swing: {1e3 * slope:.4f} mV/dB")
    band = band_db * slope
    high = settled_level(times, wave, fall_at, window, band, "high level")
    low = settled_level(times, wave, stop_at, window, band, "low level")
    # The start-up tail adds to the rising step's own, so a start within the band reads slow, never fast.
    before = window_mean(times, wave, rise_at - window, rise_at)
    if abs(before - low) > band:
        raise SimulationError(f"det before the rising step ({before:.6f} V) is not the level it returns to ({low:.6f} V)")

    average_times, average = period_average(times, wave, period)
    rise = settling_time(average_times, average, rise_at, fall_at, high, band)
    fall = settling_time(average_times, average, fall_at, stop_at, low, band)
    return {
        "settle_ns": 1e9 * max(rise, fall),
        "settle_rise_ns": 1e9 * rise,
        "settle_fall_ns": 1e9 * fall,
        "slope_mv_per_db": 1e3 * slope,
        "band_mv": 1e3 * band,
        "det_low_v": low,
        "det_high_v": high,
    }


def read_det(path):
    """Time and det from the run's raw file."""
    try:
        waves = read_raw(path)
    except DataError as error:
        raise SimulationError(str(error)) from None
    if "time" not in waves or "v(det)" not in waves:
        raise SimulationError(f"{path} holds no time or v(det)")
    return waves["time"], waves["v(det)"]


def write_tone(run_folder, tone_peak):
    (Path(run_folder) / "detector_tone.spice").write_text(
        f".param tone_peak={tone_peak:.6g} step_ratio={10 ** (STEP_DB / 20):.9g}\n"
        f".param rise_at={RISE_AT:.6g} fall_at={FALL_AT:.6g} stop_at={STOP_AT:.6g}\n")


def main():
    env = environment("SIGNOFF_DIR")
    root = Path.cwd()
    run_folder = Path(env["SIGNOFF_DIR"])
    benches = root / "benches"
    prepare_run_folder(run_folder, root)
    need_files(run_folder, "header.spice", "cells.spice")

    # tank swing at the best code
    level = finish(start(benches / "threshold_level.sp", run_folder, "threshold_level.log"))
    tone_peak = need(level, "tone_peak_v", "threshold_level.log")
    best_code = need(level, "best_code", "threshold_level.log")
    if not 0 <= best_code <= 15 or not tone_peak > 0:
        raise SimulationError(f"no best code in threshold_level.log (code {best_code}, swing {tone_peak} V)")

    # the steps
    write_tone(run_folder, tone_peak)
    need(finish(start(benches / "detector.sp", run_folder, "detector.log")), "tran_complete", "detector.log")
    report = {"best_code": best_code, "tone_peak_mv": 1e3 * tone_peak}
    report.update(settling(*read_det(run_folder / "detector.raw")))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    report["cpu_s"] = children.ru_utime + children.ru_stime
    print_figures(report)
    return 0


if __name__ == "__main__":
    run_bench(main, "detector")
