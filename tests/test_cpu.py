import pytest

from trivane.cpu import CpuError, bench_cpu, read_steps, rst_table


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_steps_in_order(tmp_path):
    write(tmp_path / "steps.txt", "build 60.0\nsignoff run signoff/trivane.toml 3000.5\n\nmake test 30\n")
    assert read_steps(tmp_path / "steps.txt") == [("build", 60.0), ("signoff run signoff/trivane.toml", 3000.5),
                                                  ("make test", 30.0)]


def test_garbled_or_missing_steps_fail(tmp_path):
    write(tmp_path / "steps.txt", "build sixty\n")
    with pytest.raises(CpuError):
        read_steps(tmp_path / "steps.txt")
    write(tmp_path / "empty.txt", "\n")
    with pytest.raises(CpuError):
        read_steps(tmp_path / "empty.txt")
    with pytest.raises(CpuError):
        read_steps(tmp_path / "none.txt")


def test_bench_cpu_by_run_and_fault(tmp_path):
    write(tmp_path / "trivane/spec/calibrate/tt/command.log", "code = 7\ncpu_s = 700.5\n")
    write(tmp_path / "trivane/spec/calibrate/fast_cold/command.log", "cpu_s = 650\n")
    write(tmp_path / "trivane/faults/bias_filter/run/spec/calibrate/tt/command.log", "cpu_s = 20\n")
    write(tmp_path / "trivane/spec/rules/tt/command.log", "violations = 0\n")
    table = bench_cpu(tmp_path)
    assert dict(table[("trivane", "calibrate")]) == {"tt": 700.5, "fast_cold": 650.0}
    assert dict(table[("trivane", "fault bias_filter: calibrate")]) == {"tt": 20.0}
    assert ("trivane", "rules") not in table


def test_the_last_cpu_line_of_a_log_counts(tmp_path):
    write(tmp_path / "trivane/spec/model/tt/command.log", "cpu_s = 5\ncpu_s = 36\n")
    assert dict(bench_cpu(tmp_path)[("trivane", "model")]) == {"tt": 36.0}


def test_a_log_outside_a_corner_folder_fails(tmp_path):
    write(tmp_path / "trivane/spec/model/command.log", "cpu_s = 5\n")
    with pytest.raises(CpuError):
        bench_cpu(tmp_path)


def test_missing_signoff_folder_fails(tmp_path):
    with pytest.raises(CpuError):
        bench_cpu(tmp_path / "none")


def test_table_in_minutes_with_total():
    text = rst_table([("build", 60.0), ("signoff", 540.0)],
                     {("trivane", "calibrate"): {"tt": 600.0, "slow_hot": 660.0}})
    assert "   * - total\n     - 10.0" in text
    assert "     - 21.0" in text
    assert "slow_hot 660, tt 600" in text
