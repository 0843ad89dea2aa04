import numpy as np
import pytest

from measure.decisions import crossings, measure, stray_edges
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
