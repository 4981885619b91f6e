"""cap_bank layout: fifteen switched MIM units, two dummies, the fixed MIM, four bit drivers and the mid level."""

import sys
from pathlib import Path

import gdstk

from .pcells import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, VIA1, VIA2, VIA3,
                     VIA4, device, label)

# Our extracted netlist merges each switch's and level gate's fingers into one device and
# drops the shorted dummies (layout/merge.py), because the calibrate transient evaluates every
# MOS at each 8 ps step and the bank's 86 fingers cost a fifth of it.
MERGE_PARALLEL = True

# Unit tiles, left to right. Every bit is symmetric about the centre tile (bit 0),
# and the dummies at both ends have all their terminals on vss.
ORDER = ["dummy", 3, 2, 3, 2, 3, 1, 3, 0, 3, 1, 3, 2, 3, 2, 3, "dummy"]
PITCH = 9.4

# Bit lines on Metal3 under the vss bus, one a net
LINES = ["gate0", "gate1", "gate2", "gate3", "pullup0", "pullup1", "pullup2", "pullup3"]

# vss bus on Metal1, Metal2, Metal3 and Metal5, with Metal4 islands between the stubs and pins at both ends
BUS = (5.0, 11.0)
BUS_VIA_ROWS = [5.45 + 0.48 * row for row in range(11)]
ISLAND = (1.2, 7.8)
VIA = 0.19
VIA_PITCH = 0.41
ARRAY_PITCH = 0.48

# Tile features in tile coordinates
GATE_STUB_X = 0.45
PULLUP_STUB_X = 8.6
SWITCH = (2.6, 11.3)
SWITCH_HEIGHT = 5.25
SOURCE_METAL = ((1.3, 2.83), (3.69, 5.2))
DRAIN_PLATE = (2.0, 11.3, 4.9, 16.6)
DRAIN_VIA_COLUMNS = [2.25 + ARRAY_PITCH * column for column in range(6)]
DRAIN_VIA_ROWS = [11.5 + VIA_PITCH * row for row in range(13)]
UNIT_MIM = (1.3, 11.9)
UNIT_SIDE = 4.9
PULLUP = (7.0, 11.9)
PULLUP_LENGTH = 8.2

# Out bus on TopMetal1 above the units
OUT_BUS = (18.8, 22.8)

# Driver rows below the bit lines. The upper row holds two inverters for the switch gate,
# plevel and the pass nmos nlevel. The lower row, mirrored about the vss rail, holds rest's
# nor and the two-device low path, whose top finger sits next to the gate input.
DRIVER_X = 11.4
DRIVER_PITCH = 12.0
COLUMNS = {"invert": 0.0, "gate": 2.4, "low": 4.8, "pass": 8.4}
LOWER = {"bit": 0.0, "stack": 1.3, "gate": 3.31}
REST_RISER = 7.5
DRIVER_VSS = (-16.2, -15.0)
DRIVER_NMOS_Y = -14.2
CONTACT_Y = -11.82
DRIVER_PMOS_Y = -11.1
NWELL_BOTTOM = -11.6
DRIVER_VDD = (-6.1, -4.9)
STRAP = (-3.0, -1.8)
LEVEL_LINE = (-2.8, -2.4)
LOW_NMOS_Y = -18.0
LOW_CONTACT_Y = -19.38
LOW_PMOS_Y = -22.1
NWELL_TOP = -19.6
LOW_VDD = (-25.1, -23.9)
VDD_LINK_X = 9.75

# Mid level: nine rhigh segments side by side under the drivers, and the hold MIM
DIVIDER_X = 11.0
DIVIDER_PITCH = 2.9
DIVIDER_BOTTOM = -50.0
DIVIDER_WIDTH = 2.0
DIVIDER_LENGTH = 22.6
DIVIDER_SEGMENTS = 9
LEVEL_TAP = 4
LEVEL_RISER_X = 60.5
HOLD_MIM = (75.5, -31.0)
HOLD_SIZE = (104.0, 26.0)
VSS_ROUTE = (-52.5, -51.5)

FIXED_MIM = (len(ORDER) * PITCH + 1.5, UNIT_MIM[1])
FIXED_SIDE = 21.7
RIGHT_END = FIXED_MIM[0] + FIXED_SIDE + 3.1


