"""sample_comparator layout: one array of unit MIMs, analog rows beside it, the logic behind a tie wall."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .pcells import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, TOPVIA1, VIA1,
                     VIA2, VIA3, VIA4, device, label)

# Each row has a gate channel below it and a source and drain channel above it. Every
# terminal rises (or falls) on Metal2 to its net's Metal3 track in that channel, and a
# net found in more than one channel is joined by a Metal4 column near its terminals.
# Our extracted netlist merges the split pairs' fingers and drops the shorted dummies
# (layout/merge.py), because the calibrate transient evaluates every MOS at each 8 ps step.
# It also joins each resistor's segments, whose chains left the operating point unsolved.
MERGE_PARALLEL = True
MERGE_SERIES = True

DEVICE_GAP = 0.7
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.26
STUB_WIDTH = 0.26
VIA = 0.19
COLUMN_PITCH = 0.5
ROW_START = 0.0
ROW_MARGIN = 1.6
CHANNEL_GAP = 0.8
GATE_CONTACT_Y = -0.47
TAP_GAP = 0.6
WELL_TAP_GAP = 0.9

# Unit MIM of the hold, trim, coupling and delay capacitors, 2.5 um square on a 4.4 um pitch
UNIT_SIDE = 2.5
UNIT_PITCH = 4.4
UNIT_COLUMNS = 10
PLATE_OVERHANG = 0.6
TOP_PLATE = (-0.01, UNIT_SIDE + 0.01)

# Groups of the array from the bottom: (rows, columns, top plate, bottom plate). An empty row
# on each side of the coupling pair gives both halves the same neighbours and keeps the
# delay node's swing off them.
MIM_GROUPS = (
    ("hold", range(0, 5), range(UNIT_COLUMNS), "hold", "det"),
    ("trim", range(5, 6), range(UNIT_COLUMNS - 1, UNIT_COLUMNS), "hold", "trim"),
    ("couple", range(7, 8), range(UNIT_COLUMNS), "second_in", "first"),
    ("couple_ref", range(8, 9), range(UNIT_COLUMNS), "second_ref_in", "vss"),
    ("delay", range(10, 14), range(UNIT_COLUMNS), "second_delay", "vss"),
)
# The empty rows hold vss shields on Metal5 and TopMetal1.
SHIELD_ROWS = (6, 9)

# Heights above a unit's corner where a bottom plate strap and a top plate's landing pad meet
# their columns, apart so that the two never touch on Metal5
EXIT_LEVEL = (0.0, 1.5)

# Rows from the bottom. A device is (kind, w, l, ng, drain, gate, source); a resistor chain is ("r",
# segments, w, l of each, bottom end, other end). Matched pairs are split in halves, ABBA,
# with a dummy at each end.
ANALOG_N = [
    ("n", 1, 1, 1, "pbias", "nbias", "vss"),
    ("n", 16, 0.5, 2, "first", "hold", "vss"),
    ("n", 1, 0.13, 1, "first", "sample", "hold"),
    ("n", 4, 0.5, 1, "vss", "vss", "vss"),
    ("n", 4, 0.5, 1, "second", "second_in", "vss"),
    ("n", 4, 0.5, 1, "second_ref", "second_ref_in", "vss"),
    ("n", 4, 0.5, 1, "second_ref", "second_ref_in", "vss"),
    ("n", 4, 0.5, 1, "second", "second_in", "vss"),
    ("n", 4, 0.5, 1, "vss", "vss", "vss"),
    ("n", 0.6, 0.13, 1, "second", "second_zero", "second_in"),
    ("n", 0.6, 0.13, 1, "second_ref", "second_zero", "second_ref_in"),
    ("n", 0.5, 0.13, 1, "latch_keep", "latch_better", "vss"),
    ("n", 0.5, 0.13, 1, "latch_better", "latch_keep", "vss"),
    ("n", 0.3, 0.13, 1, "latch_keep", "clk_n", "vss"),
    ("n", 0.3, 0.13, 1, "latch_better", "clk_n", "vss"),
]

ANALOG_P = [
    ("p", 4, 0.13, 1, "vdd_on", "en_n", "vdd"),
    ("p", 2, 1, 1, "pbias", "pbias", "vdd_on"),
    ("p", 8, 1, 1, "first", "pbias", "vdd_on"),
    ("p", 2, 1, 1, "vdd", "vdd", "vdd"),
    ("p", 2, 1, 1, "second", "pbias", "vdd_on"),
    ("p", 2, 1, 1, "second_ref", "pbias", "vdd_on"),
    ("p", 2, 1, 1, "second_ref", "pbias", "vdd_on"),
    ("p", 2, 1, 1, "second", "pbias", "vdd_on"),
    ("p", 2, 1, 1, "vdd", "vdd", "vdd"),
    ("p", 2, 0.13, 1, "tail", "clk_n", "vdd"),
    ("p", 1, 0.3, 1, "vdd", "vdd", "vdd"),
    ("p", 1, 0.3, 1, "mid_keep", "second", "tail"),
    ("p", 1, 0.3, 1, "mid_better", "second_ref", "tail"),
    ("p", 1, 0.3, 1, "mid_better", "second_ref", "tail"),
    ("p", 1, 0.3, 1, "mid_keep", "second", "tail"),
    ("p", 1, 0.3, 1, "vdd", "vdd", "vdd"),
    ("p", 1, 0.13, 1, "latch_keep", "latch_better", "mid_keep"),
    ("p", 1, 0.13, 1, "latch_better", "latch_keep", "mid_better"),
]

# 118 kohm and 50 kohm as 8 and 4 segments of the schematic's length
RESISTORS = [
    ("r", 1, 1, 13, "vss", "trim"),
    ("r", 8, 0.5, 28.25, "second_zero", "trim"),
    ("r", 4, 0.5, 24, "sample_n", "second_delay"),
]

DIGITAL_N = [
    ("n", 0.3, 0.13, 1, "en_n", "en", "vss"),
    ("n", 1, 0.13, 1, "clk_mid", "clk", "vss"),
    ("n", 0.6, 0.13, 1, "better_n", "latch_better", "vss"),
    ("n", 0.6, 0.13, 1, "better", "latch_keep", "vss"),
    ("n", 0.3, 0.13, 1, "better", "better_n", "vss"),
    ("n", 0.3, 0.13, 1, "better_n", "better", "vss"),
    ("n", 0.3, 0.13, 1, "wake", "force", "vss"),
    ("n", 0.3, 0.13, 1, "wake", "wake_n", "vss"),
    ("n", 0.3, 0.13, 1, "wake_n", "en_n", "vss"),
    ("n", 0.3, 0.13, 1, "wake_n", "wake", "vss"),
    ("n", 0.3, 0.13, 1, "sample_n", "force", "vss"),
    ("n", 0.3, 0.13, 1, "sample_n", "wake", "vss"),
    ("n", 0.6, 0.13, 1, "sample_n", "clk_on", "stack1"),
    ("n", 0.6, 0.13, 1, "stack1", "arm", "stack2"),
    ("n", 0.6, 0.13, 1, "stack2", "better", "vss"),
    ("n", 0.3, 0.13, 1, "sample", "sample_n", "vss"),
    ("n", 0.6, 0.13, 1, "second_delay", "sample", "vss"),
    ("n", 0.3, 0.13, 1, "second_zero", "second_delay", "vss"),
    ("n", 0.3, 0.13, 1, "gate_set", "en_n", "vss"),
    ("n", 0.3, 0.13, 1, "gate_set", "gate_on", "vss"),
    ("n", 0.3, 0.13, 1, "gate_set", "clk", "vss"),
    ("n", 0.3, 0.13, 1, "set_b", "en_n", "vss"),
    ("n", 0.3, 0.13, 1, "gate_reset", "gate_off", "vss"),
    ("n", 0.3, 0.13, 1, "gate_reset", "en", "vss"),
    ("n", 0.3, 0.13, 1, "gate_reset", "clk", "vss"),
    ("n", 0.3, 0.13, 1, "reset_b", "gate_off", "vss"),
    ("n", 0.3, 0.13, 1, "gate_on", "gate_reset", "vss"),
    ("n", 0.3, 0.13, 1, "gate_on", "gate_off", "vss"),
    ("n", 0.3, 0.13, 1, "gate_off", "gate_set", "vss"),
    ("n", 0.3, 0.13, 1, "gate_off", "gate_on", "vss"),
    ("n", 1, 0.13, 1, "clk_n", "gate_on", "clk_mid"),
    ("n", 0.3, 0.13, 1, "clk_mid", "gate_off", "vss"),
    ("n", 0.5, 0.13, 1, "clk_on", "clk_n", "vss"),
]

DIGITAL_P = [
    ("p", 0.6, 0.13, 1, "en_n", "en", "vdd"),
    ("p", 1, 0.13, 1, "clk_n", "clk", "vdd"),
    ("p", 0.3, 0.5, 1, "better", "better_n", "vdd"),
    ("p", 0.3, 0.5, 1, "better_n", "better", "vdd"),
    ("p", 0.6, 0.13, 1, "wake_mid", "force", "vdd"),
    ("p", 0.6, 0.13, 1, "wake", "wake_n", "wake_mid"),
    ("p", 0.6, 0.13, 1, "waken_mid", "en_n", "vdd"),
    ("p", 0.6, 0.13, 1, "wake_n", "wake", "waken_mid"),
    ("p", 2, 0.13, 1, "pullup", "force", "vdd"),
    ("p", 2, 0.13, 1, "pullup_wake", "wake", "pullup"),
    ("p", 2, 0.13, 1, "sample_n", "clk_on", "pullup_wake"),
    ("p", 2, 0.13, 1, "sample_n", "arm", "pullup_wake"),
    ("p", 2, 0.13, 1, "sample_n", "better", "pullup_wake"),
    ("p", 0.6, 0.13, 1, "sample", "sample_n", "vdd"),
    ("p", 0.6, 0.13, 1, "second_zero", "second_delay", "vdd_on"),
    ("p", 0.6, 0.13, 1, "set_a", "en_n", "vdd"),
    ("p", 0.6, 0.13, 1, "set_b", "gate_on", "set_a"),
    ("p", 0.6, 0.13, 1, "gate_set", "clk", "set_b"),
    ("p", 0.6, 0.13, 1, "reset_a", "gate_off", "vdd"),
    ("p", 0.6, 0.13, 1, "reset_b", "en", "reset_a"),
    ("p", 0.6, 0.13, 1, "gate_reset", "clk", "reset_b"),
    ("p", 0.6, 0.13, 1, "on_mid", "gate_reset", "vdd"),
    ("p", 0.6, 0.13, 1, "gate_on", "gate_off", "on_mid"),
    ("p", 0.6, 0.13, 1, "off_mid", "gate_set", "vdd"),
    ("p", 0.6, 0.13, 1, "gate_off", "gate_on", "off_mid"),
    ("p", 1, 0.13, 1, "clk_n", "gate_on", "vdd"),
    ("p", 1, 0.13, 1, "clk_on", "clk_n", "vdd"),
]

# The tie wall is a row of its own, between the analog rows and the logic
ROWS = [
    ("resistors", RESISTORS, None),
    ("analog_n", ANALOG_N, "ptap"),
    ("analog_p", ANALOG_P, "ntap"),
    ("wall", [], "ptap"),
    ("digital_n", DIGITAL_N, "ptap"),
    ("digital_p", DIGITAL_P, "ntap"),
]

# High-impedance or matched nets, kept off switching ones by shields and spacing
SENSITIVE = {"hold", "first", "second_in", "second_ref_in", "second", "second_ref", "latch_keep", "latch_better",
             "mid_keep", "mid_better", "tail"}
QUIET = {"vss", "vdd", "vdd_on", "pbias", "nbias"}

PORTS = ("det", "arm", "force", "clk", "en", "better", "nbias", "vdd", "vss")
# Inner nets that calibrate and the sequence bench save, labelled so that a layout fault keeps them
PROBED = ("latch_keep", "latch_better", "clk_n", "hold", "sample")


def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((min(x1, x2), min(y1, y2)), (max(x1, x2), max(y1, y2)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def boxes(part, layer):
    found = []
    for polygon in part.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x1, y1), (x2, y2) = polygon.bounding_box()
            found.append((round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3)))
    return sorted(set(found))


@dataclass
class Stub:
    """A terminal's Metal2 riser: at x, from y (relative to the row) up or down to its net's track."""
    net: str
    x: float
    y: float
    up: bool


@dataclass
class Row:
    name: str
    width: float = 0.0
    height: float = 0.0
    stubs: list = field(default_factory=list)
    drawings: list = field(default_factory=list)
    y: float = 0.0
    gate_tracks: dict = field(default_factory=dict)
    drain_tracks: dict = field(default_factory=dict)


class Parts:
    """Kit PCells, one for each distinct size."""

    def __init__(self):
        self.cells = {}

    def get(self, kind, name, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            part = device(kind, f"sample_comparator_{name}_{len(self.cells)}", **params)
            # A device's own terminal texts would name nets, so only the taps keep theirs.
            if kind not in ("ptap1", "ntap1"):
                for text in list(part.labels):
                    part.remove(text)
            self.cells[key] = part
        return self.cells[key]


def size(value):
    return f"{value:g}u"


def mos(row, parts, x, spec):
    """A kit MOS at x, its gate contacted below the diffusion, its strips contacted at the top."""
    kind, w, l, ng, drain, gate, source = spec
    part = parts.get("nmos" if kind == "n" else "pmos", kind + "mos", w=size(w), l=size(l), ng=ng)
    strips = sorted({(x1 + x2) / 2 for x1, _, x2, _ in boxes(part, METAL1)})
    fingers = sorted({(x1, x2) for x1, _, x2, _ in boxes(part, GATPOLY)})
    activ_right = max(x2 for _, _, x2, _ in boxes(part, (1, 0)))
    row.drawings.append(("place", part, x))

    # gate: fingers down to one poly bar, contact under the first finger
    first = fingers[0]
    centre = (first[0] + first[1]) / 2
    for x1, x2 in fingers:
        row.drawings.append(("rect", GATPOLY, x + x1, GATE_CONTACT_Y - 0.15, x + x2, -0.18))
    row.drawings.append(("rect", GATPOLY, x + min(centre - 0.15, first[0]), GATE_CONTACT_Y - 0.15,
                         x + max(fingers[-1][1], centre + 0.15), GATE_CONTACT_Y + 0.15))
    row.drawings.append(("square", CONT, x + centre, GATE_CONTACT_Y, 0.16))
    row.drawings.append(("square", METAL1, x + centre, GATE_CONTACT_Y, 0.3))
    row.drawings.append(("square", VIA1, x + centre, GATE_CONTACT_Y, VIA))
    row.stubs.append(Stub(gate, x + centre, GATE_CONTACT_Y, up=False))

    # strips: source, drain, source ... from the left
    finger = w / ng
    pad_y = finger - 0.2
    for index, strip in enumerate(strips):
        net = source if index % 2 == 0 else drain
        row.drawings.append(("rect", METAL1, x + strip - 0.145, pad_y - 0.2, x + strip + 0.145, pad_y + 0.2))
        row.drawings.append(("square", VIA1, x + strip, pad_y, VIA))
        row.stubs.append(Stub(net, x + strip, pad_y, up=True))
    return activ_right, finger


def chain(row, parts, x, spec):
    """Resistor segments side by side, joined head to head, ends taken down (and up for an odd count)."""
    _, segments, w, l, low, high = spec
    part = parts.get("rppd", "rppd", w=size(w), l=size(l))
    pitch = w + 1.1
    heads = (-0.28, l + 0.28)
    for index in range(segments):
        row.drawings.append(("place", part, x + index * pitch))
    for index in range(segments - 1):
        y = heads[1] if index % 2 == 0 else heads[0]
        left = x + index * pitch
        row.drawings.append(("rect", METAL1, left + 0.02, y - 0.15, left + pitch + w - 0.02, y + 0.15))
    centre = w / 2
    row.drawings.append(("square", VIA1, x + centre, heads[0], VIA))
    row.stubs.append(Stub(low, x + centre, heads[0], up=False))
    end = x + (segments - 1) * pitch + centre
    end_y = heads[1] if segments % 2 else heads[0]
    row.drawings.append(("square", VIA1, end, end_y, VIA))
    row.stubs.append(Stub(high, end, end_y, up=segments % 2 == 1))
    return (segments - 1) * pitch + w, l + 0.43


def build_row(name, specs, tap, parts):
    row = Row(name)
    x = ROW_START + ROW_MARGIN
    height = 0.0
    for spec in specs:
        if spec[0] == "r":
            width, tall = chain(row, parts, x, spec)
        else:
            width, tall = mos(row, parts, x, spec)
        x += width + DEVICE_GAP + (0.6 if spec[0] == "r" else 0.0)
        height = max(height, tall)
    row.width = x
    row.height = height
    return row


def tap_strip(top, parts, row, kind, right):
    """ptap or ntap along the row above its devices, tied up to vss or vdd at its left end."""
    if kind is None:
        return 0.0
    if kind == "ptap":
        y = row.y + row.height + TAP_GAP
        part = parts.get("ptap1", "ptap", w=size(round(right - ROW_START, 2)), l="0.78u")
        place(top, part, ROW_START, y)
        tall, net = 0.78, "vss"
    else:
        y = row.y + row.height + WELL_TAP_GAP
        part = parts.get("ntap1", "ntap", w=size(round(right - ROW_START, 2)), l="1u")
        place(top, part, ROW_START, y)
        tall, net = 1.0, "vdd"
        rect(top, NWELL, ROW_START - 0.5, row.y - 0.5, right + 0.5, y + tall + 0.5)
    stub_x = ROW_START + 0.6
    square(top, VIA1, stub_x, y + tall / 2, VIA)
    row.stubs.append(Stub(net, stub_x, y + tall / 2 - row.y, up=True))
    return y + tall - row.y - row.height


def place(cell, part, x, y):
    cell.add(gdstk.Reference(part, (x, y)))


def draw_row(top, row):
    for item in row.drawings:
        if item[0] == "place":
            place(top, item[1], item[2], row.y)
        elif item[0] == "rect":
            _, layer, x1, y1, x2, y2 = item
            rect(top, layer, x1, row.y + y1, x2, row.y + y2)
        else:
            _, layer, x, y, side = item
            square(top, layer, x, row.y + y, side)


def channel_nets(stubs):
    """Nets of a channel in order of their leftmost stub, with a vss shield (None) beside each
    sensitive track unless its neighbour there is a quiet net."""
    order = {}
    for stub in sorted(stubs, key=lambda stub: stub.x):
        order.setdefault(stub.net, stub.x)
    slots = []
    for net in order:
        if slots and (net in SENSITIVE or slots[-1] in SENSITIVE) and net not in QUIET and slots[-1] not in QUIET:
            slots.append(None)
        slots.append(net)
    return slots


def column_space(net, other):
    """Columns of a sensitive net keep three pitches from any but a quiet one."""
    if (net in SENSITIVE or other in SENSITIVE) and net not in QUIET and other not in QUIET:
        return 3 * COLUMN_PITCH
    return COLUMN_PITCH


def mim_array(top, parts, left, bottom):
    """Units of every group, plates joined over each group, and the points where each plate leaves."""
    unit = parts.get("cmim", "unit", w=size(UNIT_SIDE), l=size(UNIT_SIDE))
    exits = []
    for name, rows, columns, top_net, bottom_net in MIM_GROUPS:
        for row in rows:
            for column in columns:
                place(top, unit, left + column * UNIT_PITCH, bottom + row * UNIT_PITCH)
        x1 = left + columns[0] * UNIT_PITCH
        x2 = left + columns[-1] * UNIT_PITCH + UNIT_SIDE
        y1 = bottom + rows[0] * UNIT_PITCH
        y2 = bottom + rows[-1] * UNIT_PITCH + UNIT_SIDE
        rect(top, METAL5, x1 - PLATE_OVERHANG, y1 - PLATE_OVERHANG, x2 + PLATE_OVERHANG, y2 + PLATE_OVERHANG)
        rect(top, TOPMETAL1, x1 + TOP_PLATE[0], y1 + TOP_PLATE[0], x2 - UNIT_SIDE + TOP_PLATE[1],
             y2 - UNIT_SIDE + TOP_PLATE[1])
        middle = bottom + rows[len(rows) // 2] * UNIT_PITCH
        if name != "trim":
            exits.append((top_net, "top", x2, middle))
        exits.append((bottom_net, "bottom", x2 + PLATE_OVERHANG, middle))

    # shields in the empty rows, TopMetal1 down onto Metal5
    right = left + (UNIT_COLUMNS - 1) * UNIT_PITCH + UNIT_SIDE
    for row in SHIELD_ROWS:
        y = bottom + row * UNIT_PITCH
        rect(top, METAL5, left - PLATE_OVERHANG, y - 0.7, right + PLATE_OVERHANG, y + UNIT_SIDE + 0.7)
        rect(top, TOPMETAL1, left, y, right, y + UNIT_SIDE)
        for column in range(UNIT_COLUMNS):
            square(top, TOPVIA1, left + column * UNIT_PITCH + UNIT_SIDE / 2, y + UNIT_SIDE / 2, 0.42)
        exits.append(("vss", "bottom", right + PLATE_OVERHANG, y))

    # trim shares its top plate with the hold group below it
    trim_x = left + (UNIT_COLUMNS - 1) * UNIT_PITCH
    rect(top, TOPMETAL1, trim_x + TOP_PLATE[0], bottom + 4 * UNIT_PITCH, trim_x + TOP_PLATE[1],
         bottom + 5 * UNIT_PITCH + TOP_PLATE[1])

    return exits


def build(path):
    parts = Parts()
    top = gdstk.Cell("sample_comparator")
    rows = [build_row(name, specs, tap, parts) for name, specs, tap in ROWS]
    right = max(row.width for row in rows) + 0.4
    for row in rows:
        if row.name == "wall":
            row.width = right

    # rows stacked upwards, each after the channels between it and the row below
    y = 0.0
    channels = []
    shields = []
    for index, ((name, _, tap), row) in enumerate(zip(ROWS, rows)):
        gate_nets = channel_nets([stub for stub in row.stubs if not stub.up])
        y += CHANNEL_GAP + len(gate_nets) * TRACK_PITCH + 1.0
        row.y = y
        gate_levels = [(net, y - 1.0 - index_ * TRACK_PITCH) for index_, net in enumerate(gate_nets)]
        tap_top = tap_strip(top, parts, row, tap, right)
        drain_nets = channel_nets([stub for stub in row.stubs if stub.up])
        base = y + row.height + tap_top + CHANNEL_GAP
        drain_levels = [(net, base + index_ * TRACK_PITCH) for index_, net in enumerate(drain_nets)]
        y = base + len(drain_nets) * TRACK_PITCH
        row.gate_tracks = {net: level for net, level in gate_levels if net}
        row.drain_tracks = {net: level for net, level in drain_levels if net}
        shields += [(row, level) for net, level in gate_levels + drain_levels if net is None]
        draw_row(top, row)
        channels += [row.gate_tracks, row.drain_tracks]

    # MIM array left of the rows, its bottom level with the first row
    array_left = ROW_START - 3.0 - (UNIT_COLUMNS - 1) * UNIT_PITCH - UNIT_SIDE - PLATE_OVERHANG
    exits = mim_array(top, parts, array_left, rows[0].y)
    for net, _, x, y in exits:
        if net == "det":
            label(top, "det", METAL5, x - 2.0, y + 1.0)
    exits = [exit for exit in exits if exit[0] != "det"]

    # one Metal4 column for each net found in more than one channel or on a MIM plate
    levels, stub_xs = {}, {}
    for row in rows:
        for tracks, up in ((row.gate_tracks, False), (row.drain_tracks, True)):
            for net, track_y in tracks.items():
                levels.setdefault(net, []).append(track_y)
                stub_xs.setdefault(net, []).extend(stub.x for stub in row.stubs if stub.net == net and stub.up == up)
    for net, _, _, y in exits:
        levels[net].append(y + EXIT_LEVEL[0])
    columns = {}
    taken = []
    for net in sorted(levels, key=lambda net: -len(levels[net])):
        if len(levels[net]) < 2:
            continue
        low, high = min(levels[net]) - 1.0, max(levels[net]) + 1.0
        xs = sorted(stub_xs[net])
        start = round(xs[len(xs) // 2] / COLUMN_PITCH) * COLUMN_PITCH
        for step in range(400):
            x = start + COLUMN_PITCH * ((step + 1) // 2) * (1 if step % 2 else -1)
            if x > ROW_START and all(abs(x - other) >= column_space(net, other_net) - 1e-6 or high < other_low
                                     or low > other_high for other_net, other, other_low, other_high in taken):
                break
        else:
            raise ValueError(f"no free column for {net}")
        columns[net] = x
        taken.append((net, x, low, high))

    # tracks and stubs
    spans = {net: [] for net in columns}
    for row in rows:
        for stub in row.stubs:
            tracks = row.drain_tracks if stub.up else row.gate_tracks
            track_y = tracks[stub.net]
            start = row.y + stub.y
            end = track_y + (0.18 if stub.up else -0.18)
            rect(top, METAL2, stub.x - STUB_WIDTH / 2, start - (0.15 if stub.up else -0.15), stub.x + STUB_WIDTH / 2, end)
            square(top, VIA2, stub.x, track_y, VIA)
        for tracks in (row.gate_tracks, row.drain_tracks):
            for net, track_y in tracks.items():
                xs = [stub.x for stub in row.stubs if stub.net == net and
                      (tracks is row.drain_tracks) == stub.up]
                if net in columns:
                    xs.append(columns[net])
                    square(top, VIA3, columns[net], track_y, VIA)
                    spans[net].append(track_y)
                low, high = min(xs) - 0.18, max(xs) + 0.18
                if high - low < 1.0:
                    high = low + 1.0
                rect(top, METAL3, low, track_y - TRACK_WIDTH / 2, high, track_y + TRACK_WIDTH / 2)

    # Plates run out to their columns, bottom plates on Metal5 and top plates on TopMetal1,
    # which lands on a Metal5 pad above the level of the bottom plate's strap.
    for net, plate, x, y in exits:
        column = columns[net]
        if plate == "bottom":
            rect(top, METAL5, x - 0.5, y + EXIT_LEVEL[0] - 0.3, column + 0.31, y + EXIT_LEVEL[0] + 0.3)
            landing = y + EXIT_LEVEL[0]
        else:
            landing = y + EXIT_LEVEL[1]
            rect(top, TOPMETAL1, x - 0.5, y + TOP_PLATE[0], column + 0.82, y + UNIT_SIDE + 0.01)
            square(top, TOPVIA1, column, landing, 0.42)
            square(top, METAL5, column, landing, 0.64)
        square(top, VIA4, column, landing, VIA)
        spans[net].append(landing)
    # shields across the whole row, tied to the vss column
    for row, level in shields:
        rect(top, METAL3, ROW_START + 0.2, level - TRACK_WIDTH / 2, max(row.width, columns["vss"] + 0.5),
             level + TRACK_WIDTH / 2)
        square(top, VIA3, columns["vss"], level, VIA)
        spans["vss"].append(level)

    for net, column in columns.items():
        rect(top, METAL4, column - TRACK_WIDTH / 2, min(spans[net]) - 0.18, column + TRACK_WIDTH / 2,
             max(spans[net]) + 0.18)

    # ports and probed nets, on the first track of each
    for net in PORTS + PROBED:
        if net == "det":
            continue
        places = [(min(stub.x for stub in row.stubs if stub.net == net and stub.up == up), tracks[net])
                  for row in rows for tracks, up in ((row.gate_tracks, False), (row.drain_tracks, True))
                  if net in tracks]
        if not places:
            raise ValueError(f"{net} has no track")
        label(top, net, METAL3, *places[0])

    library = gdstk.Library("sample_comparator")
    library.add(top, *top.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m layout.sample_comparator OUTPUT.gds")
    build(sys.argv[1])
