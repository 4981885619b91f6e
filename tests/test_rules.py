import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_rules_cases  # noqa: E402

from layout.rules import RuleError, check_netlist, main, measure  # noqa: E402


@pytest.fixture(scope="module", autouse=True)
def drawn_cases():
    make_rules_cases.write(CASES)


def counts(name):
    return measure(CASES / f"rules_{name}.gds")[1]


@pytest.mark.parametrize("name, expected", [
    ("lub_near", 0), ("lub_far", 1), ("lub_far_first", 1),
    ("lub_two_near_far", 1), ("lub_two_far_near", 1), ("lub_diagonal_near", 0), ("lub_diagonal_far", 1), ("lub_in_nwell", 0), ("lub_no_tie", 1),
])
def test_latch_up_reach(name, expected):
    assert counts(name)["lu_b"] == expected


@pytest.mark.parametrize("name, key, expected", [
    ("m1_wide_close", "wide_metal1", 1), ("m1_wide_close_neighbour_first", "wide_metal1", 1),
    ("m1_wide_clear", "wide_metal1", 0), ("m1_narrow_close", "wide_metal1", 0),
    ("m1_wide_short_run", "wide_metal1", 0),
    ("m2_wide_close", "wide_metal2_5", 1), ("m2_wide_clear", "wide_metal2_5", 0),
    ("m2_narrow_close", "wide_metal2_5", 0),
    ("m3_10um_close", "wide_metal1_5_10um", 1), ("m3_10um_clear", "wide_metal1_5_10um", 0),
    ("m3_10um_short_run", "wide_metal1_5_10um", 0),
    ("tm2_wide_close", "wide_topmetal2", 1), ("tm2_wide_clear", "wide_topmetal2", 0),
    ("tm2_wide_short_run", "wide_topmetal2", 0),
])
def test_wide_line_spacing(name, key, expected):
    found = counts(name)
    assert found[key] == expected
    assert sum(found.values()) == expected


def test_total_over_files(capsys):
    main([str(CASES / "rules_lub_far.gds"), str(CASES / "rules_m2_wide_close.gds"),
          str(CASES / "rules_m1_wide_clear.gds")])
    assert capsys.readouterr().out.strip().splitlines()[-1] == "violations = 2"


def test_missing_or_garbled_gds_fails():
    with pytest.raises(RuleError, match="no such"):
        measure(CASES / "rules_absent.gds")
    with pytest.raises(RuleError, match="readable"):
        measure(CASES / "rules_garbled.gds")
    with pytest.raises(RuleError, match="usage"):
        main([])


def test_measured_cell_must_be_simulated(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lub_far a b\n.ends\n.SUBCKT m2_wide_close a\n.ends\n")
    check_netlist(["lub_far", "m2_wide_close"], netlist)
    with pytest.raises(RuleError, match="m1_wide_clear"):
        check_netlist(["lub_far", "m1_wide_clear"], netlist)
    with pytest.raises(RuleError, match="no such netlist"):
        check_netlist(["lub_far"], tmp_path / "absent.spice")
