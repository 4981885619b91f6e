import shutil
from pathlib import Path

import pytest

from trivane import crossings
from trivane.crossings import (BENCHES, CrossingError, bank_margin_mhz, judge_bank, judge_bias_loop,
                               judge_comparator, judge_core, judge_detector, judge_run, judge_threshold,
                               read_figures)

CASES = Path(__file__).parent / "cases"


def comparator_figures(wrong_codes=()):
    figures = {"errors": float(len(wrong_codes)), "sample_glitches": 0.0, "droop_mv": -0.0005}
    expect = [0, 1, 1, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 0]
    for k in range(1, 16):
        figures[f"expect_k{k}"] = float(expect[k])
        figures[f"better_k{k}"] = float(1 - expect[k] if k in wrong_codes else expect[k])
    return figures


# Reading logs

def test_phase_margin_from_a_recorded_log():
    figures = read_figures(CASES / "crossings_bias_loop.log")
    assert figures["phase_margin_deg"] == pytest.approx(75.9682)
    verdict = judge_bias_loop(figures)
    assert verdict.met
    assert "76.0 degrees at 647 MHz" in verdict.text


def test_core_figures_named_by_their_plot():
    figures = read_figures(CASES / "crossings_core.log")
    assert figures["code"] == 7
    verdict = judge_core(figures)
    assert verdict.met
    assert verdict.text == "gain 24.33 dB, NF 1.68 dB, S11 -19.9 dB, code 7"


def test_missing_log_fails():
    with pytest.raises(CrossingError):
        read_figures(CASES / "crossings_no_such.log")


def test_garbled_figure_fails():
    figures = read_figures(CASES / "crossings_garbled.log")
    with pytest.raises(CrossingError):
        judge_bias_loop(figures)


def test_timestep_failure_fails():
    with pytest.raises(CrossingError):
        read_figures(CASES / "crossings_timestep.log")


def test_run_with_no_log_is_not_met(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    bench = next(bench for bench in BENCHES if bench.name == "bias_loop")
    verdict = judge_run(bench, "slow_cold")
    assert not verdict.met
    assert not verdict.ran
    assert verdict.text.endswith("run.log is missing")


def test_failed_run_is_not_met_even_with_a_log(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    bench = next(bench for bench in BENCHES if bench.name == "bias_loop")
    log = crossings.log_path("bias_loop", "slow_cold")
    log.parent.mkdir(parents=True)
    shutil.copyfile(CASES / "crossings_bias_loop.log", log)
    assert judge_run(bench, "slow_cold").met
    assert not judge_run(bench, "slow_cold", exit_code=1).met


# Judging

def test_bank_margin_takes_the_nearer_edge_either_end():
    assert bank_margin_mhz(2.600e9, 2.300e9) == pytest.approx(102.0)
    assert bank_margin_mhz(2.500e9, 2.300e9) == pytest.approx(20.0)
    assert bank_margin_mhz(2.600e9, 2.390e9) == pytest.approx(12.0)
    assert bank_margin_mhz(2.470e9, 2.300e9) == pytest.approx(-10.0)
    assert bank_margin_mhz(2.600e9, 2.420e9) == pytest.approx(-18.0)


def test_bank_from_a_known_log():
    verdict = judge_bank(read_figures(CASES / "crossings_bank.log"))
    assert verdict.met
    assert "2.300 to 2.600 GHz, margin 102.0 MHz (5.1 LSB of 20.0 MHz)" in verdict.text


def test_bank_code_outside_the_spare_codes_misses():
    figures = {"f_code0": 2.6e9, "f_code15": 2.3e9, "lsb_mean_hz": 2e7, "tuned_code": 14.0}
    assert not judge_bank(figures).met
    figures["tuned_code"] = 1.0
    assert not judge_bank(figures).met


def test_core_limits_and_signs():
    good = {"gain_db": 24.3, "nf_db": 1.7, "s11_db": -19.9, "code": 7.0}
    assert judge_core(good).met
    for name, value in (("gain_db", 10.5), ("nf_db", 4.6), ("s11_db", -6.5)):
        verdict = judge_core(dict(good, **{name: value}))
        assert not verdict.met
        assert len(verdict.misses) == 1
    assert judge_core(dict(good, s11_db=-7.5)).met
    assert judge_core(dict(good, code=15.0)).met


def test_detector_takes_the_slower_settling():
    figures = {"slope_mv_per_tenth_db": 0.55, "settle_up_ns": 30.0, "settle_down_ns": 42.0,
               "ripple_mv_pp": 0.02, "cin_change_ff": 1.1}
    assert not judge_detector(figures).met
    figures.update(settle_up_ns=42.0, settle_down_ns=30.0)
    assert not judge_detector(figures).met
    figures.update(settle_up_ns=30.0)
    assert judge_detector(figures).met
    assert not judge_detector(dict(figures, slope_mv_per_tenth_db=0.25)).met


def test_comparator_counts_wrong_decisions():
    assert judge_comparator(comparator_figures()).met
    verdict = judge_comparator(comparator_figures(wrong_codes=(3, 9)))
    assert not verdict.met
    assert verdict.text.startswith("13 of 15")


def test_threshold_window_both_sides():
    figures = {"threshold_db": 0.058, "threshold_mv": 0.81, "slope_mv_per_db": 14.1, "best_code": 6.0}
    assert judge_threshold(figures).met
    assert not judge_threshold(dict(figures, threshold_db=0.01)).met
    assert not judge_threshold(dict(figures, threshold_db=-0.058)).met
    assert not judge_threshold(dict(figures, threshold_db=0.16)).met


def test_page_names_its_generator_and_marks_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    log = crossings.log_path("bias_loop", "slow_cold")
    log.parent.mkdir(parents=True)
    shutil.copyfile(CASES / "crossings_bias_loop.log", log)
    verdicts = crossings.write_doc(tmp_path / "crossings.rst", ["slow_cold"], [])
    text = (tmp_path / "crossings.rst").read_text()
    assert text.splitlines()[0].startswith("..  Generated by trivane/crossings.py")
    assert verdicts["bias_loop", "slow_cold"].met
    assert not verdicts["core", "slow_cold"].met
    assert "**Does not run**" in text
