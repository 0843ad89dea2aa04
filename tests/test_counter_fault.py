import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "counter_first_stage.patch"


def test_fault_is_marked_and_applies():
    assert PATCH.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "-s", "--dry-run", "-d", str(ROOT), "-i", str(PATCH)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
