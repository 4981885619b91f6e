import re

import gdstk
import pytest

from layout.isolbox import Isolbox
from layout.lna_bias import ISOLBOXES as BIAS_ISOLBOXES
from layout.lna_core import ISOLBOXES, RF_DEVICES, RfDevice
from layout.merge import MergeError, add_isolboxes, main, merge, merge_parallel

CASES = __import__("pathlib").Path(__file__).parent / "cases"
FINGERS = (CASES / "merge_fingers.spice").read_text()
DEVICES = (
    RfDevice("xm1", drain="mid", gate="g1", source="src", body="vss", cells=2, fingers=2),
    RfDevice("xm2", drain="out", gate="vdd", source="mid", body="mid", cells=1, fingers=3),
)


def mos_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if "sg13_lv_nmos" in line}


def parameters(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


def number(text):
    scale = {"p": 1e-12, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]]


def test_fingers_become_the_drawn_cells():
    devices = mos_lines(merge(FINGERS, DEVICES))
    # a device drawn as one cell keeps its own name, without a cell letter
    assert sorted(devices) == ["X8", "xm1a", "xm1b", "xm2"]
    for name, nets in (("xm1a", "mid g1 src vss"), ("xm1b", "mid g1 src vss"), ("xm2", "out vdd mid mid")):
        assert " ".join(devices[name].split()[1:5]) == nets
        assert parameters(devices[name])["rfmode"] == "1"
    assert parameters(devices["xm1a"])["ng"] == "2"
    assert number(parameters(devices["xm1a"])["w"]) == pytest.approx(6.66e-6)
    assert parameters(devices["xm2"])["ng"] == "3"
    assert number(parameters(devices["xm2"])["w"]) == pytest.approx(9.99e-6)
    assert parameters(devices["xm1a"])["pre_layout"] == "0"


def test_junctions_follow_the_nets_whichever_way_a_finger_is_written():
    # mid holds 1 + 7 + 1 + 1 pF and src 2 + 3 + 1 + 1 pF, shared by two cells
    cell = parameters(mos_lines(merge(FINGERS, DEVICES))["xm1a"])
    assert number(cell["ad"]) == pytest.approx(5e-12)
    assert number(cell["as"]) == pytest.approx(3.5e-12)
    assert number(cell["pd"]) == pytest.approx((4 + 9 + 4 + 4) / 2 * 1e-6)
    assert number(cell["ps"]) == pytest.approx((5 + 6 + 4 + 4) / 2 * 1e-6)


def test_every_other_line_is_kept_as_written():
    merged = merge(FINGERS, DEVICES)
    for line in ("X2 vdd vss cap_cmim l=36.5u w=36.5u", "Cw0 g1 src 2.5e-15", "Cw1 mid out 1.2e-14",
                 "Rfloat0 net_n3 0 1e15", ".subckt lna_core gate src out vbias vdd vss", ".ends lna_core",
                 "X8 vbias vss vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u pre_layout=0"):
        assert line in merged.splitlines()
    assert not re.search(r"^X[013-7] ", merged, re.MULTILINE)


def test_missing_finger_fails():
    with pytest.raises(MergeError, match="xm2: 2 fingers found where the layout draws 3"):
        merge(FINGERS.replace("X7 out vdd mid mid", "X7 out vdd mid vss"), DEVICES)


def test_fingers_that_do_not_divide_into_the_cells_fail():
    three_cells = (DEVICES[0], RfDevice("xm2", drain="out", gate="vdd", source="mid", body="mid", cells=2, fingers=1))
    with pytest.raises(MergeError, match="3 fingers .* do not divide into 2 cells"):
        merge(FINGERS, three_cells)


def test_device_with_no_finger_fails():
    with pytest.raises(MergeError, match="no finger of xm3"):
        merge(FINGERS, DEVICES + (RfDevice("xm3", drain="out", gate="g1", source="vss", body="vss", cells=1, fingers=1),))


def test_fingers_of_unequal_width_fail():
    with pytest.raises(MergeError, match="differ in w"):
        merge(FINGERS.replace("X3 mid g1 src vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3.33u",
                              "X3 mid g1 src vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2.5u"), DEVICES)


def test_garbled_netlists_fail():
    with pytest.raises(MergeError, match="cannot read the number"):
        merge(FINGERS.replace("ad=3p", "ad=three"), DEVICES)
    with pytest.raises(MergeError, match="has no as"):
        merge(FINGERS.replace("as=7p ", ""), DEVICES)
    with pytest.raises(MergeError, match="four nets"):
        merge(FINGERS.replace("X5 out vdd mid mid", "X5 out vdd mid"), DEVICES)
    with pytest.raises(MergeError, match="no .subckt"):
        merge("* nothing here\n", DEVICES)
    with pytest.raises(MergeError, match="no .ends"):
        merge(FINGERS.replace(".ends lna_core", ""), DEVICES)


