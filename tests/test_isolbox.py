import os

import gdstk
import pytest

from layout.isolbox import (Isolbox, IsolboxError, capacitances, capacitor_lines, check_drawn, depletion, drawn_sizes,
                            junction, kit_models, read_bias, read_models, worst_case)
from layout.lna_core import ISOLBOX_INNER, ISOLBOXES, NWELL_RING

CASES = __import__("pathlib").Path(__file__).parent / "cases"
LIB = (CASES / "isolbox_diodes.lib").read_text()
BIAS = CASES / "isolbox_bias.toml"
BOX = Isolbox("m2", length=10.0, width=5.0, pwell="mid", nwell="vdd", substrate="vss")


def case_models(text=LIB):
    models = read_models(text)
    return {"pwell": junction(models, "dpwdnw", "dincaparea_mod"),
            "substrate": [junction(models, "ddnwpsub", "doutcaparea_mod"),
                          junction(models, "ddnwpsub", "doutcapcorner_mod")]}


def pwell_expected(reverse):
    # area (5 - 2.1)(10 - 2.1) um2, perimeter 2 (5 + 10) - 8.4 - 3 um
    return 22.91 * 1e-15 * (1 + reverse) ** -0.5 + 18.6 * 0.5e-15 * (1 + reverse / 0.5) ** -0.25


def substrate_expected(reverse):
    # area 50 um2, perimeter 30 um, and the corners' fixed 14.4 um
    return (50 * 0.1e-15 * (1 + reverse / 0.5) ** -0.5 + 30 * 1e-15 * (1 + reverse / 0.5) ** -0.5
            + 14.4 * 2e-18 * (1 + reverse / 0.25) ** -0.5)


def test_model_parameters_are_read_with_xd_zero():
    models = case_models()
    assert models["pwell"].cj == pytest.approx(1e-15)
    assert models["pwell"].mjsw == pytest.approx(0.25)
    corner = models["substrate"][1]
    assert (corner.cj, corner.cjsw, corner.mjsw, corner.php) == pytest.approx((0, 2e-18, 0.5, 0.51))
    assert models["substrate"][0].php == pytest.approx(0.5)


def test_junctions_at_the_nominal_temperature_and_two_biases():
    models = case_models()
    for reverse in (0.0, 0.5, 1.0):
        pwell, substrate = capacitances(BOX, models, reverse, reverse, 27)
        assert pwell == pytest.approx(pwell_expected(reverse), rel=1e-5)
        assert substrate == pytest.approx(substrate_expected(reverse), rel=1e-5)
    # the substrate's junction follows its own bias, not the p-well's
    assert capacitances(BOX, models, 0.0, 1.0, 27)[1] == pytest.approx(substrate_expected(1.0), rel=1e-5)


def test_a_bigger_box_holds_more():
    models = case_models()
    bigger = Isolbox("m2", length=20.0, width=5.0, pwell="mid", nwell="vdd", substrate="vss")
    small, large = capacitances(BOX, models, 0.5, 0.5, 27), capacitances(bigger, models, 0.5, 0.5, 27)
    assert large[0] > 2 * small[0]
    assert large[1] > 1.5 * small[1]


def test_kit_model_matches_ngspice_on_the_drawn_box():
    # ngspice 45 on the kit's isolbox, l=35.86u w=9.1u, both junctions reversed by 0.5 V
    models = kit_models()
    box = Isolbox("m2", length=35.86, width=9.1, pwell="mid", nwell="vdd", substrate="vss")
    for temp, pwell_ff, substrate_ff in ((85, 227.3525, 57.7228), (-40, 209.8456, 51.8392), (27, 219.8791, 56.5826)):
        pwell, substrate = capacitances(box, models, 0.5, 0.5, temp)
        assert pwell * 1e15 == pytest.approx(pwell_ff, rel=2e-4)
        assert substrate * 1e15 == pytest.approx(substrate_ff, rel=2e-4)


def test_worst_corner_in_either_order():
    models = case_models()
    for block in ("lna_core", "flipped"):
        worst = worst_case(BOX, models, read_bias(block, BIAS))
        assert worst["pwell"][1] == "pwell_worst"
        assert worst["substrate"][1] == "substrate_worst"
        assert worst["pwell"][0] == pytest.approx(pwell_expected(0.5), rel=1e-5)
        assert worst["substrate"][0] == pytest.approx(substrate_expected(0.5), rel=1e-5)


def test_capacitor_lines_round_up_on_the_declared_nets():
    lines = capacitor_lines("lna_core", (BOX,), bias_path=BIAS, models=case_models())
    assert lines[0].startswith("* isolbox m2")
    assert lines[1] == f"Cisolbox_m2_pwell mid vdd {int(pwell_expected(0.5) * 1e15) + 1}f"
    assert lines[2] == f"Cisolbox_m2_substrate vdd vss {int(substrate_expected(0.5) * 1e15) + 1}f"


