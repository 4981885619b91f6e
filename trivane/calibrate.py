"""Calibrate bench: the whole circuit from enable at one corner, then the full code sweep.

Run by signoff as a command bench. It prints the calibrated figures as 'name = value'
and exits non-zero when any simulation or measure fails.
"""

import resource
import time
from pathlib import Path

import numpy as np

from . import rf
from .ngspice import (SimulationError, checked_waveform, environment, finish, need, need_files, prepare_run_folder,
                      print_figures, run_bench, start)
from .probes import drain_nodes, net_probe
from .spice_data import DataError, column, read_raw, read_wrdata

SOURCE_OHM = 50.0
CODES = 16
T_ENABLE_EDGE = 20e-9
CLOCK_FIRST_EDGE = 25e-9
CLOCK_PERIOD = 50e-9
RF_PERIOD = 1 / 2.44e9
# force falls on the falling clock edge at 300 ns, behind the controller's and the bridge's delays
FORCE_END_WINDOW = (300e-9, 305e-9)
LATCH_NETS = ("latch_keep", "latch_better")
LATCH_CLOCK = "clk_n"
# done's own clock edge still gives the latch a full pulse, which resets 25 ns later
QUIET_AFTER_DONE = 30e-9
# the supply current window of calibrate_tran.sp
IDD_WINDOW = (1.925e-6, 1.975e-6)
FULL_PULSE = 24e-9
# The latch outputs rest at vss, so their band sits low enough to catch a runt that
# stops short of half the supply.
LATCH_BAND = (0.2, 0.4)


def write_bank_probes(run_folder, root):
    """Save and measure every unit's switch drain under the names of the netlist simulated."""
    nodes = drain_nodes((Path(run_folder) / "cells.spice").read_text(),
                        (Path(root) / "circuits/cap_bank.spice").read_text())
    lines = [".save " + " ".join(f"v({node})" for node in nodes)]
    lines += [f".meas tran drain_max_{index} max v({node})" for index, node in enumerate(nodes)]
    (Path(run_folder) / "bank_probes.spice").write_text("\n".join(lines) + "\n")
    return len(nodes)


def write_comparator_probes(run_folder):
    """Save the StrongARM latch's outputs and clock under the names of the netlist simulated."""
    text = (Path(run_folder) / "cells.spice").read_text()
    nodes = [net_probe(text, "sample_comparator", net, "xrf.xcmp") for net in LATCH_NETS + (LATCH_CLOCK,)]
    (Path(run_folder) / "comparator_probes.spice").write_text(
        ".save " + " ".join(f"v({node})" for node in nodes) + "\n")
    return nodes[:len(LATCH_NETS)], nodes[-1]


def logic_edges(times, wave, vdd, band=(0.45, 0.55)):
    """(time, level) of each change of a logic node, low below band[0] and high above band[1] of vdd.

    The level starts wherever the node first leaves the band, and that start is not an edge.
    """
    times, wave = checked_waveform(times, wave)
    if not vdd > 0:
        raise SimulationError(f"vdd {vdd} is not positive")
    level = np.full(len(wave), -1)
    level[wave >= band[1] * vdd] = 1
    level[wave <= band[0] * vdd] = 0
    settled = np.flatnonzero(level >= 0)
    changes = settled[1:][np.diff(level[settled]) != 0]
    return [(float(times[index]), int(level[index])) for index in changes]


def transitions_after(times, wave, vdd, start):
    """Number of transitions of a latch output after start, and the time of its last transition in the run."""
    edges = logic_edges(times, wave, vdd, LATCH_BAND)
    if start > times[-1]:
        raise SimulationError(f"the run ends at {times[-1] * 1e9:.1f} ns, before the count starts")
    last = edges[-1][0] if edges else float("nan")
    return sum(1 for time_s, _ in edges if time_s > start), last


