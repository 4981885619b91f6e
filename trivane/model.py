"""Model bench: the Verilog-A model built from block runs, its code search, and its gain against the transistors."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import parameters as model
from .ngspice import (SimulationError, environment, finish, need, need_files, parse_log, prepare_run_folder,
                      print_figures, run_bench, start)
from .calibrate import code_from_bits
from .threshold import settled

CODES = 16
SLOPE_STEP_DB = 0.1
# the VA model and the parameter script evaluate the same equations
ARITHMETIC_TOLERANCE_DB = 0.01
BLOCK_DECKS = ("model_core.sp", "model_bank.sp", "model_detector.sp", "model_load.sp", "model_noise.sp")
PARALLEL_DECKS = 1

# noise values step halfway between clock edges, so each edge sees a steady, fresh value
NOISE_PERIOD = 25e-9
NOISE_OFFSET = 12.5e-9
SEARCH_STOP = 2.12e-6


def coded_figures(figures, prefix, where):
    """Values printed as prefix0 to prefix15, in code order."""
    return [need(figures, f"{prefix}{code}", where) for code in range(CODES)]


def gain_error_db(model_gains, circuit_gains):
    """Largest |model - transistors| over the codes, and the code where it falls."""
    if len(model_gains) != CODES or len(circuit_gains) != CODES:
        raise SimulationError("gain lists must hold all 16 codes")
    errors = np.abs(np.asarray(model_gains, dtype=float) - np.asarray(circuit_gains, dtype=float))
    if not np.all(np.isfinite(errors)):
        raise SimulationError("a gain is not finite")
    code = int(np.argmax(errors))
    return float(errors[code]), code


def cal_error_db(gains, held_code):
    """Best gain of the full sweep less the gain of the held code."""
    if not 0 <= held_code < len(gains):
        raise SimulationError(f"held code {held_code} is outside the sweep")
    return float(max(gains) - gains[held_code])


def link(target, source):
    if target.exists() or target.is_symlink():
        target.unlink()
    target.symlink_to(source)


def run_all(decks, folder, parallel):
    """Run decks, at most `parallel` at once, and return their figures by deck."""
    waiting = list(decks)
    running = []
    figures = {}
    while waiting or running:
        while waiting and len(running) < parallel:
            deck = waiting.pop(0)
            running.append((deck, start(deck, folder, Path(deck).stem + ".log")))
        deck, process = running.pop(0)
        figures[Path(deck).name] = finish(process)
    return figures


def start_threshold(run_folder, root):
    log = open(run_folder / "threshold_bench.log", "w")
    process = subprocess.Popen([sys.executable, "-m", "trivane.threshold"], cwd=root,
                               stdout=log, stderr=subprocess.STDOUT)
    process.log_file = log
    return process


def finish_threshold(process, run_folder):
    code = process.wait()
    process.log_file.close()
    path = run_folder / "threshold_bench.log"
    text = path.read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"the threshold bench exited {code}: {text.strip().splitlines()[-1:] or ''}")
    return parse_log(text, path)


def simulate(folder, benches, run_folder, threshold, vdd, temperature, seed):
    """Block runs, the model's sweep and search, and the whole circuit; returns figures and the per-code gains."""
    # block runs and the whole circuit's .ac
    run_all([benches / deck for deck in BLOCK_DECKS], folder, PARALLEL_DECKS)
    circuit = start(benches / "model_circuit.sp", folder, "model_circuit.log")
    blocks = model.read_blocks(folder)
    gain = model.gain_parameters(blocks)

    # detector transfer at the swing of the model's own best code, detector on
    on_gains = model.model_gains_db(gain, detector_on=True)
    gain_ref_db = max(on_gains)
    (folder / "model_swing.spice").write_text(
        f".param tone_peak={model.swing_v(gain_ref_db):.6g} c_sample={blocks['c_sample']:.6g}\n")
    slope_run = finish(start(benches / "model_slope.sp", folder, "model_slope.log"))
    det_low = need(slope_run, "det_low_v", "model_slope.log")
    det_high = need(slope_run, "det_high_v", "model_slope.log")
    det_0, slope_db = model.detector_transfer(det_low, det_high, SLOPE_STEP_DB)
    for name in ("drift_low_mv", "drift_high_mv"):
        drift = need(slope_run, name, "model_slope.log")
        if not settled(drift, 1e3 * slope_db * SLOPE_STEP_DB):
            raise SimulationError(f"det has not settled in model_slope.log: {name} = {drift} mV")
    gain.update(logic_threshold=vdd / 2, det_0=det_0, slope_db=slope_db, gain_ref_db=gain_ref_db)
    (folder / "model_gain.spice").write_text(model.model_card("gain_card", "trivane_gain", gain))

    # the model's own full sweep, checked against the parameter arithmetic
    sweep = finish(start(benches / "model_sweep.sp", folder, "model_sweep.log"))
    need(sweep, "sweep_complete", "model_sweep.log")
    model_gains = coded_figures(sweep, "model_gain_db_code", "model_sweep.log")
    arithmetic = model.model_gains_db(gain)
    mismatch = max(abs(a - b) for a, b in zip(model_gains, arithmetic))
    if mismatch > ARITHMETIC_TOLERANCE_DB:
        raise SimulationError(f"the compiled model's gain differs from the parameter arithmetic by {mismatch:.4f} dB")

    # this sample's threshold and the comparator with its seeded noise
    threshold_figures = finish_threshold(threshold, run_folder)
    threshold_db = need(threshold_figures, "threshold_db", "threshold_bench.log")
    det_sigma, hold_sigma = model.noise_sigmas(blocks["det_noise_v"], blocks["c_sample"], temperature)
    comparator = {"logic_threshold": vdd / 2, "logic_high": vdd, "c_hold": blocks["c_sample"],
                  "threshold_db": threshold_db, "slope_db": slope_db}
    generator = np.random.default_rng(seed)
    (folder / "model_comparator.spice").write_text(
        f"* noise seed {seed}\n"
        + model.model_card("comparator_card", "trivane_comparator", comparator)
        + model.noise_source("vnoise_det", "noise_det", det_sigma, generator, NOISE_PERIOD, SEARCH_STOP, NOISE_OFFSET)
        + model.noise_source("vnoise_hold", "noise_hold", hold_sigma, generator, NOISE_PERIOD, SEARCH_STOP,
                             NOISE_OFFSET))

    # the search, tune_ctrl beside the model
    search = finish(start(benches / "model_search.sp", folder, "model_search.log"))
    held = code_from_bits([need(search, f"held_b{bit}", "model_search.log") for bit in range(4)], vdd)
    t_done = need(search, "t_done", "model_search.log") - need(search, "t_enable", "model_search.log")

    # the transistors at every code
    circuit_figures = finish(circuit)
    need(circuit_figures, "circuit_complete", "model_circuit.log")
    circuit_gains = coded_figures(circuit_figures, "circuit_gain_db_code", "model_circuit.log")
    error, worst = gain_error_db(model_gains, circuit_gains)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    report = {
        "cal_error_db": cal_error_db(model_gains, held),
        "gain_error_db": error,
        "threshold_db": threshold_db,
        "code": held,
        "best_code": int(np.argmax(model_gains)),
        "gain_error_code": worst,
        "cal_time_us": t_done * 1e6,
        "slope_mv_per_db": slope_db * 1e3,
        "det_noise_uv": det_sigma * 1e6,
        "hold_noise_uv": hold_sigma * 1e6,
        "decision_noise_db": model.decision_noise_v(det_sigma, hold_sigma) / slope_db,
        "cpu_s": children.ru_utime + children.ru_stime,
    }
    return report, model_gains, circuit_gains


