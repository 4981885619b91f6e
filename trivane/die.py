"""trivane_rf flattened for the model bench, with switchable links where the model opens a block.

Each opened pin of a block gets a node of its own, a link resistor back to the node that
trivane_rf wires it to, and a probe resistor to a source of the bench. The bench closes the
links for the whole-circuit check and opens one block's links to measure that block, all in
one run, so every figure of a sample comes from the same mismatch draw.
"""

import re
from pathlib import Path

from .ngspice import SimulationError

SUBCIRCUIT = "trivane_rf"
GROUND = {"vss": "0"}
CLOSED_OHM = 1e-3
OPEN_OHM = 1e15

# (instance, node position on its line, label): the pins that the model measures block by block.
# The bank's bits are opened too, so a wiring slip in trivane_rf between the pins and the bank
# shows in the whole-circuit check but not in the bank's own figures.
BOUNDARIES = (
    ("xcore", 2, "out"),
    ("xbank", 0, "out"),
    ("xbank", 1, "b0"),
    ("xbank", 2, "b1"),
    ("xbank", 3, "b2"),
    ("xbank", 4, "b3"),
    ("xdet", 0, "in"),
    ("xrq", 0, "out"),
    ("xld", 0, "out"),
)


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


def open_netlist(text, boundaries=BOUNDARIES):
    """The flattened netlist with links and probes, and the names of the opened nodes."""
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
                opened = f"{words[0]}_{label}"
                links.append(f"rlink_{opened} {opened} {words[position]} {CLOSED_OHM:g}")
                links.append(f"rprobe_{opened} {opened} probe_{opened} {OPEN_OHM:g}")
                words[position] = opened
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
    Path(argv[2]).write_text(f"* {SUBCIRCUIT} flattened by trivane/die.py with the model's links\n"
                             + open_netlist(text))
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv))