def quiet_levels(times, clock_n, latch_waves, vdd, start):
    """Lowest level of the latch clock and highest of any latch output from start to the end, in vdd.

    Every sample from start on counts, so a dip of clk_n or a runt on a latch output shows
    however short it is.
    """
    times = np.asarray(times, dtype=float)
    waves = [np.asarray(clock_n, dtype=float)] + [np.asarray(wave, dtype=float) for wave in latch_waves]
    if not latch_waves:
        raise SimulationError("no latch output to read")
    for wave in waves:
        logic_edges(times, wave, vdd)
    window = times >= start
    if np.count_nonzero(window) < 2:
        raise SimulationError(f"the run ends at {times[-1] * 1e9:.1f} ns, before the quiet window starts")
    clock_lowest = float(np.min(waves[0][window])) / vdd
    latch_highest = max(float(np.max(wave[window])) for wave in waves[1:]) / vdd
    return clock_lowest, latch_highest


def short_clock_pulses(times, clock_n, vdd, edges, width=FULL_PULSE, lead=1e-9, lag=2e-9):
    """Rising clk edges whose latch clock (low while the latch evaluates) misses a full low pulse."""
    changes = logic_edges(times, clock_n, vdd)
    pulses = []
    for index, (time_s, level) in enumerate(changes):
        if level == 0:
            end = changes[index + 1][0] if index + 1 < len(changes) else float("inf")
            pulses.append((time_s, end - time_s))
    return sum(1 for edge in edges
               if not any(edge - lead <= start <= edge + lag and length >= width for start, length in pulses))


def code_from_bits(bits, vdd):
    return sum(1 << index for index, level in enumerate(bits) if level > vdd / 2)


def sweep_gains(run_folder):
    """Gain at 2.44 GHz, band ripple and worst S11 of every code from the .ac sweep."""
    table = {}
    for code in range(CODES):
        path = Path(run_folder) / f"ac_code{code}"
        data = read_wrdata(path)
        frequency = column(data, "frequency", path)
        v_out = column(data, "v(out)", path)
        v_port = column(data, "v(rfin)", path)
        table[code] = {
            "gain_db": rf.gain_at_db(frequency, v_out, 1.0),
            "ripple_db": rf.ripple_db(frequency, v_out, 1.0),
            "s11_db": rf.worst_s11_db(frequency, v_port, 1.0),
        }
    return table


def noise_figure(run_folder, code):
    path = Path(run_folder) / f"noise_code{code}"
    data = read_wrdata(path)
    return rf.noise_figure_db(column(data, "frequency", path), column(data, "inoise_spectrum", path), SOURCE_OHM)