def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, part, x, y):
    cell.add(gdstk.Reference(part, (x, y)))


def via_array(cell, layer, columns, rows):
    for x in columns:
        for y in rows:
            square(cell, layer, x, y, VIA)


def via_clusters(cell, layer, left, right, rows, pitch=2.0):
    """Three columns of vias every pitch um. Magic merges an unbroken via array into one contact
    with a single node, which hides the metal running in parallel, so arrays are broken up."""
    x = left
    while x + 2 * VIA_PITCH <= right:
        via_array(cell, layer, [x + VIA_PITCH * column for column in range(3)], rows)
        x += pitch


def stack(cell, x, y, top_layer):
    """Single vias from Metal1 up to Metal2, Metal3 or Metal4 at one point, with pads."""
    vias = [(VIA1, METAL2), (VIA2, METAL3), (VIA3, METAL4)]
    for via, pad in vias[:[METAL2, METAL3, METAL4].index(top_layer) + 1]:
        square(cell, via, x, y, VIA)
        square(cell, pad, x, y, 0.4)


def line_y(name):
    return -1.45 + 0.8 * LINES.index(name)


def unit_names():
    """Schematic instance names of the units, in tile order (the dummies get None)."""
    letters = {bit: iter("abcdefgh") for bit in (1, 2, 3)}
    return [None if bit == "dummy" else "xunit0" if bit == 0 else f"xunit{bit}{next(letters[bit])}"
            for bit in ORDER]


def unit_tile(parts):
    """One unit: switch on the vss bus, drain via arrays up to the MIM above it, rhigh pull-up beside."""
    tile = gdstk.Cell("cap_bank_unit")
    x_switch, y_switch = SWITCH
    top = y_switch + SWITCH_HEIGHT
    place(tile, parts["tie"], 0.6, BUS[0] + 0.3)
    place(tile, parts["switch"], x_switch, y_switch)

    # sources widened outwards and down into the bus
    for left, right in SOURCE_METAL:
        rect(tile, METAL1, left, BUS[1] - 0.1, right, top)

    # gate: both fingers joined above the diffusion, contact, stack up to the gate stub
    for finger in (0.34, 0.85):
        rect(tile, GATPOLY, x_switch + finger, top + 0.18, x_switch + finger + 0.13, top + 0.65)
    rect(tile, GATPOLY, x_switch + 0.34, top + 0.35, x_switch + 0.98, top + 0.65)
    square(tile, CONT, x_switch + 0.66, top + 0.5, 0.16)
    rect(tile, METAL1, GATE_STUB_X - 0.15, top + 0.35, x_switch + 0.81, top + 0.65)
    stack(tile, GATE_STUB_X, top + 0.5, METAL4)
    rect(tile, METAL4, GATE_STUB_X - 0.15, BUS[1], GATE_STUB_X + 0.15, top + 0.7)

    # drain: a column of Via1 along the strip, then via arrays through Metal2 to Metal4 onto the MIM's Metal5
    drain_x = x_switch + 0.66
    rect(tile, METAL1, drain_x - 0.105, y_switch, drain_x + 0.105, top + 0.1)
    via_array(tile, VIA1, [drain_x], [y_switch + 0.2 + VIA_PITCH * row for row in range(13)])
    for metal in (METAL2, METAL3, METAL4):
        rect(tile, metal, *DRAIN_PLATE)
    for via in (VIA2, VIA3, VIA4):
        via_array(tile, via, DRAIN_VIA_COLUMNS, DRAIN_VIA_ROWS)
    place(tile, parts["unit"], *UNIT_MIM)

    # pull-up: bottom head to the drain plate, top head up to the pull-up stub
    x_pullup, y_pullup = PULLUP
    place(tile, parts["pullup"], x_pullup, y_pullup)
    head_x = x_pullup + 0.25
    bottom_head = y_pullup - 0.28
    top_head = y_pullup + PULLUP_LENGTH + 0.28
    square(tile, VIA1, head_x, bottom_head, VIA)
    rect(tile, METAL2, DRAIN_PLATE[2] - 0.15, DRAIN_PLATE[1] + 0.1, head_x + 0.2, bottom_head + 0.22)
    stack(tile, head_x, top_head, METAL4)
    rect(tile, METAL4, head_x - 0.15, top_head - 0.15, PULLUP_STUB_X + 0.15, top_head + 0.15)
    rect(tile, METAL4, PULLUP_STUB_X - 0.15, BUS[1], PULLUP_STUB_X + 0.15, top_head + 0.15)
    return tile


