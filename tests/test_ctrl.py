import re
import shutil
import subprocess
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


def assigned_registers(rtl_text):
    """Names that the RTL assigns with <= inside an always_ff block."""
    names = set()
    for block in re.findall(r"always_ff.*?\n    end\n", rtl_text, re.S):
        for line in block.splitlines():
            names.update(re.findall(r"(?:^|\bbegin\b|\belse\b|\)|;)\s*(\w+)\s*<=", line))
    return names


def test_reset_test_reads_every_register():
    rtl = (ROOT / "rtl/tune_ctrl.sv").read_text()
    bench = (ROOT / "tb/tune_ctrl_reset.sv").read_text()
    checked = set(re.findall(r"dut\.(\w+)", re.search(r"registers = \{(.*?)\};", bench, re.S).group(1)))
    assert assigned_registers(rtl) == checked
    assert "best" in checked


def patched_copy(tmp_path, patch_name):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    shutil.copytree(ROOT / "tb", tmp_path / "tb")
    patch = subprocess.run(["patch", "-p1", "-i", str(CASES / patch_name)],
                           cwd=tmp_path, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr


def test_missing_reset_of_best_is_caught(tmp_path):
    patched_copy(tmp_path, "ctrl_best_reset_removed.patch")
    assert run("reset", tmp_path, tmp_path) > 0
    log = (tmp_path / "tune_ctrl_reset.log").read_text()
    # the outputs alone would not show it; best is read with the clock held and after release
    assert "unknown_outputs = 0" in log
    assert read_count(log, "unknown_registers") == 8


def test_missing_reset_of_en_sync_is_caught(tmp_path):
    patched_copy(tmp_path, "ctrl_en_sync_reset_removed.patch")
    assert run("reset", tmp_path, tmp_path) > 0
    log = (tmp_path / "tune_ctrl_reset.log").read_text()
    # the running clock flushes en_sync before release, so only the held clock shows it
    assert read_count(log, "unknown_registers") == 2
    assert "2 unknown register bits in reset with the clock held" in log
    assert "unknown register bits just after rst_n rose" not in log


def test_planted_logic_fault_applies_and_fails_the_bench(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    shutil.copytree(ROOT / "tb", tmp_path / "tb")
    patch = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/logic_last_code_cycle.patch")],
                           cwd=tmp_path, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    assert run("bench", tmp_path, tmp_path) > 0
