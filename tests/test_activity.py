import numpy as np
import pytest

from measure import activity


def record(path, period, amplitude, end=1.5e-3, stop=None):
    time = np.arange(0, end, 0.5e-6)
    phase = np.sin(2 * np.pi * time / period)
    if stop is not None:
        phase = np.where(time < stop, phase, 0.0)
    cmp = np.where(phase > 0, 1.2, 0.0)
    v1 = amplitude * phase
    columns = {"v(cmp)": cmp, "v(xdut.v1p)": 0.6 + v1 / 2, "v(xdut.v1n)": 0.6 - v1 / 2}
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(["time", *columns]) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows))


def test_running_loop_counts_edges_and_swing(tmp_path):
    path = tmp_path / "rest.txt"
    record(path, 1 / 3657.0, 0.17)
    figures = activity.activity(activity.wrdata.read(path), 0.7e-3)
    assert figures["late_edges"] in (2, 3)
    assert figures["v1_swing_mv"] == pytest.approx(170, rel=0.01)

    record(path, 0.5 / 3657.0, 0.085)
    doubled = activity.activity(activity.wrdata.read(path), 0.7e-3)
    assert doubled["late_edges"] in (5, 6)
    assert doubled["v1_swing_mv"] == pytest.approx(85, rel=0.01)


def test_loop_that_stops_has_no_late_edges(tmp_path):
    path = tmp_path / "rest.txt"
    record(path, 1 / 3657.0, 0.17, stop=0.5e-3)
    figures = activity.activity(activity.wrdata.read(path), 0.7e-3)
    assert figures["late_edges"] == 0
    assert figures["v1_swing_mv"] < 1


def test_short_missing_or_garbled_record_fails(tmp_path):
    path = tmp_path / "rest.txt"
    record(path, 1 / 3657.0, 0.17, end=0.5e-3)
    assert activity.main([str(path)]) == 1
    assert activity.main([str(tmp_path / "absent.txt")]) == 1
    path.write_text("time v(cmp)\n0 zero\n")
    assert activity.main([str(path)]) == 1