def inverter_pair(cell, parts, left, pmos, pmos_height):
    """nmos under pmos with a common gate contacted on the left, sources on the rails, drains joined."""
    place(cell, parts["ndriver"], left, DRIVER_NMOS_Y)
    place(cell, pmos, left, DRIVER_PMOS_Y)
    rect(cell, METAL1, left + 0.07, DRIVER_VSS[1] - 0.1, left + 0.23, DRIVER_NMOS_Y)
    rect(cell, GATPOLY, left + 0.34, DRIVER_NMOS_Y + 1.1, left + 0.47, DRIVER_PMOS_Y - 0.1)
    rect(cell, GATPOLY, left - 0.41, CONTACT_Y - 0.15, left + 0.47, CONTACT_Y + 0.15)
    square(cell, CONT, left - 0.25, CONTACT_Y, 0.16)
    rect(cell, METAL1, left - 0.42, CONTACT_Y - 0.16, left - 0.1, CONTACT_Y + 0.16)
    rect(cell, METAL1, left + 0.58, DRIVER_NMOS_Y + 1.0, left + 0.74, DRIVER_PMOS_Y)
    return DRIVER_PMOS_Y + pmos_height


def driver(cell, parts, x, bit):
    """One bit: b to inverted to gate at full swing, gate to pullup at the mid level."""
    invert, gate, low, passing = (x + COLUMNS[name] for name in ("invert", "gate", "low", "pass"))

    # two full-swing inverters
    for left in (invert, gate):
        pmos_top = inverter_pair(cell, parts, left, parts["pdriver"], 2.0)
        rect(cell, METAL1, left + 0.07, pmos_top, left + 0.23, DRIVER_VDD[0] + 0.1)
    rect(cell, METAL1, invert + 0.515, CONTACT_Y - 0.16, gate - 0.1, CONTACT_Y + 0.16)
    rect(cell, METAL1, gate + 0.515, CONTACT_Y - 0.16, low - 0.1, CONTACT_Y + 0.16)
    label(cell, f"b{bit}", METAL1, invert - 0.26, CONTACT_Y)

    # gate out to its bit line
    rect(cell, METAL1, gate + 0.515, CONTACT_Y - 0.08, gate + 0.805, CONTACT_Y + 0.32)
    square(cell, VIA1, gate + 0.66, CONTACT_Y + 0.12, VIA)
    rect(cell, METAL2, gate + 0.51, LOW_CONTACT_Y - 0.15, gate + 0.81, line_y(f"gate{bit}") + 0.145)
    square(cell, VIA2, gate + 0.66, line_y(f"gate{bit}"), VIA)

    # plevel: four fingers on gate, sources from the mid level
    place(cell, parts["plevel"], low, DRIVER_PMOS_Y)
    pmos_top = DRIVER_PMOS_Y + 4.0
    for finger in (0.34, 0.85, 1.36, 1.87):
        rect(cell, GATPOLY, low + finger, CONTACT_Y - 0.15, low + finger + 0.13, DRIVER_PMOS_Y)
    rect(cell, GATPOLY, low - 0.41, CONTACT_Y - 0.15, low + 2.0, CONTACT_Y + 0.15)
    square(cell, CONT, low - 0.25, CONTACT_Y, 0.16)
    rect(cell, METAL1, low - 0.42, CONTACT_Y - 0.16, low - 0.1, CONTACT_Y + 0.16)
    for strip in (0.07, 1.09, 2.11):
        rect(cell, METAL1, low + strip, pmos_top, low + strip + 0.16, pmos_top + 0.41)
    rect(cell, METAL1, low + 0.07, pmos_top + 0.25, low + 2.27, pmos_top + 0.51)
    stack(cell, low + 1.68, pmos_top + 0.38, METAL3)
    rect(cell, METAL3, low + 1.53, pmos_top + 0.23, low + 1.83, LEVEL_LINE[1])

    # pullup out: both plevel drains joined on Metal2, then up to its bit line
    drain_y = DRIVER_PMOS_Y + 2.0
    for strip in (0.66, 1.68):
        rect(cell, METAL1, low + strip - 0.145, drain_y - 0.2, low + strip + 0.145, drain_y + 0.2)
        square(cell, VIA1, low + strip, drain_y, VIA)
    rect(cell, METAL2, low + 0.51, drain_y - 0.15, low + 1.83, drain_y + 0.15)
    rect(cell, METAL2, low + 0.51, drain_y - 0.15, low + 0.81, line_y(f"pullup{bit}") + 0.145)
    square(cell, VIA2, low + 0.66, line_y(f"pullup{bit}"), VIA)

    # nlevel: gate from rest on Metal2, drains joined under it to plevel's drain, sources to the mid level
    place(cell, parts["nlevel"], passing, DRIVER_NMOS_Y)
    for finger in (0.34, 0.85, 1.36, 1.87):
        rect(cell, GATPOLY, passing + finger, DRIVER_NMOS_Y + 2.0, passing + finger + 0.13, CONTACT_Y + 0.15)
    rect(cell, GATPOLY, passing + 0.34, CONTACT_Y - 0.15, passing + 2.0, CONTACT_Y + 0.15)
    square(cell, CONT, passing + 1.17, CONTACT_Y, 0.16)
    rect(cell, METAL1, passing + 1.01, CONTACT_Y - 0.16, passing + 1.33, CONTACT_Y + 0.16)
    square(cell, VIA1, passing + 1.17, CONTACT_Y, VIA)
    rest_y = DRIVER_NMOS_Y + 1.6
    rect(cell, METAL2, x + REST_RISER - 0.15, rest_y - 0.15, passing + 1.32, rest_y + 0.15)
    rect(cell, METAL2, passing + 1.02, rest_y - 0.15, passing + 1.32, CONTACT_Y + 0.15)
    join_y = DRIVER_NMOS_Y - 0.45
    for strip in (0.58, 1.6):
        rect(cell, METAL1, passing + strip, join_y - 0.1, passing + strip + 0.16, DRIVER_NMOS_Y)
    rect(cell, METAL1, passing + 0.58, join_y - 0.1, passing + 1.76, join_y + 0.1)
    rect(cell, METAL1, low + 0.005, join_y - 0.1, passing + 0.74, join_y + 0.1)
    rect(cell, METAL1, low + 0.58, join_y - 0.1, low + 0.74, DRIVER_PMOS_Y)
    source_y = DRIVER_NMOS_Y + 1.0
    for strip in (0.15, 1.17, 2.19):
        rect(cell, METAL1, passing + strip - 0.145, source_y - 0.2, passing + strip + 0.145, source_y + 0.2)
        square(cell, VIA1, passing + strip, source_y, VIA)
    rect(cell, METAL2, passing, source_y - 0.15, passing + 2.6, source_y + 0.15)
    rect(cell, METAL2, passing + 2.3, source_y - 0.15, passing + 2.6, LEVEL_LINE[1] - 0.05)
    square(cell, VIA2, passing + 2.45, sum(LEVEL_LINE) / 2, VIA)

    # lower row: the nor's two columns with the stack between them
    nor_bit, series, nor_gate = (x + LOWER[name] for name in ("bit", "stack", "gate"))
    for left in (nor_bit, nor_gate):
        place(cell, parts["ndriver"], left, LOW_NMOS_Y)
        place(cell, parts["pdriver"], left, LOW_PMOS_Y)
        rect(cell, GATPOLY, left + 0.34, LOW_PMOS_Y + 2.1, left + 0.47, LOW_NMOS_Y - 0.1)
        square(cell, CONT, left - 0.25, LOW_CONTACT_Y, 0.16)
        rect(cell, METAL1, left - 0.42, LOW_CONTACT_Y - 0.16, left - 0.1, LOW_CONTACT_Y + 0.16)
        rect(cell, METAL1, left + 0.07, LOW_NMOS_Y + 1.0, left + 0.23, DRIVER_VSS[0] + 0.1)
    place(cell, parts["stack"], series, LOW_NMOS_Y)
    rect(cell, METAL1, series + 0.07, LOW_NMOS_Y + 1.0, series + 0.23, DRIVER_VSS[0] + 0.1)
    for finger in (0.34, 0.85):
        rect(cell, GATPOLY, series + finger, LOW_CONTACT_Y, series + finger + 0.13, LOW_NMOS_Y - 0.1)
    rect(cell, GATPOLY, nor_bit - 0.41, LOW_CONTACT_Y - 0.15, series + 0.47, LOW_CONTACT_Y + 0.15)
    rect(cell, GATPOLY, series + 0.85, LOW_CONTACT_Y - 0.15, nor_gate + 0.47, LOW_CONTACT_Y + 0.15)

    # b and gate down from the upper row
    square(cell, VIA1, nor_bit - 0.25, CONTACT_Y, VIA)
    square(cell, VIA1, nor_bit - 0.25, LOW_CONTACT_Y, VIA)
    rect(cell, METAL2, nor_bit - 0.4, LOW_CONTACT_Y - 0.15, nor_bit - 0.1, CONTACT_Y + 0.15)
    square(cell, VIA1, nor_gate - 0.25, LOW_CONTACT_Y, VIA)

    # nor pmos in series from the lower vdd rail
    rect(cell, METAL1, nor_bit + 0.07, LOW_VDD[1] - 0.1, nor_bit + 0.23, LOW_PMOS_Y)
    series_y = LOW_PMOS_Y - 0.5
    rect(cell, METAL1, nor_bit + 0.58, series_y, nor_bit + 0.74, LOW_PMOS_Y)
    rect(cell, METAL1, nor_gate + 0.07, series_y, nor_gate + 0.23, LOW_PMOS_Y)
    rect(cell, METAL1, nor_bit + 0.58, series_y, nor_gate + 0.23, series_y + 0.25)

    # rest: both nmos drains and the pmos drain, up to nlevel's gate
    rest_line = LOW_NMOS_Y - 0.5
    riser = x + REST_RISER
    rect(cell, METAL1, nor_gate + 0.58, LOW_PMOS_Y + 2.0, nor_gate + 0.74, LOW_NMOS_Y)
    rect(cell, METAL1, nor_bit + 0.58, rest_line - 0.1, nor_bit + 0.74, LOW_NMOS_Y)
    rect(cell, METAL1, nor_bit + 0.58, rest_line - 0.1, riser + 0.145, rest_line + 0.1)
    rect(cell, METAL1, riser - 0.145, rest_line - 0.2, riser + 0.145, rest_line + 0.2)
    square(cell, VIA1, riser, rest_line, VIA)
    rect(cell, METAL2, riser - 0.15, rest_line - 0.15, riser + 0.15, rest_y + 0.15)

    # stack's top drain up to pullup, over the gate riser on Metal3
    drain_x, drain_y = series + 1.17, LOW_NMOS_Y + 0.5
    rect(cell, METAL1, drain_x - 0.145, drain_y - 0.2, drain_x + 0.145, drain_y + 0.2)
    square(cell, VIA1, drain_x, drain_y, VIA)
    rect(cell, METAL2, drain_x - 0.15, drain_y - 0.15, drain_x + 0.15, join_y + 0.15)
    square(cell, VIA2, drain_x, join_y, VIA)
    rect(cell, METAL3, drain_x - 0.15, join_y - 0.15, low + 0.3, join_y + 0.15)
    square(cell, VIA2, low + 0.15, join_y, VIA)
    square(cell, VIA1, low + 0.15, join_y, VIA)
    rect(cell, METAL2, low, join_y - 0.25, low + 0.3, join_y + 0.25)
    rect(cell, METAL1, low + 0.005, join_y - 0.145, low + 0.295, join_y + 0.145)


