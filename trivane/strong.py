"""Strong-signal bench: a -20 dBm tone on the tank tuned to 2.44 GHz, and the largest voltage across every MOS."""

import resource
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .ngspice import (SimulationError, environment, finish, need, need_files, prepare_run_folder, print_figures,
                      run_bench, start)
from .probes import mos_devices
from .spice_data import DataError, column, read_raw, read_wrdata

CODES = 16
TARGET_HZ = 2.44e9
RUN_S = 40e-9
BLOCKS = ("lna_core", "cap_bank", "env_detector")

# name, terminals and label of each voltage; junctions are read in reverse bias for the device type
OXIDE = (("vds", "drain", "source", "drain-source"),
         ("vgs", "gate", "source", "gate-source"),
         ("vgd", "gate", "drain", "gate-drain"))
JUNCTION = (("vdb", "drain", "drain-bulk"),
            ("vsb", "source", "source-bulk"))


@dataclass
class Worst:
    value: float
    device: object
    pair: str
    time_s: float


def peak_frequency(frequency, magnitude):
    """Frequency of the largest magnitude, placed by a parabola through the three points about it in dB."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or len(frequency) < 3:
        raise SimulationError("a sweep needs at least three points of frequency and magnitude")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise SimulationError("a sweep holds a value that is not finite and positive")
    if np.any(np.diff(frequency) <= 0):
        raise SimulationError("the sweep's frequencies do not rise")
    index = int(np.argmax(magnitude))
    if index in (0, len(frequency) - 1):
        raise SimulationError(f"the gain peaks at the sweep's edge ({frequency[index] / 1e9:.4f} GHz)")
    f = frequency[index - 1:index + 2]
    level = 20 * np.log10(magnitude[index - 1:index + 2])
    a, b, _ = np.polyfit(f - f[1], level, 2)
    if not a < 0:
        return float(frequency[index])
    return float(f[1] - b / (2 * a))


def nearest_code(peaks_hz, target_hz=TARGET_HZ):
    """Code whose gain peak lies nearest the target; a tie keeps the lower code."""
    if len(peaks_hz) != CODES:
        raise SimulationError(f"{len(peaks_hz)} peaks for {CODES} codes")
    distance = np.abs(np.asarray(peaks_hz, dtype=float) - target_hz)
    if not np.all(np.isfinite(distance)):
        raise SimulationError("a peak frequency is not finite")
    return int(np.argmin(distance))


def top_instance(deck_text):
    """The deck's one instance of trivane_rf, from which the devices are walked."""
    lines = [line for line in deck_text.splitlines()
             if line.split() and line.split()[-1].lower() == "trivane_rf" and line.lower().startswith("x")]
    if len(lines) != 1:
        raise SimulationError(f"the deck has {len(lines)} instances of trivane_rf, not one")
    return lines[0]


def node_wave(waves, node, points):
    if node == "0":
        return np.zeros(points)
    name = f"v({node})"
    if name not in waves:
        raise SimulationError(f"node {node} was not saved")
    return waves[name]


def stresses(devices, waves):
    """Largest of each terminal voltage over every device and time, with the device and time that set it."""
    if not devices:
        raise SimulationError("no MOS to read")
    if "time" not in waves:
        raise SimulationError("the waveforms have no time")
    times = waves["time"]
    points = len(times)
    worst = {}

    def keep(name, value, device, pair):
        index = int(np.argmax(value))
        if name not in worst or value[index] > worst[name].value:
            worst[name] = Worst(float(value[index]), device, pair, float(times[index]))

    for device in devices:
        level = {terminal: node_wave(waves, getattr(device, terminal), points)
                 for terminal in ("drain", "gate", "source", "bulk")}
        for name, first, second, pair in OXIDE:
            keep(name, np.abs(level[first] - level[second]), device, pair)
        sign = 1.0 if device.kind == "n" else -1.0
        for name, terminal, pair in JUNCTION:
            keep(name, sign * (level[terminal] - level["bulk"]), device, pair)
    worst["oxide"] = max((worst[name] for name, *_ in OXIDE), key=lambda item: item.value)
    worst["junction"] = max((worst[name] for name, *_ in JUNCTION), key=lambda item: item.value)
    return worst


