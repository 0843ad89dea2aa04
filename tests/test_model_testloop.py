import math
from pathlib import Path

import numpy as np
import pytest

from measure.periods import counter_parameter
from model.biquad import Biquad
from model.capacitors import read_capacitors
from model import testloop
from model.testloop import LoopState, held_decisions, limit_cycle, settling_periods, simulate, worst_settling

CASES = Path(__file__).parent / "cases"
FS = 128e3
VREF = 0.030
REST = LoopState(0.0, 0.0, False)
DRAWN = {name: units * 1e-15 for name, units in
         (("cin", 9), ("c1", 9), ("c2", 49), ("cqa", 2), ("cqb", 10), ("c3", 9), ("c4", 49))}


@pytest.fixture
def caps():
    return read_capacitors(CASES / "capacitors_int_bp.sp", CASES / "capacitors_int_lp.sp")


@pytest.fixture
def cycle(caps):
    return limit_cycle(caps, VREF)


def test_limit_cycle_of_the_drawn_ratios(cycle):
    assert cycle.pattern == [33, 33, 32]
    assert cycle.mean_period == pytest.approx(98 / 3)
    assert cycle.codes == [261, 262]
    assert cycle.expected_code == 261
    assert cycle.frequency(FS) == pytest.approx(3918.37, abs=0.01)


def test_describing_function_estimates(caps, cycle):
    test_f0 = Biquad.from_capacitors(caps, FS, test=True).f0()
    assert cycle.frequency(FS) == pytest.approx(0.97 * test_f0, rel=0.02)
    fundamental = caps["cin"] / caps["cqa"] * 4 / math.pi * VREF
    assert cycle.amplitude() == pytest.approx(fundamental, rel=0.05)


def test_comparator_sign_and_delay(caps):
    run = simulate(caps, VREF, clocks=8, start=LoopState(0.05, 0.0, True))
    assert run.cmp[0] and run.v1[0] > 0.05           # +Vref while the held decision is high
    assert run.cmp[1] == (run.v1[0] > 0)             # each decision is taken on the V1 held in p1


def test_offset_tilts_the_cycle_both_ways(caps):
    high = limit_cycle(caps, VREF, offset=0.01).run.v1[-400:]
    low = limit_cycle(caps, VREF, offset=-0.01).run.v1[-400:]
    assert high.max() < -high.min() - 1e-4
    assert low.max() > -low.min() + 1e-4


def test_start_hold_keeps_the_first_decisions(caps):
    run = simulate(caps, VREF, offset=-0.1, clocks=20, start=LoopState(0.0, 0.0, False), hold=8)
    assert not run.cmp[:8].any() and run.cmp[8]      # V1 stays above a -100 mV threshold through the hold
    assert run.v1[7] < run.v1[0] < 0                  # -Vref integrates through the hold


def test_skip_of_the_counter_covers_the_settling_from_rest(caps, monkeypatch):
    # From rest, half the nominal Vref with a +10 mV threshold does not start; that case is kept below.
    monkeypatch.setattr(testloop, "SPREAD_VREF", (0.67, 1.0, 1.33, 1.5))
    rest = LoopState(0.0, 0.0, False)
    assert worst_settling(caps, VREF, rest, hold=8) <= counter_parameter("SKIP_PERIODS")


def test_half_vref_with_a_high_threshold_does_not_start_from_rest(caps):
    run = simulate(caps, VREF / 2, offset=0.01, clocks=2000, start=LoopState(0.0, 0.0, False), hold=8)
    assert run.rising_edges().size < 5


def test_no_reference_no_oscillation(caps):
    with pytest.raises(RuntimeError):
        limit_cycle(caps, 0.0)


def test_ratio_moves_the_frequency_with_it(caps, cycle):
    start = cycle.run.start[-1]
    higher = limit_cycle(dict(caps, c1=caps["c1"] * 1.02, c3=caps["c3"] * 1.02), VREF, start=start)
    lower = limit_cycle(dict(caps, c1=caps["c1"] * 0.98, c3=caps["c3"] * 0.98), VREF, start=start)
    assert higher.frequency(FS) > cycle.frequency(FS) > lower.frequency(FS)


@pytest.mark.parametrize("ratios", [(0.98, 1.0, 1.02), (1.02, 1.0, 0.98)])
def test_spread_takes_both_extremes_in_either_order(caps, monkeypatch, ratios):
    monkeypatch.setattr(testloop, "SPREAD_VREF", (1.0,))
    monkeypatch.setattr(testloop, "SPREAD_OFFSET", (0.0,))
    monkeypatch.setattr(testloop, "SPREAD_DAMPING", (1.0,))
    monkeypatch.setattr(testloop, "SPREAD_RATIO", ratios)
    low, high = testloop.frequency_spread(caps, VREF)
    assert low == pytest.approx(98 / 3 / (100 / 3) - 1, abs=1e-9)
    assert high == pytest.approx(98 / 3 / 32 - 1, abs=1e-9)


def test_settling_from_rest(caps):
    assert settling_periods(caps, VREF, 0.0, LoopState(0.0, 0.0, False)) == 1
    assert settling_periods(caps, VREF, 0.0, LoopState(0.0, 0.0, False), tolerance=0.5) > 40


# START HOLD
@pytest.mark.parametrize("phase, held", [(1, 8), (2, 7)])
def test_test_rising_in_p2_holds_one_decision_fewer(phase, held):
    assert held_decisions(8, phase) == held


@pytest.mark.parametrize("phase", [0, 3])
def test_test_phase_outside_the_clock_fails(phase):
    with pytest.raises(ValueError):
        held_decisions(8, phase)


@pytest.mark.parametrize("hold", [7, 8])
@pytest.mark.parametrize("held, edges", [(False, [18, 54, 89]), (True, [36, 72, 107])])
def test_start_from_rest_at_both_holds(hold, held, edges):
    cycle = limit_cycle(DRAWN, VREF, start=LoopState(0.0, 0.0, held), hold=hold)
    assert list(cycle.edges[:3]) == edges
    assert cycle.pattern == [35]
    assert cycle.expected_code == 280
    assert cycle.frequency(FS) == pytest.approx(3657.14, abs=0.01)


@pytest.mark.parametrize("offset", [-0.010, -0.003, 0.0, 0.003, 0.010])
@pytest.mark.parametrize("held", [False, True])
def test_seven_and_eight_held_decisions_give_the_same_decisions(offset, held):
    seven = simulate(DRAWN, VREF, offset, 400, LoopState(0.0, 0.0, held), hold=7)
    eight = simulate(DRAWN, VREF, offset, 400, LoopState(0.0, 0.0, held), hold=8)
    assert np.array_equal(seven.cmp, eight.cmp)


def test_a_hold_past_the_first_rise_delays_the_start():
    cycle = limit_cycle(DRAWN, VREF, start=REST, hold=20)
    assert list(cycle.edges[:3]) == [20, 56, 91]
    assert cycle.expected_code == 280


def test_no_hold_from_a_high_decision_chatters():
    cycle = limit_cycle(DRAWN, VREF, start=LoopState(0.0, 0.0, True), hold=0)
    assert cycle.pattern == [2]
    assert cycle.expected_code == 16
