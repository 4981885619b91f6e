"""trivane_rf flattened for the model bench, with a 0 V meter in every block pin on the tank.

Each metered pin gets a node of its own and a 0 V source from the node that trivane_rf wires
it to, so one run gives the whole circuit's gain and the current into every block at out. The
block figures and the whole-circuit check then share one netlist and one mismatch draw.
"""

import re
from pathlib import Path

from .ngspice import SimulationError

SUBCIRCUIT = "trivane_rf"
GROUND = {"vss": "0"}

# (instance, node position on its line, label): the pins on the tank that carry a meter
BOUNDARIES = (
    ("xcore", 2, "out"),
    ("xbank", 0, "out"),
    ("xdet", 0, "in"),
    ("xrq", 0, "out"),
    ("xld", 0, "out"),
)

# the bank's bit pins, by position on its line, and trivane_rf's code ports
BANK = "xbank"
BANK_BITS = (1, 2, 3, 4)
CODE_PORTS = ("b0", "b1", "b2", "b3")


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SimulationError("a continuation line comes before any element")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name=SUBCIRCUIT):
    """Ports and element lines of one .subckt."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if ports is not None:
                raise SimulationError(f"{name} is defined twice")
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            if keyword.startswith("."):
                raise SimulationError(f"{name}: '{line}' is not an element line")
            body.append(words)
    if ports is None:
        raise SimulationError(f"no .subckt {name}")
    if inside:
        raise SimulationError(f"{name} has no .ends")
    return ports, body


def node_span(words):
    """Positions of the node words on an element line."""
    kind = words[0][0].lower()
    if kind == "x":
        names = [index for index, word in enumerate(words) if index > 0 and "=" not in word]
        if len(names) < 2:
            raise SimulationError(f"'{' '.join(words)}' has no subcircuit name")
        return names[:-1]
    if kind in "rcl":
        if len(words) < 4:
            raise SimulationError(f"'{' '.join(words)}' is too short")
        return [1, 2]
    raise SimulationError(f"'{' '.join(words)}': element kind {kind} is not expected in {SUBCIRCUIT}")


def bank_bit_ports(text):
    """For each bank bit pin (b0 first), the index of the code port that trivane_rf wires to it."""
    _, body = subcircuit(text)
    for words in body:
        if words[0] == BANK:
            span = node_span(words)
            nodes = [words[span[position]] for position in BANK_BITS]
            if any(node not in CODE_PORTS for node in nodes):
                raise SimulationError(f"{BANK}'s bits are wired to {' '.join(nodes)}, not to the code ports")
            if len(set(nodes)) != len(nodes):
                raise SimulationError(f"two of {BANK}'s bits share a code port: {' '.join(nodes)}")
            return [CODE_PORTS.index(node) for node in nodes]
    raise SimulationError(f"{SUBCIRCUIT} has no {BANK}")


def pin_code(code, ports):
    """The code at the bank's own pins when trivane_rf's ports carry code."""
    return sum(((code >> port) & 1) << bit for bit, port in enumerate(ports))


def open_netlist(text, boundaries=BOUNDARIES):
    """The flattened netlist with a meter in every listed pin."""
    ports, body = subcircuit(text)
    renames = {port: GROUND.get(port, port) for port in ports}
    wanted = {(instance, position): label for instance, position, label in boundaries}
    found = set()
    lines, links = [], []
    for words in body:
        words = list(words)
        span = node_span(words)
        for node_index, position in enumerate(span):
            words[position] = renames.get(words[position], words[position])
            key = (words[0], node_index)
            if key in wanted:
                label = wanted[key]
                metered = f"{words[0]}_{label}"
                links.append(f"vmeter_{metered} {words[position]} {metered} 0")
                words[position] = metered
                found.add(key)
        lines.append(" ".join(words))
    missing = sorted(set(wanted) - found)
    if missing:
        raise SimulationError(f"{SUBCIRCUIT} has no pin {missing[0][1]} on {missing[0][0]}")
    return "\n".join(lines + links) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m trivane.die TRIVANE_RF.spice OUT.spice")
    text = Path(argv[1]).read_text()
    Path(argv[2]).write_text(f"* {SUBCIRCUIT} flattened by trivane/die.py with the model's meters\n"
                             + open_netlist(text))
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv))