def drawn_core(tmp_path, boxes=ISOLBOXES):
    """Magic's netlist and a layout of the drawn core as the merge reads them, with the given isolboxes drawn."""
    lines = [".subckt lna_core gate src out vbias vdd vss"]
    for device in RF_DEVICES:
        for index in range(device.cells * device.fingers):
            drain, source = (device.drain, device.source) if index % 2 else (device.source, device.drain)
            lines.append(f"X{device.name}{index} {drain} {device.gate} {source} {device.body} sg13_lv_nmos "
                         "ad=0.65p pd=3.72u as=0.65p ps=3.72u w=3.33u l=0.13u pre_layout=0")
    lines += ["Cw0 g1 mid 9e-15", ".ends lna_core"]
    source = tmp_path / "magic.spice"
    source.write_text("\n".join(lines) + "\n")
    library = gdstk.Library()
    top = library.new_cell("lna_core")
    for index, box in enumerate(boxes):
        top.add(gdstk.rectangle((0, 50 * index), (box.length, 50 * index + box.width), layer=99, datatype=31))
        top.add(gdstk.rectangle((1, 50 * index + 1), (box.length - 1, 50 * index + box.width - 1), layer=32, datatype=0))
    library.write_gds(str(tmp_path / "lna_core.gds"))
    return source, tmp_path / "rf" / "lna_core.spice", tmp_path / "lna_core.gds"


def test_command_merges_the_drawn_core(tmp_path):
    source, target, layout = drawn_core(tmp_path)
    assert main([str(source), str(target), str(layout)]) == 0
    devices = mos_lines(target.read_text())
    assert len(devices) == sum(device.cells for device in RF_DEVICES) == 12
    assert all(parameters(line)["ng"] == "5" for line in devices.values())


def test_merged_core_holds_the_isolbox_junctions(tmp_path):
    # The kit's isolbox at slow_hot's operating point (layout/isolbox_bias.toml) gives
    # 217.6 fF and 49.1 fF, which ngspice reads on the kit's own subcircuit.
    source, target, layout = drawn_core(tmp_path)
    main([str(source), str(target), str(layout)])
    lines = target.read_text().splitlines()
    capacitors = {line.split()[0]: line.split()[1:] for line in lines if line.lower().startswith("cisolbox")}
    assert capacitors == {"Cisolbox_m2_pwell": ["mid", "vdd", "218f"], "Cisolbox_m2_substrate": ["vdd", "vss", "50f"]}
    assert lines.index("Cisolbox_m2_substrate vdd vss 50f") < lines.index(".ends lna_core")


def test_undeclared_or_misdeclared_isolbox_fails_the_merge(tmp_path, monkeypatch):
    source, target, layout = drawn_core(tmp_path)
    import layout.lna_core as drawing

    monkeypatch.delattr(drawing, "ISOLBOXES")
    with pytest.raises(MergeError, match="declarations left are none"):
        main([str(source), str(target), str(layout)])

    box = ISOLBOXES[0]
    smaller = Isolbox(box.name, length=box.length - 2, width=box.width, pwell="mid", nwell="vdd", substrate="vss")
    monkeypatch.setattr(drawing, "ISOLBOXES", (smaller,), raising=False)
    with pytest.raises(MergeError, match="draws an isolbox of 35.86 x 9.1 um"):
        main([str(source), str(target), str(layout)])

    swapped = Isolbox(box.name, length=box.length, width=box.width, pwell="vdd", nwell="mid", substrate="vss")
    monkeypatch.setattr(drawing, "ISOLBOXES", (swapped,), raising=False)
    with pytest.raises(MergeError, match="forward biased"):
        main([str(source), str(target), str(layout)])

    elsewhere = Isolbox(box.name, length=box.length, width=box.width, pwell="midr", nwell="vdd", substrate="vss")
    monkeypatch.setattr(drawing, "ISOLBOXES", (elsewhere,), raising=False)
    with pytest.raises(MergeError, match="no net midr"):
        main([str(source), str(target), str(layout)])
    assert not target.exists()


def test_declared_isolbox_that_is_not_drawn_fails(tmp_path):
    source, target, layout = drawn_core(tmp_path, boxes=())
    with pytest.raises(MergeError, match="declares m2, which it does not draw"):
        main([str(source), str(target), str(layout)])


def test_isolbox_declaration_must_be_a_tuple_of_isolboxes():
    with pytest.raises(MergeError, match="tuple of Isolbox"):
        add_isolboxes(FINGERS, "lna_core", [ISOLBOXES[0]])
    with pytest.raises(MergeError, match="tuple of Isolbox"):
        add_isolboxes(FINGERS, "lna_core", ("m2",))
    assert add_isolboxes(FINGERS, "lna_core", ()) == FINGERS


