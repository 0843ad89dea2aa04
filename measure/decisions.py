import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.wrdata import WaveformError, column, increasing, read, report  # noqa: E402

WINDOW = 20e-9          # s after the store clock in which CMP may change
LEAD = 5e-9             # s before the store clock's mid-swing, where the store's gates already switch
DECIDED = 1e-3          # V, least differential input whose decision is judged


def crossings(time, value, threshold, rising=True):
    """Instants at which value crosses threshold upwards (or downwards), linearly interpolated."""
    above = value > threshold
    step = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    index = np.flatnonzero(step)
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(instants, start, end=np.inf):
    later = instants[(instants > start) & (instants < end)]
    return later[0] if later.size else None


def decision_margin(store, opened, reset, decisions):
    """Time from the latch's decision to the store clock, negative when the decision comes after it.

    The decision is the last rise of SETA or SETB through VDD/2 between the latch clock and the latch reset,
    the instant at which the store's gates see it.
    """
    taken = decisions[(decisions > opened) & (decisions < reset)]
    if taken.size == 0:
        raise WaveformError(f"the latch does not decide between {opened:.9g} s and {reset:.9g} s")
    return store - taken[-1]


def stray_edges(cmp_edges, stores, window=WINDOW, lead=LEAD):
    """Edges of CMP outside the window about each store clock, plus every edge beyond the first in a window."""
    if stores.size == 0:
        raise WaveformError("no store clock edge")
    cmp_edges = np.sort(cmp_edges)
    slot = np.searchsorted(stores - lead, cmp_edges, side="right") - 1
    inside = (slot >= 0) & (cmp_edges - stores[np.maximum(slot, 0)] <= window)
    outside = int(np.count_nonzero(~inside))
    extra = int(sum(count - 1 for count in np.unique(slot[inside], return_counts=True)[1] if count > 1))
    return outside + extra


def measure(columns, window=WINDOW, decided=DECIDED):
    columns = increasing(columns)
    time = column(columns, "time")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")
    half = 0.5 * float(column(columns, "v(vdd)").mean())
    ckc, cks, p2e = (column(columns, name) for name in ("v(ckc)", "v(cks)", "v(p2e)"))
    cmp, seta, setb = (column(columns, name) for name in ("v(cmp)", "v(xcmp.seta)", "v(xcmp.setb)"))
    hold = column(columns, "v(hold)")
    differential = column(columns, "v(inp)") - column(columns, "v(inn)")

    stores = crossings(time, cks, half)
    closes = crossings(time, cks, half, rising=False)
    latch_on = crossings(time, ckc, half)
    latch_off = crossings(time, ckc, half, rising=False)
    set_rises = np.sort(np.concatenate([crossings(time, seta, half), crossings(time, setb, half)]))
    set_falls = np.sort(np.concatenate([crossings(time, seta, half, False), crossings(time, setb, half, False)]))
    integrate = crossings(time, p2e, half)
    if stores.size < 3:
        raise WaveformError(f"{stores.size} store clock edges, at least 3 needed")

    store_margin, decide_margin, gap_margin = [], [], []
    wrong = held_high = 0
    for index, store in enumerate(stores):
        following = stores[index + 1] if index + 1 < stores.size else np.inf
        reset = first_after(latch_off, store, following)
        if reset is None:
            raise WaveformError(f"the latch is not reset after the store at {store:.9g} s")
        closed = first_after(closes, store, following)
        if closed is None:
            raise WaveformError(f"the store clock does not fall after {store:.9g} s")
        data_change = first_after(set_falls, store, following)
        store_margin.append(min(reset, data_change if data_change is not None else np.inf) - closed)
        opened = latch_on[latch_on < store]
        if opened.size == 0:
            raise WaveformError(f"no latch clock before the store at {store:.9g} s")
        next_integration = first_after(integrate, reset, following)
        if next_integration is not None:
            gap_margin.append(next_integration - reset)

        taken = np.interp(store, time, differential)
        stored = np.interp(min(store + window, time[-1]), time, cmp) > half
        if np.interp(store, time, hold) > half:
            held_high += int(stored)
            continue
        if abs(taken) >= decided:
            decide_margin.append(decision_margin(store, opened[-1], reset, set_rises))
            wrong += int(stored != (taken > 0))

    if not gap_margin or not decide_margin:
        raise WaveformError("no decision with both a following integration and a decided input")
    cmp_edges = np.concatenate([crossings(time, cmp, half), crossings(time, cmp, half, False)])
    return {
        "store_margin_ns": 1e9 * min(store_margin),
        "decide_margin_ns": 1e9 * min(decide_margin),
        "gap_margin_ns": 1e9 * min(gap_margin),
        "stray_edges": stray_edges(cmp_edges, stores, window),
        "wrong_decisions": wrong,
        "held_high": held_high,
        "decisions": stores.size,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="decisions.py")
    parser.add_argument("waveform")
    args = parser.parse_args(argv)
    return report("decision", lambda: measure(read(args.waveform)))


if __name__ == "__main__":
    sys.exit(main())
