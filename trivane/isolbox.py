"""The kit's isolbox junctions at the operating point against the capacitors in the netlist simulated."""

import importlib
import math
import re
import resource
import sys
import time
from pathlib import Path

from .ngspice import (SimulationError, environment, finish, need, need_files, prepare_run_folder, print_figures,
                      run_bench, start)
from .probes import instance, subcircuits

FREQUENCY = 2.44e9
CAPACITOR_VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk])?$", re.IGNORECASE)
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def declared(block):
    try:
        module = importlib.import_module(f"layout.{block}")
    except ImportError:
        raise SimulationError(f"no layout module layout/{block}.py") from None
    boxes = getattr(module, "ISOLBOXES", None)
    if not boxes:
        raise SimulationError(f"layout/{block}.py declares no isolbox")
    return boxes


def capacitance(text):
    match = CAPACITOR_VALUE.match(text.strip())
    if not match:
        raise SimulationError(f"cannot read the capacitance '{text}'")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def carried(netlist_text, block, box):
    """(p-well to NWell, NWell to substrate) capacitance in F that the netlist gives the isolbox's junctions.

    Only the capacitors that the merge names after the isolbox count, and each must sit on
    the declared nets. A junction with no capacitor carries 0.
    """
    library = subcircuits(netlist_text)
    if block not in library:
        raise SimulationError(f"the netlist simulated has no subcircuit {block}")
    found = {"pwell": 0.0, "substrate": 0.0}
    nets = {"pwell": {box.pwell, box.nwell}, "substrate": {box.nwell, box.substrate}}
    for line in library[block][1]:
        words = line.split()
        match = re.fullmatch(rf"cisolbox_{re.escape(box.name.lower())}_(pwell|substrate)", words[0])
        if not match:
            continue
        if len([word for word in words if "=" not in word]) != 4:
            raise SimulationError(f"{words[0]}: cannot read the capacitance line '{line}'")
        junction = match.group(1)
        if set(words[1:3]) != {net.lower() for net in nets[junction]}:
            raise SimulationError(f"{words[0]} sits on {words[1]} and {words[2]}, "
                                  f"not on {' and '.join(sorted(nets[junction]))}")
        found[junction] += capacitance(words[3])
    return found["pwell"], found["substrate"]


def node(net, ports, nodes, path):
    net = net.lower()
    if net in ports:
        wired = nodes[ports.index(net)]
        return "0" if wired in ("0", "gnd") else wired
    return f"{path}.{net}"


def probe_deck(boxes, ports, nodes, path):
    """The kit's isolbox of each declaration, its terminals on copies of the core's levels, and the .ac."""
    # The block's ports are held at AC ground for the pole, which leaves the bias alone.
    lines = [f"cport_{index} {wired} 0 1" for index, wired in enumerate(dict.fromkeys(nodes)) if wired not in ("0", "gnd")]
    control = [".control", "set num_threads=1", "op"]
    for box in boxes:
        name = box.name.lower()
        levels = [node(net, ports, nodes, path) for net in (box.pwell, box.nwell, box.substrate)]
        lines += [f"* {box.name}: p-well {box.pwell}, NWell {box.nwell}, substrate {box.substrate}",
                  f"e{name}_p {name}_p_level 0 {levels[0]} 0 1",
                  f"v{name}_p {name}_p_level {name}_p 0",
                  f"e{name}_n {name}_n_level 0 {levels[1]} 0 1",
                  f"v{name}_n {name}_n_level {name}_n dc 0 ac 1",
                  f"e{name}_s {name}_s_level 0 {levels[2]} 0 1",
                  f"v{name}_s {name}_s_level {name}_s 0",
                  f"x{name}_isolbox {name}_p {name}_n {name}_s isolbox l={box.length:g}u w={box.width:g}u",
                  f"i{name}_drive 0 {levels[0]} dc 0 ac 0"]
        control += [f"let {name}_pwell_v = v({name}_p)",
                    f"let {name}_nwell_v = v({name}_n)",
                    f"let {name}_substrate_v = v({name}_s)",
                    f"print {name}_pwell_v {name}_nwell_v {name}_substrate_v"]
    control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"let omega = 2*pi*{FREQUENCY:g}"]
    for box in boxes:
        name = box.name.lower()
        # ac 1 on the NWell: the p-well's and the substrate's sources carry the two junctions' currents
        control += [f"let {name}_kit_pwell_ff = 1e15*abs(imag(i(v{name}_p)))/omega",
                    f"let {name}_kit_substrate_ff = 1e15*abs(imag(i(v{name}_s)))/omega",
                    f"print {name}_kit_pwell_ff {name}_kit_substrate_ff"]
    # the p-well net's own pole, conductance over capacitance with the ports grounded, in a second .ac
    for box in boxes:
        name = box.name.lower()
        level = node(box.pwell, ports, nodes, path)
        control += [f"alter v{name}_n acmag = 0", f"alter i{name}_drive acmag = 1",
                    f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    f"let omega = 2*pi*{FREQUENCY:g}",
                    f"let {name}_admittance = 1/v({level})",
                    f"let {name}_pwell_pole_ghz = real({name}_admittance)/(imag({name}_admittance)/omega)/(2*pi*1e9)",
                    f"let {name}_pwell_net_ff = 1e15*imag({name}_admittance)/omega",
                    f"print {name}_pwell_pole_ghz {name}_pwell_net_ff",
                    f"alter i{name}_drive acmag = 0"]
    control += ["echo ac_complete = 1", ".endc"]
    return "\n".join(lines + control) + "\n"