def divider(cell, parts):
    """Nine rhigh segments in series from vdd to vss, tapped for the mid level after the fourth."""
    top_head = DIVIDER_BOTTOM + DIVIDER_LENGTH + 0.28
    bottom_head = DIVIDER_BOTTOM - 0.28
    for index in range(DIVIDER_SEGMENTS):
        place(cell, parts["segment"], DIVIDER_X + index * DIVIDER_PITCH, DIVIDER_BOTTOM)
    for index in range(DIVIDER_SEGMENTS - 1):
        y = bottom_head if index % 2 == 0 else top_head
        left = DIVIDER_X + index * DIVIDER_PITCH + 0.02
        rect(cell, METAL1, left, y - 0.13, left + DIVIDER_PITCH + 0.46, y + 0.13)

    # vdd into the first segment from the lower row's rail, vss out of the last
    rect(cell, METAL1, DIVIDER_X + 0.02, top_head - 0.13, DIVIDER_X + 0.48, LOW_VDD[0] + 0.1)
    last = DIVIDER_X + (DIVIDER_SEGMENTS - 1) * DIVIDER_PITCH
    rect(cell, METAL1, last + 0.02, VSS_ROUTE[1] - 0.1, last + 0.48, bottom_head + 0.13)

    # mid level from the top link of the fourth and fifth segments, up beside the drivers
    tap_x = DIVIDER_X + (LEVEL_TAP - 0.5) * DIVIDER_PITCH + 0.25
    stack(cell, tap_x, top_head, METAL3)
    rect(cell, METAL3, tap_x - 0.15, top_head - 0.15, LEVEL_RISER_X + 0.15, top_head + 0.15)
    rect(cell, METAL3, LEVEL_RISER_X - 0.15, top_head - 0.15, LEVEL_RISER_X + 0.15, LEVEL_LINE[1])


