import numpy as np
import pytest

from measure.decisions import crossings, decision_margin, main, measure, stray_edges
from measure.wrdata import WaveformError

US = 1e-6
NS = 1e-9
STORES = np.array([1.0, 2.0, 3.0]) * US


def test_one_edge_a_window_is_clean():
    edges = STORES + 5 * NS
    assert stray_edges(edges, STORES) == 0


def test_glitch_and_edge_outside_a_window_both_count():
    edges = np.array([1 * US + 5 * NS, 2 * US + 10 * NS, 2 * US + 15 * NS, 2.5 * US])
    assert stray_edges(edges, STORES) == 2
    assert stray_edges(edges[::-1], STORES) == 2


def test_window_opens_just_before_the_store_clock():
    assert stray_edges(np.array([2 * US - 3 * NS]), STORES) == 0
    assert stray_edges(np.array([2 * US - 10 * NS]), STORES) == 1
    assert stray_edges(np.array([2 * US + 25 * NS]), STORES) == 1


def test_edge_before_the_first_store_is_stray():
    assert stray_edges(np.array([0.5 * US]), STORES) == 1


def test_no_store_clock_fails():
    with pytest.raises(WaveformError):
        stray_edges(np.array([1 * US]), np.array([]))


def test_crossings_keep_the_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert list(crossings(time, value, 0.5)) == [0.5]
    assert list(crossings(time, value, 0.5, rising=False)) == [2.5]


def test_missing_column_fails():
    with pytest.raises(WaveformError):
        measure({"time": np.array([0.0, 1.0]), "v(vdd)": np.array([1.2, 1.2])})


# SYNTHETIC DECISION BENCH
# Clocks of 1 us: the latch clock from 100 to 130 ns, the store clock from 110 to 120 ns, the next integration
# at 500 ns, edges of 0.2 ns. Each decision raises SETA (input above zero) some margin before the store clock.
CLOCK = 1 * US
VDD = 1.2
EDGE = 0.2 * NS


def pulse(time, rise, fall):
    up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
    down = np.clip((time - fall) / EDGE + 0.5, 0, 1)
    return VDD * (up - down)


def bench(margins, volts=5e-3, store_at=110 * NS):
    time = np.arange(0, (len(margins) + 1) * CLOCK, 0.05 * NS)
    columns = {name: np.zeros_like(time) for name in ("v(ckc)", "v(cks)", "v(p2e)", "v(xcmp.seta)",
                                                      "v(xcmp.setb)", "v(hold)", "v(inn)")}
    columns["v(inp)"] = np.full_like(time, volts)
    for index, margin in enumerate(margins):
        start = (index + 0.5) * CLOCK
        store = start + store_at
        columns["v(ckc)"] += pulse(time, start + 100 * NS, start + 130 * NS)
        columns["v(cks)"] += pulse(time, store, start + 120 * NS)
        columns["v(p2e)"] += pulse(time, start + 500 * NS, start + 900 * NS)
        columns["v(xcmp.seta)"] += pulse(time, store - margin, start + 131 * NS)
    columns["v(cmp)"] = pulse(time, 0.5 * CLOCK + 112 * NS, np.inf)
    columns["time"] = time
    columns["v(vdd)"] = np.full_like(time, VDD)
    return columns


def test_decision_margin_known_answer():
    figures = measure(bench([4 * NS] * 3))
    assert figures["decide_margin_ns"] == pytest.approx(4.0, abs=0.02)
    assert figures["store_margin_ns"] == pytest.approx(10.0, abs=0.02)
    assert figures["wrong_decisions"] == 0


def test_decision_margin_takes_the_worst_in_either_order():
    for margins in ([6, 3, 5], [3, 6, 5], [5, 6, 3]):
        figures = measure(bench([margin * NS for margin in margins]))
        assert figures["decide_margin_ns"] == pytest.approx(3.0, abs=0.02)


def test_decision_after_the_store_clock_is_negative():
    figures = measure(bench([4 * NS, -2 * NS, 4 * NS]))
    assert figures["decide_margin_ns"] == pytest.approx(-2.0, abs=0.02)


def test_decision_margin_counts_from_the_rise_of_the_store_clock():
    store = 110 * NS
    decisions = np.array([store - 15 * NS, store - 8 * NS, store - 3 * NS, store + 25 * NS])
    assert decision_margin(store, 100 * NS, 130 * NS, decisions) == pytest.approx(3 * NS)
    assert decision_margin(store, 100 * NS, 130 * NS, decisions[:2]) == pytest.approx(8 * NS)


def test_undecided_latch_fails():
    with pytest.raises(WaveformError):
        decision_margin(110 * NS, 100 * NS, 130 * NS, np.array([90 * NS, 140 * NS]))
    columns = bench([4 * NS] * 3)
    columns["v(xcmp.seta)"][:] = 0
    with pytest.raises(WaveformError):
        measure(columns)


def test_small_inputs_are_not_judged():
    with pytest.raises(WaveformError):
        measure(bench([4 * NS] * 3, volts=0.2e-3))


def test_missing_set_column_fails():
    columns = bench([4 * NS] * 3)
    del columns["v(xcmp.setb)"]
    with pytest.raises(WaveformError):
        measure(columns)


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "decision.txt"
    path.write_text("time v(vdd)\n0 1.2\n1e-9 garbled\n")
    assert main([str(path)]) != 0
    assert main([str(tmp_path / "absent.txt")]) != 0
    assert "decide_margin_ns" not in capsys.readouterr().out
