"""Each block's shortest bench at the crossings of the supply, temperature and passive ranges."""

import argparse
import json
import os
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .ngspice import FIGURE

CONFIG = "benches/crossings.toml"
OUT_PREFIX = "build/signoff/cross-"
DOC = "doc/crossings.rst"
RECORD = "build/signoff/cross-runs.json"
CORES = 3
WIDTH = 95

CROSSINGS = ["slow_cold", "fast_hot_low", "ss_bcs", "ff_wcs"]
REFERENCES = ["ref_tt", "ref_slow_hot", "ref_fast_cold"]

BAND_LOW_HZ = 2.402e9
BAND_HIGH_HZ = 2.480e9

NGSPICE_FAILURE = re.compile(r"^\s*(error\s*:|fatal|.*timestep too small|.*simulation\(s\) aborted"
                             r"|.*measure.*failed)", re.IGNORECASE)


class CrossingError(RuntimeError):
    """A run left no log, or its log holds an error or lacks a figure."""


@dataclass
class Verdict:
    text: str
    met: bool
    misses: list = field(default_factory=list)
    ran: bool = True


# Reading the runs

def out_folder(bench, corner):
    return Path(f"{OUT_PREFIX}{bench}-{corner}")


def log_path(bench, corner, command=False):
    name = "command.log" if command else "run.log"
    return out_folder(bench, corner) / "spec" / bench / corner / name


