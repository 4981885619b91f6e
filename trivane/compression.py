"""Compression bench: input 1 dB compression point in high gain, on the code tuned to 2.44 GHz."""

import resource
import time
from pathlib import Path

import numpy as np

from .ngspice import (SimulationError, checked_waveform, environment, finish, need, need_files, prepare_run_folder,
                      print_figures, run_bench, start)
from .spice_data import DataError, column, read_raw
from .strong import tune_to_tone

SOURCE_OHM = 50.0
TONE_HZ = 2.44e9
# Past -13 dBm in high gain out swings to vss and the transient stops (at -12 dBm at slow_hot,
# at -10 dBm at tt), so the steps end at -13 dBm, where M1 is past its 1 dB point.
LEVELS_DBM = (-30, -20, -17, -15, -14, -13)
# The first step also carries the tank's ring-up from the operating point.
FIRST_STEP_S = 8e-9
STEP_S = 5e-9
# five tone periods at the end of each step
MEASURE_PERIODS = 5
EDGE_S = 20e-12


def emf_amplitude(level_dbm, source_ohm=SOURCE_OHM):
    """Peak EMF of a source that offers level_dbm into a matched load."""
    return float(np.sqrt(8 * source_ohm * 1e-3 * 10 ** (level_dbm / 10)))


def step_windows(count, first=FIRST_STEP_S, step=STEP_S, periods=MEASURE_PERIODS, frequency=TONE_HZ):
    """(start, stop) of each step's measuring window, the last whole periods before the step ends."""
    ends = first + step * np.arange(count)
    length = periods / frequency
    return [(float(end - length), float(end)) for end in ends]


def source_line(levels_dbm, first=FIRST_STEP_S, step=STEP_S, edge=EDGE_S, frequency=TONE_HZ):
    """Behavioural EMF: a tone whose amplitude steps through the levels, each step ramped over one edge."""
    points = [(0.0, emf_amplitude(levels_dbm[0]))]
    end = first
    for level in levels_dbm[1:]:
        points.append((end, points[-1][1]))
        points.append((end + edge, emf_amplitude(level)))
        end += step
    # pwl extrapolates its last segment, so the last level is held past the run's end
    points.append((end + step, points[-1][1]))
    pairs = ", ".join(f"{t:.6g}, {amplitude:.6g}" for t, amplitude in points)
    return f"brf emf 0 v = pwl(time, {pairs}) * sin(6.283185307179586 * {frequency:g} * time)\n"


def fundamental_amplitude(times, wave, start, stop, frequency=TONE_HZ, points_per_period=64):
    """Peak amplitude of the tone in a window, by a least-squares fit of a sine, a cosine and an offset."""
    times, wave = checked_waveform(times, wave)
    if not start < stop or start < times[0] or stop > times[-1] * (1 + 1e-9):
        raise SimulationError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside the run")
    inside = np.count_nonzero((times >= start) & (times <= stop))
    periods = (stop - start) * frequency
    if inside < 8 * periods:
        raise SimulationError(f"{inside} points over {periods:.1f} tone periods are too few to fit the tone")
    grid = np.linspace(start, stop, int(round(periods * points_per_period)), endpoint=False)
    level = np.interp(grid, times, wave)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(grid)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, level, rcond=None)
    return float(np.hypot(cosine, sine))


def compression_point(levels_dbm, gains_db, drop_db=1.0):
    """Input level where the gain has fallen drop_db below its gain at the lowest level, interpolated in dB."""
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or len(levels) < 2:
        raise SimulationError("compression needs matching lists of two or more levels and gains")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(gains)):
        raise SimulationError("a level or gain is not finite")
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) == 0):
        raise SimulationError("two gains were given for one input level")
    target = gains[0] - drop_db
    below = np.flatnonzero(gains <= target)
    if below.size == 0:
        raise SimulationError(f"the gain never fell {drop_db:g} dB up to {levels[-1]:g} dBm")
    index = int(below[0])
    if index == 0:
        raise SimulationError("the gain at the lowest level is its own reference")
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


def main():
    env = environment("SIGNOFF_DIR", "SIGNOFF_VDD")
    root = Path.cwd()
    run_folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    benches = root / "benches"
    prepare_run_folder(run_folder, root)
    need_files(run_folder, "header.spice", "cells.spice")
    started = time.time()

    code, _ = tune_to_tone(run_folder, benches, vdd)

    # stepped tone at that code
    (run_folder / "compression_source.spice").write_text(source_line(LEVELS_DBM))
    run_s = FIRST_STEP_S + STEP_S * (len(LEVELS_DBM) - 1)
    (run_folder / "compression_time.spice").write_text(f".csparam run_s={run_s:g}\n")
    need(finish(start(benches / "compression_tran.sp", run_folder, "compression_tran.log")),
         "tran_complete", "compression_tran.log")
    try:
        waves = read_raw(run_folder / "compression_tran.raw")
        times = column(waves, "time", "compression_tran.raw")
        out = column(waves, "v(out)", "compression_tran.raw")
    except DataError as error:
        raise SimulationError(str(error)) from None

    gains = []
    for level, (window_start, window_stop) in zip(LEVELS_DBM, step_windows(len(LEVELS_DBM))):
        swing = fundamental_amplitude(times, out, window_start, window_stop)
        gains.append(20 * np.log10(swing / (emf_amplitude(level) / 2)))
    print("input_dbm  gain_db")
    for level, gain in zip(LEVELS_DBM, gains):
        print(f"{level:9.1f}  {gain:7.3f}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_figures({
        "code": code,
        "small_signal_gain_db": gains[0],
        "input_p1db_dbm": compression_point(LEVELS_DBM, gains),
        "cpu_s": children.ru_utime + children.ru_stime,
        "wall_s": time.time() - started,
    })
    return 0


if __name__ == "__main__":
    run_bench(main, "compression")
