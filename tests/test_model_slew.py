import math

import numpy as np
import pytest

from model import slew
from model.nonideal import Amplifier

FS = 128e3


def ota(slew_v_per_us=1.0, tau_s=0.1e-6, settle_s=1.9e-6):
    """beta = 1, so the closed-loop time constant is 1/(2 pi GBW)."""
    return Amplifier(1e9, 1 / (2 * math.pi * tau_s), 1.0, slew_v_per_us * 1e6, settle_s)


def ramped_hold(amplitude, frequency, slew_v_per_s, periods=4, points=2000):
    """A held sine whose every step is a slew ramp, on a fine grid, and its harmonics by DFT."""
    clocks = int(round(FS / frequency * periods))
    levels = amplitude * np.sin(2 * np.pi * frequency * np.arange(clocks) / FS)
    time = np.arange(points) / points / FS
    wave = np.concatenate([previous + np.sign(level - previous) * np.minimum(time * slew_v_per_s, abs(level - previous))
                           for previous, level in zip(np.roll(levels, 1), levels)])
    spectrum = np.abs(np.fft.rfft(wave))
    return spectrum[3 * periods] / spectrum[periods], spectrum[5 * periods] / spectrum[periods]


# ONE STEP
def test_slew_limit_of_a_one_volt_step():
    # 1 V at 1 V/us with tau = 0.1 us: slews 0.9 us, then 0.1 V settles for the remaining 1.0 us.
    amplifier = ota()
    assert slew.slewing_time(1.0, amplifier) == pytest.approx(0.9e-6)
    assert slew.step_error(1.0, amplifier) == pytest.approx(0.1 * math.exp(-10), rel=1e-9)
    assert slew.step_error(-1.0, amplifier) == pytest.approx(-0.1 * math.exp(-10), rel=1e-9)
    assert slew.lost_area(1.0, amplifier) == pytest.approx(0.5e-6 + 0.5 * 1e6 * 0.01e-12, rel=1e-9)


def test_a_step_still_slewing_when_the_phase_ends():
    assert slew.step_error(1.0, ota(settle_s=0.5e-6)) == pytest.approx(0.5)


def test_a_small_step_settles_linearly():
    amplifier = ota()
    assert slew.slewing_time(0.05, amplifier) == 0
    assert slew.step_error(0.05, amplifier) == pytest.approx(0.05 * math.exp(-19), rel=1e-9)
    assert slew.lost_area(-0.05, amplifier) == pytest.approx(-0.05 * 0.1e-6)


def test_slewing_fraction_of_the_peak_step():
    amplifier = ota()
    peak = 2 * 10.0 * math.sin(math.pi * 4e3 / FS)               # 1.96 V
    assert slew.slewing_fraction(10.0, 4e3, FS, amplifier) == pytest.approx((peak / 1e6 - 0.1e-6) / 1.9e-6)


# DISTORTION
def test_full_slew_harmonics_against_the_ramped_waveform():
    hd3, hd5 = ramped_hold(3.0, 4e3, 1e6)
    assert slew.full_slew_harmonic(3.0, 4e3, FS, 1e6, 3) == pytest.approx(hd3, rel=0.01)
    assert slew.full_slew_harmonic(3.0, 4e3, FS, 1e6, 5) == pytest.approx(hd5, rel=0.02)
    fast = ota(tau_s=1e-12)
    held = slew.held_harmonics(3.0, 4e3, FS, fast, orders=(3, 5))
    assert held == pytest.approx([hd3, hd5], rel=0.02)


def test_hd3_doubles_with_the_amplitude_and_halves_with_the_slew_rate():
    base = slew.full_slew_harmonic(0.25, 2e3, FS, 0.05e6, 3)
    assert slew.full_slew_harmonic(0.5, 2e3, FS, 0.05e6, 3) == pytest.approx(2 * base)
    assert slew.full_slew_harmonic(0.25, 2e3, FS, 0.1e6, 3) == pytest.approx(base / 2)


def test_no_slewing_no_distortion():
    amplifier = ota(slew_v_per_us=10.0, settle_s=3.85e-6)
    assert slew.thd(slew.held_harmonics(0.25, 2e3, FS, amplifier)) < 1e-9
    assert slew.thd(slew.sampled_harmonics(0.25, 2e3, FS, amplifier)) < 1e-9


def test_sampled_distortion_rises_with_the_swing():
    amplifier = ota(slew_v_per_us=0.05, tau_s=0.3e-6, settle_s=3.85e-6)
    low, high = (slew.thd(slew.sampled_harmonics(amplitude, 2e3, FS, amplifier)) for amplitude in (0.25, 1.0))
    assert 0 < low < high


def test_bad_tones_fail():
    amplifier = ota()
    with pytest.raises(slew.SlewError):
        slew.full_slew_harmonic(1.0, 4e3, FS, 1e6, 4)
    with pytest.raises(slew.SlewError):
        slew.full_slew_harmonic(1.0, 70e3, FS, 1e6, 3)
    with pytest.raises(slew.SlewError):
        slew.held_harmonics(1.0, 3e3, FS, amplifier, periods=1)     # not a whole number of clocks
    with pytest.raises(slew.SlewError):
        slew.sampled_harmonics(0.0, 2e3, FS, amplifier)
