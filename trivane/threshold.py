"""Comparator threshold in dB of the tone, at one corner and mismatch sample.

Three short decks run in turn: the tank swing at the best code (.ac), the detector's slope
with the tone at that swing, and the staircase through the detector and comparator. The model
bench calls measure() with the swing of its own whole-circuit run instead of the first deck.
"""

import resource
from pathlib import Path

from .ngspice import (SimulationError, environment, finish, need, need_files, prepare_run_folder, print_figures,
                      run_bench, start)

TONE_STEP_DB = 0.1
FIRST_STAIR_CODE = 2
LAST_STAIR_CODE = 15
LEVEL_TOLERANCE_MV = 2.0


def slope_mv_per_db(det_low_v, det_high_v, step_db=TONE_STEP_DB):
    """Detector slope from two settled levels step_db apart."""
    slope = 1e3 * (det_high_v - det_low_v) / step_db
    if not slope > 0:
        raise SimulationError(f"detector slope {slope:.4g} mV/dB is not positive")
    return slope


def settled(drift_mv, step_mv, share=0.1):
    """det has settled when its drift over the last windows is a small share of the step."""
    return abs(drift_mv) <= share * abs(step_mv)


def staircase_steps(figures):
    """(step_mv, better) for each code of the staircase that the run reached, in code order."""
    steps = []
    for code in range(FIRST_STAIR_CODE, LAST_STAIR_CODE + 1):
        step_name, better_name = f"step_mv_code{code}", f"better_code{code}"
        if step_name not in figures and better_name not in figures:
            break
        if step_name not in figures or better_name not in figures:
            raise SimulationError(f"code {code} of the staircase has only one of its two figures")
        better = figures[better_name]
        if better not in (0.0, 1.0):
            raise SimulationError(f"better_code{code} = {better} is not a logic level")
        steps.append((figures[step_name], better == 1.0))
    if not steps:
        raise SimulationError("the staircase printed no step")
    return steps


def staircase_bracket_mv(steps):
    """Last step that lost and first step that won, before any later win."""
    for index in range(1, len(steps)):
        if steps[index][0] <= steps[index - 1][0]:
            raise SimulationError("the staircase steps do not rise")
    for index, (step_mv, better) in enumerate(steps):
        if better:
            if index == 0:
                raise SimulationError(f"the first step ({step_mv:.3f} mV) already won: the threshold is below the staircase")
            return steps[index - 1][0], step_mv
    raise SimulationError(f"no step up to {steps[-1][0]:.3f} mV won: the threshold is above the staircase")


def staircase_threshold_mv(steps):
    """Midpoint of the bracket."""
    losing, winning = staircase_bracket_mv(steps)
    return 0.5 * (losing + winning)


def measure(run_folder, benches, tone_peak):
    """Detector slope and the staircase at this tank swing; figures in mV and dB of the tone."""
    # detector slope at that swing
    (run_folder / "threshold_tone.spice").write_text(f".param tone_peak={tone_peak:.6g}\n")
    tone = finish(start(benches / "threshold_tone.sp", run_folder, "threshold_tone.log"))
    det_low = need(tone, "det_low_v", "threshold_tone.log")
    det_high = need(tone, "det_high_v", "threshold_tone.log")
    slope = slope_mv_per_db(det_low, det_high)
    step_mv = slope * TONE_STEP_DB
    for name in ("drift_low_mv", "drift_high_mv"):
        drift = need(tone, name, "threshold_tone.log")
        if not settled(drift, step_mv):
            raise SimulationError(f"det has not settled in threshold_tone.log: {name} = {drift} against a {step_mv:.3f} mV step")

    # staircase through the detector and comparator
    (run_folder / "threshold_stair.spice").write_text(
        f".param det_target={det_low:.7g}\n.param dv_per_db={slope * 1e-3:.6g}\n")
    stair = finish(start(benches / "threshold.sp", run_folder, "threshold.log"))
    if need(stair, "missing_measures", "threshold.log") != 0:
        raise SimulationError("threshold.log: a measure of the staircase failed")
    if need(stair, "better_code1", "threshold.log") != 1:
        raise SimulationError("threshold.log: code 1's clear win was not taken, so the staircase has no held level")
    level_error = need(stair, "det_level_error_mv", "threshold.log")
    if abs(level_error) > LEVEL_TOLERANCE_MV:
        raise SimulationError(f"threshold.log: det starts {level_error:.3f} mV off the tone's level")
    losing_mv, winning_mv = staircase_bracket_mv(staircase_steps(stair))
    threshold_mv = 0.5 * (losing_mv + winning_mv)
    return {
        "tone_peak_mv": 1e3 * tone_peak,
        "det_level_v": det_low,
        "slope_mv_per_db": slope,
        "threshold_mv": threshold_mv,
        "threshold_db": threshold_mv / slope,
        "threshold_losing_db": losing_mv / slope,
        "threshold_winning_db": winning_mv / slope,
    }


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

    report = {"best_code": best_code}
    report.update(measure(run_folder, benches, tone_peak))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    report["cpu_s"] = children.ru_utime + children.ru_stime
    print_figures(report)
    return 0


if __name__ == "__main__":
    run_bench(main, "threshold")
