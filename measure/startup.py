"""Start-up time of the filter: the supply ramp until every OTA output common mode stays within a band of VCM."""

import argparse
import sys

import numpy as np

from measure import spectrum, wrdata

BAND = 10e-3
NODES = {"v2": ("v(outp)", "v(outn)"), "v1": ("v(xdut.v1p)", "v(xdut.v1n)")}


def settled_instants(time, fs=spectrum.FS, before=spectrum.SAMPLE_BEFORE_EDGE):
    """Just before each CLK edge, where both integrators have settled in their phase."""
    edges = np.arange(1, int(time[-1] * 2 * fs) + 1) / (2 * fs)
    return edges[edges - before > time[0]] - before


def ramp_start(time, supply):
    final = supply[-1]
    if final <= 0:
        raise ValueError("the supply never rises")
    return time[np.argmax(supply > 0.01 * final)]


def settle_time(start, time, errors, band=BAND):
    """Seconds from the start of the supply ramp until the last sample outside the band, among all errors."""
    outside = np.zeros_like(time, dtype=bool)
    for error in errors:
        outside |= np.abs(error) > band
    if outside[-1]:
        raise ValueError("a common mode is still outside the band at the end of the record")
    last = time[np.nonzero(outside)[0][-1]] if outside.any() else start
    return max(last - start, 0.0)


def measure(columns):
    time = wrdata.column(columns, "time")
    instants = settled_instants(time)
    at = lambda name: spectrum.sample(time, wrdata.column(columns, name), instants)
    vcm = at("v(vcm)")
    errors = {stage: (at(plus) + at(minus)) / 2 - vcm for stage, (plus, minus) in NODES.items()}
    start = ramp_start(time, wrdata.column(columns, "v(vdd)"))
    figures = {"settle_us": 1e6 * settle_time(start, instants, errors.values())}
    figures |= {f"{stage}_cm_error_mv": 1e3 * error[-1] for stage, error in errors.items()}
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    options = parser.parse_args(arguments)
    return wrdata.report("startup", lambda: measure(wrdata.read(options.waveform)))


if __name__ == "__main__":
    sys.exit(main())