def test_command_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(MergeError, match="no such netlist"):
        main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice"), str(tmp_path / "lna_core.gds")])
    with pytest.raises(MergeError, match="usage"):
        main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")])


PARALLEL = (CASES / "merge_parallel.spice").read_text()


def test_parallel_fingers_become_one_device():
    devices = mos_lines(merge_parallel(PARALLEL))
    assert sorted(devices) == ["X0", "X5", "X6"]
    switch = parameters(devices["X0"])
    assert " ".join(devices["X0"].split()[1:5]) == "xunit0_drain gate0 vss vss"
    assert switch["ng"] == "2"
    assert number(switch["w"]) == pytest.approx(10.5e-6)
    # xunit0_drain holds 1 + 3 pF and vss 2 + 4 pF, whichever way round each finger is written
    assert number(switch["ad"]) == pytest.approx(4e-12)
    assert number(switch["as"]) == pytest.approx(6e-12)
    assert number(switch["pd"]) == pytest.approx(13e-6)
    assert number(switch["ps"]) == pytest.approx(23e-6)
    assert switch["pre_layout"] == "0"


def test_shorted_dummies_are_dropped_and_other_lines_kept():
    merged = merge_parallel(PARALLEL)
    assert not re.search(r"^X[34] ", merged, re.MULTILINE)
    for line in ("X2 out xunit0_drain cap_cmim l=4.9u w=4.9u", "Cw0 out vss 1.5e-14", ".ends cap_bank"):
        assert line in merged.splitlines()


def test_fingers_of_other_lengths_stay_apart():
    devices = mos_lines(merge_parallel(PARALLEL))
    assert parameters(devices["X5"])["l"] == "0.13u" and parameters(devices["X5"])["ng"] == "1"
    assert parameters(devices["X6"])["l"] == "0.5u" and parameters(devices["X6"])["ng"] == "1"


def test_parallel_merge_refuses_rf_and_garbled_fingers():
    with pytest.raises(MergeError, match="RF finger"):
        merge_parallel(PARALLEL.replace("l=0.13u pre_layout=0\nX1", "l=0.13u pre_layout=0 rfmode=1\nX1"))
    with pytest.raises(MergeError, match="cannot read the number"):
        merge_parallel(PARALLEL.replace("ad=4p", "ad=four"))
    with pytest.raises(MergeError, match="differ"):
        merge_parallel(PARALLEL.replace("as=3p ps=7u w=5.25u l=0.13u pre_layout=0", "as=3p ps=7u w=5.25u l=0.13u pre_layout=1"))
    with pytest.raises(MergeError, match="no .ends"):
        merge_parallel(PARALLEL.replace(".ends cap_bank", ""))


BIAS = (CASES / "merge_bias.spice").read_text()


def mos_devices(text):
    return {line.split()[0]: line for line in text.splitlines() if re.search(r"sg13_lv_[np]mos", line)}


def drawn_bias(tmp_path, boxes=BIAS_ISOLBOXES):
    source = tmp_path / "magic.spice"
    source.write_text(BIAS)
    library = gdstk.Library()
    top = library.new_cell("lna_bias")
    for box in boxes:
        top.add(gdstk.rectangle((0, 0), (box.length, box.width), layer=99, datatype=31))
        top.add(gdstk.rectangle((1, 1), (box.length - 1, box.width - 1), layer=32, datatype=0))
    library.write_gds(str(tmp_path / "lna_bias.gds"))
    return source, tmp_path / "rf" / "lna_bias.spice", tmp_path / "lna_bias.gds"


def test_bias_merges_its_replica_and_its_plain_fingers(tmp_path):
    source, target, layout = drawn_bias(tmp_path)
    assert main([str(source), str(target), str(layout)]) == 0
    merged = target.read_text()
    devices = mos_devices(merged)
    assert sorted(devices) == ["X2", "X6", "xm1r", "xm2r"]
    assert " ".join(devices["xm1r"].split()[1:5]) == "midr replica_gate vss vss"
    assert " ".join(devices["xm2r"].split()[1:5]) == "iref vdd midr midr"
    for name in ("xm1r", "xm2r"):
        assert parameters(devices[name])["ng"] == "1"
        assert "rfmode" not in parameters(devices[name])
    # the replica keeps its own junctions, not the dummy's share of the guard ring
    assert number(parameters(devices["xm1r"])["as"]) == pytest.approx(1.1e-12)
    assert number(parameters(devices["xm2r"])["ad"]) == pytest.approx(0.9e-12)

    # The mirror's three diode fingers become one device, X7 written the other way round,
    # so pgate holds 1 + 3 + 6 pF and vdd 2 + 4 + 5 pF. The output finger stays apart
    # and both shorted dummies go.
    mirror = parameters(devices["X2"])
    assert mirror["ng"] == "3" and number(mirror["w"]) == pytest.approx(12e-6)
    assert number(mirror["ad"]) == pytest.approx(10e-12) and number(mirror["as"]) == pytest.approx(11e-12)
    assert parameters(devices["X6"])["ng"] == "1"
    assert not re.search(r"^X[13570] ", merged, re.MULTILINE)
    for line in ("X8 iref vss cap_cmim l=8u w=8u", "Cw0 iref vss 3e-15"):
        assert line in merged.splitlines()


