"""Whether the test loop runs: rising cmp edges and the V1 swing over the end of a record."""

import argparse
import sys

import numpy as np

from measure import wrdata
from measure.periods import rising_crossings


def activity(columns, window):
    time = wrdata.column(columns, "time")
    if time[-1] - time[0] <= window:
        raise ValueError(f"the record is shorter than the {window:g} s window")
    start = time[-1] - window
    cmp = wrdata.column(columns, "v(cmp)")
    edges = rising_crossings(time, cmp, (cmp.max() + cmp.min()) / 2)
    late = time >= start
    v1 = wrdata.column(columns, "v(xdut.v1p)") - wrdata.column(columns, "v(xdut.v1n)")
    return {"late_edges": float(np.count_nonzero(edges >= start)),
            "v1_swing_mv": 1e3 * (v1[late].max() - v1[late].min()) / 2}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--window", type=float, default=0.7e-3, help="end of the record that is judged, s")
    options = parser.parse_args(arguments)
    return wrdata.report("activity", lambda: activity(wrdata.read(options.waveform), options.window))


if __name__ == "__main__":
    sys.exit(main())
