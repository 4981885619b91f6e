import math
from pathlib import Path

import numpy as np
import pytest

from model import parameters as model
from trivane.model import band_error_db, cal_error_db, code_from_bits, coded_figures, gain_error_db
from trivane.ngspice import SimulationError, parse_log

CASES = Path(__file__).parent / "cases"
RECORDED = CASES / "model_die"
CORE = ("a_in", "gm", "g_out", "c_out")


def resonant_tank(a_in=3.0, gm=0.02):
    """Ld alone with the bank at resonance and Rq equal to Ld's parallel loss."""
    omega = 2 * math.pi * model.TONE_HZ
    series_r = omega * model.LD_L / model.LD_Q
    parallel_r = series_r * (1 + model.LD_Q ** 2)
    resonant_c = 1 / (omega ** 2 * model.LD_L * (1 + 1 / model.LD_Q ** 2))
    parameters = {name: 0.0 for name in ("g_out", "c_out", "g_rq", "c_rq", "g_mixer", "c_mixer",
                                         "g_det_on", "c_det_on", "g_det_off", "c_det_off")}
    parameters.update(tone_hz=model.TONE_HZ, ld_l=model.LD_L, ld_q=model.LD_Q, ld_q_hz=model.TONE_HZ,
                      a_in=a_in, gm=gm,
                      g_rq=1 / parallel_r)
    for code in range(model.CODES):
        parameters[f"c_code{code}"] = resonant_c
        parameters[f"q_code{code}"] = 1e12
    return parameters, parallel_r


def test_gain_at_resonance():
    parameters, parallel_r = resonant_tank()
    expected = 20 * math.log10(3.0 * 0.02 * parallel_r / 2)
    assert model.tank_gain_db(parameters, 0) == pytest.approx(expected, abs=1e-3)


def test_gain_follows_gm_and_detuning():
    parameters, parallel_r = resonant_tank()
    doubled, _ = resonant_tank(gm=0.04)
    assert model.tank_gain_db(doubled, 5) - model.tank_gain_db(parameters, 5) == pytest.approx(6.0206, abs=1e-3)
    step = 2 / parallel_r / (2 * math.pi * model.TONE_HZ)
    parameters["c_code3"] += step
    gains = model.model_gains_db(parameters)
    assert gains[2] - gains[3] == pytest.approx(10 * math.log10(2), abs=1e-3)
    assert gains[2] == pytest.approx(gains[4])


def test_detector_state_picks_its_own_admittance():
    parameters, parallel_r = resonant_tank()
    parameters["g_det_on"] = 2 / parallel_r
    off = model.tank_gain_db(parameters, 0)
    on = model.tank_gain_db(parameters, 0, detector_on=True)
    assert off - on == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_recorded_blocks_match_the_compiled_model():
    blocks, circuit = model.read_die(RECORDED)
    parameters = model.gain_parameters(blocks)
    assert parameters["tone_hz"] == 2.44e9
    sweep = parse_log((RECORDED / "model_sweep.log").read_text())
    compiled = coded_figures(sweep, "model_gain_db_code", "model_sweep.log")
    assert model.model_gains_db(parameters) == pytest.approx(compiled, abs=0.01)
    assert int(np.argmax(compiled)) == 7
    assert int(np.argmax(circuit[2])) == 7


def test_recorded_die_figures_by_frequency():
    blocks, circuit = model.read_die(RECORDED)
    assert [figures["gm"] for figures in blocks] == pytest.approx([0.0199, 0.0199, 0.0199], rel=0.01)
    assert [figures["a_in"] for figures in blocks] == pytest.approx([3.259, 3.212, 3.154], rel=1e-3)
    assert blocks[1]["c_code15"] > blocks[1]["c_code0"]
    assert len(circuit) == 5 and all(len(gains) == 16 for gains in circuit)
    assert max(error for error, _ in band_error_db(blocks, circuit)) < 0.01


