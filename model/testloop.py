from dataclasses import dataclass

import numpy as np

from .nonideal import ChargeTransfer


@dataclass(frozen=True)
class LoopState:
    """State at the start of p1 of one clock period."""

    v1: float    # V1, held through p1
    v2: float    # V2, about to be updated in p1
    cmp: bool    # comparator decision of the previous period, steering this period's input


@dataclass
class LoopRun:
    v1: np.ndarray     # V1[n], end of p2
    v2: np.ndarray     # V2[n], end of p1
    cmp: np.ndarray    # decision taken at the end of p1 of period n
    start: list        # LoopState at the start of each period

    def rising_edges(self):
        """Periods in whose p1 the decision rises, counting the held decision of the start."""
        decisions = np.concatenate([[self.start[0].cmp], self.cmp]).astype(int)
        return np.flatnonzero(np.diff(decisions) == 1)


def held_decisions(hold_clocks, test_phase):
    """Decisions kept cleared by HOLD, which stays high for hold_clocks rises of CLK after TEST rises.

    The counter's clock gate latches TEST only while CLK is low. TEST rising in p1 is first clocked at the next
    CLK rise, so the decision at the end of that same p1 is held as well. TEST rising in p2 starts the loop at
    the next clock with one held decision fewer.
    """
    if test_phase == 1:
        return hold_clocks
    if test_phase == 2:
        return hold_clocks - 1
    raise ValueError(f"TEST rises in phase 1 or 2, not {test_phase}")


def simulate(caps, vref, offset=0.0, clocks=4000, start=LoopState(0.0, 0.0, False), hold=0, amplifiers=None):
    """Test-mode loop: CQ = CQa and the input is +Vref or -Vref as steered by the delayed decision. The first
    hold decisions (see held_decisions) keep the start's decision, as the counter's HOLD keeps the comparator
    cleared.
    amplifiers, a pair of nonideal.Amplifier for INT1 and INT2, makes both integrators charge transfers."""
    if amplifiers is not None:
        return _simulate_nonideal(caps, vref, offset, clocks, start, hold, amplifiers)
    cin, c1, c2, cqa = caps["cin"], caps["c1"], caps["c2"], caps["cqa"]
    a3 = caps["c3"] / caps["c4"]
    v1_out, v2_out, cmp_out = np.empty(clocks), np.empty(clocks), np.empty(clocks, dtype=bool)
    states = []
    v1, v2, held = start.v1, start.v2, start.cmp

    for n in range(clocks):
        states.append(LoopState(v1, v2, held))
        u = vref if held else -vref
        v2 = v2 + a3 * v1
        decision = start.cmp if n < hold else v1 > offset
        v1 = v1 + (cin * u - c1 * v2 - cqa * v1) / c2
        held = decision
        v1_out[n], v2_out[n], cmp_out[n] = v1, v2, decision

    return LoopRun(v1_out, v2_out, cmp_out, states)


def _simulate_nonideal(caps, vref, offset, clocks, start, hold, amplifiers):
    cin, c1, c2, cqa = caps["cin"], caps["c1"], caps["c2"], caps["cqa"]
    a3 = caps["c3"] / caps["c4"]
    one, two = (ChargeTransfer.from_amplifier(caps, index, amplifier, test=True)
                for index, amplifier in zip((1, 2), amplifiers))
    v1_out, v2_out, cmp_out = np.empty(clocks), np.empty(clocks), np.empty(clocks, dtype=bool)
    states = []
    v1, v2, held = start.v1, start.v2, start.cmp
    v1_sampled = v1

    for n in range(clocks):
        states.append(LoopState(v1, v2, held))
        u = vref if held else -vref

        # P1: INT2 takes C3's sample of V1, C1 samples V2 at the end of the phase
        step = two.pole * v2 + two.gain * a3 * v1_sampled - v2
        v2_sampled = v2 + (1 - two.settling) * step
        v2 = v2 + (1 - two.lost) * step
        decision = start.cmp if n < hold else v1 > offset

        # P2: INT1 integrates, C3 samples V1 at the end of the phase
        step = one.pole * v1 + one.gain * (cin * u - c1 * v2_sampled - cqa * v1) / c2 - v1
        v1_sampled = v1 + (1 - one.settling) * step
        v1 = v1 + (1 - one.lost) * step
        held = decision
        v1_out[n], v2_out[n], cmp_out[n] = v1, v2, decision

    return LoopRun(v1_out, v2_out, cmp_out, states)


