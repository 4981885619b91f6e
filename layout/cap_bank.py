"""cap_bank layout: fifteen switched MIM units, two dummies, the fixed MIM and four bit drivers."""

import sys
from pathlib import Path

import gdstk

from .pcells import CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, TOPMETAL1, VIA1, VIA2, device, label

# blocking layers that the shared loader does not name
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

# Unit tiles, left to right. Every bit is symmetric about the centre tile (bit 0),
# and the dummies at both ends have all their terminals on vss.
ORDER = ["dummy", 3, 2, 3, 2, 3, 1, 3, 0, 3, 1, 3, 2, 3, 2, 3, "dummy"]
PITCH = 9.4

# Bit lines on Metal3 under the array, one a net
LINES = ["gate0", "gate1", "gate2", "gate3", "pullup0", "pullup1", "pullup2", "pullup3"]

# Tile features in tile coordinates
GATE_STUB_X = 0.45
PULLUP_STUB_X = 8.55
STUB_BOTTOM = 0.35
RAIL = (7.0, 8.2)
SWITCH = (0.8, 9.0)
RESISTOR_X = 2.7
RESISTOR_Y = 9.2
SEGMENT_PITCH = 0.8
SEGMENTS = 8
SEGMENT_LENGTH = 12.5
UNIT_MIM = (1.1, 23.6)

# Out bus on TopMetal1 above the units
BUS = (30.5, 34.5)

# Driver row below the bit lines
DRIVER_VSS = (-15.2, -14.0)
DRIVER_NMOS_Y = -13.2
DRIVER_PMOS_Y = -11.1
NWELL_BOTTOM = -11.6
DRIVER_VDD = (-6.1, -4.9)
INVERTER_PITCH = 2.4
STRAP = (-3.0, -1.8)

FIXED_MIM = (len(ORDER) * PITCH + 1.5, 6.8)
FIXED_SIDE = 21.7


def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, part, x, y):
    cell.add(gdstk.Reference(part, (x, y)))


def line_y(name):
    return 0.55 + 0.8 * LINES.index(name)


def unit_names():
    """Schematic instance names of the units, in tile order (the dummies get None)."""
    letters = {bit: iter("abcdefgh") for bit in (1, 2, 3)}
    return [None if bit == "dummy" else "xunit0" if bit == 0 else f"xunit{bit}{next(letters[bit])}"
            for bit in ORDER]


def unit_tile(parts):
    """One unit: MIM, 10.5 um switch and the folded rppd pull-up."""
    tile = gdstk.Cell("cap_bank_unit")
    x_switch, y_switch = SWITCH
    place(tile, parts["tie"], 1.2, 7.21)
    place(tile, parts["switch"], x_switch, y_switch)

    # sources down to the vss rail
    for strip in (0.07, 1.09):
        rect(tile, METAL1, x_switch + strip, RAIL[1] - 0.1, x_switch + strip + 0.16, y_switch)

    # gate: both fingers joined above the diffusion, contact, via to the gate stub
    top = y_switch + 5.25
    for finger in (0.34, 0.85):
        rect(tile, GATPOLY, x_switch + finger, top + 0.18, x_switch + finger + 0.13, top + 0.65)
    rect(tile, GATPOLY, x_switch + 0.34, top + 0.35, x_switch + 0.98, top + 0.65)
    square(tile, CONT, x_switch + 0.66, top + 0.5, 0.16)
    rect(tile, METAL1, GATE_STUB_X - 0.15, top + 0.35, x_switch + 0.81, top + 0.65)
    square(tile, VIA1, GATE_STUB_X, top + 0.5, 0.19)
    rect(tile, METAL2, GATE_STUB_X - 0.15, STUB_BOTTOM, GATE_STUB_X + 0.15, top + 0.65)

    # resistor segments, folded in series with both ends at the bottom
    for index in range(SEGMENTS):
        place(tile, parts["segment"], RESISTOR_X + index * SEGMENT_PITCH, RESISTOR_Y)
    bottom_head = (RESISTOR_Y - 0.43, RESISTOR_Y - 0.13)
    top_head = (RESISTOR_Y + SEGMENT_LENGTH + 0.13, RESISTOR_Y + SEGMENT_LENGTH + 0.43)
    for index in range(SEGMENTS - 1):
        left = RESISTOR_X + index * SEGMENT_PITCH + 0.02
        right = RESISTOR_X + (index + 1) * SEGMENT_PITCH + 0.48
        y1, y2 = top_head if index % 2 == 0 else bottom_head
        rect(tile, METAL1, left, y1, right, y2)

    # implant and blocking layers merged over the segments
    x1 = RESISTOR_X - 0.18
    x2 = RESISTOR_X + (SEGMENTS - 1) * SEGMENT_PITCH + 0.68
    rect(tile, PSD, x1, RESISTOR_Y - 0.61, x2, RESISTOR_Y + SEGMENT_LENGTH + 0.61)
    rect(tile, EXTBLOCK, x1, RESISTOR_Y - 0.61, x2, RESISTOR_Y + SEGMENT_LENGTH + 0.61)
    rect(tile, EXTBLOCK, x1 - 0.02, RESISTOR_Y, x2 + 0.02, RESISTOR_Y + SEGMENT_LENGTH)
    rect(tile, SALBLOCK, x1 - 0.02, RESISTOR_Y, x2 + 0.02, RESISTOR_Y + SEGMENT_LENGTH)

    # drain to the first segment
    head_y = (bottom_head[0] + bottom_head[1]) / 2
    drain_x = x_switch + 0.66
    rect(tile, METAL1, drain_x - 0.145, y_switch, drain_x + 0.145, y_switch + 0.39)
    square(tile, VIA1, drain_x, y_switch + 0.195, 0.19)
    first_x = RESISTOR_X + 0.25
    square(tile, VIA1, first_x, head_y, 0.19)
    rect(tile, METAL2, drain_x - 0.145, bottom_head[0] + 0.005, drain_x + 0.145, y_switch + 0.34)
    rect(tile, METAL2, drain_x - 0.145, bottom_head[0] + 0.005, first_x + 0.145, bottom_head[1] - 0.005)

    # last segment to the pull-up stub
    last_x = RESISTOR_X + (SEGMENTS - 1) * SEGMENT_PITCH + 0.25
    square(tile, VIA1, last_x, head_y, 0.19)
    rect(tile, METAL2, PULLUP_STUB_X - 0.15, STUB_BOTTOM, PULLUP_STUB_X + 0.15, bottom_head[1] - 0.005)

    # drain up to the MIM bottom plate
    place(tile, parts["via13"], drain_x, top - 0.35)
    square(tile, METAL2, drain_x, top - 0.35, 0.4)
    rect(tile, METAL3, drain_x - 0.15, top - 0.45, drain_x + 0.15, UNIT_MIM[1] - 0.2)
    place(tile, parts["via35"], drain_x, UNIT_MIM[1] - 0.3)
    square(tile, METAL4, drain_x, UNIT_MIM[1] - 0.3, 0.4)
    place(tile, parts["unit"], *UNIT_MIM)
    return tile


