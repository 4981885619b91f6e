from pathlib import Path

import pytest

from trivane.die import open_netlist
from trivane.ngspice import SimulationError

RF = (Path(__file__).parent.parent / "circuits/trivane_rf.spice").read_text()


def lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines()}


def test_every_opened_pin_gets_a_link_and_a_probe():
    netlist = lines(open_netlist(RF))
    assert netlist["xbank"][1:6] == ["xbank_out", "xbank_b0", "xbank_b1", "xbank_b2", "xbank_b3"]
    assert netlist["rlink_xbank_b0"][1:] == ["xbank_b0", "b0", "0.001"]
    assert netlist["rprobe_xbank_b0"][1:] == ["xbank_b0", "probe_xbank_b0", "1e+15"]
    assert netlist["rlink_xcore_out"][1:3] == ["xcore_out", "out"]
    assert netlist["xcore"][3] == "xcore_out" and netlist["xcore"][1] == "gate"
    assert netlist["rlink_xdet_in"][1:3] == ["xdet_in", "out"]


def test_ground_port_becomes_node_zero_and_parameters_stay():
    netlist = lines(open_netlist(RF))
    assert netlist["xls"] == ["xls", "src", "0", "coil", "l=0.6n"]
    assert netlist["cwire_out"] == ["cwire_out", "out", "0", "20f"]
    assert not any("vss" in words for words in netlist.values())


def test_crossed_bits_stay_in_the_wiring_not_in_the_bank_pins():
    crossed = RF.replace("xbank out b0 b1 b2 b3", "xbank out b3 b1 b2 b0")
    assert crossed != RF
    netlist = lines(open_netlist(crossed))
    assert netlist["rlink_xbank_b0"][2] == "b3"
    assert netlist["rlink_xbank_b3"][2] == "b0"
    assert netlist["xbank"][2] == "xbank_b0"


def test_continuation_lines_join():
    text = RF.replace("xrq out vdd vss rppd w=2u l=4.5u", "xrq out vdd vss rppd\n+ w=2u l=4.5u")
    assert lines(open_netlist(text))["xrq"] == ["xrq", "xrq_out", "vdd", "0", "rppd", "w=2u", "l=4.5u"]


def test_missing_or_garbled_netlists_fail():
    with pytest.raises(SimulationError, match="no pin"):
        open_netlist(RF.replace("xdet out det", "xdetector out det"))
    with pytest.raises(SimulationError, match="no .subckt"):
        open_netlist(RF.replace(".subckt trivane_rf", ".subckt trivane"))
    with pytest.raises(SimulationError, match="no .ends"):
        open_netlist(RF.replace(".ends trivane_rf", ""))
    with pytest.raises(SimulationError, match="not expected"):
        open_netlist(RF.replace("cwire_det det vss 5f", "vwire_det det vss 0"))
