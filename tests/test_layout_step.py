import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import step_post  # noqa: E402

PERIOD = step_post.PERIOD
VCM = 0.6
DRIVE = 0.3
TRUE = {"cin": 9 / 49, "c1": 9 / 49, "cqa": 2 / 49, "cqb": 10 / 49, "c3": 9 / 49}
COLUMNS = ["time", "v(inp_source)", "v(inn_source)", "v(fbp_source)", "v(fbn_source)", "v(lpp_source)",
           "v(lpn_source)", "v(v1p)", "v(v1n)", "v(v2p)", "v(v2n)"]


def waveforms(ratios=TRUE, c1_sign=-1, start=5e-3, injection=2e-4, clocks=step_post.CLOCKS):
    """Sampled integrators as a discrete model, held between clock edges as the circuit holds them."""
    time = np.arange(0, clocks * PERIOD, PERIOD / 40)
    t = time / PERIOD

    def window(k, offset):
        return ((t >= k + offset) & (t < k + 1 + offset)).astype(float)

    inp = DRIVE * window(step_post.CIN_CLOCK, -0.25)
    fb = DRIVE * (window(step_post.C1_CLOCK, -0.25) + window(step_post.CQA_CLOCK, -0.25))
    lp = DRIVE * window(step_post.C3_CLOCK, 0.25)

    x = np.zeros(clocks + 1)
    y = np.zeros(clocks + 1)
    x[0], y[0] = start, -start
    for n in range(clocks):
        damping = ratios["cqa"] + (ratios["cqb"] if n < step_post.TEST_CLOCK else 0.0)
        x[n + 1] = x[n] * (1 - damping) + injection
        x[n + 1] += ratios["cin"] * DRIVE * (n == step_post.CIN_CLOCK)
        x[n + 1] += c1_sign * ratios["c1"] * DRIVE * (n in (step_post.C1_CLOCK, step_post.CQA_CLOCK))
        y[n + 1] = y[n] + injection + ratios["c3"] * DRIVE * (n == step_post.C3_CLOCK)
    v1 = x[np.floor(t).astype(int)]
    v2 = y[np.clip(np.floor(t - 0.5).astype(int), 0, clocks)]
    return [time, VCM + inp / 2, VCM - inp / 2, VCM + fb / 2, VCM - fb / 2, VCM + lp / 2, VCM - lp / 2,
            VCM + v1 / 2, VCM - v1 / 2, VCM + v2 / 2, VCM - v2 / 2]


def write(tmp_path, columns, names=COLUMNS):
    path = tmp_path / "step.txt"
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")
    return path


def errors(lines):
    return [float(line.split("=")[1]) for line in lines if line.startswith("ratio_error_pct")]


def test_known_ratios_read_back_exactly(tmp_path):
    lines = step_post.figures(write(tmp_path, waveforms()), TRUE)
    values = errors(lines)
    assert len(values) == 5
    assert max(abs(value) for value in values) < 1e-3


def test_each_branch_error_is_its_own(tmp_path):
    drawn = dict(TRUE, cqa=TRUE["cqa"] * 1.02, c3=TRUE["c3"] / 1.01)
    values = errors(step_post.figures(write(tmp_path, waveforms()), drawn))
    assert values[0] == pytest.approx(0, abs=1e-3)
    assert values[2] == pytest.approx(100 * (1 / 1.02 - 1), abs=1e-3)
    assert values[4] == pytest.approx(1.0, abs=1e-3)


def test_a_branch_of_twice_the_units_reads_100_percent(tmp_path):
    doubled = dict(TRUE, c1=2 * TRUE["c1"])
    values = errors(step_post.figures(write(tmp_path, waveforms(doubled)), TRUE))
    assert values[1] == pytest.approx(100, abs=1e-2)
    assert values[0] == pytest.approx(0, abs=1e-3)


def test_an_uncrossed_feedback_branch_reads_minus_200_percent(tmp_path):
    values = errors(step_post.figures(write(tmp_path, waveforms(c1_sign=+1)), TRUE))
    assert values[1] == pytest.approx(-200, abs=1e-2)


@pytest.mark.parametrize("wrong,right", [("cqa", "cqb"), ("cqb", "cqa")])
def test_damping_halves_are_told_apart(tmp_path, wrong, right):
    moved = dict(TRUE, **{wrong: TRUE[wrong] * 1.5})
    values = dict(zip(("cin", "c1", "cqa", "cqb", "c3"), errors(step_post.figures(write(tmp_path, waveforms(moved)), TRUE))))
    assert values[wrong] == pytest.approx(50, abs=1e-2)
    assert values[right] == pytest.approx(0, abs=1e-2)


def test_a_drive_that_never_comes_fails(tmp_path):
    columns = waveforms()
    columns[1] = np.full_like(columns[0], VCM)
    columns[2] = np.full_like(columns[0], VCM)
    with pytest.raises(step_post.StepError):
        step_post.figures(write(tmp_path, columns), TRUE)


def test_a_short_run_fails(tmp_path):
    columns = [column[: len(column) // 2] for column in waveforms()]
    with pytest.raises(step_post.StepError):
        step_post.figures(write(tmp_path, columns), TRUE)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ValueError):
        step_post.figures(tmp_path / "step.txt", TRUE)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("time v(v1p)\n0 nan-ish\n")
    with pytest.raises(ValueError):
        step_post.figures(path, TRUE)


def test_a_missing_column_fails(tmp_path):
    columns = waveforms()
    with pytest.raises(ValueError):
        step_post.figures(write(tmp_path, columns[:-1], COLUMNS[:-1]), TRUE)


def test_drawn_ratios_follow_the_circuit():
    drawn = step_post.drawn()
    assert set(drawn) == set(TRUE)
    assert all(0 < value < 1 for value in drawn.values())
