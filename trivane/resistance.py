"""Series resistance of the RF branches in the wire-resistance extraction of the drawn blocks."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
UNIT_DRAIN = re.compile(r"^(xunit\w+)_drain$")

FIXED_LIMIT_OHM = 2.0
UNIT_FRACTION = 0.1
GAIN_FIGURE = re.compile(r"\b(best_code|best_gain_db|switch_on_ohm)=([-+0-9.eE]+)")
GAIN_RUNS = [("none", "none (capacitance only)"), ("bank", "cap_bank"), ("core", "lna_core"), ("both", "both")]
CORNERS = ("slow_hot", "fast_cold")


class ResistanceError(RuntimeError):
    """A netlist that cannot be read, or a branch that cannot be found in it."""


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str


@dataclass
class Netlist:
    ports: tuple
    resistors: list
    devices: list


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ResistanceError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def net(node):
    """The net a piece belongs to: the extraction names the pieces of net n as n__..."""
    return node.split("__")[0]


def read_netlist(text, name):
    """The one subcircuit called name: its ports, wire resistors and devices."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ResistanceError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, resistors, devices, inside, ended = None, [], [], False, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) > 1 and words[1] == name:
                if ports is not None:
                    raise ResistanceError(f"subcircuit {name} is defined twice")
                ports, inside = tuple(words[2:]), True
            continue
        if keyword == ".ends":
            if inside:
                inside, ended = False, True
            continue
        if not inside:
            continue
        if keyword.startswith("r") and len(words) >= 4:
            resistance = value(words[3])
            if resistance <= 0:
                raise ResistanceError(f"line {number}: resistor {words[0]} of {words[3]} ohm")
            resistors.append((words[1], words[2], resistance))
        elif keyword.startswith("c") and len(words) >= 4:
            continue
        elif keyword.startswith("x") and len(words) >= 3:
            parts = [word for word in words[1:] if "=" not in word]
            devices.append(Device(words[0], tuple(parts[:-1]), parts[-1]))
        else:
            raise ResistanceError(f"line {number}: cannot read '{line.strip()}'")
    if ports is None:
        raise ResistanceError(f"the netlist has no subcircuit {name}")
    if not ended:
        raise ResistanceError(f"subcircuit {name} has no .ends")
    if not resistors:
        raise ResistanceError(f"subcircuit {name} holds no wire resistance: extract it with parasitics = \"rc\"")
    return Netlist(ports, resistors, devices)


