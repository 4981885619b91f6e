import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parents[1] / "benches" / "bias.sp"

# 3 mA through the core's return, 0.6 mA through a divider on vbias and the 100 uA
# reference, all from vdd
STAND_IN = """\
vdd vdd 0 1.2
iref vdd iref 100u
riref iref 0 1k
rcore vdd src_return 400
vcore src_return 0 0
rtop vdd vbias 1k
rbottom vbias 0 1k
"""


def control():
    text = DECK.read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.MULTILINE | re.DOTALL)
    assert match, "benches/bias.sp has no .control block"
    return match.group(0)


def run(tmp_path, circuit):
    deck = tmp_path / "bias_stand_in.sp"
    deck.write_text("bias deck on resistors\n" + circuit + control() + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


def test_supply_and_core_currents_on_known_resistors(tmp_path):
    result, figures = run(tmp_path, STAND_IN)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["idd_ma"] == pytest.approx(3.7, rel=1e-3)
    assert figures["core_ma"] == pytest.approx(3.0, rel=1e-3)
    assert figures["vbias_v"] == pytest.approx(0.6, rel=1e-3)


def test_core_current_read_the_wrong_way_fails(tmp_path):
    result, figures = run(tmp_path, STAND_IN.replace("vcore src_return 0 0", "vcore 0 src_return 0"))
    assert result.returncode != 0
    assert "idd_ma" not in figures and "core_ma" not in figures


def test_missing_sense_source_fails(tmp_path):
    result, figures = run(tmp_path, STAND_IN.replace("vcore src_return 0 0\n", "rshort src_return 0 1\n"))
    assert result.returncode != 0 or "core_ma" not in figures
    assert "core_ma" not in figures
