import math
from pathlib import Path

import numpy as np
import pytest

from model.biquad import Biquad
from model.capacitors import read_capacitors

CASES = Path(__file__).parent / "cases"
FS = 128e3


@pytest.fixture
def caps():
    return read_capacitors(CASES / "capacitors_int_bp.sp", CASES / "capacitors_int_lp.sp")


def run_tone(biquad, frequency, periods=400):
    """Gain of the difference equations themselves at one tone, from the last 100 periods of V2."""
    clocks = int(round(periods * biquad.fs / frequency))
    n = np.arange(clocks)
    u = np.sin(2 * np.pi * frequency * n / biquad.fs)
    v1, v2 = 0.0, 0.0
    out = np.empty(clocks)
    for index in range(clocks):
        v1 = v1 + (biquad.cin * u[index] - biquad.c1 * v2 - biquad.cq * v1) / biquad.c2
        v2 = v2 + biquad.c3 / biquad.c4 * v1
        out[index] = v2
    tail = slice(clocks - int(round(100 * biquad.fs / frequency)), clocks)
    basis = np.exp(-2j * np.pi * frequency * n[tail] / biquad.fs)
    return 20 * math.log10(2 * abs(np.mean(out[tail] * basis)))


def test_dc_gain_is_cin_over_c1(caps):
    biquad = Biquad.from_capacitors(dict(caps, cin=2 * caps["c1"]), FS)
    assert biquad.gain_db(1e-3) == pytest.approx(20 * math.log10(2), abs=1e-6)


@pytest.mark.parametrize("frequency", [2e3, 4e3, 8e3])
def test_response_matches_the_difference_equations(caps, frequency):
    biquad = Biquad.from_capacitors(caps, FS)
    assert biquad.gain_db(frequency) == pytest.approx(run_tone(biquad, frequency), abs=0.01)


def test_design_gains(caps):
    biquad = Biquad.from_capacitors(caps, FS)
    low, high = biquad.gain_db([2e3, 4e3])
    assert low == pytest.approx(-0.431, abs=0.002)
    assert high == pytest.approx(-2.921, abs=0.002)


def test_lossless_loop_resonates_at_the_ratio(caps):
    biquad = Biquad.from_capacitors(dict(caps, cqa=0.0, cqb=0.0), FS)
    assert abs(biquad.poles()[0]) == pytest.approx(1.0, abs=1e-12)
    assert 2 * math.sin(math.pi * biquad.f0() / FS) == pytest.approx(10 / 51, rel=1e-9)
    assert biquad.f0() == pytest.approx(biquad.f0_lossless(), rel=1e-9)


def test_test_mode_raises_q(caps):
    normal = Biquad.from_capacitors(caps, FS)
    test = Biquad.from_capacitors(caps, FS, test=True)
    assert normal.quality() == pytest.approx(0.662, abs=0.002)
    assert test.quality() == pytest.approx((10 / 51) / (2 / 51), rel=0.02)
    assert test.f0() < normal.f0()