def test_crossed_bank_shows_in_the_band_error():
    blocks, circuit = model.read_die(RECORDED, bank_ports=(3, 1, 2, 0))
    assert blocks[1]["c_code8"] == model.read_die(RECORDED)[0][1]["c_code1"]
    assert max(error for error, _ in band_error_db(blocks, circuit)) > 1.0


def test_core_fit_recovers_a_known_two_port():
    gm, y_out, a, b, omega = 0.02 - 0.001j, 2e-5 + 1e-3j, 1.6 - 0.2j, 0.01 + 0.002j, 2 * math.pi * 2.44e9
    out = np.array([1.0 + 0.5j, 2.0 - 0.3j, 0.5 + 1.5j, 3.0])
    gate = a + b * out
    current = gm * gate - y_out * out
    figures = model.core_figures(out, gate, current, omega)
    assert figures["a_in"] == pytest.approx(abs(a) / 0.5)
    assert figures["gm"] == pytest.approx(abs(gm))
    assert figures["g_out"] == pytest.approx((y_out - gm * b).real)
    assert figures["c_out"] == pytest.approx((y_out - gm * b).imag / omega)
    with pytest.raises(SimulationError):
        model.core_figures(out, gate, current * np.array([1, 1, 1.1, 1]), omega)
    with pytest.raises(SimulationError):
        model.core_figures(out[:1], gate[:1], current[:1], omega)


def test_interpolation_is_exact_for_a_quadratic():
    def quadratic(frequency):
        return 2.0 + 3e-9 * (frequency - 2.4e9) - 5e-18 * (frequency - 2.4e9) ** 2
    values = [quadratic(frequency) for frequency in model.FREQUENCIES_HZ]
    for frequency in (2.402e9, 2.42e9, 2.44e9, 2.47e9, 2.48e9):
        assert model.interpolated(values, frequency) == pytest.approx(quadratic(frequency), rel=1e-12)
    assert model.interpolated([1.0, 2.0, 3.0], 2.44e9) == pytest.approx(2.0)
    with pytest.raises(SimulationError):
        model.interpolated([1.0, 2.0], 2.44e9)


def test_die_log_must_be_whole(tmp_path):
    text = (RECORDED / "model_die.log").read_text()
    cases = {
        "unfinished": text.replace("die_complete = 1", ""),
        "garbled": text.replace("core_re_2440_code3 = ", "core_re_2440_code3 = 0.0l9", 1),
        "missing": "\n".join(line for line in text.splitlines() if not line.startswith("c_2480_code9 ")),
        "negative": text.replace("c_2402_code4 = ", "c_2402_code4 = -", 1),
        "no midpoint": "\n".join(line for line in text.splitlines() if not line.startswith("circuit_gain_db_2460_code2 ")),
    }
    for name, case in cases.items():
        folder = tmp_path / name
        folder.mkdir()
        (folder / "model_die.log").write_text(case)
        with pytest.raises(SimulationError):
            model.read_die(folder)
    with pytest.raises(SimulationError):
        model.read_die(tmp_path)


def test_block_log_must_be_whole():
    assert model.read_block(RECORDED / "model_noise.log", *model.NOISE[1:])["c_sample"] > 0
    for name in ("model_core_unfinished.log", "model_core_garbled.log", "model_core_error.log",
                 "model_core_negative_gm.log", "model_core_absent.log"):
        with pytest.raises(SimulationError):
            model.read_block(CASES / name, "core_complete", CORE)


def test_swing_of_the_tone():
    assert model.swing_v(20.0) == pytest.approx(0.1)
    assert model.swing_v(26.0206) == pytest.approx(0.2, rel=1e-4)


def test_detector_transfer():
    det_0, slope = model.detector_transfer(0.8500, 0.8513, 0.1)
    assert det_0 == pytest.approx(0.85)
    assert slope == pytest.approx(0.013)
    with pytest.raises(SimulationError):
        model.detector_transfer(0.8513, 0.8500, 0.1)