def main():
    env = environment("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    root = Path.cwd()
    run_folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    temperature = float(env["SIGNOFF_TEMP"])
    benches = root / "benches"

    prepare_run_folder(run_folder, root)
    library = root / "build/cosim/tune_ctrl.so"
    if not library.is_file():
        raise SimulationError(f"{library} is missing: run 'make cosim' first")
    link = run_folder / "tune_ctrl.so"
    if link.exists() or link.is_symlink():
        link.unlink()
    link.symlink_to(library)
    need_files(run_folder, "header.spice", "cells.spice")
    units = write_bank_probes(run_folder, root)
    latch_nodes, clock_node = write_comparator_probes(run_folder)
    (run_folder / "source_temperature.spice").write_text(
        f".param source_dtemp={16.85 - temperature:.4f}\n")

    started = time.time()
    transient = start(benches / "calibrate_tran.sp", run_folder, "calibrate_tran.log")
    sweep = start(benches / "calibrate_ac.sp", run_folder, "calibrate_ac.log")
    need(finish(sweep), "ac_complete", "calibrate_ac.log")
    codes = sweep_gains(run_folder)
    best, best_gain = rf.best_code([codes[code]["gain_db"] for code in range(CODES)])

    # fixed-code transients about the .ac peak
    first, last = max(0, best - 2), min(CODES - 1, best + 2)
    (run_folder / "fixed_codes.spice").write_text(f".csparam code_first={first}\n.csparam code_last={last}\n")
    fixed = finish(start(benches / "calibrate_fixed.sp", run_folder, "calibrate_fixed.log"))
    swings = [need(fixed, f"fixed_swing_code{code}", "calibrate_fixed.log") for code in range(first, last + 1)]

    # Two codes on a flat peak can differ by less than the 8 ps step's own warp, so both
    # peaks are placed between codes and the offset is their difference to the nearest code.
    ac_peak = rf.peak_position([codes[code]["gain_db"] for code in range(CODES)])
    transient_peak = first + rf.peak_position(20 * np.log10(swings))
    peak_shift = transient_peak - ac_peak

    figures = finish(transient)
    t_enable = need(figures, "t_enable", "calibrate_tran.log")
    t_done = need(figures, "t_done", "calibrate_tran.log")
    held = code_from_bits([need(figures, f"held_b{bit}", "calibrate_tran.log") for bit in range(4)], vdd)
    idd_ma = -1e3 * need(figures, "supply_current", "calibrate_tran.log")
    drain_max = max(need(figures, f"drain_max_{index}", "calibrate_tran.log") for index in range(units))
    t_force_end = need(figures, "t_force_end", "calibrate_tran.log")
    if not FORCE_END_WINDOW[0] <= t_force_end <= FORCE_END_WINDOW[1]:
        raise SimulationError(f"force fell at {t_force_end * 1e9:.2f} ns, outside 300 to 305 ns where the residue window assumes it")
    residue_mv = 1e3 * (need(figures, "det_force_end", "calibrate_tran.log")
                        - need(figures, "det_code0_settled", "calibrate_tran.log"))
    gate_error_mv = 1e3 * abs(need(figures, "gate_at_cycle5", "calibrate_tran.log")
                              - need(figures, "gate_final", "calibrate_tran.log"))

    # the latch after done, and its clock at every decision edge
    try:
        waves = read_raw(run_folder / "calibrate_tran.raw")
        times = column(waves, "time", "calibrate_tran.raw")
        latch = [column(waves, f"v({node})", "calibrate_tran.raw") for node in latch_nodes]
        clock_n = column(waves, f"v({clock_node})", "calibrate_tran.raw")
    except DataError as error:
        raise SimulationError(str(error)) from None
    counts = [transitions_after(times, wave, vdd, t_done + QUIET_AFTER_DONE) for wave in latch]
    clock_lowest, latch_highest = quiet_levels(times, clock_n, latch, vdd, t_done + QUIET_AFTER_DONE)
    if any(np.isnan(last) for _, last in counts):
        raise SimulationError("a StrongARM latch output never switched in calibrate_tran.raw")
    last_transition = max(last for _, last in counts)
    if last_transition >= IDD_WINDOW[0]:
        raise SimulationError(f"the latch switched at {last_transition * 1e6:.4f} us, inside the supply current window")
    decision_edges = [CLOCK_FIRST_EDGE + (5 + 2 * code) * CLOCK_PERIOD for code in range(1, CODES)]

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    report = {
        "cal_error_db": best_gain - codes[held]["gain_db"],
        "cal_time_us": (t_done - t_enable) * 1e6,
        "gain_db": codes[held]["gain_db"],
        "ripple_db": codes[held]["ripple_db"],
        "nf_db": noise_figure(run_folder, held),
        "s11_db": codes[held]["s11_db"],
        "idd_ma": idd_ma,
        "code": held,
        "best_code": best,
        "code_offset_tran_ac": int(round(peak_shift)),
        "peak_shift_codes": peak_shift,
        "switch_drain_max_v": drain_max,
        "out_max_v": need(figures, "out_max", "calibrate_tran.log"),
        "force_residue_mv": residue_mv,
        "gate_error_cycle5_mv": gate_error_mv,
        "latch_transitions_after_done": sum(count for count, _ in counts),
        "last_latch_transition_us": last_transition * 1e6,
        "clk_n_lowest_after_done": clock_lowest,
        "latch_highest_after_done": latch_highest,
        "short_decision_pulses": short_clock_pulses(times, clock_n, vdd, decision_edges),
        "cpu_s": children.ru_utime + children.ru_stime,
        "wall_s": time.time() - started,
    }
    print("code  gain_db  ripple_db  s11_db")
    for code in range(CODES):
        row = codes[code]
        print(f"{code:4d}  {row['gain_db']:7.2f}  {row['ripple_db']:9.2f}  {row['s11_db']:6.2f}")
    print(f"idd is averaged from {IDD_WINDOW[0] * 1e6:.3f} to {IDD_WINDOW[1] * 1e6:.3f} us; "
          f"the latch last switched at {last_transition * 1e6:.4f} us")
    print_figures(report)
    return 0


if __name__ == "__main__":
    run_bench(main, "calibrate")
