"""Probe names inside the bank that follow the netlist a bench is given."""

import re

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
