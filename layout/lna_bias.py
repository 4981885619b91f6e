"""lna_bias layout: the RF replica pair beside its dummy, M2R in its own isolbox, the small devices over one track channel."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .isolbox import Isolbox
from .lna_core import (GATE_VIA_LEFT, GATE_VIA_RIGHT, LEFT_BAR, LEFT_VIAS, NWELL_RING, RIGHT_BAR,
                       RIGHT_VIAS, VIA_ARRAY_CUT, VIA_CUT, RfDevice, cuts, place, rect)
from .pcells import (CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, TOPMETAL1, VIA1, VIA2, device, label)

# Read by layout.merge: Magic's replica fingers become these devices, the plain fingers
# are merged by nets and the shorted dummies dropped
# The replica carries DC only, so it takes the plain model: with the RF model's gate and
# substrate nodes KLU found the whole circuit's operating point singular at the slow corners.
RF_DEVICES = (
    RfDevice("xm1r", drain="midr", gate="replica_gate", source="vss", body="vss", cells=1, fingers=1, rfmode=0),
    RfDevice("xm2r", drain="iref", gate="vdd", source="midr", body="midr", cells=1, fingers=1, rfmode=0),
)
MERGE_PARALLEL = True

# Replica: M1R and its dummy abut at the core's cell pitch, M2R sits above M1R as M2 sits above M1
RF_PITCH = 5.23
RF_HEIGHT = 3.32
GATE_RING_Y = (0.71, 2.61)
M2R_Y = 6.17
STRIP_Y = (1.40, 1.92)
BAR_END = 0.145
ISOLBOX_INNER = (-1.0, M2R_Y - 0.8, 5.61 + 1.0, M2R_Y + RF_HEIGHT + 0.8)
ISOLBOXES = (
    Isolbox("m2r", length=round(ISOLBOX_INNER[2] - ISOLBOX_INNER[0] + 2 * NWELL_RING, 2),
            width=round(ISOLBOX_INNER[3] - ISOLBOX_INNER[1] + 2 * NWELL_RING, 2),
            pwell="midr", nwell="vdd", substrate="vss"),
)
VSS_BUS = (-3.0, 0.35)
MIDR_BUS = (M2R_Y - 1.05, M2R_Y + 0.35)
GUARD_PADS = (0.09, 0.29)
RF_VDD_BUS = (ISOLBOX_INNER[3] + 0.15, ISOLBOX_INNER[3] + 0.95)
NWELL_CONTACTS_Y = ISOLBOX_INNER[3] + 0.54
REPLICA_GATE_BAR = (-3.8, -3.3)
M1R_COLUMNS = ((-0.6, GATE_VIA_LEFT + 0.205), (GATE_VIA_RIGHT - 0.015, 5.2))
DUMMY_COLUMN = (RF_PITCH + GATE_VIA_RIGHT - 0.015, RF_PITCH + 5.61 + 0.6)
M2R_COLUMNS = ((-0.6, GATE_VIA_LEFT + 0.205), (GATE_VIA_RIGHT - 0.015, 5.61 + 0.6))
RF_VDD_RISER = (-1.9, -1.5)

# Small devices in one sequence of columns, nmos below the channel and pmos above it,
# the devices on vbias first so that vbias runs short to its port beside the replica.
# Each takes (name, kind, w, l, drain, gate, source); a source or drain on a rail is strapped
# on Metal1, every other terminal rises on Metal2 to its net's Metal3 track.
SMALL = [
    ("xtg_n", "nmos", 1.0, 0.13, "iref", "enp", "vbias"),
    ("xtg_p", "pmos", 2.0, 0.13, "iref", "enb", "vbias"),
    ("xdn_bias", "nmos", 1.0, 0.13, "vbias", "enb", "vss"),
    ("xmc", "nmos", 3.333, 0.13, "cdrain", "vbias", "vss"),
    ("xup_ref", "pmos", 2.0, 0.13, "iref", "enp", "vdd"),
    ("xinv_en_n", "nmos", 0.5, 0.13, "enb", "en", "vss"),
    ("xinv_en_p", "pmos", 1.0, 0.13, "enb", "en", "vdd"),
    ("xbuf_en_n", "nmos", 0.5, 0.13, "enp", "enb", "vss"),
    ("xbuf_en_p", "pmos", 1.0, 0.13, "enp", "enb", "vdd"),
    ("xinv_det_n", "nmos", 0.5, 0.13, "detb", "det_en", "vss"),
    ("xinv_det_p", "pmos", 1.0, 0.13, "detb", "det_en", "vdd"),
    ("xnor_n1", "nmos", 0.5, 0.13, "deton", "enb", "vss"),
    ("xnor_p1", "pmos", 2.0, 0.13, "nor_mid", "enb", "vdd"),
    ("xnor_n2", "nmos", 0.5, 0.13, "deton", "detb", "vss"),
    ("xnor_p2", "pmos", 2.0, 0.13, "deton", "detb", "nor_mid"),
    ("xinv_off_n", "nmos", 0.5, 0.13, "detoff", "deton", "vss"),
    ("xinv_off_p", "pmos", 1.0, 0.13, "detoff", "deton", "vdd"),
    ("xsw_c", "nmos", 4.0, 0.13, "pgate", "deton", "cdrain"),
    ("xup_pg", "pmos", 1.0, 0.13, "pgate", "deton", "vdd"),
]

# The 20:1 mirror as one row of 4 um fingers, the output finger at the centre and a dummy at each end
MIRROR_FINGERS = 20
MIRROR = ([("dummy", "pmos", 4.0, 1.0, "vdd", "vdd", "vdd")]
          + [("xmp", "pmos", 4.0, 1.0, "pgate", "pgate", "vdd")] * (MIRROR_FINGERS // 2)
          + [("xmpo", "pmos", 4.0, 1.0, "nbias", "pgate", "vdd")]
          + [("xmp", "pmos", 4.0, 1.0, "pgate", "pgate", "vdd")] * (MIRROR_FINGERS // 2)
          + [("dummy", "pmos", 4.0, 1.0, "vdd", "vdd", "vdd")])

NBIAS_SINK = [
    ("xmn", "nmos", 1.0, 1.0, "nbias", "nbias", "vss"),
    ("xdn_nb", "nmos", 1.0, 0.13, "nbias", "detoff", "vss"),
]

RAILS = ("vdd", "vss")

# Tracks from the bottom of the channel; iref's is level with the top of M2R's drain bar
TRACKS = ["en", "det_en", "enb", "enp", "detb", "deton", "nor_mid", "detoff", "iref", "cdrain", "pgate",
          "nbias", "vbias"]
TRACK_Y0 = 5.4
TRACK_PITCH = 0.8
TRACK_HALF = 0.15

# Columns, rows and rails
SMALL_X = 15.0
COLUMN_GAP = 1.1
GATE_STUB_X = -0.35
NMOS_Y = 0.0
PMOS_Y = 16.6
VSS_RAIL = (-1.5, -0.7)
VDD_RAIL = (PMOS_Y + 4.5, PMOS_Y + 5.4)
NWELL_Y = (PMOS_Y - 1.0, PMOS_Y + 5.9)
STUB_HALF = 0.1
VIA = 0.19
GRID = 0.005

# Reference filter MIM over the nmos row, bottom plate on vss, top plate up to iref's track
CREF = (16.0, -0.85)
CREF_SIDE = 8.0

# Substrate-tie ring
RING_LEFT = -4.6
RING_BOTTOM = -5.0
RING_TOP = PMOS_Y + 6.6
TIE_WIDTH = 0.78
TIE_GAP = 0.5


@dataclass
class Column:
    name: str
    kind: str
    x: float
    y: float
    channel_width: float
    channel_length: float
    drain: str
    gate: str
    source: str


def track_y(net):
    return TRACK_Y0 + TRACK_PITCH * TRACKS.index(net)


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def diffusion_width(length):
    return 2 * 0.34 + length


def columns():
    """Every small device and mirror finger with its lower left corner."""
    placed, x = [], SMALL_X
    for name, kind, channel_width, length, drain, gate, source in SMALL + MIRROR + NBIAS_SINK:
        y = NMOS_Y if kind == "nmos" else PMOS_Y
        placed.append(Column(name, kind, x, y, channel_width, length, drain, gate, source))
        x += diffusion_width(length) + 0.55 + COLUMN_GAP
    return placed


def stub(cell, x, y_from, net, spans):
    """A Metal2 riser from a Via1 at y_from to the net's track, with a Via2 there."""
    y_to = track_y(net)
    low, high = sorted((y_from, y_to))
    rect(cell, METAL2, x - STUB_HALF, low - 0.15, x + STUB_HALF, high + 0.15)
    square(cell, VIA1, x, y_from, VIA)
    square(cell, VIA2, x, y_to, VIA)
    spans.setdefault(net, []).append(x)


