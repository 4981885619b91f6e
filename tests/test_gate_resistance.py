import pytest

from trivane.gate_resistance import DECK, core_line, input_devices, probe_deck
from trivane.ngspice import SimulationError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
CELLS = (CASES / "gate_resistance_cells.spice").read_text()
FINGERS = (CASES / "gate_resistance_fingers.spice").read_text()
BENCH = (__import__("pathlib").Path(__file__).parent.parent / DECK).read_text()


def test_merged_cells_are_found_by_their_src_terminal():
    devices = input_devices(CELLS, BENCH)
    assert [device.path for device in devices] == ["xcore.xm1a", "xcore.xm1b"]
    assert all(device.gate == "xcore.g1" for device in devices)


def test_single_fingers_are_found_whichever_way_round():
    devices = input_devices(FINGERS, BENCH)
    assert [device.path for device in devices] == ["xcore.x0", "xcore.x2", "xcore.x4"]


def test_probe_sums_each_device_once():
    deck = probe_deck(input_devices(FINGERS, BENCH))
    for name in ("x0", "x2", "x4"):
        assert deck.count(f"1/@n.xcore.{name}.nsg13_lv_nmos[rg]") == 1
    assert "xcore.x1." not in deck and "xcore.x3." not in deck
    assert "let m1_devices = 3" in deck
    assert deck.startswith(".control") and deck.rstrip().endswith(".endc")


def test_core_without_m1_or_instance_fails():
    with pytest.raises(SimulationError, match="no MOS of lna_core sits on src"):
        input_devices(CELLS.replace(" src vss sg13", " srcx vss sg13"), BENCH)
    with pytest.raises(SimulationError, match="0 instances of lna_core"):
        core_line(BENCH.replace("lna_core", "lna_other"))
    with pytest.raises(SimulationError, match="no subcircuit lna_core"):
        input_devices(CELLS.replace("lna_core", "lna_other"), BENCH)
