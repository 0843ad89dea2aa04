import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))
import comparator_offset  # noqa: E402
import run_block  # noqa: E402


# FIGURE PARSING

def test_figures_reads_every_named_number():
    log = "Circuit: deck\nnonoverlap_ns = 44.8\n  path_rc_us = 5.1e-02\nNo. of Data Rows : 12\n"
    assert run_block.figures(log) == {"nonoverlap_ns": 44.8, "path_rc_us": 0.051}


def test_figures_keeps_the_sign():
    assert run_block.figures("offset_mv = -1.25\n")["offset_mv"] == -1.25


def test_figures_rejects_an_ngspice_error():
    with pytest.raises(run_block.RunError):
        run_block.figures("offset_mv = 0.4\nError: no such vector flip\n")


def test_figures_rejects_a_failed_measure():
    with pytest.raises(run_block.RunError):
        run_block.figures("meas tran flip failed!\noffset_mv = 0.4\n")


def test_figures_rejects_a_log_without_figures():
    with pytest.raises(run_block.RunError):
        run_block.figures("Circuit: deck\nNo. of Data Rows : 12\n")


# DECK ASSEMBLY

def test_header_follows_the_corner():
    slow = run_block.header("ss_cold")
    fast = run_block.header("ff_hot")
    assert "mos_ss\n" in slow and ".temp -40" in slow and ".param vdd=1.08" in slow and "res_wcs" in slow
    assert "mos_ff\n" in fast and ".temp 85" in fast and ".param vdd=1.32" in fast and "cap_bcs" in fast


def test_header_selects_mismatch_and_seed():
    text = run_block.header("tt", mismatch=True, seed=7)
    assert "mos_tt_mismatch" in text and ".option seed=7" in text
    assert "seed" not in run_block.header("tt")


def test_header_rejects_an_unknown_corner():
    with pytest.raises(run_block.RunError):
        run_block.header("sf_cold")


def test_assemble_puts_the_header_after_the_title(tmp_path):
    deck = "Switch bench\n.include circuit/tgate.sp\n.end\n"
    lines = run_block.assemble(deck, "tt", root=tmp_path).splitlines()
    assert lines[0] == "Switch bench"
    assert lines[1].startswith(".lib ") and "mos_tt" in lines[1]
    assert f".include {tmp_path.resolve() / 'circuit/tgate.sp'}" in lines


def test_assemble_keeps_absolute_includes(tmp_path):
    text = run_block.assemble("Bench\n.include /opt/x.sp\n", "tt", root=tmp_path)
    assert ".include /opt/x.sp" in text


def test_assemble_rejects_a_deck_without_title():
    with pytest.raises(run_block.RunError):
        run_block.assemble(".include circuit/tgate.sp\n.end\n", "tt")


def test_run_rejects_a_missing_deck(tmp_path):
    with pytest.raises(run_block.RunError):
        run_block.run(tmp_path / "absent.sp", "tt", tmp_path)


# OFFSET SPREAD

def test_spread_known_answer():
    mean, sigma, bound = comparator_offset.spread([1.0, -1.0, 1.0, -1.0])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(math.sqrt(4 / 3))
    assert bound == pytest.approx(3 * math.sqrt(4 / 3))


def test_spread_bound_uses_the_size_of_the_mean():
    positive = comparator_offset.spread([2.0, 4.0])
    negative = comparator_offset.spread([-4.0, -2.0])
    assert positive[0] == pytest.approx(3.0) and negative[0] == pytest.approx(-3.0)
    assert positive[1] == pytest.approx(math.sqrt(2)) == pytest.approx(negative[1])
    assert positive[2] == pytest.approx(3 + 3 * math.sqrt(2)) == pytest.approx(negative[2])


@pytest.mark.parametrize("values", [[], [1.0], [float("nan"), 1.0], ["garbled", 1.0]])
def test_spread_rejects_bad_input(values):
    with pytest.raises(ValueError):
        comparator_offset.spread(values)


def test_offset_run_fails_when_a_sample_fails(monkeypatch, capsys):
    def broken(seed, corner, folder):
        raise comparator_offset.run_block.RunError("ngspice exited with 1")

    monkeypatch.setattr(comparator_offset, "sample", broken)
    assert comparator_offset.main(["--samples", "3"]) == 1
    assert "offset_sigma_mv" not in capsys.readouterr().out


def test_offset_run_prints_the_spread(monkeypatch, capsys):
    monkeypatch.setattr(comparator_offset, "sample", lambda seed, corner, folder: float(seed))
    assert comparator_offset.main(["--samples", "3"]) == 0
    output = capsys.readouterr().out
    assert "offset_mean_mv = 2" in output and "offset_sigma_mv = 1" in output
