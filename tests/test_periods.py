import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.periods import counter_parameter, measure
from measure.wrdata import WaveformError, read
from model.design import HOLD_CLOCKS, TEST_PHASE

ROOT = Path(__file__).resolve().parent.parent
FS = 128e3
T = 1 / FS
VDD = 1.2
EDGE = 10e-9
SKIP = 2
PERIODS = 8

# Distinct first periods, so that counting from the wrong edge shows
INTERVALS = [21, 45, 33, 33, 32, 33, 33, 32, 33, 34, 40, 33]
HIGH = [9, 30, 16, 12, 20, 16, 10, 16, 25, 16, 28, 16]
COUNTED = sum(INTERVALS[SKIP:SKIP + PERIODS])


def waveform(path, code=COUNTED, done_after=3, intervals=INTERVALS, high=HIGH, done=True, scale=1.0):
    start = 3.5 * T + 300e-9
    rises = start + T * np.concatenate([[0], np.cumsum(intervals)[:-1]])
    cmp_points = [(0.0, 0.0)]
    for rise, width in zip(rises, high):
        fall = rise + width * T
        cmp_points += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    end = rises[-1] + intervals[-1] * T
    done_time = rises[SKIP + PERIODS] + done_after * T if done else end / 2

    # store clock: a 10 ns pulse 5 ns ahead of each possible cmp change
    stores = (np.arange(int(end / T)) + 0.5) * T + 295e-9
    store_points = [(0.0, 0.0)] + [(t, level) for store in stores
                                   for t, level in ((store, 0.0), (store + 1e-9, VDD), (store + 11e-9, VDD), (store + 12e-9, 0.0))]

    breaks = np.array([point[0] for point in cmp_points + store_points] + [done_time, done_time + EDGE])
    time = np.union1d(np.arange(0, end, 1e-6), breaks)
    cmp = np.interp(time, *zip(*cmp_points)) * scale
    done_level = np.interp(time, [0, done_time, done_time + EDGE, end], [0, 0, VDD, VDD]) if done else 0 * time
    columns = {"time": time, "v(cmp)": cmp, "v(xdut.cks)": np.interp(time, *zip(*store_points))}
    for bit in range(10):
        columns[f"v(code{bit})"] = done_level * ((code >> bit) & 1)
    columns["v(done)"] = done_level

    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.12e")
    return path


def result_of(path):
    return measure(read(path), FS, SKIP, PERIODS)


def test_skip_count_comes_from_the_rtl():
    assert counter_parameter("SKIP_PERIODS") == SKIP
    assert counter_parameter("PERIODS") == PERIODS


def test_known_answer(tmp_path):
    result = result_of(waveform(tmp_path / "wave.txt"))
    assert list(np.round(result.periods_clocks, 6)) == INTERVALS[SKIP:SKIP + PERIODS]
    assert result.freq_hz == pytest.approx(PERIODS * FS / COUNTED, rel=1e-6)
    assert result.code == COUNTED
    assert result.code_error == pytest.approx(0.0, abs=1e-6)
    assert result.stray_edges == 0


def test_factor_two_period(tmp_path):
    doubled = [2 * interval for interval in INTERVALS]
    result = result_of(waveform(tmp_path / "wave.txt", code=2 * COUNTED, intervals=doubled))
    assert result.freq_hz == pytest.approx(PERIODS * FS / (2 * COUNTED), rel=1e-6)
    assert result.code_error == pytest.approx(0.0, abs=1e-6)


