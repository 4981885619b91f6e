"""env_detector layout: the follower beside its hold MIM, the two filter sections in a row, sink and enable below."""

import math
import sys
from pathlib import Path

import gdstk

from .pcells import (CONT, GATPOLY, METAL1, METAL2, METAL5, NWELL, TOPMETAL1, VIA1, device, label)

# Our extracted netlist merges the follower's two fingers (layout/merge.py), as for the bank.
MERGE_PARALLEL = True

VIA = 0.19
VIA_PITCH = 0.41

# Transistor row: vss rail with its ties at the bottom, nmos above, the enable buffer's pmos and vdd rail on top
VSS_RAIL = (0.0, 1.2)
NMOS_Y = 2.0
INVERTERS = (1.0, 3.4)
INVERTER_NMOS_W = 0.5
INVERTER_PMOS_W = 1.0
PMOS_Y = NMOS_Y + INVERTER_NMOS_W + 2.1
CONTACT_Y = PMOS_Y - 0.72
VDD_RAIL = (6.6, 7.8)
VDD_RAIL_RIGHT = 7.6
NWELL_BOX = (0.3, PMOS_Y - 0.5, 4.9, VDD_RAIL[1] + 0.5)

SWITCH_X = 6.6
SWITCH_W = 2.0
SINKS_X = (8.6, 10.8)
SINK_W = 1.0
SINK_L = 1.0
TAIL_Y = 2.4
HOLD_VIA_Y = 3.5
NBIAS_Y = 3.8
ROW_RIGHT = 13.0

# Follower above the switch, so that its source strip and the switch's drain share one Metal2 riser
FOLLOWER_X = SWITCH_X - 0.51
FOLLOWER_Y = 11.0
FOLLOWER_FINGER_W = 8.0
FOLLOWER_TOP = FOLLOWER_Y + FOLLOWER_FINGER_W
DRAIN_BAR_Y = (10.3, 10.6)
RISER_X = SWITCH_X + 0.15
TIE_X = 4.6
HOLD_STACK = (8.4, 15.0)

# MIMs and rppd sections along one centre line, det on the far right
ROW_Y = 19.55
HOLD_MIM = (10.2, 18.1)
FIRST_R = (31.0, 9.4)
MIDDLE_MIM = (43.4, 9.0)
SECOND_R = (55.2, 13.6)
SMOOTH_MIM = (71.8, 5.7)
RIGHT_END = 80.0
STACK_OFFSET = 1.2
MIM_PLATE = 0.6


def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, part, x, y, rotation=0):
    cell.add(gdstk.Reference(part, (x, y), rotation=rotation))


