import pytest

from trivane.calibrate import code_from_bits
from trivane.ngspice import SimulationError, need, need_files, parse_log, run_bench

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_figures_with_trailing_windows():
    figures = parse_log((CASES / "tran_ok.log").read_text())
    assert figures["t_done"] == pytest.approx(1.82611e-06)
    assert figures["supply_current"] == pytest.approx(-3.108429e-03)
    assert figures["drain_max_b0"] == pytest.approx(1.345992)


def test_failed_measure_and_aborted_run_fail():
    with pytest.raises(SimulationError):
        parse_log((CASES / "tran_failed_measure.log").read_text())
    with pytest.raises(SimulationError):
        parse_log((CASES / "tran_timestep.log").read_text())


def test_missing_figure_fails():
    figures = parse_log((CASES / "tran_ok.log").read_text())
    with pytest.raises(SimulationError):
        need(figures, "held_b0")


def test_code_from_bits_order():
    # b0 high alone is 1, b3 high alone is 8
    assert code_from_bits([1.2, 0.0, 0.0, 0.0], 1.2) == 1
    assert code_from_bits([0.0, 0.0, 0.0, 1.2], 1.2) == 8
    assert code_from_bits([1.2, 0.0, 1.2, 1.2], 1.2) == 13
    assert code_from_bits([0.59, 0.61, 0.0, 0.0], 1.2) == 2


def test_missing_run_folder_file_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    need_files(tmp_path, "header.spice")
    with pytest.raises(SimulationError, match="cells.spice"):
        need_files(tmp_path, "header.spice", "cells.spice")


def test_bench_failure_exits_one_with_its_reason(capsys):
    def broken():
        raise SimulationError("no figure t_done was printed")
    with pytest.raises(SystemExit) as stop:
        run_bench(broken, "calibrate")
    assert stop.value.code == 1
    assert "calibrate failed: no figure t_done" in capsys.readouterr().err
    with pytest.raises(SystemExit) as stop:
        run_bench(lambda: 0, "calibrate")
    assert stop.value.code == 0


def test_fallback_to_transient_operating_point_fails():
    text = (CASES / "tran_op_fallback.log").read_text()
    with pytest.raises(SimulationError, match="transient one"):
        parse_log(text)
    # the same log without the fallback lines is read
    kept = "\n".join(line for line in text.splitlines() if "Transient op" not in line)
    assert parse_log(kept)["fixed_swing_code11"] == pytest.approx(0.112)
