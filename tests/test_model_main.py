import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def run_model(*args):
    return subprocess.run([sys.executable, "-m", "model", *args], cwd=ROOT, capture_output=True, text=True)


def figures(text):
    pairs = (line.split(" = ", 1) for line in text.splitlines() if " = " in line)
    return {name: value for name, value in pairs}


def test_prints_the_design_figures():
    result = run_model("--int-bp", str(CASES / "capacitors_int_bp.sp"), "--int-lp", str(CASES / "capacitors_int_lp.sp"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert float(values["gain_step_db"]) == pytest.approx(-2.490, abs=0.002)
    assert float(values["f_design_hz"]) == pytest.approx(3918.37, abs=0.01)
    assert int(values["expected_code"]) == 261
    assert values["period_pattern_clocks"] == "33 33 32"
    for name in ("f0_hz", "q", "gain_2k_db", "gain_4k_db", "first_rise_clock"):
        assert name in values


def test_missing_netlist_fails(tmp_path):
    result = run_model("--int-bp", str(tmp_path / "none.sp"), "--int-lp", str(CASES / "capacitors_int_lp.sp"))
    assert result.returncode != 0
    assert "f_design_hz" not in result.stdout
