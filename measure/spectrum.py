"""Coherent DFT of clocked samples: tone gains and THD of the filter benches."""

import argparse
import math
import sys

import numpy as np

from measure import wrdata

FS = 128e3
SAMPLE_BEFORE_EDGE = 100e-9  # V2 is read just before CLK rises, at the end of its hold phase


def sample(time, values, instants):
    """Values at the given instants, by linear interpolation; every instant must lie inside the record."""
    time, values, instants = map(np.asarray, (time, values, instants))
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("the time axis is empty or not monotonic")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(f"sampling instants {instants.min():.6g} to {instants.max():.6g} s lie outside the record")
    return np.interp(instants, time, values)


def clock_instants(start, count, fs=FS, before=SAMPLE_BEFORE_EDGE):
    """One instant a clock period, just before each rising CLK edge at or after start (edges at whole periods)."""
    first = math.ceil(round(start * fs, 9))
    return (first + np.arange(1, count + 1)) / fs - before


def tone(samples, fs, frequency):
    """Complex amplitude (peak) of a tone that fits a whole number of cycles in the record."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    cycles = frequency * count / fs
    if count < 4 or abs(cycles - round(cycles)) > 1e-6 or round(cycles) == 0:
        raise ValueError(f"{frequency:g} Hz is not coherent in {count} samples at {fs:g} Hz")
    if round(cycles) >= count / 2:
        raise ValueError(f"{frequency:g} Hz is at or above half the sample rate")
    phase = np.exp(-2j * np.pi * frequency * np.arange(count) / fs)
    return 2 * np.dot(samples, phase) / count


def thd_dbc(samples, fs, fundamental):
    """Total harmonic distortion of every harmonic below half the sample rate, in dB below the fundamental."""
    base = abs(tone(samples, fs, fundamental))
    if base == 0:
        raise ValueError("the fundamental is absent")
    count = len(samples)
    cycles = round(fundamental * count / fs)
    harmonics = [abs(tone(samples, fs, k * fundamental)) for k in range(2, count) if k * cycles < count / 2]
    if not harmonics:
        raise ValueError("no harmonic lies below half the sample rate")
    return 20 * math.log10(math.sqrt(sum(h * h for h in harmonics)) / base)


def gain_db(output, source, fs, frequency):
    return 20 * math.log10(abs(tone(output, fs, frequency)) / abs(tone(source, fs, frequency)))


def _differential(columns, plus, minus):
    return wrdata.column(columns, plus) - wrdata.column(columns, minus)


def response(columns, start, count):
    instants = clock_instants(start, count)
    time = wrdata.column(columns, "time")
    output = sample(time, _differential(columns, "v(outp)", "v(outn)"), instants)
    source = sample(time, _differential(columns, "v(srcp)", "v(srcn)"), instants)
    low, high = gain_db(output, source, FS, 2e3), gain_db(output, source, FS, 4e3)
    return {"gain_2k_db": low, "gain_4k_db": high, "gain_step_db": high - low}


def distortion(columns, start, count):
    instants = clock_instants(start, count)
    output = sample(wrdata.column(columns, "time"), _differential(columns, "v(outp)", "v(outn)"), instants)
    return {"thd_dbc": thd_dbc(output, FS, 2e3), "swing_vpp": 2 * abs(tone(output, FS, 2e3))}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("response", "distortion"))
    parser.add_argument("waveform")
    parser.add_argument("--start", type=float, default=0.35e-3, help="end of settling, s")
    parser.add_argument("--count", type=int, default=64, help="clock periods in the window")
    options = parser.parse_args(arguments)
    measure = response if options.bench == "response" else distortion
    return wrdata.report(options.bench, lambda: measure(wrdata.read(options.waveform), options.start, options.count))


if __name__ == "__main__":
    sys.exit(main())
