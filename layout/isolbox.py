"""The kit's isolbox junctions as plain capacitors, for the extracted netlist of a drawn block."""

import importlib
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

BIAS_TABLE = Path(__file__).with_name("isolbox_bias.toml")
DIODES = "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"

# the isolbox's own geometry, as its subcircuit in the kit's diodes.lib computes it
RING = 1.05

# The kit's isolbox PCell marks its outline with Recog.diode over an nBuLay.
RECOGNITION = (99, 31)
BURIED_LAYER = (32, 0)
SIZE_TOLERANCE = 0.01

# ngspice's diode temperature model (diotemp.c)
REFTEMP = 300.15
KELVIN = 273.15
BOLTZMANN = 1.38064852e-23
CHARGE = 1.6021766208e-19


class IsolboxError(RuntimeError):
    """An isolbox that cannot be turned into junction capacitors."""


@dataclass(frozen=True)
class Isolbox:
    """One drawn isolbox: its outer size as the kit's PCell takes it (um) and the nets of its three regions."""

    name: str
    length: float
    width: float
    pwell: str
    nwell: str
    substrate: str

    def __post_init__(self):
        for side in (self.length, self.width):
            if not side > 2 * RING:
                raise IsolboxError(f"{self.name}: a side of {side} um leaves no p-well inside the {RING} um ring")
        if len({self.pwell, self.nwell, self.substrate}) != 3:
            raise IsolboxError(f"{self.name}: p-well, NWell and substrate must be three different nets")

    @property
    def pwell_area(self):
        return (self.width - 2 * RING) * (self.length - 2 * RING)

    @property
    def pwell_perimeter(self):
        return 2 * (self.width + self.length) - 8 * RING

    @property
    def outer_area(self):
        return self.width * self.length

    @property
    def outer_perimeter(self):
        return 2 * (self.width + self.length)


@dataclass(frozen=True)
class Junction:
    """Depletion parameters of one diode model of the kit, at its nominal temperature."""

    cj: float = 0.0
    mj: float = 0.5
    vj: float = 1.0
    cjsw: float = 0.0
    mjsw: float = 0.33
    php: float = 1.0
    tnom: float = 27.0


# kit model names and the keys read from each
PWELL_MODEL = ("dpwdnw", "dincaparea_mod")
SUBSTRATE_MODELS = (("ddnwpsub", "doutcaparea_mod"), ("ddnwpsub", "doutcapcorner_mod"))
SUBSTRATE_CORNER_PERIMETER = 14.4
PWELL_PERIMETER_LESS = 3.0
KEYS = {"cj": "cj", "cj0": "cj", "m": "mj", "mj": "mj", "vj": "vj", "pb": "vj",
        "cjsw": "cjsw", "mjsw": "mjsw", "php": "php", "tnom": "tnom"}


def _expression(text, where):
    """A model parameter's value with the isolbox's default xd = 0, so xds = 0."""
    text = text.strip().strip("'\"")
    names = {"xds": 0.0, "sqrt": math.sqrt, "ln": math.log, "exp": math.exp}
    words = re.sub(r"(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", "0", text)
    if set(re.findall(r"[A-Za-z_]\w*", words)) - set(names) or not re.fullmatch(r"[\w.+\-*/() ]*", words):
        raise IsolboxError(f"{where}: cannot read '{text}'")
    try:
        return float(eval(text, {"__builtins__": {}}, names))  # noqa: S307 - numbers, operators and the names above
    except (SyntaxError, ZeroDivisionError, TypeError, ValueError) as error:
        raise IsolboxError(f"{where}: cannot read '{text}' ({error})") from None


def read_models(text):
    """Depletion parameters of every diode model, keyed by (subcircuit, model), from diodes.lib's text."""
    models, subcircuit, current = {}, None, None
    for raw in text.splitlines():
        line = raw.split("*", 1)[0].strip() if not raw.lstrip().startswith("+") else raw.strip()
        if not line:
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            subcircuit, current = words[1].lower(), None
        elif keyword == ".ends":
            subcircuit, current = None, None
        elif keyword == ".model" and len(words) >= 3 and words[2].lower() == "d":
            current = (subcircuit, words[1].lower())
            models[current] = {}
            line = " ".join(words[3:])
        elif keyword.startswith("+") and current:
            line = line[1:]
        else:
            current = None
            continue
        for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line):
            models[current][key.lower()] = value
    return models


def junction(models, subcircuit, model):
    where = f"{subcircuit}/{model}"
    if (subcircuit, model) not in models:
        raise IsolboxError(f"the kit's diodes.lib has no model {where}")
    parameters = models[(subcircuit, model)]
    if _expression(parameters.get("tlevc", "0"), where) != 0:
        raise IsolboxError(f"{where}: tlevc is not 0, whose temperature law this module follows")
    values = {}
    for key, text in parameters.items():
        if key in KEYS and KEYS[key] not in values:
            values[KEYS[key]] = _expression(text, where)
    if "cj" not in values and "cjsw" not in values:
        raise IsolboxError(f"{where}: no junction capacitance in the model")
    return Junction(**values)


