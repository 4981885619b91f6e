from pathlib import Path

import pytest

from trivane.die import bank_bit_ports, open_netlist, pin_code
from trivane.ngspice import SimulationError

RF = (Path(__file__).parent.parent / "circuits/trivane_rf.spice").read_text()


def lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines()}


def test_every_metered_pin_gets_its_own_node_and_a_meter():
    netlist = lines(open_netlist(RF))
    assert netlist["xbank"][1:6] == ["xbank_out", "b0", "b1", "b2", "b3"]
    assert netlist["vmeter_xbank_out"][1:] == ["out", "xbank_out", "0"]
    assert netlist["vmeter_xcore_out"][1:3] == ["out", "xcore_out"]
    assert netlist["xcore"][3] == "xcore_out" and netlist["xcore"][1] == "gate"
    assert netlist["vmeter_xdet_in"][1:3] == ["out", "xdet_in"]
    assert netlist["xdet"][2] == "det"


def test_ground_port_becomes_node_zero_and_parameters_stay():
    netlist = lines(open_netlist(RF))
    assert netlist["xls"] == ["xls", "src", "0", "coil", "l=0.6n"]
    assert netlist["cwire_out"] == ["cwire_out", "out", "0", "20f"]
    assert not any("vss" in words for words in netlist.values())


def test_bank_pins_follow_the_wiring():
    assert bank_bit_ports(RF) == [0, 1, 2, 3]
    assert [pin_code(code, [0, 1, 2, 3]) for code in range(16)] == list(range(16))
    crossed = RF.replace("xbank out b0 b1 b2 b3", "xbank out b3 b1 b2 b0")
    assert crossed != RF
    assert bank_bit_ports(crossed) == [3, 1, 2, 0]
    assert pin_code(1, [3, 1, 2, 0]) == 8
    assert pin_code(8, [3, 1, 2, 0]) == 1
    assert pin_code(6, [3, 1, 2, 0]) == 6
    with pytest.raises(SimulationError, match="share"):
        bank_bit_ports(RF.replace("xbank out b0 b1 b2 b3", "xbank out b0 b0 b2 b3"))
    with pytest.raises(SimulationError, match="not to the code ports"):
        bank_bit_ports(RF.replace("xbank out b0 b1 b2 b3", "xbank out b0 b1 b2 vdd"))


def test_continuation_lines_join():
    text = RF.replace("xrq out vdd vss rppd w=2u l=4.5u", "xrq out vdd vss rppd\n+ w=2u l=4.5u")
    assert lines(open_netlist(text))["xrq"] == ["xrq", "xrq_out", "vdd", "0", "rppd", "w=2u", "l=4.5u"]
    assert lines(open_netlist(text))["vmeter_xrq_out"][1:] == ["out", "xrq_out", "0"]


def test_missing_or_garbled_netlists_fail():
    with pytest.raises(SimulationError, match="no pin"):
        open_netlist(RF.replace("xdet out det", "xdetector out det"))
    with pytest.raises(SimulationError, match="no .subckt"):
        open_netlist(RF.replace(".subckt trivane_rf", ".subckt trivane"))
    with pytest.raises(SimulationError, match="no .ends"):
        open_netlist(RF.replace(".ends trivane_rf", ""))
    with pytest.raises(SimulationError, match="not expected"):
        open_netlist(RF.replace("cwire_det det vss 5f", "vwire_det det vss 0"))