def driver(cell, parts, x, bit):
    """Inverter pair for one bit: b to pullup, pullup to gate."""
    outputs = {}
    for stage, (pmos, name) in enumerate(((parts["pfirst"], f"pullup{bit}"), (parts["psecond"], f"gate{bit}"))):
        left = x + stage * INVERTER_PITCH
        place(cell, parts["ndriver"], left, DRIVER_NMOS_Y)
        place(cell, pmos, left, DRIVER_PMOS_Y)
        pmos_top = DRIVER_PMOS_Y + (4.0 if stage == 0 else 2.0)

        # sources to the rails
        rect(cell, METAL1, left + 0.07, DRIVER_VSS[1] - 0.1, left + 0.23, DRIVER_NMOS_Y)
        rect(cell, METAL1, left + 0.07, pmos_top, left + 0.23, DRIVER_VDD[0] + 0.1)

        # common gate with its contact on the left
        rect(cell, GATPOLY, left + 0.34, DRIVER_NMOS_Y + 1.1, left + 0.47, DRIVER_PMOS_Y - 0.1)
        rect(cell, GATPOLY, left - 0.41, -11.97, left + 0.47, -11.67)
        square(cell, CONT, left - 0.25, -11.82, 0.16)
        rect(cell, METAL1, left - 0.42, -11.98, left - 0.1, -11.66)

        # common drain and the output via
        rect(cell, METAL1, left + 0.58, DRIVER_NMOS_Y + 1.0, left + 0.74, DRIVER_PMOS_Y)
        rect(cell, METAL1, left + 0.515, -11.9, left + 0.805, -11.5)
        square(cell, VIA1, left + 0.66, -11.7, 0.19)
        outputs[name] = left + 0.66

    # first stage drives the second stage's gate
    rect(cell, METAL1, x + 0.515, -11.98, x + INVERTER_PITCH - 0.1, -11.66)
    label(cell, f"b{bit}", METAL1, x - 0.26, -11.82)
    return outputs


