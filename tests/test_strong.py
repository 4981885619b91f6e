from pathlib import Path

import numpy as np
import pytest

from trivane.ngspice import SimulationError
from trivane.probes import Device, mos_devices, net_probe
from trivane.strong import describe, nearest_code, peak_frequency, stresses, top_instance, write_probes

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "strong_netlist.spice").read_text()
TOP = "xrf rfin out b0 clk low vdd 0 trivane_rf"
BLOCKS = ("lna_core", "cap_bank", "env_detector")


def resonance(frequency, centre, q=5.0):
    """|Z| of a parallel tank, normalised, peaking at centre."""
    x = frequency / centre - centre / frequency
    return 1 / np.sqrt(1 + (q * x) ** 2)


def waves_for(levels, points=5):
    waves = {"time": np.linspace(0, 40e-9, points)}
    for node, value in levels.items():
        waves[f"v({node})"] = np.asarray(value, dtype=float) * np.ones(points)
    return waves


# device walk

def test_devices_of_each_block_with_their_saved_nodes():
    devices = {device.path: device for device in mos_devices(NETLIST, TOP, BLOCKS)}
    assert sorted(devices) == ["xrf.xbank.xdrive", "xrf.xbank.xunit0.xswitch", "xrf.xcore.x0", "xrf.xcore.x1",
                               "xrf.xdet.x0"]
    core = devices["xrf.xcore.x1"]
    assert (core.drain, core.gate, core.source, core.bulk) == ("out", "vdd", "xrf.xcore.mid", "0")
    switch = devices["xrf.xbank.xunit0.xswitch"]
    assert (switch.drain, switch.gate, switch.block) == ("xrf.xbank.xunit0.drain", "xrf.xbank.gate0", "cap_bank")
    assert devices["xrf.xbank.xdrive"].kind == "p"
    assert devices["xrf.xdet.x0"].source == "xrf.xdet.xhold_top"


def test_comparator_devices_are_left_out():
    assert not any(device.block == "sample_comparator" for device in mos_devices(NETLIST, TOP, BLOCKS))


def test_block_without_mos_fails():
    text = NETLIST.replace("X0 vdd in xhold_top vss sg13_lv_nmos w=16u l=0.13u ng=2\n", "")
    with pytest.raises(SimulationError, match="env_detector has no MOS"):
        mos_devices(text, TOP, BLOCKS)


def test_missing_block_or_garbled_netlist_fails():
    with pytest.raises(SimulationError, match="no instance of cap_bank"):
        mos_devices(NETLIST.replace("xbank out b0 vdd vss cap_bank", "* bank left out"), TOP, BLOCKS)
    with pytest.raises(SimulationError, match="neither defined"):
        mos_devices(NETLIST.replace("cap_bank_unit\n.ends cap_bank", "cap_bank_cell\n.ends cap_bank"), TOP, BLOCKS)
    with pytest.raises(SimulationError, match="no .ends"):
        mos_devices(NETLIST.replace(".ends trivane_rf", ""), TOP, BLOCKS)
    with pytest.raises(SimulationError, match="opens inside"):
        mos_devices(NETLIST.replace(".ends env_detector", ""), TOP, BLOCKS)
    with pytest.raises(SimulationError, match="ports"):
        mos_devices(NETLIST, "xrf rfin out b0 clk vdd 0 trivane_rf", BLOCKS)
    with pytest.raises(SimulationError, match="terminals"):
        mos_devices(NETLIST.replace("xdrive gate0 b0 vdd vdd", "xdrive gate0 b0 vdd"), TOP, BLOCKS)


def test_top_instance_is_read_from_the_deck():
    deck = "* title\nvdd vdd 0 1.2\nxrf rfin out b0 clk low vdd 0 trivane_rf\n.end\n"
    assert top_instance(deck) == "xrf rfin out b0 clk low vdd 0 trivane_rf"
    with pytest.raises(SimulationError, match="2 instances"):
        top_instance(deck + "xrf2 a b c d e f 0 trivane_rf\n")
    with pytest.raises(SimulationError, match="0 instances"):
        top_instance("* title\n.end\n")


# probe names

def test_net_probe_follows_hierarchy_or_flat_names():
    assert net_probe(NETLIST, "sample_comparator", "clk_n", "xrf.xcmp") == "xrf.xcmp.clk_n"
    assert net_probe(NETLIST, "sample_comparator", "xlatch/keep", "xrf.xcmp") == "xrf.xcmp.xlatch.keep"
    flat = NETLIST.replace("xlatch clk_n vdd vss strongarm", "X7 xlatch_keep clk_n vss vss sg13_lv_nmos w=0.3u")
    assert net_probe(flat, "sample_comparator", "xlatch/keep", "xrf.xcmp") == "xrf.xcmp.xlatch_keep"


def test_net_probe_fails_on_a_missing_net():
    with pytest.raises(SimulationError, match="no net latch_keep"):
        net_probe(NETLIST, "sample_comparator", "latch_keep", "xrf.xcmp")
    with pytest.raises(SimulationError, match="port"):
        net_probe(NETLIST, "sample_comparator", "clk", "xrf.xcmp")
    with pytest.raises(SimulationError, match="no subcircuit"):
        net_probe(NETLIST, "comparator", "clk_n", "xrf.xcmp")


# peak and code

def test_peak_between_grid_points():
    frequency = np.linspace(2.0e9, 3.0e9, 401)
    assert peak_frequency(frequency, resonance(frequency, 2.4413e9)) == pytest.approx(2.4413e9, abs=0.1e6)