def small_device(cell, parts, column, spans):
    diffusion = diffusion_width(column.channel_length)
    top = math.ceil(round((column.y + column.channel_width) / GRID, 6)) * GRID
    nmos = column.kind == "nmos"
    place(cell, parts[(column.kind, column.channel_width, column.channel_length)], column.x, column.y)

    # gate: poly out past the diffusion, contacted left of the column
    gate_left, gate_right = column.x + 0.34, column.x + 0.34 + column.channel_length
    pad = (top + 0.3, top + 0.6) if nmos else (column.y - 0.6, column.y - 0.3)
    rect(cell, GATPOLY, gate_left, min(pad[0], top), gate_right, max(pad[1], column.y))
    gate_x, gate_y = column.x + GATE_STUB_X, sum(pad) / 2
    rect(cell, GATPOLY, gate_x - 0.16, pad[0], gate_right, pad[1])
    square(cell, CONT, gate_x, gate_y, 0.16)
    rect(cell, METAL1, gate_x - 0.16, gate_y - 0.16, gate_x + 0.16, gate_y + 0.16)

    # A gate on vdd (the mirror dummies) is strapped up to the rail beside the column.
    if column.gate in RAILS:
        rail = VDD_RAIL if column.gate == "vdd" else VSS_RAIL
        rect(cell, METAL1, gate_x - 0.16, min(gate_y - 0.16, rail[1]), gate_x, max(gate_y + 0.16, rail[0]))
    else:
        stub(cell, gate_x, gate_y, column.gate, spans)

    # source on the left strip, drain on the right
    middle = round((column.y + column.channel_width / 2) / GRID) * GRID
    for net, strip in ((column.source, 0.15), (column.drain, diffusion - 0.15)):
        x = column.x + strip
        if net in RAILS:
            rail = VDD_RAIL if net == "vdd" else VSS_RAIL
            rect(cell, METAL1, x - 0.08, min(column.y, rail[1]), x + 0.08, max(top, rail[0]))
        else:
            rect(cell, METAL1, x - 0.145, middle - 0.2, x + 0.145, middle + 0.2)
            stub(cell, x, middle, net, spans)


