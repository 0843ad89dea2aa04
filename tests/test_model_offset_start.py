import numpy as np
import pytest

from model.capacitors import INT_BP, INT_LP, read_capacitors
from model.design import HOLD_CLOCKS, VREF_V
from model.testloop import LoopState, held_decisions, simulate

CAPS = read_capacitors(INT_BP, INT_LP)


def oscillates_from_rest(offset, held):
    run = simulate(CAPS, VREF_V, offset, 2000, LoopState(0.0, 0.0, held))
    return len(run.rising_edges()) > 20 and abs(run.v1[-200:]).max() > 0.1


@pytest.mark.parametrize("offset", [-0.010, 0.010])
@pytest.mark.parametrize("held", [False, True])
def test_start_from_rest_within_the_offset_budget(offset, held):
    assert oscillates_from_rest(offset, held)


@pytest.mark.parametrize("offset", [-0.025, 0.025])
def test_no_start_from_rest_beyond_twenty_millivolts(offset):
    assert not oscillates_from_rest(offset, False)
    assert not oscillates_from_rest(offset, True)


@pytest.mark.parametrize("offset", [x / 2000 for x in range(-6, 7)])
@pytest.mark.parametrize("held", [False, True])
@pytest.mark.parametrize("phase", [1, 2])
def test_start_hold_removes_the_chatter(offset, held, phase):
    hold = held_decisions(HOLD_CLOCKS, phase)
    run = simulate(CAPS, VREF_V, offset, 1500, LoopState(0.0, 0.0, held), hold=hold)
    periods = np.diff(run.rising_edges())
    assert periods.size > 20 and set(periods[2:]) == {35}


def test_without_the_hold_a_threshold_near_zero_chatters():
    run = simulate(CAPS, VREF_V, 0.0, 1500, LoopState(0.0, 0.0, True))
    assert set(np.diff(run.rising_edges())[-5:]) == {2}
