import pytest

from measure.rusage import RusageError, main, per_clock, totals

LOG = """No. of Data Rows : 17962
Total elapsed time (seconds) = 361.634
Total iterations = 84594
Transient iterations = 84027
Circuit Equations = 1924
Transient timepoints = 22643
Accepted timepoints = 17962
Rejected timepoints = 4680
Total analysis time (seconds) = 359.76
Matrix load time = 308.619
Transient analysis time = 357.301
Transient load time = 306.401
Transient iterations for the last time point = 0
"""


def test_known_answer():
    figures = per_clock(LOG, 40)
    assert figures["iterations_per_clock"] == pytest.approx(84027 / 40)
    assert figures["accepted_per_clock"] == pytest.approx(17962 / 40)
    assert figures["rejected_per_clock"] == pytest.approx(4680 / 40)
    assert figures["cpu_s_per_clock"] == pytest.approx(357.301 / 40)


def test_totals_take_the_transient_lines():
    values = totals(LOG)
    assert values["iterations_per_clock"] == 84027
    assert values["cpu_s_per_clock"] == 357.301


@pytest.mark.parametrize("label", ["Transient iterations", "Accepted timepoints", "Rejected timepoints",
                                   "Transient analysis time"])
def test_missing_line_fails(label):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(label + " ="))
    with pytest.raises(RusageError, match=label):
        totals(text)


def test_garbled_line_fails():
    with pytest.raises(RusageError, match="unparsed"):
        totals(LOG.replace("Accepted timepoints = 17962", "Accepted timepoints = 17x962"))


def test_repeated_line_fails():
    with pytest.raises(RusageError, match="2 lines"):
        totals(LOG + "Rejected timepoints = 12\n")


def test_stopped_run_fails():
    text = 'doAnalyses: TRAN:  Timestep too small; time = 3.13178e-05, timestep = 2.5e-19\n' + LOG
    with pytest.raises(RusageError, match="stopped"):
        totals(text)


def test_swapped_counts_fail():
    text = LOG.replace("Transient iterations = 84027", "Transient iterations = 1000")
    with pytest.raises(RusageError, match="fewer iterations"):
        totals(text)


def test_no_clocks_fail():
    with pytest.raises(RusageError):
        per_clock(LOG, 0)


def test_main_prints_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert main([str(log), "--clocks", "20"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "iterations_per_clock = 4201.35" in out
    assert "cpu_s_per_clock = 17.8651" in out


def test_main_fails_on_missing_log(tmp_path, capsys):
    assert main([str(tmp_path / "run.log"), "--clocks", "40"]) == 1
    assert "no such log" in capsys.readouterr().err


def test_main_fails_on_empty_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("")
    assert main([str(log), "--clocks", "40"]) == 1