def replica(cell, parts):
    """M1R and its dummy on the vss bus, M2R above in its isolbox, midr between them."""
    rf = parts["rf"]
    place(cell, parts["isolbox"], ISOLBOX_INNER[0], ISOLBOX_INNER[1])
    place(cell, rf, 0.0, 0.0)
    place(cell, rf, RF_PITCH, 0.0)
    place(cell, rf, 0.0, M2R_Y)

    def bar(x0, y0, span, vias, strips, low, high):
        rect(cell, METAL3, x0 + span[0], low, x0 + span[1], high)
        for index in strips:
            for x in vias:
                rect(cell, VIA2, x0 + x, y0 + STRIP_Y[index] - 0.095, x0 + x + 0.19, y0 + STRIP_Y[index] + 0.095)

    def gate_vias(x0, y0, sides):
        for row in range(4):
            y = y0 + GATE_RING_Y[0] + 0.255 + 0.41 * row
            for side in sides:
                rect(cell, VIA1, x0 + side, y, x0 + side + 0.19, y + 0.19)

    def guard_pads(x0, y0):
        y = (y0 + GUARD_PADS[0], y0 + GUARD_PADS[1])
        rect(cell, METAL2, x0 + 1.2, y[0], x0 + 4.4, y[1])
        for index in range(8):
            x = x0 + 1.25 + 0.41 * index
            rect(cell, VIA1, x, y[0] + 0.005, x + 0.19, y[1] - 0.005)
            rect(cell, VIA2, x, y[0] + 0.005, x + 0.19, y[1] - 0.005)

    # M1R: source down to vss, drain up to midr, gate down to the replica_gate port
    bar(0.0, 0.0, LEFT_BAR, LEFT_VIAS, (0,), VSS_BUS[0], STRIP_Y[0] + BAR_END)
    bar(0.0, 0.0, RIGHT_BAR, RIGHT_VIAS, (1,), STRIP_Y[1] - BAR_END, MIDR_BUS[1])
    gate_vias(0.0, 0.0, (GATE_VIA_LEFT, GATE_VIA_RIGHT))
    for left, right in M1R_COLUMNS:
        rect(cell, METAL2, left, REPLICA_GATE_BAR[0], right, GATE_RING_Y[1])
    rect(cell, METAL2, M1R_COLUMNS[0][0], REPLICA_GATE_BAR[0], M1R_COLUMNS[1][1], REPLICA_GATE_BAR[1])
    guard_pads(0.0, 0.0)

    # dummy: every terminal on the vss bus
    bar(RF_PITCH, 0.0, LEFT_BAR, LEFT_VIAS, (0, 1), VSS_BUS[0], STRIP_Y[1] + BAR_END)
    bar(RF_PITCH, 0.0, RIGHT_BAR, RIGHT_VIAS, (0, 1), VSS_BUS[0], STRIP_Y[1] + BAR_END)
    gate_vias(RF_PITCH, 0.0, (GATE_VIA_RIGHT,))
    rect(cell, METAL2, DUMMY_COLUMN[0], VSS_BUS[0], DUMMY_COLUMN[1], GATE_RING_Y[1])
    cuts(cell, VIA2, DUMMY_COLUMN[0], VSS_BUS[0], DUMMY_COLUMN[1], VSS_BUS[1] - 0.5, VIA_ARRAY_CUT)
    guard_pads(RF_PITCH, 0.0)
    rect(cell, METAL3, M1R_COLUMNS[0][0], VSS_BUS[0], DUMMY_COLUMN[1], VSS_BUS[1])

    # M2R: source and body down to midr, drain up to iref's track, gate up to vdd
    rect(cell, METAL3, M1R_COLUMNS[0][0], MIDR_BUS[0], RIGHT_BAR[1], MIDR_BUS[1])
    bar(0.0, M2R_Y, RIGHT_BAR, RIGHT_VIAS, (0,), MIDR_BUS[0], M2R_Y + STRIP_Y[0] + BAR_END)
    bar(0.0, M2R_Y, LEFT_BAR, LEFT_VIAS, (1,), M2R_Y + STRIP_Y[1] - BAR_END, track_y("iref") + TRACK_HALF)
    guard_pads(0.0, M2R_Y)
    gate_vias(0.0, M2R_Y, (GATE_VIA_LEFT, GATE_VIA_RIGHT))
    for left, right in M2R_COLUMNS:
        rect(cell, METAL2, left, M2R_Y + GATE_RING_Y[0] + 0.04, right, RF_VDD_BUS[1])

    # vdd bus over the isolbox ring's contacts, and up to the vdd rail
    rect(cell, METAL2, ISOLBOX_INNER[0] - 1.0, RF_VDD_BUS[0], ISOLBOX_INNER[2] + 1.0, RF_VDD_BUS[1])
    x = ISOLBOX_INNER[0] - 0.2
    while x + 0.19 < ISOLBOX_INNER[2] + 0.2:
        rect(cell, VIA1, x, NWELL_CONTACTS_Y - 0.095, x + 0.19, NWELL_CONTACTS_Y + 0.095)
        x += 0.41
    rect(cell, METAL2, RF_VDD_RISER[0], RF_VDD_BUS[0], RF_VDD_RISER[1], VDD_RAIL[1])
    cuts(cell, VIA1, RF_VDD_RISER[0], VDD_RAIL[0], RF_VDD_RISER[1], VDD_RAIL[1], VIA_CUT)

    # vss bus down to the vss rail between M1R's gate columns
    rect(cell, METAL2, 1.5, VSS_RAIL[0] + 0.1, 4.2, VSS_RAIL[1] - 0.1)
    for via in (VIA1, VIA2):
        cuts(cell, via, 1.5, VSS_RAIL[0] + 0.1, 4.2, VSS_RAIL[1] - 0.1, VIA_CUT)


