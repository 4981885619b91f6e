"""The comparator's drawing tables against its schematic: unit MIMs, finger widths and the ABBA pairs."""

import re
from collections import Counter
from pathlib import Path

import pytest

from layout import sample_comparator as drawing

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "circuits/sample_comparator.spice"
MODEL_WIDTH_UM = 10.0


def schematic_lines(path=SCHEMATIC):
    return [line.split(";")[0].split() for line in path.read_text().splitlines()
            if line.strip() and not line.startswith(("*", "."))]


def value_um(words, key):
    for word in words:
        if word.startswith(key + "="):
            return float(word.split("=")[1].rstrip("u"))
    return None


def schematic_mims():
    """(top, bottom) -> count, and the set of unit sizes."""
    counts, sizes = Counter(), set()
    for words in schematic_lines():
        if "cap_cmim" in words:
            counts[(words[1], words[2])] += 1
            sizes.add((value_um(words, "w"), value_um(words, "l")))
    return counts, sizes


def schematic_mos():
    """(drain, gate, source) -> total width of every MOS line."""
    widths = Counter()
    for words in schematic_lines():
        if any(word in ("sg13_lv_nmos", "sg13_lv_pmos") for word in words):
            widths[(words[1], words[2], words[3])] += value_um(words, "w")
    return widths


def drawn_mos():
    widths = Counter()
    for _, specs, _ in drawing.ROWS:
        for spec in specs:
            if spec[0] in "np" and not spec[4] == spec[5] == spec[6]:
                widths[spec[4:7]] += spec[1]
    return widths


def test_every_mim_is_one_unit():
    _, sizes = schematic_mims()
    assert sizes == {(drawing.UNIT_SIDE, drawing.UNIT_SIDE)}


def test_mim_ratios_hold():
    counts, _ = schematic_mims()
    assert counts[("hold", "det")] == 50 * counts[("hold", "trim")] == 50
    assert counts[("second_in", "first")] == counts[("second_ref_in", "vss")] == 10
    assert counts[("second_delay", "vss")] == 40


def test_drawn_mim_groups_match_the_schematic():
    counts, _ = schematic_mims()
    drawn = Counter()
    for _, rows, columns, top, bottom in drawing.MIM_GROUPS:
        drawn[(top, bottom)] += len(rows) * len(columns)
    assert drawn == counts


def test_fingers_within_the_model():
    for words in schematic_lines():
        if any(word in ("sg13_lv_nmos", "sg13_lv_pmos") for word in words):
            fingers = value_um(words, "ng") or 1
            assert value_um(words, "w") / fingers <= MODEL_WIDTH_UM, words[0]
    for _, specs, _ in drawing.ROWS:
        for spec in specs:
            if spec[0] in "np":
                assert spec[1] / spec[3] <= MODEL_WIDTH_UM


def test_drawn_widths_match_the_schematic():
    assert drawn_mos() == schematic_mos()


def abba(row, key, first, second):
    """Index of the left dummy of the pair whose halves key() names first and second."""
    places = [index for index, spec in enumerate(row) if key(spec) in (first, second)]
    assert len(places) == 4 and places == list(range(places[0], places[0] + 4))
    assert [key(row[index]) for index in places] == [first, second, second, first]
    left, right = row[places[0] - 1], row[places[-1] + 1]
    for dummy in (left, right):
        assert dummy[4] == dummy[5] == dummy[6]
        assert dummy[1:4] == row[places[0]][1:4]
    return places[0] - 1


@pytest.mark.parametrize("row, key, first, second", [
    (drawing.ANALOG_N, lambda spec: spec[5], "second_in", "second_ref_in"),
    (drawing.ANALOG_P, lambda spec: spec[4] if spec[5] == "pbias" else None, "second", "second_ref"),
    (drawing.ANALOG_P, lambda spec: spec[5], "second", "second_ref"),
])
def test_pairs_are_common_centroid_with_dummies(row, key, first, second):
    abba(row, key, first, second)


def test_a_pair_out_of_order_is_caught():
    row = list(drawing.ANALOG_N)
    index = next(i for i, spec in enumerate(row) if spec[5] == "second_in")
    row[index], row[index + 1] = row[index + 1], row[index]
    with pytest.raises(AssertionError):
        abba(row, lambda spec: spec[5], "second_in", "second_ref_in")


def test_logic_sits_beyond_the_tie_wall():
    names = [name for name, _, _ in drawing.ROWS]
    wall = names.index("wall")
    assert set(names[wall + 1:]) == {"digital_n", "digital_p"}
    assert dict((name, tap) for name, _, tap in drawing.ROWS)["wall"] == "ptap"


def test_a_swapped_drawn_width_is_caught(monkeypatch):
    rows = [(name, [tuple(spec) for spec in specs], tap) for name, specs, tap in drawing.ROWS]
    name, specs, tap = rows[1]
    index = next(i for i, spec in enumerate(specs) if spec[5] == "hold")
    specs[index] = ("n", 8, 0.5, 1) + specs[index][4:]
    monkeypatch.setattr(drawing, "ROWS", rows)
    assert drawn_mos() != schematic_mos()


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        schematic_lines(tmp_path / "none.spice")
