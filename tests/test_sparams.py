import pytest

from trivane.sparams import read_touchstone, rollett, worst_stability
from trivane.spice_data import DataError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
ATTENUATOR = CASES / "attenuator_6db.s2p"
UNSTABLE = CASES / "unstable_amp.s2p"


def test_attenuator_k_and_delta():
    frequency, s = read_touchstone(ATTENUATOR)
    assert frequency[0] == pytest.approx(1e8)
    assert s[0, 1, 0] == pytest.approx(0.5)
    k, delta = rollett(s)
    assert k[0] == pytest.approx(2.125)
    assert delta[0] == pytest.approx(0.25)


def test_unstable_two_port():
    _, s = read_touchstone(UNSTABLE)
    k, delta = rollett(s)
    assert k[0] == pytest.approx(-0.564875)
    assert delta[0] == pytest.approx(0.41)


def test_worst_over_files_in_both_orders():
    for files in ([ATTENUATOR, UNSTABLE], [UNSTABLE, ATTENUATOR]):
        k_min, delta_max = worst_stability(files)
        assert k_min == pytest.approx(-0.564875)
        assert delta_max == pytest.approx(0.41)


def test_missing_garbled_and_short_files_fail():
    with pytest.raises(DataError):
        read_touchstone(CASES / "no_such_file.s2p")
    with pytest.raises(DataError):
        read_touchstone(CASES / "garbled.s2p")
    with pytest.raises(DataError):
        worst_stability([CASES / "short_sweep.s2p"])
    with pytest.raises(DataError):
        worst_stability([])


def test_unilateral_two_port_and_bad_shape():
    import numpy as np
    s = np.array([[[0.5, 0.0], [2.0, 0.3]]])
    k, delta = rollett(s)
    assert k[0] == float("inf")
    assert delta[0] == pytest.approx(0.15)
    with pytest.raises(DataError):
        rollett(np.zeros((3, 3, 3)))