def read_figures(path):
    """Figures printed as 'name = number'; a missing log or an ngspice error fails."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    text = path.read_text(errors="replace")
    figures = {}
    for line in text.splitlines():
        if NGSPICE_FAILURE.match(line):
            raise CrossingError(f"{path}: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            # print names a vector by its plot when it has several (ac17.gain_db)
            name = match.group(1).lower().rsplit(".", 1)[-1]
            figures[name] = float(match.group(2))
    return figures


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise CrossingError(f"no figure {', '.join(missing)} was printed")
    return [figures[name] for name in names]


# Judging, one function a bench

def judge_core(figures):
    gain, nf, s11, code = need(figures, "gain_db", "nf_db", "s11_db", "code")
    misses = []
    if gain < 11.0:
        misses.append(f"gain {11.0 - gain:.2f} dB under 11 dB")
    if nf > 4.5:
        misses.append(f"NF {nf - 4.5:.2f} dB over 4.5 dB")
    if s11 > -7.0:
        misses.append(f"S11 {s11 + 7.0:.1f} dB over -7 dB")
    text = f"gain {gain:.2f} dB, NF {nf:.2f} dB, S11 {s11:.1f} dB, code {code:.0f}"
    return Verdict(text, not misses, misses)


def bank_margin_mhz(f_code0, f_code15):
    """Smaller distance from the band's edges to the bank's end peaks; negative when the band is not covered."""
    return min(f_code0 - BAND_HIGH_HZ, BAND_LOW_HZ - f_code15) / 1e6


def judge_bank(figures):
    f_code0, f_code15, lsb, tuned = need(figures, "f_code0", "f_code15", "lsb_mean_hz", "tuned_code")
    margin = bank_margin_mhz(f_code0, f_code15)
    misses = []
    if margin < 0:
        misses.append(f"band uncovered by {-margin:.1f} MHz")
    if not 2 <= tuned <= 13:
        misses.append(f"2.44 GHz on code {tuned:.0f}, outside 2 to 13")
    text = (f"{f_code15 / 1e9:.3f} to {f_code0 / 1e9:.3f} GHz, margin {margin:.1f} MHz "
            f"({margin * 1e6 / lsb:.1f} LSB of {lsb / 1e6:.1f} MHz), 2.44 GHz on code {tuned:.0f}")
    return Verdict(text, not misses, misses)


def judge_detector(figures):
    slope, settle_up, settle_down, ripple, cin_change = need(
        figures, "slope_mv_per_tenth_db", "settle_up_ns", "settle_down_ns", "ripple_mv_pp", "cin_change_ff")
    settle = max(settle_up, settle_down)
    misses = []
    if slope < 0.50:
        misses.append(f"slope {0.50 - slope:.3f} mV under 0.50 mV")
    if settle > 40.0:
        misses.append(f"settling {settle - 40.0:.1f} ns over 40 ns")
    if ripple > 0.1:
        misses.append(f"ripple {ripple - 0.1:.3f} mV over 0.1 mV")
    if abs(cin_change) > 4.0:
        misses.append(f"input change {abs(cin_change) - 4.0:.2f} fF over 4 fF")
    text = (f"slope {slope:.3f} mV per 0.1 dB, settling {settle:.1f} ns, ripple {ripple:.3f} mV, "
            f"input change {cin_change:.2f} fF")
    return Verdict(text, not misses, misses)


def judge_comparator(figures):
    errors, glitches, droop = need(figures, "errors", "sample_glitches", "droop_mv")
    wrong = sum(1 for k in range(1, 16)
                if need(figures, f"better_k{k}")[0] != need(figures, f"expect_k{k}")[0])
    misses = []
    if errors != 0:
        misses.append(f"{errors:.0f} errors ({wrong} wrong decisions, {glitches:.0f} sampling glitches)")
    text = f"{15 - wrong} of 15 decisions right, {errors:.0f} errors, droop {droop:.3f} mV"
    return Verdict(text, not misses, misses)


def judge_bias_loop(figures):
    margin, unity = need(figures, "phase_margin_deg", "unity_gain_hz")
    misses = []
    if margin < 60.0:
        misses.append(f"phase margin {60.0 - margin:.1f} degrees under 60")
    return Verdict(f"phase margin {margin:.1f} degrees at {unity / 1e6:.0f} MHz", not misses, misses)


def judge_threshold(figures):
    threshold, threshold_mv, slope, code = need(figures, "threshold_db", "threshold_mv", "slope_mv_per_db",
                                                "best_code")
    misses = []
    if threshold < 0.02:
        misses.append(f"threshold {0.02 - threshold:.3f} dB under 0.02 dB")
    if threshold > 0.15:
        misses.append(f"threshold {threshold - 0.15:.3f} dB over 0.15 dB")
    text = f"{threshold:.3f} dB ({threshold_mv:.3f} mV at {slope:.2f} mV/dB), code {code:.0f}"
    return Verdict(text, not misses, misses)


@dataclass
class Bench:
    name: str
    block: str
    target: str
    judge: object
    command: bool = False


BENCHES = [
    Bench("core", "lna_core with lna_bias",
          "gain at least 11 dB, NF at most 4.5 dB, S11 at most -7 dB at 2.44 GHz",
          judge_core),
    Bench("cap_bank_tune", "cap_bank",
          "code 0 peak above 2.480 GHz and code 15 peak below 2.402 GHz, 2.44 GHz on code 2 to 13", judge_bank),
    Bench("env_detector_slope", "env_detector",
          "slope at least 0.50 mV per 0.1 dB, settling at most 40 ns, ripple at most 0.1 mV, "
          "input change at most 4 fF", judge_detector),
    Bench("sample_comparator_seq", "sample_comparator", "every decision of the sequence right, no error",
          judge_comparator),
    Bench("bias_loop", "lna_bias replica loop", "phase margin at least 60 degrees", judge_bias_loop),
    Bench("threshold", "env_detector and sample_comparator", "threshold 0.02 to 0.15 dB", judge_threshold,
          command=True),
]


def judge_run(bench, corner, exit_code=0):
    """Verdict of one finished run; a run that failed or left no usable log counts as not working."""
    try:
        if exit_code != 0:
            raise CrossingError(f"signoff sim exited {exit_code}")
        return bench.judge(read_figures(log_path(bench.name, corner, bench.command)))
    except CrossingError as error:
        return Verdict(str(error), False, [f"does not run ({error})"], ran=False)


# Running

def sim_command(bench, corner):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out_folder(bench, corner)),
            "-j", "1"]


def run_one(bench, corner):
    """Run one bench at one corner; returns its exit status and CPU seconds, children included."""
    process = subprocess.Popen(sim_command(bench, corner), stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    output = process.stdout.read()
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    sys.stdout.write(output.decode(errors="replace"))
    sys.stdout.flush()
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_all(corners, cores=CORES):
    # the comparator's sequence is the longest run, so it starts first
    order = sorted(BENCHES, key=lambda bench: bench.name != "sample_comparator_seq")
    jobs = [(bench.name, corner) for bench in order for corner in corners]
    with ThreadPoolExecutor(max_workers=cores) as pool:
        results = list(pool.map(lambda job: run_one(*job), jobs))
    return dict(zip(jobs, results))


# The document

INTRO = """\
Crossings
=========

