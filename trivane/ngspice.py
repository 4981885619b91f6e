"""Running ngspice decks inside a sign-off run folder."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

KIT_OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
MEASURE_FAILED = re.compile(r"meas\S*\s+.*failed|Error: measure", re.IGNORECASE)


class SimulationError(RuntimeError):
    """ngspice failed, or a figure that a bench needs was not printed."""


def environment(*names):
    values = {}
    for name in names:
        value = os.environ.get(name)
        if not value:
            raise SimulationError(f"{name} is not set: run this bench through signoff")
        values[name] = value
    return values


def prepare_run_folder(run_folder, root):
    """Write .spiceinit with the kit's OSDI models, one thread and the project on sourcepath."""
    run_folder = Path(run_folder)
    osdi_folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in KIT_OSDI:
        path = osdi_folder / name
        if not path.is_file():
            raise SimulationError(f"{path}: the kit's compiled model is missing")
        lines.append(f"osdi {path}")
    lines.append(f"setcs sourcepath = ( $sourcepath {Path(root).resolve()} )")
    (run_folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def start(deck, run_folder, log_name):
    """Copy a deck into the run folder and start ngspice on it in batch mode."""
    run_folder = Path(run_folder)
    local = run_folder / Path(deck).name
    shutil.copyfile(deck, local)
    log = open(run_folder / log_name, "w")
    process = subprocess.Popen(["ngspice", "-b", local.name], cwd=run_folder,
                               stdout=log, stderr=subprocess.STDOUT)
    process.log_path = run_folder / log_name
    process.log_file = log
    return process


def finish(process, timeout_s=None):
    """Wait for ngspice and return the figures it printed; fail on any error."""
    try:
        code = process.wait(timeout=timeout_s)
    finally:
        process.log_file.close()
    text = Path(process.log_path).read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"ngspice exited {code}; see {process.log_path}")
    return parse_log(text, process.log_path)


def parse_log(text, where="log"):
    """Figures printed as 'name = number'; refuses a log with an error or a failed measure."""
    for line in text.splitlines():
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith("error") or "fatal" in lower or "simulation(s) aborted" in lower \
                or "timestep too small" in lower or MEASURE_FAILED.search(stripped):
            raise SimulationError(f"{where}: {stripped}")
        # ngspice falls back to a transient operating point when gmin and source
        # stepping fail, and goes on from a state that latches may not reach
        if "transient op started" in lower:
            raise SimulationError(f"{where}: the operating point failed and ngspice fell back to a transient one")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def checked_waveform(times, wave):
    """Time and value of a saved node as float arrays, refusing a waveform that is short, garbled or out of order."""
    times = np.asarray(times, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if times.ndim != 1 or times.shape != wave.shape or len(times) < 2:
        raise SimulationError("a waveform needs matching time and value vectors of two points or more")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(wave)):
        raise SimulationError("a waveform holds a value that is not finite")
    if np.any(np.diff(times) < 0):
        raise SimulationError("a waveform's time does not rise")
    return times, wave


def need(figures, name, where="log"):
    if name not in figures:
        raise SimulationError(f"{where}: no figure {name} was printed")
    return figures[name]


def need_files(run_folder, *names):
    """Files that signoff writes into a command bench's run folder."""
    for name in names:
        if not (Path(run_folder) / name).is_file():
            raise SimulationError(f"{Path(run_folder) / name} is missing")


def print_figures(report):
    for name, value in report.items():
        print(f"{name} = {value:.6g}")


def run_bench(main, name):
    """Run a command bench's main, exiting 1 with its reason when a simulation or a measure fails."""
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