def test_code_off_by_one_and_by_half(tmp_path):
    assert result_of(waveform(tmp_path / "a.txt", code=COUNTED + 1)).code_error == pytest.approx(1.0, abs=1e-6)
    assert result_of(waveform(tmp_path / "b.txt", code=COUNTED // 2)).code_error == pytest.approx(
        COUNTED // 2 - COUNTED, abs=1e-6)


def test_rising_edges_not_falling(tmp_path):
    # The falling edges of this waveform are spaced differently, so the result would move with them.
    result = result_of(waveform(tmp_path / "wave.txt"))
    falls = [interval + later - width for interval, width, later in zip(INTERVALS[SKIP:], HIGH[SKIP:], HIGH[SKIP + 1:])]
    assert sum(falls[:PERIODS]) != COUNTED
    assert result.periods_clocks.sum() == pytest.approx(COUNTED, abs=1e-6)


def test_swapped_edge_order_fails(tmp_path):
    path = waveform(tmp_path / "wave.txt")
    lines = path.read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        result_of(path)


def test_done_after_the_wrong_edge_fails(tmp_path):
    with pytest.raises(WaveformError, match="clocks after the last counted edge"):
        result_of(waveform(tmp_path / "late.txt", done_after=33 + 3))
    with pytest.raises(WaveformError, match="clocks after the last counted edge"):
        result_of(waveform(tmp_path / "early.txt", done_after=-30))


def test_no_done_fails(tmp_path):
    with pytest.raises(WaveformError, match="done never rises"):
        result_of(waveform(tmp_path / "wave.txt", done=False))


def test_too_few_edges_fails(tmp_path):
    with pytest.raises(WaveformError, match="rising edges"):
        result_of(waveform(tmp_path / "wave.txt", intervals=INTERVALS[:9], high=HIGH[:9], done=False))


def run_script(path):
    return subprocess.run([sys.executable, "measure/periods.py", str(path)], cwd=ROOT, capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "none.txt")
    assert result.returncode != 0
    assert "freq_error_pct" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = waveform(tmp_path / "wave.txt")
    text = path.read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    result = run_script(path)
    assert result.returncode != 0
    assert "freq_error_pct" not in result.stdout


def test_script_prints_the_figures(tmp_path):
    result = run_script(waveform(tmp_path / "wave.txt"))
    if not (ROOT / "circuit" / "int_bp.sp").is_file():
        assert result.returncode != 0
        return
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)
    assert float(values["code_error"]) == pytest.approx(0.0, abs=1e-6)
    design = float(values["f_design_hz"])
    assert float(values["freq_error_pct"]) == pytest.approx(100 * (PERIODS * FS / COUNTED - design) / design, abs=1e-3)


def test_glitch_inside_a_decision_window_is_not_an_edge(tmp_path):
    path = waveform(tmp_path / "clean.txt")
    columns = read(path)
    time, cmp = columns["time"], columns["v(cmp)"].copy()
    # A 2 ns pulse 20 ns after a clock's half period, while cmp holds low, as the latch can give.
    low = np.flatnonzero(cmp < 0.1)
    glitch_at = time[low[len(low) // 2]]
    glitch_at = (np.floor(glitch_at * FS) + 0.5) * T + 20e-9
    extra = np.array([glitch_at - 1e-9, glitch_at, glitch_at + 2e-9, glitch_at + 3e-9])
    merged = np.union1d(time, extra)
    glitched = np.interp(merged, time, cmp)
    glitched[(merged >= glitch_at) & (merged <= glitch_at + 2e-9)] = VDD
    columns = {"time": merged, "v(cmp)": glitched}
    columns |= {name: np.interp(merged, time, value) for name, value in read(path).items() if name not in columns}
    glitch_path = tmp_path / "glitch.txt"
    names = list(columns)
    with open(glitch_path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.12e")
    assert result_of(glitch_path).code_error == result_of(path).code_error == 0


def test_a_repeated_timepoint_is_read_once(tmp_path):
    path = waveform(tmp_path / "wave.txt")
    lines = path.read_text().splitlines()
    lines.insert(500, lines[500])
    path.write_text("\n".join(lines) + "\n")
    result = result_of(path)
    assert result.code_error == pytest.approx(0.0, abs=1e-6)
    assert list(np.round(result.periods_clocks, 6)) == INTERVALS[SKIP:SKIP + PERIODS]


def test_design_frequency_takes_the_counter_hold_of_the_bench():
    assert HOLD_CLOCKS == counter_parameter("HOLD_CLOCKS")
    assert TEST_PHASE == 1