The locked corners move process, supply, temperature and the passives together: slow devices
at low supply, hot or cold, with wcs resistors and MIMs, or fast devices at high supply and
cold with bcs passives. A real part can sit between them. The board and the room set its
supply and temperature, the wafer sets its devices, and the MIM and rppd spreads do not follow
the transistors. So we run each block's shortest bench once more, outside CI, at the crossings
that the specification's ranges allow.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply (V)
     - Temperature (C)
     - Resistors and MIMs
   * - slow_cold
     - ss
     - 1.08
     - -40
     - wcs
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ss_bcs
     - ss
     - 1.2
     - 27
     - bcs
   * - ff_wcs
     - ff
     - 1.2
     - 27
     - wcs

slow_cold is also one of the locked corners. We keep it here so that the slow and cold case
is read with the same benches as the other crossings. ss_bcs puts slow devices beside the
smallest MIMs, which pushes the tank peak up, and ff_wcs puts fast devices beside the largest
MIMs, which pushes it down. benches/crossings.toml holds these corners and
copies of tt, slow_hot and fast_cold (ref_tt, ref_slow_hot and ref_fast_cold), which give the
normal-corner column below. Every block is simulated from its schematic.

Benches
-------

Each block runs the shortest bench that shows its design target. The core runs the core bench
of its own configuration (benches/core.sp), which sweeps the 16 codes with the real bank and
reads gain, NF and S11 at 2.44 GHz at the best code. Note that its S11 is taken at
2.44 GHz only, while the specification's row takes the largest S11 across the band. The
comparator threshold bench runs at the nominal sample, not over the 20 mismatch samples of its
row.

The core bench's tank holds neither the detector nor the comparator, and the schematics carry
no wiring, so its best code reads one or two codes above the code that the whole circuit holds
at the same corner. The code is printed for reference only. The bank's own bench judges the
code range, with one 250 fF MIM standing in for the rest of the tank.

The targets are the specification's limits for gain, NF and S11, and the project's own rows
for the chosen code (2 to 13, two codes spare at each end), the bias loop's phase margin and
the comparator threshold window. The detector's slope target is the 0.50 mV per 0.1 dB on
which the comparator threshold is sized, and its settling, ripple and loading targets come from
the architecture's budgets and the design failures met on the detector.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Design target
"""

# Shown under the results when a bench misses at any crossing
NOTES = {
    "env_detector_slope": """\
The detector's follower works in weak inversion, so its slope falls as the temperature rises,
and its bulk on vss caps its gain at 1/n. The 0.50 mV per 0.1 dB target is the slope at
slow_hot, on which the comparator threshold was sized, and a fast device at 85 C and low supply
sits lower still at the bench's 80 mV tone. The figure that the search depends on is the
threshold in dB at the swing that the tank really gives, which the threshold bench reads at the
same crossing. A mend that keeps the target would either size the comparator's threshold on the
lowest slope of the crossings, or move the follower into a well of its own so that its gain is
no longer 1/n. Neither is needed while the threshold in dB stays in its window, so the case is
kept as the row comparator_threshold_hot_low_supply in signoff/trivane.toml. It runs the
threshold bench over the same 20 mismatch samples as comparator_threshold, at fast_cold with
``at = {temp = 85, vdd = 1.08}``, which is exactly fast_hot_low.""",
}

COMMANDS = """
Commands
--------

``make crossings`` runs every bench at every corner of benches/crossings.toml, three runs at a
time, and writes this page. It exits non-zero when any run misses its target or does not run,
so a miss is never silent. Each run is

.. code-block:: sh

   signoff sim benches/crossings.toml BENCH --corner CORNER --out build/signoff/cross-BENCH-CORNER -j 1