def kit_models(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise IsolboxError("PDK_ROOT is not set, so the kit's diodes.lib cannot be read")
    path = Path(root) / DIODES
    if not path.is_file():
        raise IsolboxError(f"{path}: the kit's diode models are missing")
    models = read_models(path.read_text(errors="replace"))
    return {"pwell": junction(models, *PWELL_MODEL),
            "substrate": [junction(models, *pair) for pair in SUBSTRATE_MODELS]}


def _potential_factor(kelvin):
    vt = BOLTZMANN * kelvin / CHARGE
    gap = 1.16 - 7.02e-4 * kelvin * kelvin / (kelvin + 1108)
    arg = -gap / (2 * BOLTZMANN * kelvin) + 1.1150877 / (BOLTZMANN * 2 * REFTEMP)
    return -2 * vt * (1.5 * math.log(kelvin / REFTEMP) + CHARGE * arg)


def _at_temperature(zero_bias, potential, grading, temp_c, tnom_c):
    """Zero-bias capacitance and built-in potential at temp_c, as ngspice's tlevc = 0 gives them."""
    nominal, kelvin = tnom_c + KELVIN, temp_c + KELVIN
    old = (potential - _potential_factor(nominal)) / (nominal / REFTEMP)
    drift = (potential - old) / old
    zero_bias /= 1 + grading * (400e-6 * (nominal - REFTEMP) - drift)
    hot = _potential_factor(kelvin) + kelvin / REFTEMP * old
    zero_bias *= 1 + grading * (400e-6 * (kelvin - REFTEMP) - (hot - old) / old)
    return zero_bias, hot


def depletion(model, area, perimeter, reverse_v, temp_c):
    """Small-signal capacitance (F) of a junction of area (um2) and perimeter (um) under a reverse bias."""
    if reverse_v < 0:
        raise IsolboxError(f"the junction is forward biased by {-reverse_v:.3f} V")
    total = 0.0
    for zero_bias, potential, grading, size in ((model.cj, model.vj, model.mj, area),
                                               (model.cjsw, model.php, model.mjsw, perimeter)):
        if zero_bias and size:
            capacitance, built_in = _at_temperature(zero_bias, potential, grading, temp_c, model.tnom)
            total += size * capacitance * (1 + reverse_v / built_in) ** -grading
    return total


def capacitances(box, models, pwell_reverse_v, substrate_reverse_v, temp_c):
    """(p-well to NWell, NWell to substrate) capacitance in F of one isolbox at one bias and temperature."""
    pwell = depletion(models["pwell"], box.pwell_area, box.pwell_perimeter - PWELL_PERIMETER_LESS,
                      pwell_reverse_v, temp_c)
    area_model, corner_model = models["substrate"]
    substrate = depletion(area_model, box.outer_area, box.outer_perimeter, substrate_reverse_v, temp_c) + \
        depletion(corner_model, 0.0, SUBSTRATE_CORNER_PERIMETER, substrate_reverse_v, temp_c)
    return pwell, substrate


def drawn_sizes(gds_path, cell_name):
    """(length, width) in um of every isolbox drawn in a cell: each Recog.diode box that holds an nBuLay."""
    import gdstk

    path = Path(gds_path)
    if not path.is_file():
        raise IsolboxError(f"{path}: no layout")
    library = gdstk.read_gds(str(path))
    cells = [cell for cell in library.cells if cell.name == cell_name]
    if len(cells) != 1:
        raise IsolboxError(f"{path}: no cell {cell_name}")
    top = cells[0].copy(f"{cell_name}_flat").flatten()
    boxes = {layer: [polygon.bounding_box() for polygon in top.polygons if (polygon.layer, polygon.datatype) == layer]
             for layer in (RECOGNITION, BURIED_LAYER)}
    sizes = []
    for (x1, y1), (x2, y2) in boxes[RECOGNITION]:
        inside = [box for box in boxes[BURIED_LAYER]
                  if box[0][0] >= x1 and box[0][1] >= y1 and box[1][0] <= x2 and box[1][1] <= y2]
        if inside:
            sizes.append((round(x2 - x1, 4), round(y2 - y1, 4)))
    return sizes


def check_drawn(boxes, sizes, where):
    """Each drawn isolbox matches one declaration in size, either way round, and none is left over."""
    left = list(boxes)
    for length, width in sizes:
        match = [box for box in left
                 if abs(box.length - length) <= SIZE_TOLERANCE and abs(box.width - width) <= SIZE_TOLERANCE
                 or abs(box.length - width) <= SIZE_TOLERANCE and abs(box.width - length) <= SIZE_TOLERANCE]
        if not match:
            declared = ", ".join(f"{box.name} {box.length:g} x {box.width:g}" for box in left) or "none"
            raise IsolboxError(f"{where} draws an isolbox of {length:g} x {width:g} um, and the declarations left are {declared}")
        left.remove(match[0])
    if left:
        raise IsolboxError(f"{where} declares {', '.join(box.name for box in left)}, which it does not draw")


def read_bias(block, path=BIAS_TABLE):
    """Operating points of one block's isolbox nets, corner by corner: temp and a voltage for each net."""
    path = Path(path)
    if not path.is_file():
        raise IsolboxError(f"{path}: no bias table")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise IsolboxError(f"{path}: {error}") from None
    corners = table.get(block)
    if not corners:
        raise IsolboxError(f"{path}: no operating point for {block}")
    return corners


def worst_case(box, models, corners):
    """Largest p-well and substrate capacitance over the corners, each with the corner that sets it."""
    worst = {"pwell": (0.0, None), "substrate": (0.0, None)}
    for corner, point in corners.items():
        missing = [key for key in ("temp", box.pwell, box.nwell, box.substrate) if key not in point]
        if missing:
            raise IsolboxError(f"{box.name} at {corner}: the bias table gives no {', '.join(missing)}")
        pwell, substrate = capacitances(box, models, point[box.nwell] - point[box.pwell],
                                        point[box.nwell] - point[box.substrate], point["temp"])
        if pwell > worst["pwell"][0]:
            worst["pwell"] = (pwell, corner)
        if substrate > worst["substrate"][0]:
            worst["substrate"] = (substrate, corner)
    return worst


def capacitor_lines(block, boxes, bias_path=BIAS_TABLE, models=None):
    """Two capacitors for each isolbox, rounded up to the next femtofarad, with a comment line."""
    models = models or kit_models()
    corners = read_bias(block, bias_path)
    lines = []
    for box in boxes:
        worst = worst_case(box, models, corners)
        pwell, pwell_corner = worst["pwell"]
        substrate, substrate_corner = worst["substrate"]
        lines += [f"* isolbox {box.name}, {box.length:g} x {box.width:g} um: the kit's junctions at the operating point, "
                  f"p-well largest at {pwell_corner}, substrate at {substrate_corner}",
                  f"Cisolbox_{box.name}_pwell {box.pwell} {box.nwell} {math.ceil(pwell * 1e15 - 1e-6)}f",
                  f"Cisolbox_{box.name}_substrate {box.nwell} {box.substrate} {math.ceil(substrate * 1e15 - 1e-6)}f"]
    return lines


def measured_bias(config, block, boxes, corners, schematic=False):
    """Each corner's temperature and isolbox net levels, as the block's isolbox bench prints them."""
    limits = tomllib.loads(Path(config).read_text())
    include = limits.get("include")
    if include:
        limits = tomllib.loads(Path(include).read_text())
    temperatures = {corner["name"]: corner["temp"] for corner in limits.get("corner", [])}
    table = {}
    for corner in corners:
        if corner not in temperatures:
            raise IsolboxError(f"{config}: no corner {corner}")
        command = ["signoff", "sim", str(config), "isolbox", "--corner", corner] + (["--schematic"] if schematic else [])
        result = subprocess.run(command, capture_output=True, text=True)
        figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", result.stdout))
        point = {"temp": temperatures[corner]}
        for box in boxes:
            for net, suffix in ((box.pwell, "pwell_v"), (box.nwell, "nwell_v"), (box.substrate, "substrate_v")):
                key = f"{box.name.lower()}_{suffix}"
                if key not in figures:
                    raise IsolboxError(f"{' '.join(command)} printed no {key}:\n{result.stdout}{result.stderr}")
                point[net] = float(figures[key])
        table[corner] = point
    return table


def main(arguments):
    """python3 -m layout.isolbox BLOCK [--schematic]: rewrites the block's rows of the bias table.

    The extracted netlist needs the table to be merged, so a block's first rows come from
    its schematic, whose levels differ from the extracted ones by far less than the merge's
    rounding to the next femtofarad. Rerun on the extracted block once it merges.
    """
    if not arguments or arguments[0].startswith("-"):
        raise IsolboxError("usage: python3 -m layout.isolbox BLOCK [--schematic]")
    block = arguments[0]
    boxes = importlib.import_module(f"layout.{block}").ISOLBOXES
    config = Path(f"signoff/{block}.toml")
    limits = tomllib.loads(Path(tomllib.loads(config.read_text())["include"]).read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    measured = measured_bias(config, block, boxes, corners, schematic="--schematic" in arguments)
    table = tomllib.loads(BIAS_TABLE.read_text()) if BIAS_TABLE.is_file() else {}
    table[block] = measured
    lines = ["# Operating points of the isolbox nets of each drawn block, written by python3 -m layout.isolbox BLOCK",
             "# from the block's isolbox bench. The merge sizes the junction capacitors at these levels."]
    for name in sorted(table):
        for corner, point in table[name].items():
            lines += ["", f"[{name}.{corner}]"] + [f"{key} = {value:.6g}" if key != "temp" else f"temp = {value:g}"
                                                  for key, value in point.items()]
    BIAS_TABLE.write_text("\n".join(lines) + "\n")
    print(f"{BIAS_TABLE}: {block} at {', '.join(corners)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except IsolboxError as error:
        print(f"isolbox: {error}", file=sys.stderr)
        sys.exit(1)