def core_instance(deck_text, block):
    found = [line for line in deck_text.splitlines()
             if line.lower().startswith("x") and line.split()[-1].lower() == block]
    if len(found) != 1:
        raise SimulationError(f"the deck has {len(found)} instances of {block}, not one")
    return instance(found[0])


def report(boxes, figures, netlist_text, block):
    values = {}
    for box in boxes:
        name = box.name.lower()
        pwell, substrate = carried(netlist_text, block, box)
        kit_pwell = need(figures, f"{name}_kit_pwell_ff", "isolbox.log")
        kit_substrate = need(figures, f"{name}_kit_substrate_ff", "isolbox.log")
        if not (math.isfinite(kit_pwell) and math.isfinite(kit_substrate)) or kit_pwell <= 0 or kit_substrate <= 0:
            raise SimulationError(f"{box.name}: the kit's isolbox reads {kit_pwell} and {kit_substrate} fF")
        values.update({
            f"{name}_pwell_v": need(figures, f"{name}_pwell_v"),
            f"{name}_nwell_v": need(figures, f"{name}_nwell_v"),
            f"{name}_substrate_v": need(figures, f"{name}_substrate_v"),
            f"{name}_pwell_reverse_v": need(figures, f"{name}_nwell_v") - need(figures, f"{name}_pwell_v"),
            f"{name}_substrate_reverse_v": need(figures, f"{name}_nwell_v") - need(figures, f"{name}_substrate_v"),
            f"{name}_kit_pwell_ff": kit_pwell,
            f"{name}_netlist_pwell_ff": pwell * 1e15,
            f"{name}_pwell_margin_ff": pwell * 1e15 - kit_pwell,
            f"{name}_kit_substrate_ff": kit_substrate,
            f"{name}_netlist_substrate_ff": substrate * 1e15,
            f"{name}_substrate_margin_ff": substrate * 1e15 - kit_substrate,
            f"{name}_pwell_pole_ghz": need(figures, f"{name}_pwell_pole_ghz"),
            f"{name}_pwell_net_ff": need(figures, f"{name}_pwell_net_ff"),
        })
    return values


def main():
    env = environment("SIGNOFF_DIR")
    if len(sys.argv) != 3:
        raise SimulationError("usage: python3 -m trivane.isolbox BLOCK DECK, the deck biasing BLOCK as it runs")
    block, deck = sys.argv[1], Path(sys.argv[2])
    root = Path.cwd()
    run_folder = Path(env["SIGNOFF_DIR"])
    prepare_run_folder(run_folder, root)
    need_files(run_folder, "header.spice", "cells.spice")
    started = time.time()

    netlist_text = (run_folder / "cells.spice").read_text()
    boxes = declared(block)
    library = subcircuits(netlist_text)
    if block not in library:
        raise SimulationError(f"the netlist simulated has no subcircuit {block}")
    path, nodes, _ = core_instance((root / deck).read_text(), block)
    (run_folder / "isolbox_probes.spice").write_text(probe_deck(boxes, library[block][0], nodes, path))
    figures = finish(start(root / deck, run_folder, "isolbox.log"))
    need(figures, "ac_complete", "isolbox.log")

    values = report(boxes, figures, netlist_text, block)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_s"] = children.ru_utime + children.ru_stime
    values["wall_s"] = time.time() - started
    for box in boxes:
        name = box.name.lower()
        print(f"{box.name} p-well to NWell: kit {values[f'{name}_kit_pwell_ff']:.2f} fF, "
              f"netlist {values[f'{name}_netlist_pwell_ff']:.2f} fF; NWell to substrate: "
              f"kit {values[f'{name}_kit_substrate_ff']:.2f} fF, netlist {values[f'{name}_netlist_substrate_ff']:.2f} fF")
    print_figures(values)
    return 0


if __name__ == "__main__":
    run_bench(main, "isolbox")
