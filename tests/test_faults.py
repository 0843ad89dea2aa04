import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
MOVES_THE_MODEL = FAULTS / "branches_at_estimate.patch"
LEAVES_THE_MODEL = FAULTS / "cqa_uncrossed.patch"


def window(name):
    limits = tomllib.loads((ROOT / "signoff" / "biquad.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == name)
    return row["min"], row["max"]


def model_figure(folder, name):
    result = subprocess.run([sys.executable, "-m", "model", "--int-bp", str(folder / "circuit" / "int_bp.sp"),
                             "--int-lp", str(folder / "circuit" / "int_lp.sp")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)
    return float(values[name])


def patched_copy(patch, folder):
    for part in ("circuit", "layout"):
        shutil.copytree(ROOT / part, folder / part)
    result = subprocess.run(["patch", "-p1", "-s", "-d", str(folder), "-i", str(patch)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("patch", [MOVES_THE_MODEL, LEAVES_THE_MODEL], ids=lambda path: path.stem)
def test_fault_is_marked_and_applies(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "-s", "--dry-run", "-d", str(ROOT), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_count_fault_moves_the_model_out_of_the_window(tmp_path):
    low, high = window("function_tt")
    assert low <= model_figure(ROOT, "gain_2k_db") <= high
    copy = patched_copy(MOVES_THE_MODEL, tmp_path)
    assert model_figure(copy, "gain_2k_db") > high + 0.1
    _, step_high = window("gain_step")
    assert model_figure(copy, "gain_step_db") > step_high + 0.5


def test_wiring_fault_leaves_the_model(tmp_path):
    copy = patched_copy(LEAVES_THE_MODEL, tmp_path)
    for name in ("gain_2k_db", "gain_step_db"):
        assert model_figure(copy, name) == pytest.approx(model_figure(ROOT, name), abs=1e-9)


def test_garbled_patch_fails(tmp_path):
    garbled = tmp_path / "garbled.patch"
    garbled.write_text(MOVES_THE_MODEL.read_text().replace("xc2n_49 vgp V1N", "xc2n_49 vgp V9N"))
    with pytest.raises(AssertionError):
        patched_copy(garbled, tmp_path / "copy")