def test_peak_at_sweep_edge_or_garbled_sweep_fails():
    frequency = np.linspace(2.0e9, 3.0e9, 401)
    with pytest.raises(SimulationError, match="edge"):
        peak_frequency(frequency, resonance(frequency, 3.2e9))
    with pytest.raises(SimulationError, match="rise"):
        peak_frequency(frequency[::-1], resonance(frequency, 2.44e9))
    with pytest.raises(SimulationError, match="finite"):
        peak_frequency(frequency, np.where(frequency > 2.5e9, np.nan, 1.0))
    with pytest.raises(SimulationError):
        peak_frequency(frequency[:2], frequency[:2])


def test_nearest_code_either_order():
    peaks = list(np.linspace(2.605e9, 2.305e9, 16))
    assert nearest_code(peaks) == 8
    assert nearest_code(peaks[::-1]) == 7
    peaks[3] = 2.4401e9
    assert nearest_code(peaks) == 3
    assert nearest_code(peaks[::-1]) == 12


def test_nearest_code_needs_every_code():
    with pytest.raises(SimulationError):
        nearest_code([2.44e9] * 15)
    with pytest.raises(SimulationError):
        nearest_code([np.nan] * 16)


# stresses

def nmos(path, drain, gate, source, bulk="0"):
    return Device(path, "sg13_lv_nmos", "n", "cap_bank", drain, gate, source, bulk)


def pmos(path, drain, gate, source, bulk):
    return Device(path, "sg13_lv_pmos", "p", "cap_bank", drain, gate, source, bulk)


def test_known_stresses_of_an_off_switch_on_a_swinging_drain():
    time = np.linspace(0, 40e-9, 401)
    drain = 1.2 + 0.5 * np.sin(2 * np.pi * 2.44e9 * time)
    waves = {"time": time, "v(d)": drain, "v(g)": np.zeros_like(time)}
    worst = stresses([nmos("x1", "d", "g", "0")], waves)
    assert worst["vds"].value == pytest.approx(drain.max())
    assert worst["vgd"].value == pytest.approx(drain.max())
    assert worst["vgs"].value == pytest.approx(0.0)
    assert worst["vdb"].value == pytest.approx(drain.max())
    assert worst["vsb"].value == pytest.approx(0.0)
    assert worst["oxide"].value == pytest.approx(drain.max())
    assert worst["oxide"].pair in ("drain-source", "gate-drain")
    assert worst["vds"].time_s == pytest.approx(time[np.argmax(drain)])


def test_negative_swing_counts_by_magnitude():
    waves = waves_for({"d": -1.7, "g": 0.0, "s": 0.0, "b": -2.0})
    worst = stresses([nmos("x1", "d", "g", "s", "b")], waves)
    assert worst["vds"].value == pytest.approx(1.7)
    assert worst["vgd"].value == pytest.approx(1.7)
    assert worst["vdb"].value == pytest.approx(0.3)
    assert worst["vsb"].value == pytest.approx(2.0)
    assert worst["junction"].pair == "source-bulk"


def test_junctions_reverse_for_pmos():
    waves = waves_for({"d": 0.1, "g": 0.0, "s": 1.2, "n": 1.8})
    worst = stresses([pmos("x2", "d", "g", "s", "n")], waves)
    assert worst["vdb"].value == pytest.approx(1.7)
    assert worst["vsb"].value == pytest.approx(0.6)
    assert worst["junction"].device.path == "x2"


def test_worst_device_either_order():
    waves = waves_for({"a": 1.2, "b": 1.9, "g": 0.3})
    devices = [nmos("low", "a", "g", "0"), nmos("high", "b", "g", "0")]
    for order in (devices, devices[::-1]):
        worst = stresses(order, waves)
        assert worst["vds"].device.path == "high"
        assert worst["vds"].value == pytest.approx(1.9)
        assert worst["vgs"].value == pytest.approx(0.3)


def test_worst_pair_either_way_round():
    gate_high = waves_for({"d": 0.2, "g": 1.6, "s": 0.0})
    assert stresses([nmos("x", "d", "g", "s")], gate_high)["oxide"].pair == "gate-source"
    drain_high = waves_for({"d": 1.6, "g": 0.2, "s": 0.0})
    assert stresses([nmos("x", "d", "g", "s")], drain_high)["oxide"].pair == "drain-source"


def test_unsaved_node_or_empty_list_fails():
    waves = waves_for({"d": 1.2, "g": 0.0})
    with pytest.raises(SimulationError, match="node s was not saved"):
        stresses([nmos("x1", "d", "g", "s")], waves)
    with pytest.raises(SimulationError, match="no MOS"):
        stresses([], waves)
    del waves["time"]
    with pytest.raises(SimulationError, match="time"):
        stresses([nmos("x1", "d", "g", "0")], waves)


def test_description_names_device_and_pair():
    waves = waves_for({"d": 1.6, "g": 0.2, "s": 0.0})
    worst = stresses([nmos("xrf.xbank.x3", "d", "g", "s")], waves)
    text = describe("vds_max_v", worst["vds"])
    assert "xrf.xbank.x3" in text and "drain d" in text and "source s" in text and "1.6000 V" in text
    assert "=" not in text


def test_probe_file_saves_every_terminal_but_ground(tmp_path):
    devices = mos_devices(NETLIST, TOP, BLOCKS)
    write_probes(tmp_path, devices)
    saved = {word[2:-1] for line in (tmp_path / "strong_probes.spice").read_text().splitlines()
             for word in line.split()[1:]}
    wanted = {node for device in devices for node in (device.drain, device.gate, device.source, device.bulk)}
    assert saved == (wanted - {"0"}) | {"out"}
    assert all(line.startswith(".save v(") for line in (tmp_path / "strong_probes.spice").read_text().splitlines())
