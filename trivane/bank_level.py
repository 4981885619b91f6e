"""Bank level bench: the off-drain mid level through a code sweep on the calibration timing."""

import resource
import time
from pathlib import Path

from .calibrate import CLOCK_FIRST_EDGE, CLOCK_PERIOD, T_ENABLE_EDGE
from .ngspice import (SimulationError, environment, finish, need, need_files, prepare_run_folder, print_figures,
                      run_bench, start)
from .probes import net_probe

CODES = 16
HELD_CODE = 15
BEST_CODE = 7
EDGE_S = 100e-12
RUN_S = 1.9e-6
LEVEL_RATIO = 5 / 9


def cycle_time(cycle):
    """Rising clock edge of a cycle counted from en."""
    return CLOCK_FIRST_EDGE + cycle * CLOCK_PERIOD


def code_schedule(held=HELD_CODE, best=BEST_CODE):
    """(time, code) of each code the controller applies, woken from a held code."""
    steps = [(0.0, held), (cycle_time(2), 0)]
    steps += [(cycle_time(4 + 2 * code), code) for code in range(1, CODES)]
    steps.append((cycle_time(36), best))
    return steps


def decision_times():
    """The comparator's deciding edges, one for each code from 0 to 15."""
    return [cycle_time(5 + 2 * code) for code in range(CODES)]


def bit_pwl(schedule, bit, vdd, edge_s=EDGE_S):
    """PWL points (time, volts) of one bit pin, with a ramp of edge_s at each change."""
    if not schedule or schedule[0][0] != 0.0:
        raise ValueError("the code schedule must start at time 0")
    level = vdd * ((schedule[0][1] >> bit) & 1)
    points = [(0.0, level)]
    for (time_s, code), (next_s, _) in zip(schedule[1:], schedule[2:] + [(float("inf"), 0)]):
        if not points[-1][0] < time_s < next_s - edge_s:
            raise ValueError(f"code {code} at {time_s * 1e9:g} ns is out of order")
        new = vdd * ((code >> bit) & 1)
        if new != level:
            points += [(time_s, level), (time_s + edge_s, new)]
            level = new
    return points


def largest_departure(rest, levels):
    """(signed departure, index) of the level farthest from its rest; a tie keeps the earlier."""
    if not levels:
        raise ValueError("no level to compare")
    worst = 0
    for index, level in enumerate(levels):
        if abs(level - rest) > abs(levels[worst] - rest):
            worst = index
    return levels[worst] - rest, worst


def read_levels(figures, where="log"):
    """The level at rest and at each decision edge, from the figures the deck printed."""
    rest = need(figures, "level_rest", where)
    levels = [need(figures, f"level_decision{code}", where) for code in range(CODES)]
    for value in [rest, *levels]:
        if not 0.0 < value < 2.0:
            raise SimulationError(f"{where}: a level of {value:g} V is no reading of the mid level")
    return rest, levels


def write_pins(run_folder, vdd, level_node):
    """Pin sources on the calibration timing, and a measure of the level at rest and at every decision."""
    schedule = code_schedule()
    lines = []
    for bit in range(4):
        points = " ".join(f"{time_s:.4g} {volts:.4g}" for time_s, volts in bit_pwl(schedule, bit, vdd))
        lines.append(f"vb{bit} b{bit} 0 pwl({points})")
    enable = f"0 0 {T_ENABLE_EDGE:.4g} 0 {T_ENABLE_EDGE + EDGE_S:.4g} {vdd:.4g}"
    lines.append(f"ven en 0 pwl({enable})")
    on, off = cycle_time(2), cycle_time(36)
    strobe = f"0 0 {on:.4g} 0 {on + EDGE_S:.4g} {vdd:.4g} {off:.4g} {vdd:.4g} {off + EDGE_S:.4g} 0"
    lines += [f"vdet_en det_en 0 pwl({strobe})", f"vcmp_en cmp_en 0 pwl({strobe})"]
    lines.append(f".meas tran level_rest find v({level_node}) at={cycle_time(2) - 5e-9:.4g}")
    lines += [f".meas tran level_decision{code} find v({level_node}) at={time_s:.4g}"
              for code, time_s in enumerate(decision_times())]
    lines.append(f".meas tran level_end find v({level_node}) at={RUN_S:.4g}")
    (Path(run_folder) / "bank_level_pins.spice").write_text("\n".join(lines) + "\n")


def main():
    env = environment("SIGNOFF_DIR", "SIGNOFF_VDD")
    root = Path.cwd()
    run_folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    prepare_run_folder(run_folder, root)
    need_files(run_folder, "header.spice", "cells.spice")
    started = time.time()

    level_node = net_probe((run_folder / "cells.spice").read_text(), "cap_bank", "level", "xrf.xbank")
    write_pins(run_folder, vdd, level_node)
    figures = finish(start(root / "benches/bank_level.sp", run_folder, "bank_level.log"))
    need(figures, "tran_complete", "bank_level.log")
    rest, levels = read_levels(figures, "bank_level.log")
    departure, code = largest_departure(rest, levels)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_figures({
        "level_nominal_v": LEVEL_RATIO * vdd,
        "level_rest_v": rest,
        **{f"level_code{code}_v": level for code, level in enumerate(levels)},
        "level_end_v": need(figures, "level_end", "bank_level.log"),
        "level_departure_v": abs(departure),
        "level_departure_signed_v": departure,
        "level_departure_code": code,
        "cpu_s": children.ru_utime + children.ru_stime,
        "wall_s": time.time() - started,
    })
    return 0


if __name__ == "__main__":
    run_bench(main, "bank_level")
