"""Datasheet curves, results table and Touchstone files from a sign-off run of signoff/trivane.toml."""

import argparse
import csv
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import rf
from .ngspice import FIGURE
from .sparams import read_touchstone, rollett
from .spice_data import DataError, column, read_raw, read_wrdata

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
CODES = 16
SOURCE_OHM = 50.0
CONFIGS = ["signoff/trivane.limits.toml", "signoff/trivane.toml"]

# what each bench simulates, for the table's source column
SOURCES = {
    "calibrate": "extracted",
    "stability": "extracted",
    "bias_loop": "extracted",
    "threshold": "extracted, threshold deck",
    "model": "model",
    "ctrl_bench": "RTL",
    "ctrl_reset": "RTL",
    "ctrl_flow": "routed layout",
    "strong": "extracted",
    "compression": "extracted",
}
# figures of the model bench that are not the model's own
FIGURE_SOURCES = {
    "model.gain_error_db": "model against extracted",
    "model.threshold_losing_db": "extracted, threshold deck",
    "model.threshold_winning_db": "extracted, threshold deck",
}


# Reading the run

def read_figures(path):
    """Figures printed as 'name = number' in a command log."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    if not figures:
        raise DataError(f"{path}: no figure printed")
    return figures


def held_code(folder):
    figures = read_figures(Path(folder) / "command.log")
    if "code" not in figures:
        raise DataError(f"{folder}: calibrate printed no code")
    return int(figures["code"])


def ac_sweep(folder, code):
    path = Path(folder) / f"ac_code{code}"
    data = read_wrdata(path)
    return column(data, "frequency", path), column(data, "v(out)", path), column(data, "v(rfin)", path)


def noise_sweep(folder, code):
    path = Path(folder) / f"noise_code{code}"
    data = read_wrdata(path)
    frequency = column(data, "frequency", path)
    density = np.abs(column(data, "inoise_spectrum", path))
    source = np.sqrt(4 * rf.BOLTZMANN * rf.T0 * SOURCE_OHM)
    return frequency, 20 * np.log10(density / source)


def spec_rows():
    """Every [[spec]] row of the configuration: name, figure, limits and unit."""
    rows = {}
    for config in CONFIGS:
        with open(config, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    if not rows:
        raise DataError("no [[spec]] row in the configuration")
    return rows


def read_values(path):
    """Values of each row by corner, from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such table")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                corner = record["where"].split()[0]
                value = float(record["value"])
            except (KeyError, IndexError, ValueError, AttributeError):
                raise DataError(f"{path}: unparsed record {record}") from None
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    if not values:
        raise DataError(f"{path}: no values")
    return values


# Plots