def hold(cell, parts):
    """Hold MIM: bottom plate on the mid level, top plate to the vss route."""
    x, y = HOLD_MIM
    width, height = HOLD_SIZE
    place(cell, parts["hold"], x, y)

    # bottom plate up to the level line
    rect(cell, METAL5, x + 0.5, y + height, x + width - 0.5, LEVEL_LINE[1] + 0.1)
    rect(cell, METAL4, x + 0.5, LEVEL_LINE[0], x + width - 0.5, LEVEL_LINE[1])
    columns = [x + 1.0 + VIA_PITCH * column for column in range(int((width - 2.0) / VIA_PITCH))]
    for via in (VIA3, VIA4):
        via_array(cell, via, columns, [sum(LEVEL_LINE) / 2])

    # top plate down to vss
    strap_x = x + 3.0
    rect(cell, TOPMETAL1, strap_x - 1.5, y + 1.0, strap_x + 1.5, sum(VSS_ROUTE) / 2 + 0.5)
    place(cell, parts["via5t"], strap_x, sum(VSS_ROUTE) / 2)
    place(cell, parts["via15"], strap_x, sum(VSS_ROUTE) / 2)
    rect(cell, METAL1, DIVIDER_X + (DIVIDER_SEGMENTS - 1) * DIVIDER_PITCH, VSS_ROUTE[0], strap_x + 0.5, VSS_ROUTE[1])