def test_noise_estimate():
    det, hold = model.noise_sigmas(100e-6, 1e-12, 26.85)
    assert det == pytest.approx(100e-6)
    assert hold == pytest.approx(64.36e-6, rel=1e-3)
    assert model.decision_noise_v(3.0, 4.0) == pytest.approx(math.sqrt(34.0))
    with pytest.raises(SimulationError):
        model.noise_sigmas(100e-6, 0.0, 27)


def pwl_points(text):
    numbers = [float(value) for line in text.splitlines()[1:-1] for value in line[1:].split()]
    return np.array(numbers).reshape(-1, 2)


def test_noise_source_is_seeded_and_steady_at_clock_edges():
    first = model.noise_source("vn", "n", 1e-4, np.random.default_rng(3), 25e-9, 2.12e-6, 12.5e-9)
    again = model.noise_source("vn", "n", 1e-4, np.random.default_rng(3), 25e-9, 2.12e-6, 12.5e-9)
    other = model.noise_source("vn", "n", 1e-4, np.random.default_rng(4), 25e-9, 2.12e-6, 12.5e-9)
    assert first == again and first != other
    points = pwl_points(first)
    assert points[-1, 0] >= 2.12e-6
    assert np.all(np.diff(points[:, 0]) > 0)
    edges = 25e-9 * np.arange(1, 84)
    levels = np.interp(edges, points[:, 0], points[:, 1])
    assert np.all(np.abs(levels - np.interp(edges + 5e-9, points[:, 0], points[:, 1])) < 1e-12)
    assert 0.7e-4 < np.std(points[::2, 1]) < 1.3e-4


def test_gain_error_takes_the_worst_code_either_sign():
    circuit = [20.0] * 16
    assert gain_error_db([20.1] * 15 + [19.5], circuit) == pytest.approx((0.5, 15))
    assert gain_error_db([19.5] + [20.1] * 15, circuit) == pytest.approx((0.5, 0))
    assert gain_error_db(circuit, [19.5] + [20.1] * 15) == pytest.approx((0.5, 0))
    with pytest.raises(SimulationError):
        gain_error_db([20.0] * 15, circuit)


def test_calibration_error():
    gains = [22.0, 23.0, 24.0, 23.9, 22.5] + [20.0] * 11
    assert cal_error_db(gains, 3) == pytest.approx(0.1)
    assert cal_error_db(gains, 2) == 0
    with pytest.raises(SimulationError):
        cal_error_db(gains, 16)


def test_code_from_bits():
    assert code_from_bits([1.2, 0.0, 1.2, 0.0], 1.2) == 5
    assert code_from_bits([0.0, 1.2, 1.2, 1.2], 1.2) == 14


def test_model_card():
    card = model.model_card("gain_card", "trivane_gain", {"a_in": 3.2, "gm": 0.0204})
    assert card.splitlines() == [".model gain_card trivane_gain", "+ a_in=3.2", "+ gm=0.0204"]


def test_die_options_tried_until_the_operating_point_holds():
    from trivane.model import first_solved
    tried = []

    def run(option):
        tried.append(option)
        if option != "c":
            raise SimulationError("model_die.log: the operating point failed and ngspice fell back to a transient one")
        return 1.0
    assert first_solved(run, ("a", "b", "c")) == (2, 1.0)
    assert tried == ["a", "b", "c"]

    def broken(option):
        raise SimulationError("model_die.log: no figure die_complete")
    with pytest.raises(SimulationError, match="die_complete"):
        first_solved(broken, ("a", "b"))

    def always_falls_back(option):
        raise SimulationError("the operating point failed and ngspice fell back to a transient one")
    with pytest.raises(SimulationError, match="fell back"):
        first_solved(always_falls_back, ("a", "b"))
