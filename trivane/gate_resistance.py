"""M1's gate resistance as the RF model holds it, over every M1 device of the netlist simulated."""

import resource
import time
from pathlib import Path

from .ngspice import (SimulationError, environment, finish, need, need_files, prepare_run_folder, print_figures,
                      run_bench, start)
from .probes import mos_devices

DECK = Path("benches/gate_resistance.sp")
BLOCK = "lna_core"
# M1 is the core's only device with a terminal on its src port
SOURCE_PORT_NODE = "src"


def core_line(deck_text):
    found = [line for line in deck_text.splitlines()
             if line.lower().startswith("x") and line.split()[-1].lower() == BLOCK]
    if len(found) != 1:
        raise SimulationError(f"the deck has {len(found)} instances of {BLOCK}, not one")
    return found[0]


def input_devices(netlist_text, deck_text):
    """Every MOS of the core with its drain or source on the src port: M1's cells, or its single fingers."""
    devices = mos_devices(netlist_text, core_line(deck_text), [BLOCK])
    found = [device for device in devices if SOURCE_PORT_NODE in (device.drain, device.source)]
    if not found:
        raise SimulationError(f"no MOS of {BLOCK} sits on {SOURCE_PORT_NODE}")
    models = {device.model for device in found}
    if len(models) != 1:
        raise SimulationError(f"M1's devices use several models: {sorted(models)}")
    return found


def probe_deck(devices):
    """A .control block that sums the model's gate conductance over the devices."""
    terms = [f"1/@n.{device.path}.n{device.model}[rg]" for device in devices]
    lines = [".control", "let m1_conductance_s = 0"]
    lines += [f"let m1_conductance_s = m1_conductance_s + {term}" for term in terms]
    lines += ["let model_rg_ohm = 1/m1_conductance_s",
              f"let m1_devices = {len(devices)}",
              "print model_rg_ohm m1_devices", ".endc"]
    return "\n".join(lines) + "\n"


def main():
    env = environment("SIGNOFF_DIR")
    root = Path.cwd()
    run_folder = Path(env["SIGNOFF_DIR"])
    prepare_run_folder(run_folder, root)
    need_files(run_folder, "header.spice", "cells.spice")
    started = time.time()

    deck_text = (root / DECK).read_text()
    text = (run_folder / "cells.spice").read_text()
    devices = input_devices(text, deck_text)
    (run_folder / "gate_resistance_probes.spice").write_text(probe_deck(devices))
    figures = finish(start(root / DECK, run_folder, "gate_resistance.log"))

    report = {name: need(figures, name, "gate_resistance.log")
              for name in ("m1_ma", "g1_input_resistance_ohm", "g1_input_capacitance_ff", "model_rg_ohm", "m1_devices")}
    if report["m1_devices"] != len(devices):
        raise SimulationError("the deck read a different number of M1 devices than the netlist holds")
    if not report["model_rg_ohm"] > 0:
        raise SimulationError(f"the model's gate resistance reads {report['model_rg_ohm']}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    report["cpu_s"] = children.ru_utime + children.ru_stime
    report["wall_s"] = time.time() - started
    print(f"g1 input resistance through the g1 wiring: {report['g1_input_resistance_ohm']:.3f} ohm; "
          f"RF model gate resistance of {len(devices)} M1 devices in parallel: {report['model_rg_ohm']:.3f} ohm")
    print_figures(report)
    return 0


if __name__ == "__main__":
    run_bench(main, "gate_resistance")
