import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.decisions import stray_edges  # noqa: E402
from measure.wrdata import WaveformError, column, increasing, figure, read  # noqa: E402

COUNTER_RTL = ROOT / "rtl" / "period_counter.sv"
CODE_BITS = 10
DONE_LATENCY_CLOCKS = 6      # done follows the last edge by three clocks, with margin for the bridges


def counter_parameter(name, path=COUNTER_RTL):
    """Default of an integer parameter of the period counter, read from its RTL."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no counter RTL")
    match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", path.read_text())
    if not match:
        raise WaveformError(f"{path}: no parameter {name}")
    return int(match.group(1))


def rising_crossings(time, value, threshold):
    below = value < threshold
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decision_edges(time, value, threshold, clock_hz, before=100e-9):
    """Rising edges of the held decision, read once a clock just before CLK rises.

    The comparator's outputs can glitch inside its decision window, so cmp is read where it holds the
    decision; an edge is the first reading that is high.
    """
    instants = np.arange(1, int(time[-1] * clock_hz) + 1) / clock_hz - before
    instants = instants[instants >= time[0]]
    high = np.interp(instants, time, value) > threshold
    return instants[np.flatnonzero(~high[:-1] & high[1:]) + 1]


@dataclass
class Result:
    edges: np.ndarray        # counted rising edges of cmp, s
    freq_hz: float
    periods_clocks: np.ndarray
    code: int
    done_time: float
    stray_edges: int

    @property
    def measured_clocks(self):
        return float(self.periods_clocks.sum())

    @property
    def code_error(self):
        return self.code - self.measured_clocks


def measure(columns, clock_hz, skip, periods):
    columns = increasing(columns)
    time = column(columns, "time")
    cmp = column(columns, "v(cmp)")
    done = column(columns, "v(done)")
    bits = [column(columns, f"v(code{bit})") for bit in range(CODE_BITS)]
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")

    # CMP EDGES
    vdd = float(column(columns, "v(vdd)").mean()) if "v(vdd)" in columns else float(cmp.max())
    threshold = vdd / 2
    edges = decision_edges(time, cmp, threshold, clock_hz)
    if edges.size < skip + periods + 1:
        raise WaveformError(f"{edges.size} rising edges of cmp, {skip + periods + 1} needed")
    counted = edges[skip:skip + periods + 1]

    # CODE AT DONE
    done_rises = rising_crossings(time, done, threshold)
    if done_rises.size == 0:
        raise WaveformError("done never rises")
    done_time = done_rises[0]
    if not 0 < done_time - counted[-1] < DONE_LATENCY_CLOCKS / clock_hz:
        raise WaveformError(f"done rises {(done_time - counted[-1]) * clock_hz:.2f} clocks after the last counted edge")
    settle = min(done_time + 0.5 / clock_hz, time[-1])
    sample = int(np.searchsorted(time, settle))
    sample = min(sample, time.size - 1)
    levels = np.array([bit[sample] for bit in bits]) / vdd
    if np.any((levels > 0.2) & (levels < 0.8)) or done[sample] < 0.8 * vdd:
        raise WaveformError(f"code bits undefined at {time[sample]:.6g} s")
    code = int(sum(1 << bit for bit, level in enumerate(levels) if level >= 0.8))

    # STRAY EDGES
    stores = rising_crossings(time, column(columns, "v(xdut.cks)"), threshold)
    cmp_edges = np.concatenate([rising_crossings(time, cmp, threshold), rising_crossings(time, -cmp, -threshold)])
    stray = stray_edges(cmp_edges[cmp_edges < done_time], stores)

    return Result(counted, periods / (counted[-1] - counted[0]), np.diff(counted) * clock_hz, code, done_time, stray)


def design_frequency():
    """The model's test frequency from the bench's start: from rest, with the counter's start hold."""
    from model.capacitors import read_capacitors
    from model.design import CLOCK_HZ, OFFSET_V, TEST_PHASE, VREF_V
    from model.testloop import LoopState, held_decisions, limit_cycle

    hold = held_decisions(counter_parameter("HOLD_CLOCKS"), TEST_PHASE)
    cycle = limit_cycle(read_capacitors(), VREF_V, OFFSET_V, start=LoopState(0.0, 0.0, False), hold=hold)
    return cycle.frequency(CLOCK_HZ), CLOCK_HZ


def main(argv=None):
    parser = argparse.ArgumentParser(prog="periods.py")
    parser.add_argument("waveform")
    args = parser.parse_args(argv)

    try:
        columns = read(args.waveform)
        skip = counter_parameter("SKIP_PERIODS")
        periods = counter_parameter("PERIODS")
        design_hz, clock_hz = design_frequency()
        result = measure(columns, clock_hz, skip, periods)
    except (WaveformError, RuntimeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("periods_clocks = " + " ".join(f"{period:.3f}" for period in result.periods_clocks))
    print(figure("freq_hz", result.freq_hz))
    print(figure("f_design_hz", design_hz))
    print(figure("code", result.code))
    print(figure("freq_error_pct", 100 * (result.freq_hz - design_hz) / design_hz))
    print(figure("code_error", result.code_error))
    print(figure("stray_cmp_edges", result.stray_edges))
    print(figure("counted_from_clock", result.edges[0] * clock_hz))
    return 0


if __name__ == "__main__":
    sys.exit(main())
