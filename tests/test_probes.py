import pytest

from trivane.ngspice import SimulationError
from trivane.probes import drain_nodes, unit_names

CASES = __import__("pathlib").Path(__file__).parent / "cases"
SCHEMATIC = (CASES / "probe_bank_schematic.spice").read_text()
EXTRACTED = (CASES / "probe_bank_flat.spice").read_text()


def test_units_in_schematic_order_with_continuation_lines():
    assert unit_names(SCHEMATIC) == ["xunit0", "xunit1a", "xunit1b"]


def test_schematic_probes_are_hierarchical():
    assert drain_nodes(SCHEMATIC, SCHEMATIC) == [
        "xrf.xbank.xunit0.drain", "xrf.xbank.xunit1a.drain", "xrf.xbank.xunit1b.drain"]


def test_extracted_probes_are_flat():
    assert drain_nodes(EXTRACTED, SCHEMATIC) == [
        "xrf.xbank.xunit0_drain", "xrf.xbank.xunit1a_drain", "xrf.xbank.xunit1b_drain"]


def test_missing_unit_fails_on_either_form():
    with pytest.raises(SimulationError, match="xunit1b"):
        drain_nodes(EXTRACTED.replace("xunit1b_drain", "n7"), SCHEMATIC)
    with pytest.raises(SimulationError, match="xunit1a"):
        drain_nodes(SCHEMATIC.replace("xunit1a out", "xother out"), SCHEMATIC)


def test_missing_or_garbled_bank_fails():
    with pytest.raises(SimulationError, match="no subcircuit"):
        drain_nodes("* empty\n", SCHEMATIC)
    with pytest.raises(SimulationError, match=".ends"):
        drain_nodes(EXTRACTED.replace(".ends", ""), SCHEMATIC)
    with pytest.raises(SimulationError, match="no cap_bank_unit"):
        unit_names(EXTRACTED)
