from pathlib import Path

import pytest

from trivane.resistance import (ResistanceError, bank_branches, core_branches, main, read_gains, read_netlist,
                                series_resistance, value)

CASES = Path(__file__).parent / "cases"


def bank():
    return read_netlist((CASES / "resistance_bank.spice").read_text(), "cap_bank")


def core():
    return read_netlist((CASES / "resistance_core.spice").read_text(), "lna_core")


def test_series_and_parallel():
    resistors = [("a", "b", 1.0), ("b", "c", 2.0), ("b", "c", 2.0)]
    assert series_resistance(resistors, ["a"], ["c"]) == pytest.approx(2.0)


def test_short_removes_a_resistor():
    resistors = [("a", "b", 1.0), ("b", "c", 2.0)]
    assert series_resistance(resistors, ["a"], ["c"], shorts=[("b", "c")]) == pytest.approx(1.0)


@pytest.mark.parametrize("sources", [["a", "b"], ["b", "a"]])
def test_equal_shares_give_the_mean_voltage(sources):
    resistors = [("a", "s", 1.0), ("b", "s", 3.0)]
    assert series_resistance(resistors, sources, ["s"]) == pytest.approx(1.0)


def test_two_sinks_are_tied():
    resistors = [("a", "left", 4.0), ("a", "right", 4.0)]
    assert series_resistance(resistors, ["a"], ["left", "right"]) == pytest.approx(2.0)


def test_no_path_fails():
    with pytest.raises(ResistanceError, match="no wire"):
        series_resistance([("a", "b", 1.0), ("c", "d", 1.0)], ["a"], ["d"])


def test_no_source_fails():
    with pytest.raises(ResistanceError):
        series_resistance([("a", "b", 1.0)], [], ["b"])


@pytest.mark.parametrize("text, expected", [("2.5", 2.5), ("1.5k", 1500.0), ("2meg", 2e6), ("3m", 3e-3), ("1e-3", 1e-3)])
def test_values(text, expected):
    assert value(text) == pytest.approx(expected)


def test_garbled_value_fails():
    with pytest.raises(ResistanceError):
        value("ohm")


def test_bank_branches():
    rows = dict(bank_branches(bank()))
    assert rows["fixed MIM to vss"] == pytest.approx(1 / (1 / 0.25 + 1 / 1501.0))
    assert rows["xunit0 MIM to vss, channel shorted"] == pytest.approx(2.5)
    assert rows["xunit1a MIM to vss, channel shorted"] == pytest.approx(3.0 + 1 / (1 / 1500 + 1 / 1.25))
    assert len(rows) == 3


def test_core_branches():
    rows = dict(core_branches(core()))
    assert rows["src pin to the input device sources"] == pytest.approx(1.0)
    assert rows["gate pin through Cin to the input device gates"] == pytest.approx(1.1)


def test_capacitance_only_netlist_fails():
    text = (CASES / "resistance_bank.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("Rw", "+")))
    with pytest.raises(ResistanceError, match="no wire resistance"):
        read_netlist(text, "cap_bank")


def test_unreadable_line_fails():
    text = (CASES / "resistance_bank.spice").read_text().replace("Rw0 vss__n1 vss 0.25", "L0 vss__n1 vss 1n")
    with pytest.raises(ResistanceError, match="cannot read"):
        read_netlist(text, "cap_bank")


def test_missing_subcircuit_and_end_fail():
    text = (CASES / "resistance_bank.spice").read_text()
    with pytest.raises(ResistanceError, match="no subcircuit"):
        read_netlist(text, "lna_core")
    with pytest.raises(ResistanceError, match="no .ends"):
        read_netlist(text.replace(".ends cap_bank", ""), "cap_bank")


def test_bank_without_fixed_mim_fails():
    text = (CASES / "resistance_bank.spice").read_text().replace("X0 out__n1 vss__n1", "X0 out__n1 net9")
    with pytest.raises(ResistanceError, match="MIMs from out to vss"):
        bank_branches(read_netlist(text, "cap_bank"))


def report(tmp_path, gains="resistance_gain"):
    output = tmp_path / "resistance.rst"
    assert main([str(CASES / "resistance_bank.spice"), str(CASES / "resistance_core.spice"),
                 str(CASES / gains), str(output)]) == 0
    return output.read_text()


def test_report(tmp_path):
    text = report(tmp_path)
    assert "xunit1a MIM to vss, channel shorted" in text
    assert "4.25" in text and "1.10" in text
    # bound from the lower on-resistance, 50 ohm at fast_cold, not 80 at slow_hot
    assert "under 5.00 ohm" in text


def test_gain_changes_keep_their_sign():
    runs = read_gains(CASES / "resistance_gain")
    assert runs["both", "slow_hot"]["best_gain_db"] - runs["none", "slow_hot"]["best_gain_db"] == pytest.approx(-1.0)
    assert ("bank", "fast_cold") not in runs


def test_gain_table(tmp_path):
    line = next(line for line in report(tmp_path).splitlines() if line.startswith("both "))
    assert line.split()[1:] == ["22.00", "-1.00", "3", "24.50", "-0.50", "12"]


def test_garbled_gain_log_fails():
    with pytest.raises(ResistanceError, match="no best_code"):
        read_gains(CASES / "resistance_gain_garbled")


def test_missing_gain_log_fails(tmp_path):
    with pytest.raises(ResistanceError, match="no such log"):
        read_gains(tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ResistanceError, match="no such netlist"):
        main([str(tmp_path / "none.spice"), str(CASES / "resistance_core.spice"), str(CASES / "resistance_gain"),
              str(tmp_path / "out.rst")])