def main():
    env = environment("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    root = Path.cwd()
    run_folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    temperature = float(env["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    benches = root / "benches"

    # The threshold bench owns the run folder's .spiceinit, so the model's
    # decks run in a folder of their own beside it.
    need_files(run_folder, "header.spice", "cells.spice")
    folder = run_folder / "model_runs"
    folder.mkdir(exist_ok=True)
    prepare_run_folder(folder, root)
    for name in ("header.spice", "cells.spice"):
        link(folder / name, (run_folder / name).resolve())
    for built, how in ((root / "build/cosim/tune_ctrl.so", "make cosim"),
                       (root / "build/model/trivane_model.osdi", "make model")):
        if not built.is_file():
            raise SimulationError(f"{built} is missing: run '{how}' first")
        link(folder / built.name, built)

    threshold = start_threshold(run_folder, root)
    try:
        report, model_gains, circuit_gains = simulate(folder, benches, run_folder, threshold, vdd, temperature, seed)
    finally:
        if threshold.poll() is None:
            threshold.kill()
    print("code  model_db  circuit_db  error_db")
    for code in range(CODES):
        print(f"{code:4d}  {model_gains[code]:8.3f}  {circuit_gains[code]:10.3f}  "
              f"{model_gains[code] - circuit_gains[code]:8.3f}")
    print_figures(report)
    return 0


if __name__ == "__main__":
    run_bench(main, "model")
