"""Probe names and device lists that follow the netlist a bench is given."""

import re
from dataclasses import dataclass

from .ngspice import SimulationError

UNIT = re.compile(r"^\s*(xunit\w*)\s.*\bcap_bank_unit\s*$", re.IGNORECASE)


def _subcircuit(text, name):
    """Body lines of one .subckt in a netlist, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if inside or body:
                raise SimulationError(f"subcircuit {name} is defined twice")
            inside = True
        elif keyword == ".ends" and inside:
            return body
        elif inside:
            body.append(line)
    if inside:
        raise SimulationError(f"subcircuit {name} has no .ends")
    raise SimulationError(f"the netlist has no subcircuit {name}")


def unit_names(schematic_text):
    """The bank's unit instances, in the schematic's order."""
    names = [match.group(1).lower() for line in _subcircuit(schematic_text, "cap_bank")
             if (match := UNIT.match(line))]
    if not names:
        raise SimulationError("the cap_bank schematic has no cap_bank_unit instance")
    return names


def drain_nodes(netlist_text, schematic_text, bank_path="xrf.xbank"):
    """Saved node of each unit's switch drain: xunitN.drain on the schematic, xunitN_drain once extracted.

    The bank in netlist_text is the one simulated. It is hierarchical when it still
    instantiates cap_bank_unit, and flat (x1/n named x1_n) when extracted. Every unit
    of the schematic must be found, or the probe would silently read nothing.
    """
    body = _subcircuit(netlist_text, "cap_bank")
    units = unit_names(schematic_text)
    hierarchical = {match.group(1).lower() for line in body if (match := UNIT.match(line))}
    if hierarchical:
        missing = [name for name in units if name not in hierarchical]
        if missing:
            raise SimulationError(f"the simulated bank lacks unit {', '.join(missing)}")
        return [f"{bank_path}.{name}.drain" for name in units]
    words = {word.lower() for line in body for word in line.split()}
    missing = [f"{name}_drain" for name in units if f"{name}_drain" not in words]
    if missing:
        raise SimulationError(f"the extracted bank has no net {', '.join(missing)}")
    return [f"{bank_path}.{name}_drain" for name in units]


# Whole-netlist walk for the MOS devices of chosen blocks

MOS_KINDS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
KIT_PASSIVES = {"cap_cmim", "cap_rfcmim", "rppd", "rhigh", "rsil"}
GROUND = {"0", "gnd"}


@dataclass(frozen=True)
class Device:
    """One MOS as simulated: its instance path, model, kind (n or p), block and terminal nodes."""
    path: str
    model: str
    kind: str
    block: str
    drain: str
    gate: str
    source: str
    bulk: str


def _statements(text):
    """Netlist lines with comments dropped and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SimulationError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Every .subckt of a netlist as name -> (ports, body lines), names in lower case."""
    found, name = {}, None
    for line in _statements(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if name is not None:
                raise SimulationError(f"subcircuit {words[1] if len(words) > 1 else '?'} opens inside {name}")
            if len(words) < 2:
                raise SimulationError("a .subckt line has no name")
            name = words[1]
            if name in found:
                raise SimulationError(f"subcircuit {name} is defined twice")
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if name is None:
                raise SimulationError(".ends with no open subcircuit")
            name = None
        elif name is not None:
            found[name][1].append(line.lower())
    if name is not None:
        raise SimulationError(f"subcircuit {name} has no .ends")
    return found


def instance(line):
    """(name, nodes, subcircuit) of an X line; parameters are dropped."""
    words = [word for word in line.lower().split() if "=" not in word]
    if len(words) < 3 or not words[0].startswith("x"):
        raise SimulationError(f"not a subcircuit instance: {line!r}")
    return words[0], words[1:-1], words[-1]


def mos_devices(text, top_line, blocks):
    """Every MOS inside the named blocks, walked from one top-level instance.

    Nodes are named as ngspice saves them: a block's inner net under the instance path
    (xrf.xbank.xunit0.drain on a schematic, xrf.xbank.xunit0_drain once extracted), a
    port under the net it is wired to above, and ground as 0. Every block must be
    instantiated and hold at least one MOS.
    """
    library = subcircuits(text)
    blocks = [block.lower() for block in blocks]
    devices = []
    seen = set()

    def walk(path, model, nodes, block, depth):
        if depth > 20:
            raise SimulationError(f"subcircuit {model} instantiates itself")
        ports, body = library[model]
        if len(ports) != len(nodes):
            raise SimulationError(f"{path} wires {len(nodes)} nodes to {model}'s {len(ports)} ports")
        wiring = dict(zip(ports, nodes))

        def node(local):
            if local in wiring:
                return wiring[local]
            if local in GROUND:
                return "0"
            return f"{path}.{local}"

        for line in body:
            if not line.startswith("x"):
                continue
            name, inner, child = instance(line)
            inner = [node(local) for local in inner]
            child_block = block or (child if child in blocks else "")
            if child in blocks:
                seen.add(child)
            if child in MOS_KINDS:
                if len(inner) != 4:
                    raise SimulationError(f"{path}.{name} has {len(inner)} terminals, not 4")
                if block:
                    devices.append(Device(f"{path}.{name}", child, MOS_KINDS[child], block, *inner))
            elif child in library:
                walk(f"{path}.{name}", child, inner, child_block, depth + 1)
            elif child not in KIT_PASSIVES:
                raise SimulationError(f"{path}.{name} instantiates {child}, which is neither defined nor a kit device")

    name, nodes, model = instance(top_line)
    if model not in library:
        raise SimulationError(f"the netlist has no subcircuit {model}")
    walk(name, model, [word if word not in GROUND else "0" for word in nodes], model if model in blocks else "", 0)
    for block in blocks:
        if block not in seen and block != model:
            raise SimulationError(f"no instance of {block} under {name}")
        if not any(device.block == block for device in devices):
            raise SimulationError(f"block {block} has no MOS in the simulated netlist")
    return devices


def net_probe(text, subckt, net, parent):
    """Saved name of a schematic net (x1/n for a net inside instance x1) in the netlist simulated.

    On a schematic the instance is still there and the name is parent.x1.n; once the block
    is drawn and extracted flat the net is x1_n. The net must be wired to a device either way.
    """
    library = subcircuits(text)
    if subckt not in library:
        raise SimulationError(f"the netlist has no subcircuit {subckt}")
    ports, body = library[subckt]
    head, _, rest = net.lower().partition("/")
    if rest:
        for line in body:
            if line.startswith("x"):
                name, _, child = instance(line)
                if name == head and child in library:
                    return net_probe(text, child, rest, f"{parent}.{head}")
    flat = net.lower().replace("/", "_")
    if flat in ports:
        raise SimulationError(f"{net} is a port of {subckt}, not an inner net")
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xmcrl" and flat in words[1:]:
            return f"{parent}.{flat}"
    raise SimulationError(f"subcircuit {subckt} has no net {flat}")