def test_bad_bias_or_declaration_fails():
    models = case_models()
    with pytest.raises(IsolboxError, match="forward biased"):
        worst_case(BOX, models, read_bias("forward", BIAS))
    with pytest.raises(IsolboxError, match="gives no vss"):
        worst_case(BOX, models, read_bias("partial", BIAS))
    with pytest.raises(IsolboxError, match="no operating point for lna_bias"):
        read_bias("lna_bias", BIAS)
    with pytest.raises(IsolboxError, match="no bias table"):
        read_bias("lna_core", CASES / "missing.toml")
    with pytest.raises(IsolboxError, match="no p-well"):
        Isolbox("tiny", length=2.0, width=5.0, pwell="mid", nwell="vdd", substrate="vss")
    with pytest.raises(IsolboxError, match="three different nets"):
        Isolbox("m2", length=10.0, width=5.0, pwell="mid", nwell="mid", substrate="vss")


def test_garbled_models_fail():
    with pytest.raises(IsolboxError, match="no model ddnwpsub/doutcaparea_mod"):
        case_models(LIB.replace(".model doutcaparea_mod", ".model other_mod"))
    with pytest.raises(IsolboxError, match="cannot read"):
        case_models(LIB.replace("+cj=1e-15", "+cj=__import__('os')"))
    with pytest.raises(IsolboxError, match="cannot read"):
        case_models(LIB.replace("+cj=1e-15", "+cj=one"))
    with pytest.raises(IsolboxError, match="tlevc"):
        case_models(LIB.replace("dincaparea_mod d tnom=27 level=1 tlevc=0", "dincaparea_mod d tnom=27 level=1 tlevc=1"))
    with pytest.raises(IsolboxError, match="no junction capacitance"):
        case_models(LIB.replace("+cj=1e-15\n", "").replace("+cjsw=0.5e-15\n", ""))
    with pytest.raises(IsolboxError, match="PDK_ROOT"):
        saved = os.environ.pop("PDK_ROOT", None)
        try:
            kit_models()
        finally:
            if saved is not None:
                os.environ["PDK_ROOT"] = saved


def write_layout(path, sizes, name="lna_core"):
    library = gdstk.Library()
    top = library.new_cell(name)
    for index, (length, width) in enumerate(sizes):
        top.add(gdstk.rectangle((100 * index, 0), (100 * index + length, width), layer=99, datatype=31))
        top.add(gdstk.rectangle((100 * index + 0.4, 0.4), (100 * index + length - 0.4, width - 0.4), layer=32, datatype=0))
    # a diode marker with no buried layer is no isolbox
    top.add(gdstk.rectangle((-50, 0), (-40, 3), layer=99, datatype=31))
    library.write_gds(str(path))


def test_drawn_sizes_match_the_declarations(tmp_path):
    write_layout(tmp_path / "one.gds", [(10.0, 5.0)])
    assert drawn_sizes(tmp_path / "one.gds", "lna_core") == [(10.0, 5.0)]
    check_drawn((BOX,), drawn_sizes(tmp_path / "one.gds", "lna_core"), "one.gds")
    # turned a quarter, the same box
    check_drawn((BOX,), [(5.0, 10.0)], "turned")
    with pytest.raises(IsolboxError, match="declarations left are none"):
        check_drawn((), [(10.0, 5.0)], "undeclared")
    with pytest.raises(IsolboxError, match="12 x 5 um"):
        check_drawn((BOX,), [(12.0, 5.0)], "bigger")
    with pytest.raises(IsolboxError, match="declares m2, which it does not draw"):
        check_drawn((BOX,), [], "none drawn")
    with pytest.raises(IsolboxError, match="no cell cap_bank"):
        drawn_sizes(tmp_path / "one.gds", "cap_bank")
    with pytest.raises(IsolboxError, match="no layout"):
        drawn_sizes(tmp_path / "missing.gds", "lna_core")


def test_drawn_core_declares_its_isolbox():
    (box,) = ISOLBOXES
    assert (box.pwell, box.nwell, box.substrate) == ("mid", "vdd", "vss")
    assert box.length == pytest.approx(ISOLBOX_INNER[2] - ISOLBOX_INNER[0] + 2 * NWELL_RING)
    assert box.width == pytest.approx(ISOLBOX_INNER[3] - ISOLBOX_INNER[1] + 2 * NWELL_RING)


def test_drawn_bias_declares_its_isolbox():
    from layout import lna_bias

    (box,) = lna_bias.ISOLBOXES
    assert (box.pwell, box.nwell, box.substrate) == ("midr", "vdd", "vss")
    inner = lna_bias.ISOLBOX_INNER
    assert box.length == pytest.approx(inner[2] - inner[0] + 2 * NWELL_RING)
    assert box.width == pytest.approx(inner[3] - inner[1] + 2 * NWELL_RING)
    # M2R's cell sits inside the p-well with the core's 1 um and 0.8 um margins
    assert inner[0] == pytest.approx(-1.0) and inner[2] == pytest.approx(5.61 + 1.0)
    assert inner[1] == pytest.approx(lna_bias.M2R_Y - 0.8)


def test_bias_table_has_every_corner_of_the_bias():
    corners = read_bias("lna_bias")
    assert sorted(corners) == ["fast_cold", "slow_cold", "slow_hot", "tt"]
    for point in corners.values():
        # midr lies between the rails, so both junctions are reversed
        assert 0 < point["midr"] < point["vdd"]
