"""OTA figures for the model: DC gain, gain-bandwidth, feedback factor, slew rate and phase widths."""

import numpy as np

from measure import loop

PLATEAU_TOLERANCE = 0.01        # relative, between the two lowest points of a sweep
BETA_PHASE_LIMIT_DEG = 10
TRANSITION = (0.3, 0.7)         # share of the swing over which a slew is timed


class OtaError(ValueError):
    pass


def _trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or values.shape != time.shape:
        raise OtaError("the waveform needs a time axis and values of the same length, at least two points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise OtaError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise OtaError("time does not increase")
    return time, values


# SMALL SIGNAL
def dc_gain(freq, gain):
    """Magnitude of the gain at the lowest frequency, which must lie on the low-frequency plateau."""
    freq = loop._frequency(freq)
    magnitude = np.abs(loop._vector("gain", gain, freq.size))
    if not magnitude[0] > 0:
        raise OtaError("the gain is zero at the lowest frequency")
    if abs(magnitude[1] / magnitude[0] - 1) > PLATEAU_TOLERANCE:
        raise OtaError(f"the gain still changes by {100 * abs(magnitude[1] / magnitude[0] - 1):.1f} % at "
                       f"{freq[0]:g} Hz, so the sweep starts above its plateau")
    return magnitude[0]


def gain_bandwidth(freq, gain):
    """Unity-gain frequency of the loaded OTA."""
    try:
        return loop.unity_frequency(freq, gain)
    except loop.LoopError as error:
        raise OtaError(str(error)) from None


def feedback_factor(freq, loop_gain, gain, at_hz):
    """Loop gain over OTA gain at one frequency, interpolated on a log scale; it must be real and positive."""
    freq = loop._frequency(freq)
    ratio = loop._vector("loop_gain", loop_gain, freq.size) / loop._vector("gain", gain, freq.size)
    if not freq[0] <= at_hz <= freq[-1]:
        raise OtaError(f"{at_hz:g} Hz lies outside the sweep")
    log_f = np.log10(freq)
    value = np.interp(np.log10(at_hz), log_f, ratio.real) + 1j * np.interp(np.log10(at_hz), log_f, ratio.imag)
    phase = np.degrees(np.angle(value))
    if abs(phase) > BETA_PHASE_LIMIT_DEG:
        raise OtaError(f"the feedback factor has a phase of {phase:.0f} deg at {at_hz:g} Hz")
    return abs(value)


# LARGE SIGNAL
def _crossing(time, values, level, start, rising):
    """First time at or after start where the values pass level in the given direction."""
    inside = np.nonzero(time >= start)[0]
    for index in inside[:-1]:
        low, high = values[index], values[index + 1]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return time[index] + (level - low) / (high - low) * (time[index + 1] - time[index])
    return None


def transition_slope(time, values, start, stop, minimum_swing):
    """Slope of one step over the middle of its swing, in units per second, from start to stop."""
    time, values = _trace(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise OtaError(f"the step from {start:g} to {stop:g} s lies outside the record")
    before, after = np.interp([start, stop], time, values)
    swing = after - before
    if abs(swing) < minimum_swing:
        raise OtaError(f"the step swings {swing:.3g}, less than {minimum_swing:g}")
    rising = swing > 0
    first = _crossing(time, values, before + TRANSITION[0] * swing, start, rising)
    second = _crossing(time, values, before + TRANSITION[1] * swing, start, rising)
    if first is None or second is None or not second > first:
        raise OtaError(f"the step from {start:g} s does not pass through the middle of its swing")
    return (TRANSITION[1] - TRANSITION[0]) * abs(swing) / (second - first)


def slew_rate(time, values, edges, minimum_swing):
    """Slowest of the steps, each given as (start, stop)."""
    if not edges:
        raise OtaError("no step given")
    return min(transition_slope(time, values, start, stop, minimum_swing) for start, stop in edges)


def shortest_high(time, values, threshold):
    """Shortest time above threshold among the pulses that begin and end inside the record."""
    time, values = _trace(time, values)
    above = values > threshold
    changes = np.nonzero(above[1:] != above[:-1])[0]
    instants = [time[index] + (threshold - values[index]) / (values[index + 1] - values[index])
                * (time[index + 1] - time[index]) for index in changes]
    rises = [instant for index, instant in zip(changes, instants) if above[index + 1]]
    falls = [instant for index, instant in zip(changes, instants) if not above[index + 1]]
    widths = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            widths.append(later[0] - rise)
    if not widths:
        raise OtaError(f"no whole pulse above {threshold:g} in the record")
    return min(widths)