def figure(plt, title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    fig.clf()


def plot_rf(plt, spec, out):
    codes = {corner: held_code(spec / "calibrate" / corner) for corner in CORNERS}

    fig, axes = figure(plt, "Gain at the chosen code", "Frequency (GHz)", "Gain (dB)")
    for corner in CORNERS:
        frequency, v_out, _ = ac_sweep(spec / "calibrate" / corner, codes[corner])
        axes.plot(frequency / 1e9, rf.voltage_gain_db(v_out, 1.0), label=f"{corner}, code {codes[corner]}")
    axes.legend(fontsize=7)
    save(fig, out / "gain_frequency.png")

    fig, axes = figure(plt, "Gain at 2.44 GHz against code", "Code", "Gain (dB)")
    for corner in CORNERS:
        gains = []
        for code in range(CODES):
            frequency, v_out, _ = ac_sweep(spec / "calibrate" / corner, code)
            gains.append(rf.gain_at_db(frequency, v_out, 1.0))
        axes.plot(range(CODES), gains, marker="o", markersize=3, label=corner)
    axes.legend(fontsize=7)
    save(fig, out / "gain_code.png")

    fig, axes = figure(plt, "Noise figure at the chosen code", "Frequency (GHz)", "NF (dB)")
    for corner in CORNERS:
        frequency, nf = noise_sweep(spec / "calibrate" / corner, codes[corner])
        axes.plot(frequency / 1e9, nf, marker="o", label=corner)
    axes.legend(fontsize=7)
    save(fig, out / "noise_figure.png")

    fig, axes = figure(plt, "Input match at the chosen code", "Frequency (GHz)", "S11 (dB)")
    for corner in CORNERS:
        frequency, _, v_port = ac_sweep(spec / "calibrate" / corner, codes[corner])
        axes.plot(frequency / 1e9, 20 * np.log10(np.abs(rf.s11_from_port(v_port, 1.0))), label=corner)
    axes.axhline(-7, color="grey", linestyle="--", linewidth=1)
    axes.legend(fontsize=7)
    save(fig, out / "s11.png")

    fig, axes = figure(plt, "Least Rollett K over the 16 codes", "Frequency (GHz)", "K")
    for corner in CORNERS:
        least = None
        for code in range(CODES):
            frequency, s = read_touchstone(spec / "stability" / corner / f"stability_code{code}.s2p")
            k, _ = rollett(s)
            least = k if least is None else np.minimum(least, k)
        axes.loglog(frequency / 1e9, least, label=corner)
    axes.axhline(1, color="grey", linestyle="--", linewidth=1)
    axes.legend(fontsize=7)
    save(fig, out / "stability.png")
    return codes


def plot_transient(plt, folder, out):
    table = read_raw(Path(folder) / "calibrate_tran.raw")
    time = column(table, "time", folder) * 1e6
    bits = [column(table, f"v(b{bit})", folder) for bit in range(4)]
    vdd = float(np.max(column(table, "v(en)", folder)))
    code = sum((bit > vdd / 2).astype(int) << index for index, bit in enumerate(bits))
    fig, panels = plt.subplots(4, 1, figsize=(5.0, 5.0), dpi=100, sharex=True)
    panels[0].step(time, code, where="post")
    panels[0].set_ylabel("code")
    panels[1].plot(time, column(table, "v(xrf.det)", folder))
    panels[1].set_ylabel("det (V)")
    panels[2].plot(time, column(table, "v(better)", folder))
    panels[2].set_ylabel("better (V)")
    panels[3].plot(time, column(table, "v(done)", folder))
    panels[3].set_ylabel("done (V)")
    panels[3].set_xlabel("Time (us)")
    panels[0].set_title("Calibration at tt", fontsize=10)
    for panel in panels:
        panel.grid(True, alpha=0.3)
    save(fig, out / "calibration_transient.png")


def plot_threshold(plt, values, out):
    fig, axes = figure(plt, "Comparator threshold brackets over 20 samples", "Corner", "Threshold (dB)")
    for row, marker, label in (("comparator_threshold_losing_edge", "v", "losing edge"),
                               ("comparator_threshold_winning_edge", "^", "winning edge")):
        samples = values.get(row)
        if not samples:
            raise DataError(f"values.csv has no {row} row")
        for index, corner in enumerate(CORNERS):
            points = samples.get(corner, [])
            if len(points) < 2:
                raise DataError(f"values.csv has no samples of {row} at {corner}")
            axes.plot(np.full(len(points), index), points, marker, markersize=4, alpha=0.6,
                      color="tab:blue" if marker == "v" else "tab:orange", label=label if index == 0 else None)
    axes.axhspan(0.02, 0.15, color="green", alpha=0.08)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.legend(fontsize=8)
    save(fig, out / "threshold.png")


def model_table(path, frequency="2.440"):
    """Model and transistor gain of each code at one frequency (GHz, as printed), from the
    table that the model bench prints."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such log")
    lines = path.read_text(errors="replace").splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.split()[:1] == ["code"]
                     and any(word.startswith("model_") for word in line.split()))
    except StopIteration:
        raise DataError(f"{path}: no model table") from None
    header = lines[start].split()
    columns = (f"model_{frequency}", f"circuit_{frequency}")
    if any(column not in header for column in columns):
        raise DataError(f"{path}: the model table has no column at {frequency} GHz")
    model_column, circuit_column = (header.index(column) for column in columns)
    model, circuit = [], []
    for code, line in enumerate(lines[start + 1:start + 1 + CODES]):
        parts = line.split()
        try:
            if len(parts) != len(header) or int(parts[0]) != code:
                raise ValueError
            model.append(float(parts[model_column]))
            circuit.append(float(parts[circuit_column]))
        except ValueError:
            raise DataError(f"{path}: unparsed model table line {line!r}") from None
    if len(model) != CODES:
        raise DataError(f"{path}: the model table has {len(model)} codes")
    return model, circuit


def plot_model(plt, spec, out):
    """Model against transistors at each code, nominal sample of each corner."""
    fig, axes = figure(plt, "Gain at 2.44 GHz, model and transistors", "Code", "Gain (dB)")
    for corner in CORNERS:
        model, circuit = model_table(spec / "model" / corner / "command.log")
        line = axes.plot(range(CODES), circuit, marker="o", markersize=3, label=f"{corner} transistors")
        axes.plot(range(CODES), model, linestyle="--", color=line[0].get_color(), label=f"{corner} model")
    axes.legend(fontsize=6)
    save(fig, out / "model_agreement.png")


def compression_table(path):
    """Input level and gain of each step, from the table that the compression bench prints."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such log")
    lines = path.read_text(errors="replace").splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.split() == ["input_dbm", "gain_db"])
    except StopIteration:
        raise DataError(f"{path}: no compression table") from None
    levels, gains = [], []
    for line in lines[start + 1:]:
        parts = line.split()
        if len(parts) != 2 or "=" in line:
            break
        try:
            levels.append(float(parts[0]))
            gains.append(float(parts[1]))
        except ValueError:
            raise DataError(f"{path}: unparsed compression table line {line!r}") from None
    if len(levels) < 2:
        raise DataError(f"{path}: the compression table has {len(levels)} steps")
    return levels, gains