def dummy(cell, parts, x):
    """Drain, gate and pull-up onto the bus, top plate onto the bottom plate."""
    rect(cell, METAL2, x + DRAIN_PLATE[0], BUS[1] - 0.1, x + DRAIN_PLATE[2], DRAIN_PLATE[1] + 0.1)
    for stub_x in (GATE_STUB_X, PULLUP_STUB_X):
        rect(cell, METAL4, x + stub_x - 0.15, BUS[1] - 0.7, x + stub_x + 0.15, BUS[1] + 0.05)
        square(cell, VIA3, x + stub_x, BUS[1] - 0.5, VIA)
    mim_x, mim_y = x + UNIT_MIM[0], UNIT_MIM[1]
    rect(cell, TOPMETAL1, mim_x + 3.9, mim_y + 1.4, mim_x + 7.4, mim_y + 3.4)
    place(cell, parts["via5t"], mim_x + 6.45, mim_y + 2.4)
    rect(cell, METAL5, mim_x + 5.4, mim_y + 2.09, mim_x + 6.76, mim_y + 2.71)


def build(path):
    library = gdstk.Library("cap_bank")
    parts = {
        "switch": device("nmos", "cap_bank_switch", w="10.5u", l="0.13u", ng=2),
        "pullup": device("rhigh", "cap_bank_pullup", w="0.5u", l=f"{PULLUP_LENGTH}u"),
        "segment": device("rhigh", "cap_bank_segment", w=f"{DIVIDER_WIDTH}u", l=f"{DIVIDER_LENGTH}u"),
        "unit": device("cmim", "cap_bank_mim", w=f"{UNIT_SIDE}u", l=f"{UNIT_SIDE}u"),
        "fixed": device("cmim", "cap_bank_fixed", w=f"{FIXED_SIDE}u", l=f"{FIXED_SIDE}u"),
        "hold": device("cmim", "cap_bank_hold", w=f"{HOLD_SIZE[0]}u", l=f"{HOLD_SIZE[1]}u"),
        "tie": device("ptap1", "cap_bank_tie", w="8.2u", l="0.78u"),
        "driver_tie": device("ptap1", "cap_bank_driver_tie", w="4u", l="0.78u"),
        "well_tie": device("ntap1", "cap_bank_well_tie", w="44u", l="1u"),
        "ndriver": device("nmos", "cap_bank_ndriver", w="1u", l="0.13u", ng=1),
        "pdriver": device("pmos", "cap_bank_pdriver", w="2u", l="0.13u", ng=1),
        "plevel": device("pmos", "cap_bank_plevel", w="16u", l="0.13u", ng=4),
        "nlevel": device("nmos", "cap_bank_nlevel", w="8u", l="0.13u", ng=4),
        "stack": device("nmos", "cap_bank_stack", w="2u", l="0.13u", ng=2),
        "low_well_tie": device("ntap1", "cap_bank_low_well_tie", w="40u", l="1u"),
        "via15": device("via_stack", "cap_bank_via15", b_layer="Metal1", t_layer="Metal5",
                        vn_columns=2, vn_rows=2),
        "via5t": device("via_stack", "cap_bank_via5t", b_layer="Metal5", t_layer="TopMetal1",
                        vn_columns=1, vn_rows=1),
    }
    tile = unit_tile(parts)
    top = gdstk.Cell("cap_bank")
    right = len(ORDER) * PITCH

    # vss bus, stitched on every tile and under the fixed MIM
    for metal in (METAL1, METAL2, METAL3):
        rect(top, metal, STRAP[0], BUS[0], RIGHT_END, BUS[1])
    rect(top, METAL5, STRAP[0], BUS[0], RIGHT_END, BUS[1] - 0.1)
    for via in (VIA1, VIA2):
        via_clusters(top, via, STRAP[0] + 0.4, RIGHT_END - 0.4, BUS_VIA_ROWS)
    islands = [(STRAP[0] + 0.4, -0.3)] + [(index * PITCH + ISLAND[0], index * PITCH + ISLAND[1])
                                          for index in range(len(ORDER))]
    for left, right in islands:
        rect(top, METAL4, left, BUS[0], right, BUS[1] - 0.1)
        for via in (VIA3, VIA4):
            via_clusters(top, via, left + 0.3, right - 0.3, BUS_VIA_ROWS)

    # Each drain is labelled with its schematic name, because the units of a bit are
    # interchangeable and the extracted netlist would otherwise name them by position.
    for index, (bit, name) in enumerate(zip(ORDER, unit_names())):
        x = index * PITCH
        place(top, tile, x, 0)
        if bit == "dummy":
            dummy(top, parts, x)
        else:
            for stub_x, line in ((GATE_STUB_X, f"gate{bit}"), (PULLUP_STUB_X, f"pullup{bit}")):
                rect(top, METAL4, x + stub_x - 0.15, line_y(line) - 0.145, x + stub_x + 0.15, BUS[1] + 0.05)
                square(top, VIA3, x + stub_x, line_y(line), VIA)
            rect(top, TOPMETAL1, x + UNIT_MIM[0] + 1.0, UNIT_MIM[1] + 4.1, x + UNIT_MIM[0] + 3.9, OUT_BUS[0] + 0.1)
            label(top, f"{name}_drain", METAL3, x + SWITCH[0] + 1.0, 14.0)

    # bit lines
    for name in LINES:
        y = line_y(name)
        rect(top, METAL3, PITCH + GATE_STUB_X - 0.2, y - 0.15, (len(ORDER) - 2) * PITCH + PULLUP_STUB_X + 0.2, y + 0.15)

    # drivers, their rails and well
    driver_right = DRIVER_X + 3 * DRIVER_PITCH + COLUMNS["pass"] + 3.0
    for bit in range(4):
        x = DRIVER_X + bit * DRIVER_PITCH
        place(top, parts["driver_tie"], x - 0.3, DRIVER_VSS[0] + 0.21)
        driver(top, parts, x, bit)
    rect(top, METAL1, STRAP[0], DRIVER_VSS[0], driver_right, DRIVER_VSS[1])
    rect(top, NWELL, DRIVER_X - 1.0, NWELL_BOTTOM, DRIVER_X + 3 * DRIVER_PITCH + COLUMNS["low"] + 3.2,
         DRIVER_VDD[1] + 0.5)
    place(top, parts["well_tie"], DRIVER_X - 0.4, DRIVER_VDD[0] + 0.1)
    rect(top, METAL1, VDD_LINK_X - 0.35, DRIVER_VDD[0], driver_right + 1.4, DRIVER_VDD[1])

    # lower row's rail and well, its vdd linked on Metal2 to the upper rail
    lower_right = DRIVER_X + 3 * DRIVER_PITCH + LOWER["gate"] + 1.6
    rect(top, NWELL, DRIVER_X - 1.0, LOW_VDD[0] - 0.5, lower_right, NWELL_TOP)
    place(top, parts["low_well_tie"], DRIVER_X - 0.4, LOW_VDD[0] + 0.1)
    rect(top, METAL1, VDD_LINK_X - 0.35, LOW_VDD[0], lower_right - 0.4, LOW_VDD[1])
    for y in (sum(LOW_VDD) / 2, sum(DRIVER_VDD) / 2):
        square(top, VIA1, VDD_LINK_X, y, VIA)
    rect(top, METAL2, VDD_LINK_X - 0.15, sum(LOW_VDD) / 2 - 0.15, VDD_LINK_X + 0.15, sum(DRIVER_VDD) / 2 + 0.15)
    rect(top, METAL1, STRAP[0], DRIVER_VSS[0], STRAP[1], BUS[1])

    # mid level: divider, hold MIM and the line to every driver
    divider(top, parts)
    hold(top, parts)
    rect(top, METAL1, driver_right - 1.0, VSS_ROUTE[0], driver_right, DRIVER_VSS[1])
    rect(top, METAL3, DRIVER_X + COLUMNS["low"] + 1.4, LEVEL_LINE[0], HOLD_MIM[0] + HOLD_SIZE[0] - 0.5,
         LEVEL_LINE[1])

    # fixed MIM, bottom plate strapped down into the bus by via arrays
    place(top, parts["fixed"], *FIXED_MIM)
    fixed_left = FIXED_MIM[0] - 0.6
    fixed_right = FIXED_MIM[0] + FIXED_SIDE + 0.6
    rect(top, METAL5, fixed_left, BUS[0], fixed_right, FIXED_MIM[1])
    rect(top, METAL4, fixed_left, BUS[0], fixed_right, BUS[1])
    rows = [BUS[0] + 0.3 + ARRAY_PITCH * row for row in range(12)]
    for via in (VIA3, VIA4):
        via_clusters(top, via, fixed_left + 0.3, fixed_right - 0.3, rows)

    # out bus, into the fixed MIM's top plate
    rect(top, TOPMETAL1, PITCH + UNIT_MIM[0] + 1.0, OUT_BUS[0], FIXED_MIM[0] + 2.0, OUT_BUS[1])

    label(top, "out", TOPMETAL1, PITCH * 8, sum(OUT_BUS) / 2)
    label(top, "vdd", METAL1, DRIVER_X + 3.0, sum(DRIVER_VDD) / 2)
    # Magic keeps the first of two equal labels as the port, so the pin beside the fixed MIM comes first.
    label(top, "vss", METAL1, RIGHT_END - 0.6, sum(BUS) / 2)
    label(top, "vss", METAL1, sum(STRAP) / 2, sum(BUS) / 2)

    library.add(top, *top.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m layout.cap_bank OUTPUT.gds")
    build(sys.argv[1])