def via1(cell, x, y):
    """A Via1 on a strip, with a Metal1 pad and a Metal2 landing."""
    rect(cell, METAL1, x - 0.145, y - 0.2, x + 0.145, y + 0.2)
    square(cell, VIA1, x, y, VIA)
    rect(cell, METAL2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def gate_contact(cell, x, y):
    """A poly pad round one contact at (x, y), with its Metal1 pad."""
    rect(cell, GATPOLY, x - 0.16, y - 0.15, x + 0.16, y + 0.15)
    square(cell, CONT, x, y, 0.16)
    rect(cell, METAL1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def inverter(cell, parts, left):
    """nmos under pmos with a common gate contacted on the left, sources on the rails, drains joined."""
    place(cell, parts["ninverter"], left, NMOS_Y)
    place(cell, parts["pinverter"], left, PMOS_Y)
    rect(cell, GATPOLY, left + 0.34, NMOS_Y + INVERTER_NMOS_W + 0.1, left + 0.47, PMOS_Y - 0.1)
    rect(cell, GATPOLY, left - 0.41, CONTACT_Y - 0.15, left + 0.47, CONTACT_Y + 0.15)
    square(cell, CONT, left - 0.25, CONTACT_Y, 0.16)
    rect(cell, METAL1, left - 0.42, CONTACT_Y - 0.16, left - 0.1, CONTACT_Y + 0.16)
    rect(cell, METAL1, left + 0.58, NMOS_Y + INVERTER_NMOS_W, left + 0.74, PMOS_Y)
    rect(cell, METAL1, left + 0.07, VSS_RAIL[1] - 0.1, left + 0.23, NMOS_Y)
    rect(cell, METAL1, left + 0.07, PMOS_Y + INVERTER_PMOS_W, left + 0.23, VDD_RAIL[0] + 0.1)


def transistor_row(cell, parts):
    # enable buffer: en to enable_n to enable
    first, second = INVERTERS
    for left in INVERTERS:
        inverter(cell, parts, left)
    rect(cell, METAL1, first + 0.515, CONTACT_Y - 0.16, second - 0.1, CONTACT_Y + 0.16)
    rect(cell, NWELL, *NWELL_BOX)
    place(cell, parts["well_tie"], 0.6, VDD_RAIL[0] + 0.1)
    rect(cell, METAL1, 0.0, VDD_RAIL[0], VDD_RAIL_RIGHT, VDD_RAIL[1])

    # switch: hold on its left strip, tail on its right, gate from the buffer over the top
    place(cell, parts["switch"], SWITCH_X, NMOS_Y)
    switch_top = NMOS_Y + SWITCH_W
    gate_y = switch_top + 0.5
    rect(cell, GATPOLY, SWITCH_X + 0.34, switch_top + 0.1, SWITCH_X + 0.47, gate_y)
    gate_contact(cell, SWITCH_X + 0.405, gate_y)
    rect(cell, METAL1, second + 0.58, gate_y - 0.16, SWITCH_X + 0.405, gate_y + 0.16)
    via1(cell, RISER_X, HOLD_VIA_Y)

    # sink pair, side by side in one orientation: tail on the left strips, vss on the right
    for x in SINKS_X:
        place(cell, parts["sink"], x, NMOS_Y)
        sink_top = NMOS_Y + SINK_W
        rect(cell, GATPOLY, x + 0.34, sink_top + 0.1, x + 0.34 + SINK_L, NBIAS_Y + 0.15)
        square(cell, CONT, x + 0.34 + SINK_L / 2, NBIAS_Y, 0.16)
        via1(cell, x + 0.15, TAIL_Y)
        rect(cell, METAL1, x + SINK_L + 0.45, VSS_RAIL[1] - 0.1, x + SINK_L + 0.61, NMOS_Y)
    rect(cell, METAL1, SINKS_X[0] + 0.34 + SINK_L / 2 - 0.16, NBIAS_Y - 0.16, ROW_RIGHT, NBIAS_Y + 0.16)
    via1(cell, SWITCH_X + 0.66, TAIL_Y)
    rect(cell, METAL2, SWITCH_X + 0.51, TAIL_Y - 0.15, SINKS_X[1] + 0.3, TAIL_Y + 0.15)

    # vss rail over one long tie
    place(cell, parts["rail_tie"], 0.4, VSS_RAIL[0] + 0.21)
    rect(cell, METAL1, 0.0, VSS_RAIL[0], RIGHT_END, VSS_RAIL[1])


def follower(cell, parts):
    x, y = FOLLOWER_X, FOLLOWER_Y
    place(cell, parts["follower"], x, y)

    # gate: both fingers joined above the diffusion and straight out to the in port on the left
    for finger in (0.34, 0.85):
        rect(cell, GATPOLY, x + finger, FOLLOWER_TOP + 0.18, x + finger + 0.13, FOLLOWER_TOP + 0.65)
    rect(cell, GATPOLY, x + 0.34, FOLLOWER_TOP + 0.35, x + 0.98, FOLLOWER_TOP + 0.65)
    square(cell, CONT, x + 0.66, FOLLOWER_TOP + 0.5, 0.16)
    rect(cell, METAL1, 0.0, FOLLOWER_TOP + 0.35, x + 0.81, FOLLOWER_TOP + 0.65)

    # source (the shared middle strip) on a Via1 column, down the riser to the switch and across to the hold MIM
    rect(cell, METAL1, x + 0.555, y, x + 0.765, FOLLOWER_TOP)
    rows = int((FOLLOWER_FINGER_W - 0.4) / VIA_PITCH) + 1
    for row in range(rows):
        square(cell, VIA1, x + 0.66, y + 0.2 + row * VIA_PITCH, VIA)
    rect(cell, METAL2, RISER_X - 0.15, HOLD_VIA_Y - 0.15, RISER_X + 0.15, FOLLOWER_TOP)
    rect(cell, METAL2, RISER_X - 0.15, HOLD_STACK[1] - 0.3, HOLD_STACK[0], HOLD_STACK[1] + 0.3)
    place(cell, parts["stack_m2"], *HOLD_STACK)
    rect(cell, TOPMETAL1, HOLD_STACK[0] - 0.82, HOLD_STACK[1] - 0.82, HOLD_MIM[0] + 1.3, HOLD_STACK[1] + 0.82)

    # drains: both outer strips to a bar below, then down to the vdd rail
    for strip in (0.07, 1.09):
        rect(cell, METAL1, x + strip, DRAIN_BAR_Y[0], x + strip + 0.16, y)
    rect(cell, METAL1, x + 0.07, DRAIN_BAR_Y[0], x + 1.25, DRAIN_BAR_Y[1])
    rect(cell, METAL1, x + 1.09, VDD_RAIL[1] - 0.1, x + 1.25, DRAIN_BAR_Y[1])

    # its own tie on the left, to the vss rail on Metal2
    place(cell, parts["follower_tie"], TIE_X, y)
    tie_x = TIE_X + 0.39
    via1(cell, tie_x, y + 0.5)
    via1(cell, tie_x, sum(VSS_RAIL) / 2)
    rect(cell, METAL2, tie_x - 0.15, sum(VSS_RAIL) / 2, tie_x + 0.15, y + 0.5)


def mim(cell, part, corner, side, tongue_x):
    """A MIM centred on the row, its bottom plate carried down to the vss rail on Metal5."""
    bottom = ROW_Y - side / 2
    place(cell, part, corner, bottom)
    rect(cell, METAL5, tongue_x - 1.0, VSS_RAIL[0], tongue_x + 1.0, bottom - MIM_PLATE + 0.1)
    return bottom


def section(cell, parts, name, origin, length):
    """One rppd laid along the row, each head to TopMetal1 through a stack beside it."""
    place(cell, parts[name], origin, ROW_Y + 0.5, rotation=-math.pi / 2)
    left_head = origin - 0.28
    right_head = origin + length + 0.28
    for head, stack_x in ((left_head, origin - STACK_OFFSET), (right_head, origin + length + STACK_OFFSET)):
        place(cell, parts["stack_m1"], stack_x, ROW_Y)
        rect(cell, METAL1, min(head, stack_x) - 0.15, ROW_Y - 0.3, max(head, stack_x) + 0.15, ROW_Y + 0.3)
    return origin - STACK_OFFSET, origin + length + STACK_OFFSET


def vss_stacks(cell, parts, x):
    for offset in (-0.5, 0.5):
        place(cell, parts["stack_m5"], x + offset, sum(VSS_RAIL) / 2)


def build(path):
    library = gdstk.Library("env_detector")
    parts = {
        "follower": device("nmos", "env_detector_follower", w=f"{2 * FOLLOWER_FINGER_W}u", l="0.13u", ng=2),
        "switch": device("nmos", "env_detector_switch", w=f"{SWITCH_W}u", l="0.13u", ng=1),
        "sink": device("nmos", "env_detector_sink", w=f"{SINK_W}u", l=f"{SINK_L}u", ng=1),
        "ninverter": device("nmos", "env_detector_ninverter", w=f"{INVERTER_NMOS_W}u", l="0.13u", ng=1),
        "pinverter": device("pmos", "env_detector_pinverter", w=f"{INVERTER_PMOS_W}u", l="0.13u", ng=1),
        "hold": device("cmim", "env_detector_hold", w=f"{HOLD_MIM[1]}u", l=f"{HOLD_MIM[1]}u"),
        "middle": device("cmim", "env_detector_middle", w=f"{MIDDLE_MIM[1]}u", l=f"{MIDDLE_MIM[1]}u"),
        "smooth": device("cmim", "env_detector_smooth", w=f"{SMOOTH_MIM[1]}u", l=f"{SMOOTH_MIM[1]}u"),
        "first": device("rppd", "env_detector_first", w="1u", l=f"{FIRST_R[1]}u"),
        "second": device("rppd", "env_detector_second", w="1u", l=f"{SECOND_R[1]}u"),
        "rail_tie": device("ptap1", "env_detector_rail_tie", w=f"{ROW_RIGHT - 0.4:.1f}u", l="0.78u"),
        "follower_tie": device("ptap1", "env_detector_follower_tie", w="0.78u", l=f"{FOLLOWER_FINGER_W}u"),
        "well_tie": device("ntap1", "env_detector_well_tie", w="3.6u", l="1u"),
        "stack_m1": device("via_stack", "env_detector_stack_m1", b_layer="Metal1", t_layer="TopMetal1",
                           vn_columns=2, vn_rows=2),
        "stack_m2": device("via_stack", "env_detector_stack_m2", b_layer="Metal2", t_layer="TopMetal1",
                           vn_columns=2, vn_rows=2),
        "stack_m5": device("via_stack", "env_detector_stack_m5", b_layer="Metal1", t_layer="Metal5",
                           vn_columns=2, vn_rows=2),
    }
    top = gdstk.Cell("env_detector")
    transistor_row(top, parts)
    follower(top, parts)

    # hold MIM
    hold_tongue = 17.0
    mim(top, parts["hold"], HOLD_MIM[0], HOLD_MIM[1], hold_tongue)
    vss_stacks(top, parts, hold_tongue)

    # first section: hold to middle
    hold_stack, middle_stack = section(top, parts, "first", *FIRST_R)
    rect(top, TOPMETAL1, HOLD_MIM[0] + HOLD_MIM[1] - 1.3, ROW_Y - 0.82, hold_stack, ROW_Y + 0.82)
    rect(top, TOPMETAL1, middle_stack, ROW_Y - 0.82, MIDDLE_MIM[0] + 1.3, ROW_Y + 0.82)

    # middle MIM
    middle_tongue = MIDDLE_MIM[0] + MIDDLE_MIM[1] / 2
    mim(top, parts["middle"], MIDDLE_MIM[0], MIDDLE_MIM[1], middle_tongue)
    vss_stacks(top, parts, middle_tongue)

    # second section: middle to det
    middle_return, det_stack = section(top, parts, "second", *SECOND_R)
    rect(top, TOPMETAL1, MIDDLE_MIM[0] + MIDDLE_MIM[1] - 1.3, ROW_Y - 0.82, middle_return, ROW_Y + 0.82)
    rect(top, TOPMETAL1, det_stack, ROW_Y - 0.82, RIGHT_END, ROW_Y + 0.82)

    # smoothing MIM on det
    smooth_tongue = SMOOTH_MIM[0] + SMOOTH_MIM[1] / 2
    mim(top, parts["smooth"], SMOOTH_MIM[0], SMOOTH_MIM[1], smooth_tongue)
    vss_stacks(top, parts, smooth_tongue)

    # ports
    label(top, "in", METAL1, 0.3, FOLLOWER_TOP + 0.5)
    label(top, "det", TOPMETAL1, RIGHT_END - 0.8, ROW_Y)
    label(top, "en", METAL1, INVERTERS[0] - 0.26, CONTACT_Y)
    label(top, "nbias", METAL1, ROW_RIGHT - 0.3, NBIAS_Y)
    label(top, "vdd", METAL1, 0.5, sum(VDD_RAIL) / 2)
    label(top, "vss", METAL1, 0.5, sum(VSS_RAIL) / 2)

    library.add(top, *top.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m layout.env_detector OUTPUT.gds")
    build(sys.argv[1])