def find_period(run, max_clocks=1500, tolerance=1e-9):
    """Shortest period in clocks after which the state and the decisions repeat at the end of the run, or None."""
    scale = max(np.abs(run.v1).max(), np.abs(run.v2).max(), 1e-12)
    count = len(run.v1)
    for length in range(1, min(max_clocks, count // 3) + 1):
        same_state = (abs(run.v1[-1] - run.v1[-1 - length]) < tolerance * scale
                      and abs(run.v2[-1] - run.v2[-1 - length]) < tolerance * scale)
        if same_state and np.array_equal(run.cmp[-2 * length:-length], run.cmp[-length:]):
            return length
    return None


@dataclass
class LimitCycle:
    pattern: list            # edge intervals of one cycle, in clocks
    mean_period: float       # clocks
    codes: list              # eight-period sums over every starting edge
    run: LoopRun
    edges: np.ndarray

    @property
    def expected_code(self):
        return int(round(8 * self.mean_period))

    def frequency(self, fs):
        return fs / self.mean_period

    def amplitude(self):
        tail = self.run.v1[self.edges[-len(self.pattern) - 1]:self.edges[-1]]
        return 0.5 * (tail.max() - tail.min())


def limit_cycle(caps, vref, offset=0.0, clocks=4000, start=LoopState(0.0, 0.0, False), hold=0, amplifiers=None):
    run = simulate(caps, vref, offset, clocks, start, hold, amplifiers)
    length = find_period(run)
    if length is None:
        raise RuntimeError("test loop reached no periodic limit cycle")
    edges = run.rising_edges()
    last = edges[edges > edges[-1] - length] if edges.size else edges
    if last.size == 0 or last.size == edges.size:
        raise RuntimeError("test loop does not oscillate")
    pattern = list(np.diff(edges[-last.size - 1:]))
    mean_period = length / len(pattern)
    cyclic = pattern * (8 // len(pattern) + 2)
    codes = sorted({int(sum(cyclic[index:index + 8])) for index in range(len(pattern))})
    return LimitCycle(list(map(int, pattern)), mean_period, codes, run, edges)


# Spread of the transistor loop about the drawn one, for the settling from the model's .ic
SPREAD_VREF = (0.5, 0.67, 1.0, 1.33, 1.5)
SPREAD_OFFSET = (-0.01, -0.005, 0.0, 0.005, 0.01)     # V
SPREAD_RATIO = (0.97, 0.98, 1.0, 1.02, 1.03)
SPREAD_DAMPING = (1.0, 1.2, 1.5)


def settling_periods(caps, vref, offset, start, tolerance=1.0, clocks=2000, hold=0):
    """Rising edges of cmp to let pass after the start so that every later eight-period sum lies within
    tolerance (in clocks) of eight mean periods of the loop's own limit cycle."""
    cycle = limit_cycle(caps, vref, offset, clocks=clocks, start=start, hold=hold)
    edges = cycle.edges
    target = 8 * cycle.mean_period
    sums = edges[8:] - edges[:-8]
    good = np.abs(sums - target) <= tolerance
    bad = np.flatnonzero(~good)
    return int(bad[-1] + 1) if bad.size else 0


def spread_cases(caps, vref):
    """Loops over the spread as (caps, vref, offset). The ratio moves C1 and C3 together and the damping
    scales CQa, which stands for the OTA's finite gain."""
    for scale in SPREAD_VREF:
        for offset in SPREAD_OFFSET:
            for ratio in SPREAD_RATIO:
                for damping in SPREAD_DAMPING:
                    spread = dict(caps, c1=caps["c1"] * ratio, c3=caps["c3"] * ratio, cqa=caps["cqa"] * damping)
                    yield spread, vref * scale, offset


def worst_settling(caps, vref, start, tolerance=2.0, clocks=4000, hold=0):
    """Worst settling over the spread from one start, in periods of cmp."""
    return max(settling_periods(spread, ref, offset, start, tolerance, clocks, hold)
               for spread, ref, offset in spread_cases(caps, vref))


def frequency_spread(caps, vref, offset=0.0):
    """Lowest and highest oscillation frequency over the spread, relative to the drawn loop, each loop
    started on the drawn loop's cycle as the bench is."""
    design = limit_cycle(caps, vref, offset)
    start = design.run.start[-1]
    ratios = [design.mean_period / limit_cycle(spread, ref, shift, start=start).mean_period
              for spread, ref, shift in spread_cases(caps, vref)]
    return min(ratios) - 1.0, max(ratios) - 1.0
