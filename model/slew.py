import math

import numpy as np


class SlewError(ValueError):
    pass


# ONE STEP
def slewing_time(step_v, amplifier):
    """Time a single-pole OTA slews on an output step: until the linear rate step/tau would fall to the slew rate."""
    return np.maximum(np.abs(step_v) / amplifier.slew_v_per_s - amplifier.time_constant, 0.0)


def step_error(step_v, amplifier):
    """Output error at the end of the integrating phase, with the sign of the step.

    A step that never slews settles as e^-k. One that slews for t_s = |step|/Sr - tau reaches the linear region
    with Sr tau left and settles from there for the rest of the phase.
    """
    step = np.asarray(step_v, dtype=float)
    size = np.abs(step)
    tau, rate, phase = amplifier.time_constant, amplifier.slew_v_per_s, amplifier.settle_s
    slewing = slewing_time(step, amplifier)
    linear = size * math.exp(-phase / tau)
    with np.errstate(over="ignore"):
        after_slew = rate * tau * np.exp(-(phase - slewing) / tau)
    still_slewing = size - rate * phase
    error = np.where(slewing <= 0, linear, np.where(slewing < phase, after_slew, still_slewing))
    return np.sign(step) * error


def lost_area(step_v, amplifier):
    """Integral of the output error over the clock (V s): step tau when linear, step^2/(2 Sr) + Sr tau^2/2 when
    it slews."""
    step = np.asarray(step_v, dtype=float)
    size = np.abs(step)
    tau, rate = amplifier.time_constant, amplifier.slew_v_per_s
    area = np.where(size <= rate * tau, size * tau, size ** 2 / (2 * rate) + rate * tau ** 2 / 2)
    return np.sign(step) * area


def peak_step(amplitude_v, frequency, fs):
    return 2.0 * np.asarray(amplitude_v, dtype=float) * math.sin(math.pi * frequency / fs)


def slewing_fraction(amplitude_v, frequency, fs, amplifier):
    """Part of the integrating phase spent slewing on the largest step of a held sine of this amplitude."""
    return slewing_time(peak_step(amplitude_v, frequency, fs), amplifier) / amplifier.settle_s


# DISTORTION
# The held output loses lost_area on every step, as in K. L. Lee's analysis cited in "EE247 Lecture 10:
# Switched-Capacitor Filters (continued)", section "Distortion Induced by Opamp Finite Slew Rate". An ADC that
# samples at the end of the phase sees only the settling error of each step.
def _tone(amplitude_v, frequency, fs, periods):
    if not 0 < frequency < fs / 2 or not amplitude_v > 0:
        raise SlewError("the tone needs a positive amplitude and a frequency below fs/2")
    clocks = fs / frequency * periods
    if abs(clocks - round(clocks)) > 1e-9:
        raise SlewError(f"{periods} periods of {frequency:g} Hz are not a whole number of clocks at {fs:g} Hz")
    n = np.arange(int(round(clocks)))
    return amplitude_v * np.sin(2 * np.pi * frequency * n / fs)


def _harmonics(sequence, periods, orders, fundamental):
    spectrum = np.abs(np.fft.rfft(sequence)) / len(sequence) * 2
    return np.array([spectrum[order * periods] if order * periods < len(sequence) / 2 else 0.0
                     for order in orders]) / fundamental


def held_harmonics(amplitude_v, frequency, fs, amplifier, orders=range(3, 40, 2), periods=8):
    """HD_k of the continuous output, whose every step loses its lost_area, against the tone's amplitude."""
    ideal = _tone(amplitude_v, frequency, fs, periods)
    area = lost_area(ideal - np.roll(ideal, 1), amplifier)
    return _harmonics(area * fs, periods, orders, amplitude_v)


def full_slew_harmonic(amplitude_v, frequency, fs, slew_v_per_s, order):
    """HD_k = Vo/(Sr Ts) 16 sin^2(w Ts/2) / (pi k (k^2 - 4)), odd k, when every step slews all the way.

    Note that the lecture's expression ("Distortion Induced by Opamp Finite Slew Rate") has 8 in place of 16
    for Vo the amplitude. The DFT of a held sine whose steps are slew ramps gives 16 (tests), so the model keeps
    its own count of the lost area.
    """
    if order < 3 or order % 2 == 0:
        raise SlewError(f"slewing makes odd harmonics from the third, not order {order!r}")
    if not slew_v_per_s > 0 or not 0 < frequency < fs / 2:
        raise SlewError("slew rate must be positive and the tone below fs/2")
    return amplitude_v * fs / slew_v_per_s * 16 * math.sin(math.pi * frequency / fs) ** 2 / (
        math.pi * order * (order ** 2 - 4))


def sampled_harmonics(amplitude_v, frequency, fs, amplifier, orders=range(3, 40, 2), periods=8):
    """HD_k of the samples at the end of the integrating phase, each step short by its settling error."""
    ideal = _tone(amplitude_v, frequency, fs, periods)
    sampled = ideal - step_error(ideal - np.roll(ideal, 1), amplifier)
    spectrum = np.abs(np.fft.rfft(sampled)) / len(sampled) * 2
    return _harmonics(sampled, periods, orders, spectrum[periods])


def thd(harmonics):
    return float(np.sqrt(np.sum(np.asarray(harmonics) ** 2)))
