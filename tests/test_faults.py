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


def gain_step_window():
    limits = tomllib.loads((ROOT / "signoff" / "biquad.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "gain_step")
    return row["min"], row["max"]


def model_gain_step(folder):
    result = subprocess.run([sys.executable, "-m", "model", "--int-bp", str(folder / "circuit" / "int_bp.sp"),
                             "--int-lp", str(folder / "circuit" / "int_lp.sp")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)
    return float(values["gain_step_db"])


def patched_copy(patch, folder):
    shutil.copytree(ROOT / "circuit", folder / "circuit")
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
    low, high = gain_step_window()
    assert low <= model_gain_step(ROOT) <= high
    moved = model_gain_step(patched_copy(MOVES_THE_MODEL, tmp_path))
    assert not low <= moved <= high
    assert moved > high + 0.5


def test_wiring_fault_leaves_the_model(tmp_path):
    assert model_gain_step(patched_copy(LEAVES_THE_MODEL, tmp_path)) == pytest.approx(model_gain_step(ROOT), abs=1e-9)


def test_garbled_patch_fails(tmp_path):
    garbled = tmp_path / "garbled.patch"
    garbled.write_text(MOVES_THE_MODEL.read_text().replace("xc2n_49 vgp V1N", "xc2n_49 vgp V9N"))
    with pytest.raises(AssertionError):
        patched_copy(garbled, tmp_path / "copy")