def test_bias_carries_m2r_isolbox_junctions(tmp_path):
    # The kit's isolbox of 9.71 x 7.02 um at the bias table's levels reads 36.6 fF from
    # midr to vdd at tt and 18.2 fF from vdd to the substrate, a little more at slow_hot.
    source, target, layout = drawn_bias(tmp_path)
    main([str(source), str(target), str(layout)])
    lines = target.read_text().splitlines()
    capacitors = {line.split()[0]: line.split()[1:] for line in lines if line.lower().startswith("cisolbox")}
    assert capacitors == {"Cisolbox_m2r_pwell": ["midr", "vdd", "38f"], "Cisolbox_m2r_substrate": ["vdd", "vss", "19f"]}
    assert lines.index("Cisolbox_m2r_substrate vdd vss 19f") < lines.index(".ends lna_bias")


def test_bias_without_its_isolbox_drawn_or_with_a_finger_missing_fails(tmp_path):
    source, target, layout = drawn_bias(tmp_path, boxes=())
    with pytest.raises(MergeError, match="declares m2r, which it does not draw"):
        main([str(source), str(target), str(layout)])
    source, target, layout = drawn_bias(tmp_path)
    source.write_text(BIAS.replace("X5 iref vdd midr midr", "X5 iref vdd midr vss"))
    with pytest.raises(MergeError, match="no finger of xm2r"):
        main([str(source), str(target), str(layout)])
    assert not target.exists()


def test_kept_devices_and_shorted_rf_dummies_in_the_parallel_merge():
    text = ".subckt cell a b vss\n" \
           "xm1r a b vss vss sg13_lv_nmos w=3.33u l=0.13u ng=1 ad=1p as=1p pd=7u ps=7u rfmode=1\n" \
           "X1 vss vss vss vss sg13_lv_nmos ad=1p pd=7u as=1p ps=7u w=3.33u l=0.13u rfmode=1\n" \
           ".ends cell\n"
    merged = merge_parallel(text, keep={"xm1r"})
    assert "xm1r a b vss vss" in merged and "X1 " not in merged
    with pytest.raises(MergeError, match="RF finger"):
        merge_parallel(text)


CHAIN = """* chain, extracted by Magic
.subckt chain a b tap vdd vss
X1 a n1 vss rppd l=10u w=0.5u
X2 n1 n2 vss rppd l=10u w=0.5u
X3 n3 n2 vss rppd l=5u w=0.5u
X4 n3 b vss rppd l=10u w=0.5u
X5 b tap vss rppd l=4u w=1u
X6 tap vss vss rppd l=4u w=1u
X7 tap vdd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cw1 n1 vss 4e-15
Cw2 n2 vdd 2e-15
Cw3 n3 vss 1e-15
Cw4 n1 n2 5e-16
Cw5 a b 3e-16
.ends chain
"""


def test_series_segments_join_into_one_resistor():
    from layout.merge import merge_series
    lines = {line.split()[0]: line.split() for line in merge_series(CHAIN).splitlines() if line and line[0] in "XC"}
    assert lines["X1"][1:5] == ["a", "b", "vss", "rppd"]
    assert number(parameters(" ".join(lines["X1"]))["l"]) == pytest.approx(35e-6)
    assert "X2" not in lines and "X3" not in lines and "X4" not in lines
    # a net with a device on it, or a change of width, ends a chain
    assert lines["X5"][1:3] == ["b", "tap"] and lines["X6"][1:3] == ["tap", "vss"]
    # each inner net's wiring goes to the nearer end, and a capacitor inside the chain goes
    assert lines["Cw1"][1:3] == ["a", "vss"]
    assert lines["Cw3"][1:3] == ["b", "vss"]
    assert lines["Cw2"][1] in ("a", "b") and lines["Cw2"][2] == "vdd"
    assert "Cw4" not in lines
    assert lines["Cw5"][1:3] == ["a", "b"]


def test_series_merge_fails_on_a_garbled_resistor():
    from layout.merge import merge_series
    with pytest.raises(MergeError):
        merge_series(CHAIN.replace("X3 n3 n2 vss rppd l=5u w=0.5u", "X3 n3 n2 rppd l=5u w=0.5u"))
    with pytest.raises(MergeError):
        merge_series(CHAIN.replace("X3 n3 n2 vss rppd l=5u w=0.5u", "X3 n3 n2 vss rppd w=0.5u"))
