"""lna_core layout: RF cascode cells in two rows, the cascode row in an isolated p-well, MIMs round them."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .isolbox import Isolbox
from .pcells import (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3,
                     VIA4, device, label)


@dataclass(frozen=True)
class RfDevice:
    """One RF transistor as drawn: the nets its fingers share and its cells on those nets."""

    name: str
    drain: str
    gate: str
    source: str
    body: str
    cells: int
    fingers: int
    rfmode: int = 1


CELLS = 6
FINGERS = 5

# Read by layout.merge, which puts Magic's single fingers back into these cells
RF_DEVICES = (
    RfDevice("xm1", drain="mid", gate="g1", source="src", body="vss", cells=CELLS, fingers=FINGERS),
    RfDevice("xm2", drain="out", gate="vdd", source="mid", body="mid", cells=CELLS, fingers=FINGERS),
)

# rfnmos cell of five 3.33 um fingers, as the PCell draws it from its lower left corner.
# Neighbours overlap by the 0.38 um pSD ring, so their guard rings and contacts coincide.
CELL_WIDTH = 5.61
CELL_PITCH = 5.23
STRIP_Y = 1.40
STRIP_PITCH = 0.52
STRIPS = FINGERS + 1
GATE_RING_Y = (0.71, 4.69)
GUARD_RING_Y = (0.03, 0.35)

# Metal3 bars over each cell, left half and right half, with their Via2 columns on the strips
LEFT_BAR = (1.19, 2.67)
RIGHT_BAR = (2.92, 4.42)
LEFT_VIAS = (1.24, 1.65, 2.06, 2.47)
RIGHT_VIAS = (2.935, 3.345, 3.755, 4.165)
BAR_END = 0.145

# Gate feed: one Via1 column on each side of the gate ring, Metal2 columns between cells
GATE_VIA_LEFT = 0.745
GATE_VIA_RIGHT = 4.675
GATE_VIA_Y = 0.965
GATE_VIAS = 9
COLUMN_OVERHANG = 0.6

# Rows and the isolated p-well of the cascode row
M1_Y = 0.0
M2_Y = 8.25
ROW_WIDTH = CELL_PITCH * (CELLS - 1) + CELL_WIDTH
ISOLBOX_INNER = (-1.0, 7.45, ROW_WIDTH + 1.0, 14.45)
NWELL_RING = 1.05

# Read by layout.merge, which adds the junctions of each isolbox as capacitors
ISOLBOXES = (
    Isolbox("m2", length=round(ISOLBOX_INNER[2] - ISOLBOX_INNER[0] + 2 * NWELL_RING, 2),
            width=round(ISOLBOX_INNER[3] - ISOLBOX_INNER[1] + 2 * NWELL_RING, 2),
            pwell="mid", nwell="vdd", substrate="vss"),
)
NWELL_CONTACTS_Y = ISOLBOX_INNER[3] + 0.54

# Buses
SRC_BUS = (-3.0, -0.4)
STACK_Y = (-6.2, -3.7)
G1_PLANE_Y = (-6.3, -3.7)
MID_BUS = (7.2, 8.6)
GUARD_PADS = (0.09, 0.29)
VDD_BUS = (14.6, 15.4)
OUT_BUS = (15.9, 17.9)
VDD_STACK_X = (-1.0, ROW_WIDTH + 1.0)

# Substrate-tie ring
RING_LEFT = -4.0
RING_RIGHT = 34.98
RING_BOTTOM = -4.7
RING_TOP = 18.6
TIE_WIDTH = 0.78
TIE_GAP = 0.5
RING_STRAP_Y = (2.4, 3.0)

# MIMs, lower left corner of the MIM layer
CEX = (15.5, ROW_WIDTH / 2 - 7.75, -22.1)
CIN = (36.5, -31.4, -43.1)
CDEC = (36.5, ROW_WIDTH / 2 - 18.25, 20.6)
MIM_BOTTOM_PLATE = 0.6
MIM_TOP_PLATE = 0.19
SRC_STRAP_X = (9.0, 22.76)
VSS_STACK_X = (3.0, 9.0, 15.0, 21.0, 27.0)
RB_ORIGIN = (-36.5, -28.0)

# Cuts: size, space, and the least enclosure by the metals on both sides
VIA_CUT = (0.19, 0.22, 0.06)
VIA_ARRAY_CUT = (0.19, 0.29, 0.06)
TOPVIA_CUT = (0.42, 0.42, 0.42)
GRID = 0.005


def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def place(cell, part, x, y, rotation=0):
    cell.add(gdstk.Reference(part, (x, y), rotation=rotation))


def snap(value):
    return round(value / GRID) * GRID


def cuts(cell, layer, x1, y1, x2, y2, cut, columns=None):
    """An array of square cuts centred in a box, as many as fit at the given space."""
    size, space, margin = cut
    pitch = size + space
    across = int((x2 - x1 - 2 * margin + space) // pitch + 1e-9)
    down = int((y2 - y1 - 2 * margin + space) // pitch + 1e-9)
    if columns:
        across = min(across, columns)
    if across < 1 or down < 1:
        raise ValueError(f"no cut fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    left = snap((x1 + x2 - across * pitch + space) / 2)
    bottom = snap((y1 + y2 - down * pitch + space) / 2)
    for column in range(across):
        for row in range(down):
            x, y = left + column * pitch, bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return across * down


def strip_y(index):
    return STRIP_Y + STRIP_PITCH * index


def strap(cell, x0, y0, bar, vias, strips, low, high):
    """A Metal3 bar over one half of a cell, joined by Via2 to the given strips, from low to high."""
    rect(cell, METAL3, x0 + bar[0], low, x0 + bar[1], high)
    for index in strips:
        y = y0 + strip_y(index)
        for x in vias:
            rect(cell, VIA2, x0 + x, y - 0.095, x0 + x + 0.19, y + 0.095)


def gate_vias(cell, x0, y0):
    for row in range(GATE_VIAS):
        y = y0 + GATE_VIA_Y + 0.41 * row
        for x in (GATE_VIA_LEFT, GATE_VIA_RIGHT):
            rect(cell, VIA1, x0 + x, y, x0 + x + 0.19, y + 0.19)


def gate_columns():
    """x spans of the Metal2 gate columns: one outside each end cell, one between each pair."""
    spans = [(-COLUMN_OVERHANG, GATE_VIA_LEFT + 0.205)]
    for cell in range(CELLS - 1):
        x0 = cell * CELL_PITCH
        spans.append((x0 + GATE_VIA_RIGHT - 0.015, x0 + CELL_PITCH + GATE_VIA_LEFT + 0.205))
    x0 = (CELLS - 1) * CELL_PITCH
    spans.append((x0 + GATE_VIA_RIGHT - 0.015, x0 + CELL_WIDTH + COLUMN_OVERHANG))
    return spans


def mim(cell, part, corner):
    side, x, y = corner
    place(cell, part, x, y)
    return x, y, side


def build():
    library = gdstk.Library("lna_core", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("lna_core")

    # kit devices
    rf_cell = device("rfnmos", "lna_core_rf", w=f"{3.333 * FINGERS:.3f}u", l="0.13u", ng=FINGERS)
    # The PCell's own terminal texts are dropped so that they cannot name nets.
    for text in list(rf_cell.labels):
        rf_cell.remove(text)
    well = ISOLBOXES[0]
    isolbox = device("isolbox", "lna_core_isolbox", l=f"{well.length:.2f}u", w=f"{well.width:.2f}u", cont_ring="O")
    cex = device("cmim", "lna_core_cex", w="15.5u", l="15.5u")
    cin = device("cmim", "lna_core_cin", w="36.5u", l="36.5u")
    cdec = device("cmim", "lna_core_cdec", w="36.5u", l="36.5u")
    rb = device("rppd", "lna_core_rb", w="0.5u", l="15.25u")
    tie_side = device("ptap1", "lna_core_tie_side", w=f"{TIE_WIDTH}u",
                      l=f"{RING_TOP + TIE_WIDTH - RING_BOTTOM:.2f}u")
    tie_span = device("ptap1", "lna_core_tie_span", w=f"{TIE_WIDTH}u",
                      l=f"{RING_RIGHT - RING_LEFT - TIE_WIDTH - 2 * TIE_GAP:.2f}u")
    stack_m5 = device("via_stack", "lna_core_stack_m5", b_layer="Metal1", t_layer="Metal5",
                      vn_columns=3, vn_rows=3)
    stack_tm1 = device("via_stack", "lna_core_stack_tm1", b_layer="Metal2", t_layer="TopMetal1",
                       vn_columns=3, vn_rows=3, vt1_columns=2, vt1_rows=2)
    parts = [rf_cell, isolbox, cex, cin, cdec, rb, tie_side, tie_span, stack_m5, stack_tm1]

    # transistor rows: M1 below, M2 above in the isolated p-well
    place(top, isolbox, ISOLBOX_INNER[0], ISOLBOX_INNER[1])
    even, odd = range(0, STRIPS, 2), range(1, STRIPS, 2)
    for cell in range(CELLS):
        x0 = cell * CELL_PITCH
        place(top, rf_cell, x0, M1_Y)
        place(top, rf_cell, x0, M2_Y)
        gate_vias(top, x0, M1_Y)
        gate_vias(top, x0, M2_Y)

        # M1: sources down to the src bus, drains up to the mid bus
        strap(top, x0, M1_Y, LEFT_BAR, LEFT_VIAS, even, SRC_BUS[0], M1_Y + strip_y(STRIPS - 2) + BAR_END)
        strap(top, x0, M1_Y, RIGHT_BAR, RIGHT_VIAS, odd, M1_Y + strip_y(1) - BAR_END, MID_BUS[1])

        # M2: sources down to the mid bus, drains up to the out bus
        strap(top, x0, M2_Y, RIGHT_BAR, RIGHT_VIAS, even, MID_BUS[0], M2_Y + strip_y(STRIPS - 2) + BAR_END)
        strap(top, x0, M2_Y, LEFT_BAR, LEFT_VIAS, odd, M2_Y + strip_y(1) - BAR_END, OUT_BUS[1])

        # M2's guard ring is its body, tied to the mid bus
        pad = (M2_Y + GUARD_PADS[0], M2_Y + GUARD_PADS[1])
        rect(top, METAL2, x0 + 1.2, pad[0], x0 + 4.4, pad[1])
        for via in range(8):
            x = x0 + 1.25 + 0.41 * via
            rect(top, VIA1, x, pad[0] + 0.005, x + 0.19, pad[1] - 0.005)
            rect(top, VIA2, x, pad[0] + 0.005, x + 0.19, pad[1] - 0.005)

    last = (CELLS - 1) * CELL_PITCH
    rect(top, METAL3, LEFT_BAR[0], SRC_BUS[0], last + LEFT_BAR[1], SRC_BUS[1])
    rect(top, METAL3, LEFT_BAR[0], MID_BUS[0], last + RIGHT_BAR[1], MID_BUS[1])
    rect(top, METAL3, LEFT_BAR[0], OUT_BUS[0], last + LEFT_BAR[1], OUT_BUS[1])

    # gate columns: M1's down to their stacks on the g1 plane, M2's up to the vdd bus
    for left, right in gate_columns():
        rect(top, METAL2, left, STACK_Y[0], right, M1_Y + GATE_RING_Y[1])
        rect(top, METAL2, left, M2_Y + GATE_RING_Y[0] + 0.04, right, VDD_BUS[1])
        for metal in (METAL3, METAL4):
            rect(top, metal, left, STACK_Y[0], right, STACK_Y[1])
        for via in (VIA2, VIA3, VIA4):
            cuts(top, via, left, STACK_Y[0], right, STACK_Y[1], VIA_CUT, columns=3)
    rect(top, METAL5, -COLUMN_OVERHANG, G1_PLANE_Y[0], ROW_WIDTH + COLUMN_OVERHANG, G1_PLANE_Y[1])

    # src bus stacked from Metal3 to TopMetal1
    src_box = (LEFT_BAR[0], SRC_BUS[0], last + LEFT_BAR[1], SRC_BUS[1])
    for metal in (METAL4, METAL5, TOPMETAL1):
        rect(top, metal, *src_box)
    for via in (VIA3, VIA4):
        cuts(top, via, *src_box, VIA_ARRAY_CUT)
    cuts(top, TOPVIA1, *src_box, TOPVIA_CUT)

    # Cex below M1: bottom plate on the g1 plane, top plate strapped to the src bus
    cex_x, cex_y, cex_side = mim(top, cex, CEX)
    rect(top, TOPMETAL1, SRC_STRAP_X[0], cex_y + cex_side - MIM_TOP_PLATE - 1.2, SRC_STRAP_X[1], SRC_BUS[1])

    # Cin to the left, its bottom plate overlapping the g1 plane
    cin_x, cin_y, cin_side = mim(top, cin, CIN)

    # Rb beside Cin, its upper end on Cin's bottom plate
    rb_x, rb_y = RB_ORIGIN
    place(top, rb, rb_x, rb_y)
    rb_top = (rb_x + 0.25, rb_y + 15.53)
    place(top, stack_m5, rb_top[0], rb_top[1] + 1.0)
    rect(top, METAL1, rb_x + 0.02, rb_top[1] - 0.15, rb_x + 0.48, rb_top[1] + 1.0)
    rect(top, METAL5, rb_top[0], rb_top[1] + 0.5, cin_x, rb_top[1] + 1.5)

    # vdd bus over the p-well's NWell ring, joined to the ring's contacts
    rect(top, METAL2, ISOLBOX_INNER[0] - 1.0, VDD_BUS[0], ISOLBOX_INNER[2] + 1.0, VDD_BUS[1])
    x = ISOLBOX_INNER[0] - 0.2
    while x + 0.19 < ISOLBOX_INNER[2] + 0.2:
        rect(top, VIA1, x, NWELL_CONTACTS_Y - 0.095, x + 0.19, NWELL_CONTACTS_Y + 0.095)
        x += 0.41

    # Cdec above the ring: top plate to the vdd bus ends, bottom plate to the ring
    cdec_x, cdec_y, cdec_side = mim(top, cdec, CDEC)
    vdd_y = sum(VDD_BUS) / 2
    for x in VDD_STACK_X:
        place(top, stack_tm1, x, vdd_y)
        rect(top, TOPMETAL1, x - 1.05, vdd_y - 1.05, x + 1.05, cdec_y + 1.0)
    ring_middle = RING_TOP + TIE_WIDTH / 2
    for x in VSS_STACK_X:
        place(top, stack_m5, x, ring_middle)
    rect(top, METAL5, cdec_x - MIM_BOTTOM_PLATE, ring_middle - 0.73, cdec_x + cdec_side + MIM_BOTTOM_PLATE,
         cdec_y)

    # substrate-tie ring, joined on Metal1 across the gaps at its corners
    place(top, tie_side, RING_LEFT, RING_BOTTOM)
    place(top, tie_side, RING_RIGHT, RING_BOTTOM)
    for y in (RING_BOTTOM, RING_TOP):
        span_right = RING_RIGHT - TIE_GAP
        place(top, tie_span, span_right, y, rotation=math.pi / 2)
        rect(top, METAL1, RING_LEFT + 0.14, y + 0.14, RING_RIGHT + TIE_WIDTH - 0.14, y + TIE_WIDTH - 0.14)

    # M1's guard rings to the tie ring at both ends of the row
    rect(top, METAL1, RING_LEFT + 0.14, RING_STRAP_Y[0], GUARD_RING_Y[1], RING_STRAP_Y[1])
    rect(top, METAL1, last + CELL_WIDTH - GUARD_RING_Y[1], RING_STRAP_Y[0], RING_RIGHT + TIE_WIDTH - 0.14,
         RING_STRAP_Y[1])

    # ports
    label(top, "gate", TOPMETAL1, cin_x + cin_side / 2, cin_y + cin_side / 2)
    label(top, "src", METAL3, ROW_WIDTH / 2, sum(SRC_BUS) / 2)
    label(top, "out", METAL3, ROW_WIDTH / 2, sum(OUT_BUS) / 2)
    label(top, "vbias", METAL1, rb_x + 0.25, rb_y - 0.28)
    label(top, "vdd", METAL2, ROW_WIDTH / 2, vdd_y)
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