{choices}
"""


def bench_file(bench):
    return "trivane.threshold (command)" if bench.command else {
        "core": "benches/core.sp",
        "bias_loop": "benches/bias_loop.sp",
    }.get(bench.name, f"benches/blocks/{bench.name}.sp")


def cell(verdict):
    if verdict.met:
        return f"{verdict.text}. Works, met."
    if not verdict.ran:
        return f"**Does not run**: {verdict.text}."
    return f"{verdict.text}. **Misses**: {'; '.join(verdict.misses)}."


def reference_cell(verdicts):
    """Normal corners in one cell, named so a miss there is not mistaken for a crossing's."""
    lines = []
    for corner, verdict in verdicts.items():
        if not verdict.ran:
            lines.append(f"{corner.removeprefix('ref_')}: does not run ({verdict.text})")
            continue
        state = "met" if verdict.met else "misses " + "; ".join(verdict.misses)
        lines.append(f"{corner.removeprefix('ref_')}: {verdict.text} ({state})")
    return "\n\n       ".join(lines) if lines else "not run"


def write_doc(path, crossings, references, exit_codes=None, cpu_s=None):
    exit_codes = exit_codes or {}
    verdicts = {(bench.name, corner): judge_run(bench, corner, exit_codes.get((bench.name, corner), 0))
                for bench in BENCHES for corner in crossings + references}
    lines = ["..  Generated by trivane/crossings.py (make crossings). Edit the generator, not this file.", ""]
    lines += INTRO.splitlines()
    for bench in BENCHES:
        lines += [f"   * - {bench.block}", f"     - {bench_file(bench)}", f"     - {bench.target}"]
    lines += ["", "Results", "-------", ""]
    missed = [(bench, corner, verdicts[bench.name, corner]) for bench in BENCHES for corner in crossings
              if not verdicts[bench.name, corner].met]
    runs = len(BENCHES) * len(crossings)
    if missed:
        lines += textwrap.wrap(f"{runs - len(missed)} of the {runs} runs at the crossings work and meet "
                               "their design target. These miss it, or do not run:", WIDTH)
        lines.append("")
        for bench, corner, verdict in missed:
            lines.append(f"- {bench.block} at {corner}: {'; '.join(verdict.misses)}.")
        lines.append("")
        for bench in BENCHES:
            if bench.name in NOTES and any(missed_bench is bench for missed_bench, _, _ in missed):
                lines += NOTES[bench.name].splitlines() + [""]
    else:
        lines += ["Every block works and meets its design target at every crossing.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Block"]
    lines += [f"     - {corner}" for corner in crossings]
    lines += ["     - Normal corners", "     - Command (CORNER is the column's)"]
    for bench in BENCHES:
        lines.append(f"   * - {bench.block} ({bench.name})")
        lines += [f"     - {cell(verdicts[bench.name, corner])}" for corner in crossings]
        lines.append("     - " + reference_cell({corner: verdicts[bench.name, corner] for corner in references}))
        lines.append(f"     - ``{' '.join(sim_command(bench.name, 'CORNER'))}``")
    if cpu_s is not None:
        lines += ["", f"The last full run took {cpu_s / 60:.1f} CPU minutes."]
    choices = (f"with BENCH one of {', '.join(bench.name for bench in BENCHES)} and CORNER one of "
               f"{', '.join(crossings + references)}. ``python3 -m trivane.crossings --collect`` writes "
               "the page again from the logs and the record of the last runs.")
    lines += COMMANDS.format(choices=textwrap.fill(choices, WIDTH, break_on_hyphens=False)).splitlines()
    Path(path).write_text("\n".join(lines) + "\n")
    return verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trivane.crossings")
    parser.add_argument("--collect", action="store_true", help="write the page from the last runs' logs and record")
    parser.add_argument("--doc", default=DOC)
    args = parser.parse_args(argv)

    corners = CROSSINGS + REFERENCES
    record = Path(RECORD)
    if not args.collect:
        results = run_all(corners)
        record.write_text(json.dumps({f"{bench} {corner}": [code, seconds]
                                      for (bench, corner), (code, seconds) in results.items()}, indent=1))
    results = {}
    if record.is_file():
        results = {tuple(job.split()): tuple(value) for job, value in json.loads(record.read_text()).items()}
    exit_codes = {job: code for job, (code, _) in results.items()}
    cpu_s = sum(seconds for _, seconds in results.values()) if results else None

    verdicts = write_doc(args.doc, CROSSINGS, REFERENCES, exit_codes, cpu_s)
    missed = [job for job, verdict in verdicts.items() if not verdict.met]
    for bench, corner in missed:
        print(f"not met: {bench} at {corner}: {verdicts[bench, corner].text}", file=sys.stderr)
    if cpu_s is not None:
        print(f"cpu_s = {cpu_s:.1f}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