def build(path):
    library = gdstk.Library("cap_bank")
    parts = {
        "switch": device("nmos", "cap_bank_switch", w="10.5u", l="0.13u", ng=2),
        "segment": device("rppd", "cap_bank_pullup", w="0.5u", l=f"{SEGMENT_LENGTH}u"),
        "unit": device("cmim", "cap_bank_mim", w="4.9u", l="4.9u"),
        "fixed": device("cmim", "cap_bank_fixed", w=f"{FIXED_SIDE}u", l=f"{FIXED_SIDE}u"),
        "tie": device("ptap1", "cap_bank_tie", w="7u", l="0.78u"),
        "driver_tie": device("ptap1", "cap_bank_driver_tie", w="4u", l="0.78u"),
        "well_tie": device("ntap1", "cap_bank_well_tie", w="36u", l="1u"),
        "ndriver": device("nmos", "cap_bank_ndriver", w="1u", l="0.13u", ng=1),
        "pfirst": device("pmos", "cap_bank_pfirst", w="4u", l="0.13u", ng=1),
        "psecond": device("pmos", "cap_bank_psecond", w="2u", l="0.13u", ng=1),
        "via13": device("via_stack", "cap_bank_via13", b_layer="Metal1", t_layer="Metal3",
                        vn_columns=1, vn_rows=1),
        "via35": device("via_stack", "cap_bank_via35", b_layer="Metal3", t_layer="Metal5",
                        vn_columns=1, vn_rows=1),
        "via15": device("via_stack", "cap_bank_via15", b_layer="Metal1", t_layer="Metal5",
                        vn_columns=2, vn_rows=2),
        "via5t": device("via_stack", "cap_bank_via5t", b_layer="Metal5", t_layer="TopMetal1",
                        vn_columns=1, vn_rows=1),
    }
    tile = unit_tile(parts)
    top = gdstk.Cell("cap_bank")
    right = len(ORDER) * PITCH

    # unit array and vss rail
    rect(top, METAL1, STRAP[0], RAIL[0], FIXED_MIM[0] - 0.3, RAIL[1])
    # Each drain is labelled with its schematic name, because the units of a bit are
    # interchangeable and the extracted netlist would otherwise name them by position.
    for index, (bit, name) in enumerate(zip(ORDER, unit_names())):
        x = index * PITCH
        place(top, tile, x, 0)
        if bit == "dummy":
            # drain, gate and pull-up onto the rail, top plate onto the bottom plate
            rect(top, METAL1, x + SWITCH[0] + 0.515, RAIL[1] - 0.1, x + SWITCH[0] + 0.805, SWITCH[1])
            square(top, VIA1, x + GATE_STUB_X, 7.6, 0.19)
            square(top, VIA1, x + PULLUP_STUB_X, 7.6, 0.19)
            mim_x, mim_y = UNIT_MIM
            rect(top, TOPMETAL1, x + mim_x + 3.9, mim_y + 1.4, x + mim_x + 7.4, mim_y + 3.4)
            place(top, parts["via5t"], x + mim_x + 6.45, mim_y + 2.4)
            rect(top, METAL5, x + mim_x + 5.4, mim_y + 2.09, x + mim_x + 6.76, mim_y + 2.71)
        else:
            square(top, VIA2, x + GATE_STUB_X, line_y(f"gate{bit}"), 0.19)
            square(top, VIA2, x + PULLUP_STUB_X, line_y(f"pullup{bit}"), 0.19)
            rect(top, TOPMETAL1, x + 2.6, UNIT_MIM[1] + 4.34, x + 4.5, BUS[0] + 0.1)
            label(top, f"{name}_drain", METAL3, x + SWITCH[0] + 0.66, 18.0)

    # bit lines
    for name in LINES:
        y = line_y(name)
        rect(top, METAL3, PITCH + GATE_STUB_X - 0.2, y - 0.15, right - PITCH - 0.65, y + 0.15)

    # drivers, one under each of tiles 1 to 4
    for bit in range(4):
        x = (1 + bit) * PITCH + 3.0
        place(top, parts["driver_tie"], x - 0.3, DRIVER_VSS[0] + 0.21)
        for name, stub_x in driver(top, parts, x, bit).items():
            rect(top, METAL2, stub_x - 0.15, -11.85, stub_x + 0.15, line_y(name) + 0.145)
            square(top, VIA2, stub_x, line_y(name), 0.19)
    driver_left, driver_right = PITCH + 2.0, 5 * PITCH + 2.0
    rect(top, METAL1, STRAP[0], DRIVER_VSS[0], driver_right, DRIVER_VSS[1])
    rect(top, NWELL, driver_left, NWELL_BOTTOM, driver_right, DRIVER_VDD[1] + 0.5)
    place(top, parts["well_tie"], driver_left + 0.6, DRIVER_VDD[0] + 0.1)
    rect(top, METAL1, driver_left + 0.4, DRIVER_VDD[0], driver_right - 0.4, DRIVER_VDD[1])
    rect(top, METAL1, STRAP[0], DRIVER_VSS[0], STRAP[1], RAIL[1])

    # fixed MIM, bottom plate onto the rail
    place(top, parts["fixed"], *FIXED_MIM)
    place(top, parts["via15"], FIXED_MIM[0] - 1.1, sum(RAIL) / 2)
    rect(top, METAL5, FIXED_MIM[0] - 1.5, RAIL[0] + 0.2, FIXED_MIM[0] - 0.5, RAIL[1] - 0.2)
    fixed_middle = FIXED_MIM[0] + FIXED_SIDE / 2
    rect(top, TOPMETAL1, fixed_middle - 7.0, FIXED_MIM[1] + FIXED_SIDE - 0.2, fixed_middle + 7.0, BUS[0] + 0.1)

    # out bus
    rect(top, TOPMETAL1, PITCH + 2.6, BUS[0], fixed_middle + 7.0, BUS[1])

    label(top, "out", TOPMETAL1, PITCH * 8, sum(BUS) / 2)
    label(top, "vdd", METAL1, driver_left + 3.0, sum(DRIVER_VDD) / 2)
    label(top, "vss", METAL1, sum(STRAP) / 2, sum(RAIL) / 2)

    library.add(top, *top.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m layout.cap_bank OUTPUT.gds")
    build(sys.argv[1])
