"""Model bench: the Verilog-A model built from one run of the whole circuit, its code search, and its gain against the transistors."""

import os
import resource
from pathlib import Path

import numpy as np

from model import parameters as model
from . import die, threshold
from .ngspice import (SimulationError, environment, finish, need, need_files, prepare_run_folder, print_figures,
                      run_bench, start)
from .calibrate import code_from_bits

CODES = 16
# the VA model and the parameter script evaluate the same equations
ARITHMETIC_TOLERANCE_DB = 0.01

# Solver options of the one-die deck, tried in turn. At the slow corners a few mismatch samples
# lost the operating point with KLU, with the 1 Tohm shunt or without it, and ngspice fell
# back to a transient one. Sparse 1.3 solved each of them but takes about ten times as long.
DIE_OPTIONS = (".option klu noopiter rshunt=1e12", ".option klu noopiter", ".option noopiter rshunt=1e12")
FALLBACK = "fell back to a transient"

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


def band_error_db(blocks, circuit):
    """gain_error_db at each check frequency, the model interpolated to that frequency."""
    if len(circuit) != len(model.CHECK_FREQUENCIES_HZ):
        raise SimulationError("the circuit's gains must come at every check frequency")
    return [gain_error_db(model.model_gains_db(model.gain_parameters(blocks, frequency)), gains)
            for frequency, gains in zip(model.CHECK_FREQUENCIES_HZ, circuit)]


def cal_error_db(gains, held_code):
    """Best gain of the full sweep less the gain of the held code."""
    if not 0 <= held_code < len(gains):
        raise SimulationError(f"held code {held_code} is outside the sweep")
    return float(max(gains) - gains[held_code])


def first_solved(run, options):
    """Index and figures of the first option set whose run keeps its operating point."""
    for index, option in enumerate(options):
        try:
            return index, run(option)
        except SimulationError as error:
            if FALLBACK not in str(error) or index == len(options) - 1:
                raise
    raise SimulationError("no solver options to try")


def link(target, source):
    if target.exists() or target.is_symlink():
        target.unlink()
    target.symlink_to(source)


def simulate(folder, root, run_folder, vdd, temperature, seed):
    """The one-die run, the threshold decks, the model's sweep and search; returns figures and gains."""
    benches = root / "benches"

    # blocks and the whole circuit, one netlist
    rf = (root / "circuits/trivane_rf.spice").read_text()
    (folder / "die_circuit.spice").write_text(
        "* trivane_rf flattened by trivane/die.py with the model's meters\n" + die.open_netlist(rf))

    def run_die(option):
        (folder / "die_options.spice").write_text(option + "\n")
        return need(finish(start(benches / "model_die.sp", folder, "model_die.log")), "die_complete", "model_die.log")

    die_options, _ = first_solved(run_die, DIE_OPTIONS)
    blocks, circuit = model.read_die(folder, die.bank_bit_ports(rf))
    noise = finish(start(benches / "model_noise.sp", folder, "model_noise.log"))
    need(noise, "noise_complete", "model_noise.log")
    noise_figures = model.read_block(folder / "model_noise.log", *model.NOISE[1:])

    # this sample's threshold and detector slope at the tone swing of the circuit's best code
    tone_gains = circuit[model.CHECK_FREQUENCIES_HZ.index(model.FREQUENCIES_HZ[model.TONE_INDEX])]
    gain_ref_db = max(tone_gains)
    stair = threshold.measure(run_folder, benches, model.swing_v(gain_ref_db))
    slope_db = stair["slope_mv_per_db"] * 1e-3

    # The detector level is det_level_v at the best code's gain with the detector off, and
    # moves by the slope from there, so the small loading of the detector only offsets it.
    gain = model.gain_parameters(blocks)
    gain.update(logic_threshold=vdd / 2, det_0=stair["det_level_v"], slope_db=slope_db, gain_ref_db=gain_ref_db)
    (folder / "model_gain.spice").write_text(model.model_card("gain_card", "trivane_gain", gain))

    # the model's own full sweep, checked against the parameter arithmetic
    sweep = finish(start(benches / "model_sweep.sp", folder, "model_sweep.log"))
    need(sweep, "sweep_complete", "model_sweep.log")
    model_gains = coded_figures(sweep, "model_gain_db_code", "model_sweep.log")
    arithmetic = model.model_gains_db(gain)
    mismatch = max(abs(a - b) for a, b in zip(model_gains, arithmetic))
    if mismatch > ARITHMETIC_TOLERANCE_DB:
        raise SimulationError(f"the compiled model's gain differs from the parameter arithmetic by {mismatch:.4f} dB")

    # the comparator with this sample's threshold and its seeded noise
    det_sigma, hold_sigma = model.noise_sigmas(noise_figures["det_noise_v"], noise_figures["c_sample"], temperature)
    comparator = {"logic_threshold": vdd / 2, "logic_high": vdd, "c_hold": noise_figures["c_sample"],
                  "threshold_db": stair["threshold_db"], "slope_db": slope_db}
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

    # the model against the transistors at the band edges and the tone
    errors = band_error_db(blocks, circuit)
    worst = max(range(len(errors)), key=lambda index: errors[index][0])

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    report = {
        "cal_error_db": cal_error_db(model_gains, held),
        "gain_error_db": errors[worst][0],
        "threshold_db": stair["threshold_db"],
        "threshold_losing_db": stair["threshold_losing_db"],
        "threshold_winning_db": stair["threshold_winning_db"],
        "code": held,
        "best_code": int(np.argmax(model_gains)),
        "gain_error_code": errors[worst][1],
        "gain_error_frequency_ghz": model.CHECK_FREQUENCIES_HZ[worst] / 1e9,
        "die_options": die_options,
    }
    for frequency, (error, _) in zip(model.CHECK_FREQUENCIES_HZ, errors):
        report[f"gain_error_{model.mhz(frequency)}_db"] = error
    report.update({
        "cal_time_us": t_done * 1e6,
        "slope_mv_per_db": stair["slope_mv_per_db"],
        "det_noise_uv": det_sigma * 1e6,
        "hold_noise_uv": hold_sigma * 1e6,
        "decision_noise_db": model.decision_noise_v(det_sigma, hold_sigma) / slope_db,
        "cpu_s": children.ru_utime + children.ru_stime,
    })
    band = [model.model_gains_db(model.gain_parameters(blocks, frequency)) for frequency in model.CHECK_FREQUENCIES_HZ]
    return report, band, circuit


def main():
    env = environment("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    root = Path.cwd()
    run_folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    temperature = float(env["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    # The threshold decks run in the run folder itself and the model's decks in a folder
    # beside them, each with its own .spiceinit.
    need_files(run_folder, "header.spice", "cells.spice")
    prepare_run_folder(run_folder, root)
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

    report, model_band, circuit_band = simulate(folder, root, run_folder, vdd, temperature, seed)
    print("code  " + "  ".join(f"model_{hz / 1e9:.3f}  circuit_{hz / 1e9:.3f}" for hz in model.CHECK_FREQUENCIES_HZ))
    for code in range(CODES):
        print(f"{code:4d}  " + "  ".join(f"{model_gains[code]:11.3f}  {circuit_gains[code]:13.3f}"
                                        for model_gains, circuit_gains in zip(model_band, circuit_band)))
    print_figures(report)
    return 0


if __name__ == "__main__":
    run_bench(main, "model")