def describe(name, item):
    """One line of text naming the device and pair that set a largest value."""
    device = item.device
    first, second = item.pair.split("-")
    return (f"{name} is set by {device.path} ({device.model} in {device.block}), {item.pair}: "
            f"{first} {getattr(device, first)}, {second} {getattr(device, second)}, "
            f"{item.value:.4f} V at {item.time_s * 1e9:.3f} ns")


def write_probes(run_folder, devices):
    nodes = sorted({node for device in devices
                    for node in (device.drain, device.gate, device.source, device.bulk) if node != "0"} | {"out"})
    lines = [".save " + " ".join(f"v({node})" for node in nodes[start:start + 8])
             for start in range(0, len(nodes), 8)]
    (Path(run_folder) / "strong_probes.spice").write_text("\n".join(lines) + "\n")


def sweep_peaks(run_folder):
    peaks = []
    for code in range(CODES):
        path = Path(run_folder) / f"strong_ac_code{code}"
        data = read_wrdata(path)
        peaks.append(peak_frequency(column(data, "frequency", path), np.abs(column(data, "v(out)", path))))
    return peaks


def tune_to_tone(run_folder, benches, vdd):
    """Sweep every code with strong_ac.sp, then set the bit levels of the code whose peak lies nearest 2.44 GHz."""
    need(finish(start(benches / "strong_ac.sp", run_folder, "strong_ac.log")), "ac_complete", "strong_ac.log")
    peaks = sweep_peaks(run_folder)
    code = nearest_code(peaks)
    bits = [vdd * ((code >> bit) & 1) for bit in range(4)]
    (Path(run_folder) / "strong_code.spice").write_text(
        "".join(f".param bit{bit}_level={level:g}\n" for bit, level in enumerate(bits)))
    return code, peaks


def main():
    env = environment("SIGNOFF_DIR", "SIGNOFF_VDD")
    root = Path.cwd()
    run_folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    benches = root / "benches"
    prepare_run_folder(run_folder, root)
    need_files(run_folder, "header.spice", "cells.spice")
    started = time.time()

    # devices of the netlist simulated
    text = "\n".join([(run_folder / "cells.spice").read_text()]
                     + [(root / "circuits" / name).read_text() for name in ("trivane_rf.spice", "coil.spice")])
    devices = mos_devices(text, top_instance((benches / "strong_tran.sp").read_text()), BLOCKS)
    write_probes(run_folder, devices)

    code, peaks = tune_to_tone(run_folder, benches, vdd)

    # tone at that code
    finish(start(benches / "strong_tran.sp", run_folder, "strong_tran.log"))
    try:
        waves = read_raw(run_folder / "strong_tran.raw")
    except DataError as error:
        raise SimulationError(str(error)) from None
    if "time" not in waves or waves["time"][-1] < RUN_S * (1 - 1e-6):
        raise SimulationError("strong_tran.raw stops short of 40 ns")
    worst = stresses(devices, waves)
    out = node_wave(waves, "out", len(waves["time"]))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    report = {
        "code": code,
        "peak_ghz": peaks[code] / 1e9,
        "devices": len(devices),
        "vds_max_v": worst["vds"].value,
        "vgs_max_v": worst["vgs"].value,
        "vgd_max_v": worst["vgd"].value,
        "oxide_max_v": worst["oxide"].value,
        "vdb_max_v": worst["vdb"].value,
        "vsb_max_v": worst["vsb"].value,
        "junction_max_v": worst["junction"].value,
        "out_peak_v": float(np.max(out)),
        "cpu_s": children.ru_utime + children.ru_stime,
        "wall_s": time.time() - started,
    }
    for name in ("vds", "vgs", "vgd", "oxide", "vdb", "vsb", "junction"):
        print(describe(f"{name}_max_v", worst[name]))
    print_figures(report)
    return 0


if __name__ == "__main__":
    run_bench(main, "strong")
