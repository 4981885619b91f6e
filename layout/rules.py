"""Our own measure of two SG13G2 rules on a drawn block: LU.b and the wide-line spacing.

LU.b: every part of N+ active outside NWell lies within 20 um of a substrate tie
(p+ active outside NWell). Wide-line spacing: the space beside a line wider than
a limit, along a parallel run above another limit.
"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class WideRule:
    name: str
    layers: tuple
    wider_than_um: float
    run_above_um: float
    space_um: float


WIDE_RULES = (
    WideRule("Metal1 wide", ("Metal1",), 0.3, 1.0, 0.22),
    WideRule("Metal2-5 wide", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    WideRule("Metal1-5 10 um", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    WideRule("TopMetal2 wide", ("TopMetal2",), 5.0, 50.0, 5.0),
)


class RuleError(RuntimeError):
    """A layout that cannot be read or measured."""


def read_top(path):
    """The layout and its single top cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable GDS file ({error})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def latch_up_violations(layout, top):
    """N+ pieces outside NWell with some part farther than 20 um from every substrate tie.

    The reach is a Minkowski sum with an inscribed polygon of the circle, so it
    errs by at most 1.5 nm towards a violation.
    """
    activ, psd, nwell = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    radius = round(TIE_REACH_UM / layout.dbu)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    outside = nplus - reach
    return nplus.interacting(outside).count()


def wide_spacing_violations(layout, top, rule):
    """Edge pairs closer than the rule's space along a run above its limit, one side on a wide part."""
    dbu = layout.dbu
    count = 0
    for name in rule.layers:
        metal = region(layout, top, METALS[name])
        if metal.is_empty():
            continue
        half = round(rule.wider_than_um / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        near_wide = wide.sized(1)
        run = round(rule.run_above_um / dbu) + 1
        pairs = metal.space_check(round(rule.space_um / dbu), False, db.Metrics.Euclidian,
                                  None, run, None)
        for pair in pairs.each():
            for edge in (pair.first, pair.second):
                on_wide = db.Edges([edge]) & near_wide
                if on_wide.length() >= run:
                    count += 1
                    break
    return count


def measure(path):
    layout, top = read_top(path)
    counts = {"lu_b": latch_up_violations(layout, top)}
    for rule in WIDE_RULES:
        key = "wide_" + rule.name.split()[0].lower().replace("-", "_") + ("_10um" if rule.wider_than_um == 10.0 else "")
        counts[key] = wide_spacing_violations(layout, top, rule)
    return top.name, counts


def check_netlist(names, netlist_path):
    """Each measured cell must be the one simulated: a .subckt of that name in the netlist."""
    path = Path(netlist_path)
    if not path.is_file():
        raise RuleError(f"{path}: no such netlist")
    defined = {match.group(1).lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", path.read_text(),
                                                               re.IGNORECASE | re.MULTILINE)}
    missing = [name for name in names if name.lower() not in defined]
    if missing:
        raise RuleError(f"{path}: no subcircuit {', '.join(missing)}, so the layout measured is not the one simulated")


def main(paths, netlist=None):
    if not paths:
        raise RuleError("usage: python3 -m layout.rules GDS [GDS ...]")
    measured = [measure(path) for path in paths]
    if netlist:
        check_netlist([name for name, _ in measured], netlist)
    total = 0
    for name, counts in measured:
        for key, value in counts.items():
            print(f"{name}_{key} = {value}")
        total += sum(counts.values())
    print(f"violations = {total}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:], os.environ.get("SIGNOFF_NETLIST")))
    except RuleError as error:
        print(f"rules failed: {error}", file=sys.stderr)
        sys.exit(1)
