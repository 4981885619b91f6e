from pathlib import Path

import pytest

from trivane.ctrl import read_count, run
from trivane.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def test_counts_from_recorded_benches():
    assert read_count((CASES / "ctrl_bench_passed.log").read_text(), "failures") == 0
    assert read_count((CASES / "ctrl_bench_failed.log").read_text(), "failures") == 17
    assert read_count((CASES / "ctrl_reset_passed.log").read_text(), "unknown_outputs") == 0


def test_missing_count_fails():
    with pytest.raises(SimulationError, match="no failures line"):
        read_count((CASES / "ctrl_bench_missing.log").read_text(), "failures")
    with pytest.raises(SimulationError):
        read_count("", "unknown_outputs")


def test_garbled_count_fails():
    with pytest.raises(SimulationError, match="garbled"):
        read_count((CASES / "ctrl_bench_garbled.log").read_text(), "failures")
    for line in ("failures = -1", "failures = x", "failures = 0.5", "failures =", "failures: 0"):
        with pytest.raises(SimulationError):
            read_count(line, "failures")


def test_two_counts_fail():
    with pytest.raises(SimulationError, match="2 failures lines"):
        read_count("failures = 0\nfailures = 3\n", "failures")


def test_other_names_are_not_counts():
    assert read_count("failures_seen = 4\nfailures = 2\n", "failures") == 2


def test_reset_bench_runs(tmp_path):
    assert run("reset", ROOT, tmp_path) == 0
    assert "unknown_outputs = 0" in (tmp_path / "tune_ctrl_reset.log").read_text()


def test_bench_that_does_not_compile_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "tb").mkdir()
    (tmp_path / "rtl/tune_ctrl.sv").write_text("module tune_ctrl (input logic clk;\nendmodule\n")
    (tmp_path / "tb/tune_ctrl_reset.sv").write_text("module tune_ctrl_reset;\nendmodule\n")
    with pytest.raises(SimulationError, match="iverilog failed"):
        run("reset", tmp_path, tmp_path)


def test_bench_that_prints_nothing_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "tb").mkdir()
    (tmp_path / "rtl/tune_ctrl.sv").write_text("module tune_ctrl;\nendmodule\n")
    (tmp_path / "tb/tune_ctrl_reset.sv").write_text(
        "module tune_ctrl_reset;\ninitial begin $display(\"unknown_outputs =\"); $finish; end\nendmodule\n")
    with pytest.raises(SimulationError, match="garbled"):
        run("reset", tmp_path, tmp_path)


def test_fatal_bench_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "tb").mkdir()
    (tmp_path / "rtl/tune_ctrl.sv").write_text("module tune_ctrl;\nendmodule\n")
    (tmp_path / "tb/tune_ctrl_reset.sv").write_text(
        "module tune_ctrl_reset;\ninitial begin $display(\"unknown_outputs = 0\"); $fatal(1); end\nendmodule\n")
    with pytest.raises(SimulationError, match="vvp failed"):
        run("reset", tmp_path, tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        run("bench", tmp_path, tmp_path)
