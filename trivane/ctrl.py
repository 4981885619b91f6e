"""tune_ctrl's Icarus benches: the self-checking sweep bench and the reset test."""

import re
import subprocess
import sys
from pathlib import Path

from .ngspice import SimulationError, environment

BENCHES = {
    "bench": {
        "top": "tune_ctrl_bench",
        "sources": ["rtl/tune_ctrl.sv", "tb/gain_comparator_model.sv", "tb/tune_ctrl_bench.sv"],
        "figures": ["failures"],
    },
    "reset": {
        "top": "tune_ctrl_reset",
        "sources": ["rtl/tune_ctrl.sv", "tb/tune_ctrl_reset.sv"],
        "figures": ["unknown_outputs", "unknown_registers"],
    },
}


def read_count(text, name):
    """The one "name = N" line of a bench's output, N a whole number of zero or more."""
    values = []
    for line in text.splitlines():
        if not re.match(rf"\s*{re.escape(name)}\b", line):
            continue
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", line)
        if not match:
            raise SimulationError(f"garbled {name} line: {line.strip()!r}")
        values.append(int(match.group(1)))
    if not values:
        raise SimulationError(f"the bench printed no {name} line")
    if len(values) > 1:
        raise SimulationError(f"the bench printed {len(values)} {name} lines")
    return values[0]


def run(name, root, run_folder):
    bench = BENCHES[name]
    sources = [Path(root) / source for source in bench["sources"]]
    for source in sources:
        if not source.is_file():
            raise SimulationError(f"{source} is missing")
    compiled = Path(run_folder) / f"{bench['top']}.vvp"

    build = subprocess.run(["iverilog", "-g2012", "-s", bench["top"], "-o", str(compiled), *map(str, sources)],
                           capture_output=True, text=True)
    sys.stderr.write(build.stderr)
    if build.returncode != 0:
        raise SimulationError(f"iverilog failed with exit code {build.returncode}")

    simulation = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    (Path(run_folder) / f"{bench['top']}.log").write_text(simulation.stdout + simulation.stderr)
    sys.stdout.write(simulation.stdout)
    sys.stderr.write(simulation.stderr)
    if simulation.returncode != 0:
        raise SimulationError(f"vvp failed with exit code {simulation.returncode}")
    counts = [read_count(simulation.stdout, figure) for figure in bench["figures"]]
    return sum(counts)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m trivane.ctrl {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        run_folder = Path(environment("SIGNOFF_DIR")["SIGNOFF_DIR"])
        run_folder.mkdir(parents=True, exist_ok=True)
        run(argv[0], Path.cwd(), run_folder)
    except (SimulationError, OSError) as error:
        print(f"ctrl_{argv[0]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
