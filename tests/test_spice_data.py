import numpy as np
import pytest

from trivane.spice_data import DataError, read_raw


def raw_bytes(values, names=("time", "v(out)"), flags="real", points=None):
    points = len(values) if points is None else points
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(values, dtype="<f8").tobytes()


def test_raw_known_values(tmp_path):
    path = tmp_path / "ok.raw"
    path.write_bytes(raw_bytes([[0.0, 1.5], [1e-9, -0.25], [2e-9, 3.0]]))
    table = read_raw(path)
    assert list(table) == ["time", "v(out)"]
    assert table["time"][1] == pytest.approx(1e-9)
    assert table["v(out)"].tolist() == [1.5, -0.25, 3.0]


def test_raw_missing_short_and_complex_fail(tmp_path):
    with pytest.raises(DataError):
        read_raw(tmp_path / "none.raw")
    short = tmp_path / "short.raw"
    short.write_bytes(raw_bytes([[0.0, 1.0]], points=4))
    with pytest.raises(DataError):
        read_raw(short)
    complex_file = tmp_path / "complex.raw"
    complex_file.write_bytes(raw_bytes([[0.0, 1.0]], flags="complex"))
    with pytest.raises(DataError):
        read_raw(complex_file)
    text = tmp_path / "text.raw"
    text.write_text("Title: test\nValues:\n0 0 1\n")
    with pytest.raises(DataError):
        read_raw(text)
