import subprocess
import sys
from pathlib import Path

import pytest

from flow.flow_figures import ReportError, corner_slacks, drc_markers, figures

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "flow_figures.py"

# Two markers as the detailed router writes them
MARKERS = """violation type: Short
\tsrcs: net:code[0] net:net3
\tbbox = (28.2900, 49.7400) - (28.4550, 52.3200) on Layer Metal1
violation type: Min Area
\tsrcs: net:net4
\tbbox = (70.8750, 23.3750) - (71.0850, 23.6650) on Layer Metal1
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def timing(folder, name, setup, hold):
    return write(folder, name, f"worst slack max {setup}\nworst slack min {hold}\n")


@pytest.fixture
def clean(tmp_path):
    return write(tmp_path, "drc.rpt", ""), write(tmp_path, "layout.rpt", "antenna_violations 0\n")


# KNOWN REPORTS
def test_corner_slacks_keep_setup_and_hold_apart(tmp_path):
    report = timing(tmp_path, "slow.rpt", "6247.6885", "-0.3970")
    assert corner_slacks(report) == (6247.6885, -0.3970)


def test_markers_are_counted(tmp_path):
    assert drc_markers(write(tmp_path, "drc.rpt", MARKERS)) == 2


def test_violations_add_markers_and_antennas(tmp_path):
    slow = timing(tmp_path, "slow.rpt", "5.0", "1.0")
    drc = write(tmp_path, "drc.rpt", MARKERS)
    layout = write(tmp_path, "layout.rpt", "antenna_violations 3\n")
    assert figures([slow], drc, layout)["violations"] == 5


# WORST OF TWO CORNERS
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_corner_is_picked_in_either_order(tmp_path, clean, order):
    slow = timing(tmp_path, "slow.rpt", "2.5", "0.40")
    fast = timing(tmp_path, "fast.rpt", "4.0", "-0.15")
    reports = [slow, fast]
    result = figures([reports[index] for index in order], *clean)
    assert result["setup_slack_ns"] == 2.5
    assert result["hold_slack_ns"] == -0.15
    assert result["violations"] == 0


# MISSING OR GARBLED REPORTS
def test_missing_timing_report_fails(tmp_path, clean):
    slow = timing(tmp_path, "slow.rpt", "2.5", "0.4")
    with pytest.raises(ReportError):
        figures([slow, tmp_path / "fast.rpt"], *clean)


@pytest.mark.parametrize("text", [
    "worst slack max 2.5\n",
    "worst slack max 2.5\nworst slack min abc\n",
    "worst slack max INF\nworst slack min 0.4\n",
    "worst slack max 2.5\nworst slack min 0.4\nworst slack min 0.1\n",
    "Warning: There is 1 unconstrained endpoint.\nworst slack max 2.5\nworst slack min 0.4\n",
])
def test_garbled_timing_report_fails(tmp_path, text):
    with pytest.raises(ReportError):
        corner_slacks(write(tmp_path, "slow.rpt", text))


def test_garbled_marker_file_fails(tmp_path):
    with pytest.raises(ReportError):
        drc_markers(write(tmp_path, "drc.rpt", "violation type: Short\n"))
    with pytest.raises(ReportError):
        drc_markers(write(tmp_path, "drc.rpt", "Segmentation fault\n"))


def test_missing_layout_reports_fail(tmp_path, clean):
    slow = timing(tmp_path, "slow.rpt", "2.5", "0.4")
    drc, layout = clean
    with pytest.raises(ReportError):
        figures([slow], tmp_path / "none.rpt", layout)
    with pytest.raises(ReportError):
        figures([slow], drc, write(tmp_path, "empty.rpt", ""))


# COMMAND LINE
def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_command_prints_figures(tmp_path, clean):
    slow = timing(tmp_path, "slow.rpt", "6247.6885", "0.3970")
    fast = timing(tmp_path, "fast.rpt", "6248.9087", "0.1378")
    drc, layout = clean
    result = run("--timing", slow, fast, "--drc", drc, "--layout", layout)
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 6247.6885",
        "hold_slack_ns = 0.1378",
        "violations = 0",
    ]


def test_command_fails_without_figures(tmp_path, clean):
    slow = timing(tmp_path, "slow.rpt", "2.5", "0.4")
    drc, layout = clean
    result = run("--timing", slow, tmp_path / "fast.rpt", "--drc", drc, "--layout", layout)
    assert result.returncode != 0
    assert "=" not in result.stdout
