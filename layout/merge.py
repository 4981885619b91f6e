"""Our extracted netlist of a drawn block: Magic's single fingers merged back into the drawn devices."""

import importlib
import re
import sys
from collections import defaultdict
from pathlib import Path

from .isolbox import Isolbox, IsolboxError, capacitor_lines, check_drawn, drawn_sizes

MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)
SUMMED = ("as", "ad", "ps", "pd")


class MergeError(RuntimeError):
    """A netlist that cannot be merged as drawn."""


def value(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MergeError(f"{where}: cannot read the number '{text}'")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def show(number, unit):
    return f"{number / SCALE[unit]:.6g}{unit}"


def logical_lines(text):
    """Lines with '+' continuations joined, in order."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def finger(line, number):
    """(name, nets, model, parameters) of a MOS line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if not plain or not MOS_MODEL.fullmatch(plain[-1]):
        return None
    if len(plain) != 5:
        raise MergeError(f"line {number}: a MOS needs four nets and a model: '{line}'")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            if not text:
                raise MergeError(f"line {number}: '{word}' has no value")
            parameters[key.lower()] = text
    for key in ("w", "l", *SUMMED):
        if key not in parameters:
            raise MergeError(f"line {number}: {words[0]} has no {key}")
    return words[0], plain[:4], plain[4], parameters


def owner(nets, devices):
    drain, gate, source, body = nets
    for device in devices:
        if (gate, body) == (device.gate, device.body) and {drain, source} == {device.drain, device.source}:
            return device
    return None


def merged_lines(device, fingers):
    """The device's cells as lines, each with its share of the fingers' sizes and junctions."""
    count = len(fingers)
    expected = device.cells * device.fingers
    if count % device.cells:
        raise MergeError(f"{device.name}: {count} fingers on {device.gate}/{device.drain}/{device.source}/{device.body} "
                         f"do not divide into {device.cells} cells")
    if count != expected:
        raise MergeError(f"{device.name}: {count} fingers found where the layout draws {expected} "
                         f"({device.cells} cells of {device.fingers}); a finger is missing or extra")

    models = {model for _, _, model, _ in fingers}
    if len(models) != 1:
        raise MergeError(f"{device.name}: fingers of different models {sorted(models)}")
    shared = {}
    for name, _, _, parameters in fingers:
        if int(value(parameters.get("ng", "1"), name)) != 1:
            raise MergeError(f"{name}: a finger with ng={parameters['ng']}, where Magic writes single fingers")
        for key, text in parameters.items():
            if key in SUMMED or key == "ng":
                continue
            known = shared.setdefault(key, text)
            if key in ("w", "l") and abs(value(known, name) / value(text, name) - 1) > 1e-6 or \
                    key not in ("w", "l") and known != text:
                raise MergeError(f"{device.name}: fingers differ in {key} ({known} and {text})")

    # Junctions go by net, whichever way round Magic wrote each finger.
    area, perimeter = defaultdict(float), defaultdict(float)
    for name, nets, _, parameters in fingers:
        drain, _, source, _ = nets
        area[drain] += value(parameters["ad"], name)
        area[source] += value(parameters["as"], name)
        perimeter[drain] += value(parameters["pd"], name)
        perimeter[source] += value(parameters["ps"], name)

    model = fingers[0][2]
    width = value(shared.pop("w"), device.name) * device.fingers
    length = shared.pop("l")
    shared.pop("rfmode", None)
    rest = " ".join(f"{key}={text}" for key, text in shared.items())
    lines = []
    for index in range(device.cells):
        suffix = chr(ord('a') + index) if device.cells > 1 else ""
        lines.append(
            f"{device.name}{suffix} {device.drain} {device.gate} {device.source} {device.body} "
            f"{model} w={show(width, 'u')} l={length} ng={device.fingers} "
            f"ad={show(area[device.drain] / device.cells, 'p')} as={show(area[device.source] / device.cells, 'p')} "
            f"pd={show(perimeter[device.drain] / device.cells, 'u')} ps={show(perimeter[device.source] / device.cells, 'u')} "
            f"{rest}{' rfmode=1' if device.rfmode else ''}".rstrip())
    return lines


def merge(text, devices):
    """The netlist text with each RF device's fingers merged into its drawn cells.

    Magic writes an RF transistor finger by finger, and the kit's RF model then counts its
    gate resistance once a finger. Magic's netlist holds no positions, so the fingers that
    share gate, drain, source and body nets go into as many equal cells as the layout draws
    on those nets. Every other line is kept as Magic wrote it.
    """
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("the .subckt has no .ends")

    # Each device's cells take the place of its first finger.
    groups, kept = defaultdict(list), []
    for number, line in enumerate(lines, 1):
        found = finger(line, number)
        device = owner(found[1], devices) if found else None
        if device is None:
            kept.append(line)
            continue
        if device.name not in groups:
            kept.append(device)
        groups[device.name].append(found)

    out = []
    for item in kept:
        out += [item] if isinstance(item, str) else merged_lines(item, groups[item.name])
    missing = [device.name for device in devices if device.name not in groups]
    if missing:
        raise MergeError(f"no finger of {', '.join(missing)} in the netlist")
    return "\n".join(out) + "\n"


def merge_parallel(text, keep=()):
    """The netlist text with the fingers of each plain device merged into one device.

    Fingers that share model, width, length and all four nets are one device with ng
    fingers, which the kit's model evaluates once instead of once a finger. A finger whose
    four nets are one node is a shorted dummy and is dropped, as LVS drops it, RF or not.
    Devices named in keep (the RF cells that merge() wrote) and every other line are kept
    as written, and the merged device takes its first finger's place.
    """
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("the .subckt has no .ends")

    groups, kept = defaultdict(list), []
    for number, line in enumerate(lines, 1):
        found = finger(line, number)
        if found is None:
            kept.append(line)
            continue
        name, (drain, gate, source, body), model, parameters = found
        if name in keep:
            kept.append(line)
            continue
        if len({drain, gate, source, body}) == 1:
            continue
        if "rfmode" in parameters:
            raise MergeError(f"{name}: an RF finger, which goes into its drawn cell instead")
        if int(value(parameters.get("ng", "1"), name)) != 1:
            raise MergeError(f"{name}: a finger with ng={parameters['ng']}, where Magic writes single fingers")
        width, length = value(parameters["w"], name), value(parameters["l"], name)
        key = (model.lower(), gate, body, *sorted((drain, source)), round(width * 1e9), round(length * 1e9))
        if key not in groups:
            kept.append(key)
        groups[key].append(found)

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        fingers = groups[item]
        name, (drain, gate, source, body), model, first = fingers[0]
        if len({drain, gate, source, body}) == 1:
            continue
        others = {key: text for key, text in first.items() if key not in (*SUMMED, "w", "ng")}
        for other_name, _, _, parameters in fingers[1:]:
            rest = {key: text for key, text in parameters.items() if key not in (*SUMMED, "w", "ng")}
            if rest != others:
                raise MergeError(f"{name} and {other_name}: fingers on the same nets differ in {sorted(set(rest.items()) ^ set(others.items()))}")
        area, perimeter = defaultdict(float), defaultdict(float)
        for finger_name, nets, _, parameters in fingers:
            area[nets[0]] += value(parameters["ad"], finger_name)
            area[nets[2]] += value(parameters["as"], finger_name)
            perimeter[nets[0]] += value(parameters["pd"], finger_name)
            perimeter[nets[2]] += value(parameters["ps"], finger_name)
        width = value(first["w"], name) * len(fingers)
        rest = " ".join(f"{key}={text}" for key, text in others.items() if key != "l")
        out.append(f"{name} {drain} {gate} {source} {body} {model} w={show(width, 'u')} l={first['l']} ng={len(fingers)} "
                   f"ad={show(area[drain], 'p')} as={show(area[source], 'p')} pd={show(perimeter[drain], 'u')} "
                   f"ps={show(perimeter[source], 'u')}{' ' + rest if rest else ''}")
    return "\n".join(out) + "\n"


RESISTOR_MODEL = re.compile(r"r(ppd|high|sil)", re.IGNORECASE)


def resistor(line, number):
    """(name, end nets, bulk, model, parameters) of a kit resistor line, or None."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if not plain or not RESISTOR_MODEL.fullmatch(plain[-1]):
        return None
    if len(plain) != 4:
        raise MergeError(f"line {number}: a resistor needs two ends, a bulk and a model: '{line}'")
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"line {number}: {words[0]} has no {key}")
    return words[0], plain[:2], plain[2], plain[3], parameters


def merge_series(text):
    """The netlist text with each chain of resistor segments joined into one resistor.

    A net that only two segments of one model, width and bulk share, with nothing else on it
    but wiring capacitors, is inside a chain. The chain becomes one resistor of the segments'
    summed length between its two outer nets, as LVS counts it, and the wiring capacitance of
    each inner net moves to the nearer end. The kit evaluates every segment with internal nodes
    of its own, and a chain of them left the comparator's operating point unsolved at slow_hot.
    """
    lines = logical_lines(text)
    ports = set()
    users = defaultdict(list)
    segments = {}
    for number, line in enumerate(lines, 1):
        words = [word for word in line.split() if "=" not in word]
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports.update(words[2:])
            continue
        found = resistor(line, number)
        if found:
            segments[number] = found
            for net in found[1]:
                users[net].append(("end", number))
            users[found[2]].append(("other", number))
        elif words[0][0] in "Cc" and len(words) >= 3:
            for net in words[1:3]:
                users[net].append(("wire", number))
        elif words[0][0] in "XxMmRrLlDd":
            for net in words[1:]:
                users[net].append(("other", number))

    def kind(number):
        name, _, bulk, model, parameters = segments[number]
        return model.lower(), bulk, parameters["w"]

    inner = {}
    for net, uses in users.items():
        ends = [number for use, number in uses if use == "end"]
        if net in ports or len(ends) != 2 or any(use == "other" for use, _ in uses):
            continue
        if ends[0] != ends[1] and kind(ends[0]) == kind(ends[1]):
            inner[net] = ends

    # walk each chain from an outer end
    chains, seen = [], set()
    for number, (name, ends, bulk, model, parameters) in segments.items():
        if number in seen or all(net in inner for net in ends):
            continue
        outer = ends[0] if ends[0] not in inner else ends[1]
        chain, nets, current = [number], [outer], number
        net = ends[1] if outer == ends[0] else ends[0]
        seen.add(number)
        while net in inner:
            nets.append(net)
            current = next(other for other in inner[net] if other != current)
            chain.append(current)
            seen.add(current)
            far = segments[current][1]
            net = far[1] if far[0] == net else far[0]
        nets.append(net)
        if len(chain) > 1:
            chains.append((chain, nets))

    drop, moved, added = set(), {}, {}
    for chain, nets in chains:
        name, _, bulk, model, parameters = segments[chain[0]]
        length = sum(value(segments[number][4]["l"], segments[number][0]) for number in chain)
        rest = " ".join(f"{key}={text}" for key, text in parameters.items() if key not in ("w", "l"))
        added[chain[0]] = (f"{name} {nets[0]} {nets[-1]} {bulk} {model} l={show(length, 'u')} w={parameters['w']}"
                           f"{' ' + rest if rest else ''}")
        drop.update(chain[1:])
        for index, net in enumerate(nets[1:-1], 1):
            moved[net] = nets[0] if index <= (len(nets) - 1) / 2 else nets[-1]

    out = []
    for number, line in enumerate(lines, 1):
        if number in drop:
            continue
        if number in added:
            out.append(added[number])
            continue
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4 and (words[1] in moved or words[2] in moved):
            a, b = moved.get(words[1], words[1]), moved.get(words[2], words[2])
            if a == b:
                continue
            out.append(" ".join([words[0], a, b] + words[3:]))
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def add_isolboxes(text, block, boxes, **options):
    """The netlist text with each isolbox's two junction capacitors ahead of .ends.

    Magic writes no device for an isolbox, and signoff refuses the kit's own isolbox in
    the schematic and in our extracted netlist alike, so its junctions go in as plain
    capacitors at the kit's model value, sized from the declaration and biased as the
    block runs. Each net must already be in the netlist, or the declaration is wrong.
    """
    if not isinstance(boxes, tuple) or not all(isinstance(box, Isolbox) for box in boxes):
        raise MergeError(f"layout/{block}.py: ISOLBOXES must be a tuple of Isolbox")
    if not boxes:
        return text
    names = [box.name for box in boxes]
    if len(set(names)) != len(names):
        raise MergeError(f"layout/{block}.py: two isolboxes share a name")
    lines = logical_lines(text)
    nets = set()
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0].lower() in "xcrmdl":
            nets.update(words[1:])
        elif words and words[0].lower() == ".subckt":
            nets.update(words[2:])
    for box in boxes:
        missing = [net for net in (box.pwell, box.nwell, box.substrate) if net not in nets]
        if missing:
            raise MergeError(f"isolbox {box.name}: no net {', '.join(missing)} in {block}'s netlist")
    try:
        added = capacitor_lines(block, boxes, **options)
    except IsolboxError as error:
        raise MergeError(f"isolbox: {error}") from None
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise MergeError(f"{len(ends)} .ends lines where one was expected")
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def cell_name(text):
    match = re.search(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise MergeError("no .subckt in the netlist")
    return match.group(1)


def main(arguments):
    if len(arguments) != 3:
        raise MergeError("usage: python3 -m layout.merge MAGIC_NETLIST OUTPUT GDS")
    source, target, layout = map(Path, arguments)
    if not source.is_file():
        raise MergeError(f"{source}: no such netlist")
    text = source.read_text()
    name = cell_name(text)
    try:
        module = importlib.import_module(f"layout.{name}")
    except ImportError:
        raise MergeError(f"{name}: no layout module layout/{name}.py") from None
    devices = getattr(module, "RF_DEVICES", None)
    if devices and getattr(module, "MERGE_PARALLEL", False):
        cells = merge(text, devices)
        drawn = tuple(device.name for device in devices)
        names = {line.split()[0] for line in cells.splitlines() if line.split() and line.split()[0].startswith(drawn)}
        merged = merge_parallel(cells, keep=names).replace(
            f"{name}, extracted by Magic", f"{name}, extracted by Magic, RF fingers and plain fingers merged")
    elif devices:
        merged = merge(text, devices).replace(f"{name}, extracted by Magic", f"{name}, extracted by Magic, RF fingers merged")
    elif getattr(module, "MERGE_PARALLEL", False):
        merged = merge_parallel(text).replace(f"{name}, extracted by Magic", f"{name}, extracted by Magic, fingers merged")
        if getattr(module, "MERGE_SERIES", False):
            merged = merge_series(merged).replace("fingers merged", "fingers and resistor segments merged")
    else:
        raise MergeError(f"layout/{name}.py declares neither RF_DEVICES nor MERGE_PARALLEL")
    # Every isolbox in the layout must be declared, at its drawn size.
    boxes = getattr(module, "ISOLBOXES", ())
    try:
        check_drawn(boxes, drawn_sizes(layout, name), f"{layout}")
    except IsolboxError as error:
        raise MergeError(str(error)) from None
    merged = add_isolboxes(merged, name, boxes)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    count = sum(1 for line in merged.splitlines() if finger(line, 0))
    fingers = sum(1 for number, line in enumerate(logical_lines(text), 1) if finger(line, number))
    print(f"{target}: {count} MOS devices from {fingers} fingers")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MergeError as error:
        print(f"merge: {error}", file=sys.stderr)
        sys.exit(1)
