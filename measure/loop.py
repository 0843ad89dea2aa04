"""Loop gain, unity-gain frequency and phase margin from .ac data."""

from dataclasses import dataclass

import numpy as np


class LoopError(ValueError):
    pass


@dataclass
class LoopFigures:
    dc_gain_db: float
    unity_hz: float
    phase_margin_deg: float


def _vector(name, values, length=None):
    array = np.asarray(values)
    if array.ndim != 1 or array.size < 2:
        raise LoopError(f"{name}: need a vector of at least two points")
    if length is not None and array.size != length:
        raise LoopError(f"{name}: {array.size} points, expected {length}")
    if not np.all(np.isfinite(array)):
        raise LoopError(f"{name}: a value is not finite")
    return array


def _frequency(freq):
    freq = np.real(_vector("frequency", freq)).astype(float)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopError("frequency: must be positive and rising")
    return freq


def voltage_ratio(v_forward, v_return):
    """Tv = -v_return / v_forward with a series voltage injected at the break."""
    v_forward = _vector("v_forward", v_forward)
    v_return = _vector("v_return", v_return, v_forward.size)
    if np.any(v_forward == 0):
        raise LoopError("v_forward: zero at the break, injection missing")
    return -v_return / v_forward


def current_ratio(i_injected, i_return):
    """Ti = i_return / i_forward with a shunt current injected at the break.

    i_return flows from the break into the return side (the current through the series source that is
    short during this run), and the forward side takes the rest of i_injected.
    """
    i_return = _vector("i_return", i_return)
    i_forward = np.broadcast_to(np.asarray(i_injected), i_return.shape) - i_return
    if np.any(i_forward == 0):
        raise LoopError("i_forward: zero, injection missing")
    return i_return / i_forward


def middlebrook(tv, ti):
    """Loop gain from the two injections (Middlebrook's general result)."""
    tv = _vector("tv", tv)
    ti = _vector("ti", ti, tv.size)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise LoopError("tv + ti + 2 is zero")
    return (tv * ti - 1) / denominator


def _crossings(freq, magnitude_db):
    """Interpolated frequencies (log scale) and indices where the magnitude falls through 0 dB."""
    points = []
    for index in np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]:
        fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        log_f = np.log10(freq[index]) + fraction * (np.log10(freq[index + 1]) - np.log10(freq[index]))
        points.append((10 ** log_f, index, fraction))
    return points


def unity_frequency(freq, gain):
    """Highest frequency at which |gain| falls through 1."""
    freq = _frequency(freq)
    gain = _vector("gain", gain, freq.size)
    magnitude_db = 20 * np.log10(np.maximum(np.abs(gain), 1e-300))
    points = _crossings(freq, magnitude_db)
    if not points:
        raise LoopError("the gain never falls through unity")
    return points[-1][0]


def margins(freq, loop_gain, unstable_open_loop=False):
    """DC gain, unity-gain frequency and phase margin of a negative-feedback loop gain T.

    T is positive at low frequency. Where |T| falls through unity more than once, the worst phase margin is
    returned, with the frequency at which it occurs.

    With unstable_open_loop, T may also start near 180 deg, as the return ratio of a loop that encloses a
    positive-feedback loop of gain above unity does (one open-loop pole in the right half plane). Its phase
    is then counted from -180 deg. Such a loop is stable only if the phase rises towards -90 deg (one
    counter-clockwise encirclement), which gives a positive margin; a plain positive-feedback loop falls
    towards -270 deg and gives a negative one.
    """
    freq = _frequency(freq)
    loop_gain = _vector("loop_gain", loop_gain, freq.size)
    magnitude_db = 20 * np.log10(np.maximum(np.abs(loop_gain), 1e-300))
    if magnitude_db[0] <= 0:
        raise LoopError("loop gain is below unity at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        if not unstable_open_loop:
            raise LoopError(f"loop gain starts at {phase[0]:.0f} deg, so the feedback is not negative")
        phase -= 360 * np.round((phase[0] + 180) / 360)

    points = _crossings(freq, magnitude_db)
    if not points:
        raise LoopError("loop gain never falls through unity")
    worst = None
    for unity_hz, index, fraction in points:
        margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
        if worst is None or margin < worst[1]:
            worst = (unity_hz, margin)
    return LoopFigures(float(magnitude_db[0]), float(worst[0]), float(worst[1]))
