"""lna_core layout: cascode pair in a substrate-tie ring, Cex beside M1, Cin, Rb and Cdec outside."""

import math
import sys
from pathlib import Path

import gdstk

from .pcells import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL5, TOPMETAL1, VIA1, device,
                     label)

# Transistor arrays, as the nmos PCell draws 30 fingers of 3.33 um
FINGERS = 30
FINGER_PITCH = 0.51
STRIPE_X = 0.15
GATE_X = 0.405
ACTIVE_TOP = 3.33

# Each stripe is widened only where its two vias sit, sources low and drains
# high, so that no source and drain strap run side by side on Metal1 or Metal2.
# Full-length straps coupled out to mid and mid to src by 39 fF each.
STRIPE_HALF = 0.145
VIA_SIZE = 0.19
SOURCE_VIAS = (0.2, 0.65)
DRAIN_VIAS = (2.3, 2.75)

# Gate feed below each array, poly bar contacted under every finger
POLY_BAR = (-0.6, -0.18)
GATE_CONTACT = (-0.47, -0.31)
GATE_BAR = (-0.54, -0.24)

# Metal2 buses, bottom to top
SRC_BUS = (-3.6, -1.6)
MID_BUS = (4.53, 5.53)
CASCODE_Y = 6.73
OUT_BUS = (CASCODE_Y + ACTIVE_TOP + 1.2, CASCODE_Y + ACTIVE_TOP + 3.2)
BUS_RIGHT = 21.5

# Substrate-tie ring
RING_LEFT = -22.5
RING_RIGHT = 19.5
RING_BOTTOM = -6.0
RING_TOP = 14.0
TIE_WIDTH = 0.78
TIE_GAP = 0.5

# MIMs, lower left corner of the MIM layer
CEX = (15.5, -20.1, -4.0)
CIN = (36.5, -22.0, 17.0)
CDEC = (36.5, -22.0, -45.0)

# Stacks
G1_STACK = (-2.0, (GATE_BAR[0] + GATE_BAR[1]) / 2)
SRC_STACK = (-2.0, -2.6)
VDD_STACK = (17.0, CASCODE_Y + (GATE_BAR[0] + GATE_BAR[1]) / 2)
VDD_RISER_X = 24.0
VDD_TOP_STACK = (VDD_RISER_X, -20.0)
VSS_STACK_X = [0.0, 5.0, 10.0]
RB_ORIGIN = (-26.0, 30.0)


def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def place(cell, part, x, y, rotation=0):
    cell.add(gdstk.Reference(part, (x, y), rotation=rotation))


def transistor(cell, part, y, drain_to, source_to):
    """One 30-finger array at height y with its stripes strapped up to Metal2 buses.

    Odd stripes (the drain) run up to drain_to and even stripes (the source) down to
    source_to, crossing the gate bar below the array.
    """
    place(cell, part, 0, y)
    for stripe in range(FINGERS + 1):
        x = STRIPE_X + FINGER_PITCH * stripe
        rows = DRAIN_VIAS if stripe % 2 else SOURCE_VIAS
        low = y + rows[0] - 0.05
        high = y + rows[-1] + VIA_SIZE + 0.05
        rect(cell, METAL1, x - STRIPE_HALF, low, x + STRIPE_HALF, high)
        for row in rows:
            rect(cell, VIA1, x - VIA_SIZE / 2, y + row, x + VIA_SIZE / 2, y + row + VIA_SIZE)
        if stripe % 2:
            rect(cell, METAL2, x - STRIPE_HALF, low, x + STRIPE_HALF, drain_to)
        else:
            rect(cell, METAL2, x - STRIPE_HALF, source_to, x + STRIPE_HALF, high)

    last_gate = GATE_X + FINGER_PITCH * (FINGERS - 1)
    rect(cell, GATPOLY, GATE_X - 0.16, y + POLY_BAR[0], last_gate + 0.16, y + POLY_BAR[1])
    for finger in range(FINGERS):
        x = GATE_X + FINGER_PITCH * finger
        rect(cell, CONT, x - 0.08, y + GATE_CONTACT[0], x + 0.08, y + GATE_CONTACT[1])


