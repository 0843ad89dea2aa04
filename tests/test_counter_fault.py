import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "counter_first_stage.patch"


def counter_copy(folder):
    for part in ("rtl", "tests/rtl", "model", "circuit"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


def run_bench(folder):
    result = subprocess.run(["sh", "tests/rtl/run_period_counter.sh"], cwd=folder, capture_output=True, text=True)
    figures = [line for line in result.stdout.splitlines() if line.startswith("failures = ")]
    assert figures, result.stdout + result.stderr
    return result.returncode, int(figures[-1].split(" = ")[1]), result.stdout


def test_fault_is_marked_and_applies():
    assert PATCH.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "-s", "--dry-run", "-d", str(ROOT), "-i", str(PATCH)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_clean_copy_passes(tmp_path):
    code, failures, _ = run_bench(counter_copy(tmp_path))
    assert (code, failures) == (0, 0)


def test_fault_fails_the_bench_on_latency(tmp_path):
    folder = counter_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-d", str(folder), "-i", str(PATCH)], check=True)
    code, failures, output = run_bench(folder)
    assert code != 0
    assert failures == 1
    assert "FAIL two-flop synchroniser" in output


def test_garbled_patch_fails(tmp_path):
    garbled = tmp_path / "garbled.patch"
    garbled.write_text(PATCH.read_text().replace("sync_low[2] & ~sync_low[1]", "sync_low[3] & ~sync_low[2]"))
    result = subprocess.run(["patch", "-p1", "-s", "--dry-run", "-d", str(ROOT), "-i", str(garbled)],
                            capture_output=True, text=True)
    assert result.returncode != 0
