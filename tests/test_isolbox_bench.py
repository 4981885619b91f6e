import pytest

from layout.isolbox import Isolbox
from trivane.isolbox import carried, probe_deck, report
from trivane.ngspice import SimulationError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
CELLS = (CASES / "gate_resistance_cells.spice").read_text()
FINGERS = (CASES / "gate_resistance_fingers.spice").read_text()
BOX = Isolbox("m2", length=35.86, width=9.1, pwell="mid", nwell="vdd", substrate="vss")
PORTS = ["gate", "src", "out", "vbias", "vdd", "vss"]
NODES = ["gate", "src", "out", "vbias", "vdd", "0"]


def figures(pwell_ff, substrate_ff):
    return {"m2_pwell_v": 0.42677, "m2_nwell_v": 1.08, "m2_substrate_v": 0.0,
            "m2_kit_pwell_ff": pwell_ff, "m2_kit_substrate_ff": substrate_ff,
            "m2_pwell_pole_ghz": 10.7, "m2_pwell_net_ff": 458.0}


def test_netlist_capacitors_are_read_on_their_nets():
    pwell, substrate = carried(CELLS, "lna_core", BOX)
    assert pwell == pytest.approx(218e-15)
    assert substrate == pytest.approx(50e-15)
    # a netlist with no junction carries none
    assert carried(FINGERS, "lna_core", BOX) == (0.0, 0.0)


def test_capacitor_on_wrong_nets_or_garbled_fails():
    with pytest.raises(SimulationError, match="not on mid and vdd"):
        carried(CELLS.replace("Cisolbox_m2_pwell mid vdd", "Cisolbox_m2_pwell mid vss"), "lna_core", BOX)
    with pytest.raises(SimulationError, match="cannot read the capacitance"):
        carried(CELLS.replace("218f", "218 fF"), "lna_core", BOX)
    with pytest.raises(SimulationError, match="no subcircuit lna_core"):
        carried(CELLS.replace("lna_core", "lna_x"), "lna_core", BOX)
    with pytest.raises(SimulationError, match="cannot read the capacitance"):
        carried(CELLS.replace("218f", "two"), "lna_core", BOX)


def test_margin_is_the_netlist_less_the_kit():
    values = report((BOX,), figures(217.63, 49.08), CELLS, "lna_core")
    assert values["m2_pwell_margin_ff"] == pytest.approx(0.37)
    assert values["m2_substrate_margin_ff"] == pytest.approx(0.92)
    assert values["m2_pwell_reverse_v"] == pytest.approx(0.65323)
    assert values["m2_substrate_reverse_v"] == pytest.approx(1.08)
    # the kit above the netlist, and no junction at all, both read negative
    assert report((BOX,), figures(436.0, 49.08), CELLS, "lna_core")["m2_pwell_margin_ff"] == pytest.approx(-218)
    assert report((BOX,), figures(217.63, 49.08), FINGERS, "lna_core")["m2_substrate_margin_ff"] == pytest.approx(-49.08)


def test_missing_or_void_kit_figures_fail():
    partial = figures(217.63, 49.08)
    del partial["m2_kit_substrate_ff"]
    with pytest.raises(SimulationError, match="m2_kit_substrate_ff"):
        report((BOX,), partial, CELLS, "lna_core")
    with pytest.raises(SimulationError, match="reads"):
        report((BOX,), figures(0.0, 49.08), CELLS, "lna_core")


def test_probe_deck_follows_ports_and_inner_nets():
    deck = probe_deck((BOX,), PORTS, NODES, "xcore")
    assert "em2_p m2_p_level 0 xcore.mid 0 1" in deck
    assert "em2_n m2_n_level 0 vdd 0 1" in deck
    assert "em2_s m2_s_level 0 0 0 1" in deck
    assert "xm2_isolbox m2_p m2_n m2_s isolbox l=35.86u w=9.1u" in deck
    assert "vm2_n m2_n_level m2_n dc 0 ac 1" in deck