def mim(cell, part, corner):
    side, x, y = corner
    place(cell, part, x, y)
    return x, y, side


def build():
    library = gdstk.Library("lna_core", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("lna_core")

    # kit devices
    nmos_m1 = device("nmos", "lna_core_m1", w="100u", l="0.13u", ng="30")
    nmos_m2 = device("nmos", "lna_core_m2", w="100u", l="0.13u", ng="30")
    cex = device("cmim", "lna_core_cex", w="15.5u", l="15.5u")
    cin = device("cmim", "lna_core_cin", w="36.5u", l="36.5u")
    cdec = device("cmim", "lna_core_cdec", w="36.5u", l="36.5u")
    rb = device("rppd", "lna_core_rb", w="0.5u", l="15.25u")
    tie_side = device("ptap1", "lna_core_tie_side", w=f"{TIE_WIDTH}u",
                      l=f"{RING_TOP + TIE_WIDTH - RING_BOTTOM:.2f}u")
    tie_span = device("ptap1", "lna_core_tie_span", w=f"{TIE_WIDTH}u",
                      l=f"{RING_RIGHT - RING_LEFT - TIE_WIDTH - 2 * TIE_GAP:.2f}u")
    stack_m3 = device("via_stack", "lna_core_stack_m3", b_layer="Metal1", t_layer="Metal3",
                      vn_columns=3, vn_rows=3)
    stack_m5 = device("via_stack", "lna_core_stack_m5", b_layer="Metal1", t_layer="Metal5",
                      vn_columns=3, vn_rows=3)
    stack_tm1 = device("via_stack", "lna_core_stack_tm1", b_layer="Metal1", t_layer="TopMetal1",
                       vn_columns=3, vn_rows=3, vt1_columns=2, vt1_rows=2)
    stack_m2_m5 = device("via_stack", "lna_core_stack_m2_m5", b_layer="Metal2", t_layer="Metal5",
                         vn_columns=3, vn_rows=3)
    stack_m3_tm1 = device("via_stack", "lna_core_stack_m3_tm1", b_layer="Metal3",
                          t_layer="TopMetal1", vn_columns=3, vn_rows=3, vt1_columns=2, vt1_rows=2)
    parts = [nmos_m1, nmos_m2, cex, cin, cdec, rb, tie_side, tie_span, stack_m3, stack_m5,
             stack_tm1, stack_m2_m5, stack_m3_tm1]

    # input device and cascode
    transistor(top, nmos_m1, 0, sum(MID_BUS) / 2, sum(SRC_BUS) / 2)
    transistor(top, nmos_m2, CASCODE_Y, sum(OUT_BUS) / 2, sum(MID_BUS) / 2)
    last_stripe = STRIPE_X + FINGER_PITCH * FINGERS + STRIPE_HALF
    rect(top, METAL2, SRC_STACK[0] - 0.6, SRC_BUS[0], BUS_RIGHT, SRC_BUS[1])
    rect(top, METAL2, 0, MID_BUS[0], last_stripe, MID_BUS[1])
    rect(top, METAL2, 0, OUT_BUS[0], BUS_RIGHT, OUT_BUS[1])

    # M1 gate: bar to the left, up to Cex's top plate and on to Cin and Rb on Metal5
    gate_right = GATE_X + FINGER_PITCH * (FINGERS - 1) + 0.15
    rect(top, METAL1, G1_STACK[0], GATE_BAR[0], gate_right, GATE_BAR[1])
    place(top, stack_tm1, *G1_STACK)
    cex_x, cex_y, cex_side = mim(top, cex, CEX)
    rect(top, TOPMETAL1, cex_x + cex_side - 1.0, G1_STACK[1] - 1.05, G1_STACK[0], G1_STACK[1] + 1.05)
    cin_x, cin_y, cin_side = mim(top, cin, CIN)
    rect(top, METAL5, G1_STACK[0] - 0.5, G1_STACK[1], G1_STACK[0] + 0.5, cin_y)

    # source: Cex's bottom plate through a Metal5 tab over the source bus
    place(top, stack_m2_m5, *SRC_STACK)
    rect(top, METAL5, cex_x + cex_side, SRC_STACK[1] - 0.515, SRC_STACK[0], SRC_STACK[1] + 0.515)

    # Rb beside Cin, its upper end on Cin's bottom plate
    rb_x, rb_y = RB_ORIGIN
    place(top, rb, rb_x, rb_y)
    rb_top = (rb_x + 0.25, rb_y + 15.53)
    place(top, stack_m5, rb_top[0], rb_top[1] + 1.0)
    rect(top, METAL1, rb_x + 0.02, rb_top[1] - 0.15, rb_x + 0.48, rb_top[1] + 1.0)
    rect(top, METAL5, rb_top[0], rb_top[1] + 0.5, cin_x, rb_top[1] + 1.5)

    # cascode gate to vdd, on Metal3 across the ring and down to Cdec's top plate
    rect(top, METAL1, GATE_X - 0.15, VDD_STACK[1] - 0.15, VDD_STACK[0], VDD_STACK[1] + 0.15)
    place(top, stack_m3, *VDD_STACK)
    rect(top, METAL3, VDD_STACK[0], VDD_STACK[1] - 0.5, VDD_RISER_X + 0.5, VDD_STACK[1] + 0.5)
    rect(top, METAL3, VDD_RISER_X - 0.5, VDD_TOP_STACK[1], VDD_RISER_X + 0.5, VDD_STACK[1] + 0.5)
    place(top, stack_m3_tm1, *VDD_TOP_STACK)
    cdec_x, cdec_y, cdec_side = mim(top, cdec, CDEC)
    rect(top, TOPMETAL1, cdec_x + cdec_side - 1.0, VDD_TOP_STACK[1] - 1.05, VDD_TOP_STACK[0],
         VDD_TOP_STACK[1] + 1.05)

    # substrate-tie ring, joined on Metal1 across the gaps at its corners
    place(top, tie_side, RING_LEFT, RING_BOTTOM)
    place(top, tie_side, RING_RIGHT, RING_BOTTOM)
    for y in (RING_BOTTOM, RING_TOP):
        span_right = RING_RIGHT - TIE_GAP
        place(top, tie_span, span_right, y, rotation=math.pi / 2)
        rect(top, METAL1, RING_LEFT + 0.14, y + 0.14, RING_RIGHT + TIE_WIDTH - 0.14, y + TIE_WIDTH - 0.14)

    # vss to Cdec's bottom plate from the ring's lower side
    ring_middle = RING_BOTTOM + TIE_WIDTH / 2
    for x in VSS_STACK_X:
        place(top, stack_m5, x, ring_middle)
        rect(top, METAL5, x - 0.5, cdec_y + cdec_side, x + 0.5, ring_middle)

    # ports
    label(top, "gate", TOPMETAL1, cin_x + cin_side / 2, cin_y + cin_side / 2)
    label(top, "src", METAL2, BUS_RIGHT - 0.5, sum(SRC_BUS) / 2)
    label(top, "out", METAL2, BUS_RIGHT - 0.5, sum(OUT_BUS) / 2)
    label(top, "vbias", METAL1, rb_x + 0.25, rb_y - 0.28)
    label(top, "vdd", METAL3, VDD_RISER_X, VDD_STACK[1])
    label(top, "vss", METAL1, RING_LEFT + TIE_WIDTH / 2, (RING_BOTTOM + RING_TOP) / 2)

    for part in parts:
        library.add(part)
    library.add(top)
    return library


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(str(target))


if __name__ == "__main__":
    main()
