"""Our extracted netlist of a drawn block: Magic's single fingers merged back into the drawn RF cells."""

import importlib
import re
import sys
from collections import defaultdict
from pathlib import Path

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
        lines.append(
            f"{device.name}{chr(ord('a') + index)} {device.drain} {device.gate} {device.source} {device.body} "
            f"{model} w={show(width, 'u')} l={length} ng={device.fingers} "
            f"ad={show(area[device.drain] / device.cells, 'p')} as={show(area[device.source] / device.cells, 'p')} "
            f"pd={show(perimeter[device.drain] / device.cells, 'u')} ps={show(perimeter[device.source] / device.cells, 'u')} "
            f"{rest + ' ' if rest else ''}rfmode=1")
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


def cell_name(text):
    match = re.search(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise MergeError("no .subckt in the netlist")
    return match.group(1)


def main(arguments):
    if len(arguments) != 2:
        raise MergeError("usage: python3 -m layout.merge MAGIC_NETLIST OUTPUT")
    source, target = map(Path, arguments)
    if not source.is_file():
        raise MergeError(f"{source}: no such netlist")
    text = source.read_text()
    name = cell_name(text)
    try:
        module = importlib.import_module(f"layout.{name}")
    except ImportError:
        raise MergeError(f"{name}: no layout module layout/{name}.py") from None
    devices = getattr(module, "RF_DEVICES", None)
    if not devices:
        raise MergeError(f"layout/{name}.py declares no RF_DEVICES")
    merged = merge(text, devices).replace(f"{name}, extracted by Magic", f"{name}, extracted by Magic, RF fingers merged")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    count = sum(1 for line in merged.splitlines() if finger(line, 0))
    print(f"{target}: {count} MOS devices from {sum(device.cells * device.fingers for device in devices)} fingers")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MergeError as error:
        print(f"merge: {error}", file=sys.stderr)
        sys.exit(1)