def series_resistance(resistors, sources, sinks, shorts=()):
    """Resistance from the source nodes, fed equal shares of one current, to the sink nodes tied together.

    Each pair in shorts is joined by a wire of no resistance. With several sources the figure is
    the power-equivalent series resistance: the mean source voltage over the whole current.
    """
    if not sources or not sinks:
        raise ResistanceError("a branch needs at least one source and one sink node")
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(first, second):
        parent[root(first)] = root(second)

    for first, second in shorts:
        join(first, second)
    sinks = list(sinks)
    for node in sinks[1:]:
        join(node, sinks[0])
    ground = root(sinks[0])

    conductance = {}
    for first, second, ohm in resistors:
        a, b = root(first), root(second)
        if a != b:
            key = (a, b) if a < b else (b, a)
            conductance[key] = conductance.get(key, 0.0) + 1.0 / ohm

    # keep the part of the network that the sources reach
    neighbours = {}
    for a, b in conductance:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    starts = [root(node) for node in sources]
    reached, frontier = set(starts), list(starts)
    while frontier:
        for other in neighbours.get(frontier.pop(), ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if ground not in reached:
        raise ResistanceError(f"no wire joins {', '.join(sources)} to {', '.join(sinks)}")

    nodes = sorted(reached - {ground})
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for (a, b), g in conductance.items():
        if a not in reached:
            continue
        for node, other in ((a, b), (b, a)):
            if node != ground:
                matrix[index[node], index[node]] += g
                if other != ground:
                    matrix[index[node], index[other]] -= g
    current = np.zeros(len(nodes))
    for node in starts:
        if node != ground:
            current[index[node]] += 1.0 / len(starts)
    voltage = np.linalg.solve(matrix, current) if nodes else np.zeros(0)
    return float(np.mean([0.0 if node == ground else voltage[index[node]] for node in starts]))


def need_port(netlist, name, cell):
    if name not in netlist.ports:
        raise ResistanceError(f"{cell} has no port {name}")
    return name


def bank_branches(netlist):
    """Fixed MIM to the vss pin, and each unit's MIM to the vss pin with its switch channel shorted."""
    vss = need_port(netlist, "vss", "cap_bank")
    mims = [device for device in netlist.devices if device.model == "cap_cmim" and len(device.nodes) == 2]
    fixed = [device for device in mims if net(device.nodes[0]) == "out" and net(device.nodes[1]) == "vss"]
    if len(fixed) != 1:
        raise ResistanceError(f"cap_bank holds {len(fixed)} MIMs from out to vss, one expected")
    rows = [("fixed MIM to vss", series_resistance(netlist.resistors, [fixed[0].nodes[1]], [vss]))]

    units = {}
    for device in mims:
        match = UNIT_DRAIN.match(net(device.nodes[1]))
        if net(device.nodes[0]) == "out" and match:
            units[match.group(1)] = device
    if not units:
        raise ResistanceError("cap_bank holds no unit MIM from out to an xunit drain")
    for name in sorted(units):
        drain = net(units[name].nodes[1])
        shorts = []
        for device in netlist.devices:
            if device.model not in MOS_MODELS or len(device.nodes) != 4:
                continue
            first, _, second, _ = device.nodes
            if net(first) == drain and net(second) == "vss":
                shorts.append((first, second))
            elif net(second) == drain and net(first) == "vss":
                shorts.append((second, first))
        if not shorts:
            raise ResistanceError(f"no switch joins {drain} to vss")
        rows.append((f"{name} MIM to vss, channel shorted",
                     series_resistance(netlist.resistors, [units[name].nodes[1]], [vss], shorts)))
    return rows


def core_branches(netlist):
    """Input device sources to the src pin, and the gate pin through Cin to the input device gates."""
    src = need_port(netlist, "src", "lna_core")
    gate = need_port(netlist, "gate", "lna_core")
    mos = [device for device in netlist.devices if device.model in MOS_MODELS and len(device.nodes) == 4]
    sources = [node for device in mos for node in (device.nodes[0], device.nodes[2]) if net(node) == "src"]
    if not sources:
        raise ResistanceError("no transistor of lna_core has a terminal on src")
    rows = [("src pin to the input device sources", series_resistance(netlist.resistors, sources, [src]))]

    coupling = [device for device in netlist.devices if device.model == "cap_cmim" and len(device.nodes) == 2
                and "gate" in (net(device.nodes[0]), net(device.nodes[1]))]
    if len(coupling) != 1:
        raise ResistanceError(f"lna_core holds {len(coupling)} MIMs on the gate pin, one expected")
    plate, other = coupling[0].nodes if net(coupling[0].nodes[0]) == "gate" else coupling[0].nodes[::-1]
    gates = [device.nodes[1] for device in mos if net(device.nodes[1]) == net(other)]
    if not gates:
        raise ResistanceError(f"no transistor gate on {net(other)}")
    feed = (series_resistance(netlist.resistors, [plate], [gate])
            + series_resistance(netlist.resistors, gates, [other]))
    rows.append(("gate pin through Cin to the input device gates", feed))
    return rows


def read_gain(path):
    """Best code, its gain and the switch's on-resistance from one run of the gain bench."""
    if not path.is_file():
        raise ResistanceError(f"{path}: no such log; run 'make resistance'")
    figures = {name: float(number) for name, number in GAIN_FIGURE.findall(path.read_text())}
    missing = {"best_code", "best_gain_db", "switch_on_ohm"} - set(figures)
    if missing:
        raise ResistanceError(f"{path}: no {', '.join(sorted(missing))}")
    return figures


def read_gains(folder):
    """Every run of the gain bench found in folder, keyed by (wires, corner); none at a corner is required."""
    runs = {}
    for wires, _ in GAIN_RUNS:
        for corner in CORNERS:
            path = Path(folder) / f"gain_{wires}_{corner}.log"
            if path.exists() or wires == "none":
                runs[wires, corner] = read_gain(path)
    return runs


def table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def gain_rows(runs):
    rows = []
    for wires, name in GAIN_RUNS:
        row = [name]
        for corner in CORNERS:
            run, reference = runs.get((wires, corner)), runs[("none", corner)]
            if run is None:
                row += ["", "", ""]
            else:
                row += [f"{run['best_gain_db']:.2f}", f"{run['best_gain_db'] - reference['best_gain_db']:+.2f}",
                        f"{run['best_code']:.0f}"]
        rows.append(row)
    return rows


def write_report(bank_rows, core_rows, runs, path):
    on_ohm = {corner: runs[("none", corner)]["switch_on_ohm"] for corner in CORNERS}
    unit_bound = UNIT_FRACTION * min(on_ohm.values())
    unit_worst = max(ohm for _, ohm in bank_rows[1:])
    fixed = bank_rows[0][1]
    text = [
        "Series resistance of the RF branches",
        "====================================",
        "",
        "The capacitance-only netlists that sign-off simulates hold no wire resistance, so the",
        "drawn cap_bank and lna_core are also extracted with it, once and outside CI, by",
        "``make resistance``. It runs ``signoff extract benches/resistance.toml cap_bank lna_core``",
        "(Magic, typical sheet and via resistance), the gain bench benches/resistance_gain.sp of",
        "that configuration with and without the wire resistance, and",
        "``python3 -m trivane.resistance``, which writes this page. Every figure here is extracted.",
        "",
        "Each branch is solved on the extracted resistor network. A unit is measured from its MIM's",
        "bottom plate with its switch channel shorted, so the figure holds vias, contacts and wires",
        "but not the switch itself. Where a branch ends on several device terminals, each terminal",
        "takes an equal share of the current and the figure is the mean terminal voltage per ampere.",
        "",
        "Magic keeps one port for the two vss labels of cap_bank, the one beside the fixed MIM, so",
        "the units are measured to that end alone. The second pin at the far end can only lower",
        "their figures. Magic also merges an unbroken via array into one contact with one node,",
        "which hides the metal layers running beside it, so the bank's vias are drawn in clusters.",
        "",
        "cap_bank",
        "--------",
        "",
        f"The fixed MIM's return must stay under {FIXED_LIMIT_OHM:g} ohm and reads {fixed:.2f} ohm. Each unit's",
        f"must stay under {UNIT_FRACTION:.0%} of its switch's on-resistance, which the gain bench measures at",
        f"{on_ohm['fast_cold']:.1f} ohm at fast_cold and {on_ohm['slow_hot']:.1f} ohm at slow_hot, so under"
        f" {unit_bound:.2f} ohm. The worst unit reads {unit_worst:.2f} ohm.",
        "",
        *table(["Branch", "Ohm"], [[name, f"{ohm:.2f}"] for name, ohm in bank_rows]),
        "",
        "lna_core",
        "--------",
        "",
        *table(["Branch", "Ohm"], [[name, f"{ohm:.2f}"] for name, ohm in core_rows]),
        "",
        "Cost in gain",
        "------------",
        "",
        "The gain bench runs the whole circuit with .ac at 2.44 GHz over all 16 codes, with the",
        "wire resistance of neither block, of one or of both. The table gives the best code's gain",
        "and its change from the capacitance-only run at the same corner. Both runs take lna_core",
        "from Magic finger by finger, not from the merged netlist that sign-off simulates, so the",
        "gains differ a little from calibrate's.",
        "",
        *table(["Wire resistance in", "slow_hot dB", "change", "code", "fast_cold dB", "change", "code"],
               gain_rows(runs)),
        "",
    ]
    Path(path).write_text("\n".join(text))


def main(arguments):
    if len(arguments) != 4:
        raise ResistanceError("usage: python3 -m trivane.resistance CAP_BANK.spice LNA_CORE.spice GAIN_FOLDER OUTPUT.rst")
    bank_path, core_path, gain_folder, output = (Path(argument) for argument in arguments)
    for path in (bank_path, core_path):
        if not path.is_file():
            raise ResistanceError(f"{path}: no such netlist; run 'make resistance'")
    bank_rows = bank_branches(read_netlist(bank_path.read_text(), "cap_bank"))
    core_rows = core_branches(read_netlist(core_path.read_text(), "lna_core"))
    runs = read_gains(gain_folder)
    for name, ohm in bank_rows + core_rows:
        print(f"{name}: {ohm:.3f} ohm")
    write_report(bank_rows, core_rows, runs, output)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ResistanceError as error:
        sys.exit(f"resistance: {error}")