def build():
    library = gdstk.Library("lna_bias", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("lna_bias")

    # kit devices
    rf = device("rfnmos", "lna_bias_rf", w="3.333u", l="0.13u", ng=1)
    for text in list(rf.labels):
        rf.remove(text)
    box = ISOLBOXES[0]
    parts = {"rf": rf,
             "isolbox": device("isolbox", "lna_bias_isolbox", l=f"{box.length:.2f}u", w=f"{box.width:.2f}u",
                               cont_ring="O"),
             "cref": device("cmim", "lna_bias_cref", w=f"{CREF_SIDE:g}u", l=f"{CREF_SIDE:g}u")}
    placed = columns()
    for column in placed:
        key = (column.kind, column.channel_width, column.channel_length)
        if key not in parts:
            name = f"lna_bias_{column.kind}_{column.channel_width:g}_{column.channel_length:g}".replace(".", "p")
            parts[key] = device(column.kind, name, w=f"{column.channel_width:g}u", l=f"{column.channel_length:g}u", ng=1)
            for text in list(parts[key].labels):
                parts[key].remove(text)
    right_end = placed[-1].x + diffusion_width(placed[-1].channel_length) + 1.0
    ring_right = right_end + 1.0
    tie_side = device("ptap1", "lna_bias_tie_side", w=f"{TIE_WIDTH}u", l=f"{RING_TOP + TIE_WIDTH - RING_BOTTOM:.2f}u")
    tie_span = device("ptap1", "lna_bias_tie_span", w=f"{ring_right - RING_LEFT - TIE_WIDTH - 2 * TIE_GAP:.2f}u",
                      l=f"{TIE_WIDTH}u")
    row_tie = device("ptap1", "lna_bias_row_tie", w=f"{right_end - SMALL_X + 1.0:.2f}u", l=f"{TIE_WIDTH}u")
    well_tie = device("ntap1", "lna_bias_well_tie", w=f"{right_end - SMALL_X + 1.0:.2f}u", l="1u")
    stack_m5 = device("via_stack", "lna_bias_stack_m5", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    stack_tm1 = device("via_stack", "lna_bias_stack_tm1", b_layer="Metal3", t_layer="TopMetal1",
                       vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)

    replica(top, parts)

    # small devices and their tracks
    spans = {"iref": [LEFT_BAR[0] + 0.15], "vbias": [RING_LEFT + TIE_WIDTH + 0.6]}
    for column in placed:
        small_device(top, parts, column, spans)

    # Cref: bottom plate down to the vss rail, top plate over to iref's track
    cref_x, cref_y = CREF
    place(top, parts["cref"], cref_x, cref_y)
    stack_x = cref_x + CREF_SIDE / 2
    place(top, stack_m5, stack_x, sum(VSS_RAIL) / 2)
    place(top, stack_tm1, stack_x, track_y("iref"))
    rect(top, TOPMETAL1, stack_x - 0.82, cref_y + CREF_SIDE - 1.0, stack_x + 0.82, track_y("iref"))
    spans["iref"].append(stack_x)

    for net, xs in spans.items():
        y = track_y(net)
        rect(top, METAL3, min(xs) - 0.15, y - TRACK_HALF, max(xs) + 0.15, y + TRACK_HALF)

    # rails with their ties, the pmos row's NWell
    rect(top, METAL1, RING_LEFT, VSS_RAIL[0], ring_right + TIE_WIDTH, VSS_RAIL[1])
    place(top, row_tie, SMALL_X - 1.0, VSS_RAIL[0] + 0.01)
    rect(top, METAL1, RF_VDD_RISER[0] - 0.1, VDD_RAIL[0], right_end, VDD_RAIL[1])
    place(top, well_tie, SMALL_X - 1.0, VDD_RAIL[0] - 0.05)
    rect(top, NWELL, SMALL_X - 1.6, NWELL_Y[0], right_end + 0.6, NWELL_Y[1])

    # substrate-tie ring, joined on Metal1 across the corner gaps
    place(top, tie_side, RING_LEFT, RING_BOTTOM)
    place(top, tie_side, ring_right, RING_BOTTOM)
    for y in (RING_BOTTOM, RING_TOP):
        place(top, tie_span, RING_LEFT + TIE_WIDTH + TIE_GAP, y)
        rect(top, METAL1, RING_LEFT + 0.14, y + 0.14, ring_right + TIE_WIDTH - 0.14, y + TIE_WIDTH - 0.14)

    # ports: vbias and replica_gate leave on the side that faces the core
    label(top, "vbias", METAL3, spans["vbias"][0], track_y("vbias"))
    label(top, "replica_gate", METAL2, 0.0, sum(REPLICA_GATE_BAR) / 2)
    for net in ("iref", "en", "det_en", "nbias"):
        label(top, net, METAL3, max(spans[net]), track_y(net))
    label(top, "vdd", METAL1, SMALL_X, sum(VDD_RAIL) / 2)
    label(top, "vss", METAL1, SMALL_X, sum(VSS_RAIL) / 2)

    for part in [*parts.values(), tie_side, tie_span, row_tie, well_tie, stack_m5, stack_tm1]:
        library.add(part)
    library.add(top)
    return library


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_bias.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(str(target))


if __name__ == "__main__":
    main()