def plot_compression(plt, spec, out):
    fig, axes = figure(plt, "Gain against input level, high gain", "Available input (dBm)", "Gain (dB)")
    for corner in CORNERS:
        levels, gains = compression_table(spec / "compression" / corner / "command.log")
        axes.plot(levels, gains, marker="o", markersize=3, label=corner)
    axes.legend(fontsize=7)
    save(fig, out / "compression.png")


# Tables and files

def number(value):
    return "" if value is None else f"{value:.4g}"


def corner_cell(values):
    """One corner's figure, or the least and largest of its samples."""
    if not values:
        return ""
    if len(values) == 1:
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def results_table(rows, values, run_name):
    lines = [f"..  Generated by trivane/datasheet.py (make datasheet) from {run_name}. Edit the generator.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit"] + [f"     - {corner}" for corner in CORNERS] + ["     - Source"]
    for name, row in rows.items():
        limit = " to ".join(number(row[key]) for key in ("min", "max") if key in row)
        if "min" in row and "max" not in row:
            limit = f"at least {number(row['min'])}"
        elif "max" in row and "min" not in row:
            limit = f"at most {number(row['max'])}"
        unit = row.get("unit", "")
        bench = row["figure"].split(".")[0]
        if name in values:
            by_corner = values[name]
            unknown = sorted(set(by_corner) - set(CORNERS))
            if unknown:
                raise DataError(f"row {name} has values at {', '.join(unknown)}, which the table has no column for")
            cells = [corner_cell(by_corner.get(corner, [])) for corner in CORNERS]
        else:
            cells = ["not measured"] + [""] * (len(CORNERS) - 1)
        cells.append(FIGURE_SOURCES.get(row["figure"], SOURCES.get(bench, bench)))
        lines += [f"   * - {name}", f"     - {limit} {unit}".rstrip()] + [f"     - {cell}" for cell in cells]
    return "\n".join(lines) + "\n"


def write_files(spec, codes, build):
    """Touchstone at each corner's chosen code and the noise figure tables, for scikit-rf and others."""
    build.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        source = spec / "stability" / corner / f"stability_code{codes[corner]}.s2p"
        read_touchstone(source)
        shutil.copyfile(source, build / f"trivane_{corner}_code{codes[corner]}.s2p")
        frequency, nf = noise_sweep(spec / "calibrate" / corner, codes[corner])
        rows = "\n".join(f"{f:.6e},{value:.4f}" for f, value in zip(frequency, nf))
        (build / f"trivane_{corner}_nf.csv").write_text("frequency_hz,nf_db\n" + rows + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trivane.datasheet")
    parser.add_argument("run", help="the sign-off run folder, such as build/signoff/trivane")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--build", default="build/datasheet")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec = Path(args.run) / "spec"
    out = Path(args.doc)
    values = read_values(spec / "values.csv")
    codes = plot_rf(plt, spec, out)
    plot_transient(plt, spec / "calibrate" / "tt", out)
    plot_threshold(plt, values, out)
    plot_model(plt, spec, out)
    plot_compression(plt, spec, out)
    (out / "datasheet_results.rst").write_text(results_table(spec_rows(), values, f"the run in {args.run}"))
    write_files(spec, codes, Path(args.build))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DataError, ValueError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        sys.exit(1)
