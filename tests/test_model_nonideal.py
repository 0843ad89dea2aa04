import math

import numpy as np
import pytest

from model.biquad import Biquad
from model.capacitors import read_capacitors
from model.design import VREF_V
from model.nonideal import (Amplifier, AmplifierError, ChargeTransfer, NonidealBiquad, feedback_factor,
                            finite_gain_error, gain_db, ideal_amplifier, martin_sedra, response, settle_time)
from model.testloop import limit_cycle
from model import typical

FS = 128e3
CU = 100e-15
CAPS = {"cin": 9 * CU, "c1": 9 * CU, "c2": 49 * CU, "cqa": 2 * CU, "cqb": 10 * CU, "c3": 9 * CU, "c4": 49 * CU}
FREQUENCY = np.array([10.0, 2e3, 4e3, 16e3, 63e3])


def single(c3, c4):
    """INT2 alone: one branch C3 into C4."""
    return dict(CAPS, c3=c3, c4=c4)


def amplifier(dc_gain=1e15, gbw_hz=1e15, beta=0.5, slew=1e15, settle_s=0.5 / FS):
    return Amplifier(dc_gain, gbw_hz, beta, slew, settle_s)


# IDEAL LIMIT
@pytest.mark.parametrize("test", [False, True])
def test_ideal_amplifiers_give_the_biquad(test):
    int1, int2 = ideal_amplifier(CAPS, FS, 1), ideal_amplifier(CAPS, FS, 2)
    expected = Biquad.from_capacitors(CAPS, FS, test=test).response(FREQUENCY)
    assert np.max(np.abs(response(CAPS, FS, FREQUENCY, int1, int2, test=test) - expected)) < 1e-9


def test_ideal_amplifier_takes_beta_from_the_drawn_capacitors():
    assert ideal_amplifier(CAPS, FS, 1).beta == pytest.approx(49 / (49 + 9 + 9 + 2 + 10))
    assert ideal_amplifier(CAPS, FS, 2).beta == pytest.approx(49 / 58)
    assert feedback_factor(CAPS, 1, 0.2e-12, test=True) == pytest.approx(4.9 / (4.9 + 2.0 + 0.2))


# FINITE GAIN
def test_charge_transfer_with_a_gain_of_100():
    # C3 = C4 and A = 100: beta = 0.5, so a unit charge step gives 1/1.02 and a held 1 V leaks to 1.01/1.02.
    stage = ChargeTransfer.from_amplifier(single(CU, CU), 2, amplifier(dc_gain=100.0))
    assert stage.gain == pytest.approx(1 / 1.02, rel=1e-12)
    assert stage.pole * 1.0 + stage.gain * 0.0 == pytest.approx(1.01 / 1.02, rel=1e-12)
    assert stage.pole * 0.0 + stage.gain * 1.0 == pytest.approx(0.980392, rel=1e-6)


def test_finite_gain_lowers_the_integrator_and_leads_its_phase():
    magnitude, phase = finite_gain_error(CAPS, 2, amplifier(dc_gain=100.0, beta=49 / 58), 1 / 32)
    assert -0.02 < magnitude < 0
    assert 0 < phase < 2


# SETTLING
def test_martin_sedra_factor_of_the_lecture():
    # k = pi beta ft/fs when the whole half clock settles
    slow = amplifier(gbw_hz=100e3, beta=0.5)
    assert slow.settling_factor == pytest.approx(math.pi * 0.5 * 100e3 / FS, rel=1e-12)
    assert slow.settling_error == pytest.approx(0.29312, rel=1e-4)
    assert martin_sedra(slow, 0.0) == pytest.approx(1 - 0.29312 * 0.5, rel=1e-4)


def test_single_pole_step_against_its_circuit():
    # One charge step of C3 = C4 (beta = 0.5) into an OTA A(s) = wt/s, integrated in small steps.
    slow = amplifier(gbw_hz=100e3, beta=0.5)
    c_branch = c_int = 1.0
    omega = 2 * math.pi * slow.gbw_hz
    steps = 20000
    dt = slow.settle_s / steps
    x, vo = -c_branch / (c_int + c_branch), 0.0          # virtual ground right after a 1 V branch dumps
    for _ in range(steps):
        dvo = -omega * x * dt
        x += c_int / (c_int + c_branch) * dvo
        vo += dvo
    held = vo - x                                        # the hold phase returns the rest with the branch open

    stage = ChargeTransfer.from_amplifier(single(CU, CU), 2, slow)
    assert 1 - stage.settling == pytest.approx(vo, rel=2e-4)
    assert 1 - stage.lost == pytest.approx(held, rel=2e-4)
    assert 1 - stage.lost == pytest.approx(1 - slow.settling_error * 0.5, rel=1e-12)


def test_settle_time_is_half_a_clock_less_the_nonoverlap():
    assert settle_time(FS, 52.8e-9) == pytest.approx(3.90625e-6 - 52.8e-9)
    with pytest.raises(AmplifierError):
        settle_time(FS, 4e-6)


# BIQUAD
def test_gain_approaches_the_ideal_as_the_ota_improves():
    ideal = Biquad.from_capacitors(CAPS, FS).gain_db(4e3)
    errors = []
    for dc_gain, gbw in [(100.0, 0.1e6), (300.0, 0.3e6), (1e3, 1e6), (1e4, 3e6), (1e6, 1e8)]:
        int1 = amplifier(dc_gain, gbw, feedback_factor(CAPS, 1), settle_s=settle_time(FS, 50e-9))
        int2 = amplifier(dc_gain, gbw, feedback_factor(CAPS, 2), settle_s=settle_time(FS, 50e-9))
        errors.append(abs(gain_db(CAPS, FS, 4e3, int1, int2) - ideal))
    assert all(later < earlier for earlier, later in zip(errors, errors[1:]))
    assert errors[0] > 0.1

    int1 = amplifier(1e9, 1e12, feedback_factor(CAPS, 1), settle_s=settle_time(FS, 50e-9))
    int2 = amplifier(1e9, 1e12, feedback_factor(CAPS, 2), settle_s=settle_time(FS, 50e-9))
    assert gain_db(CAPS, FS, 4e3, int1, int2) == pytest.approx(ideal, abs=1e-6)


def test_finite_gain_lowers_the_dc_gain_and_f0():
    int1 = amplifier(100.0, 1e12, feedback_factor(CAPS, 1))
    int2 = amplifier(100.0, 1e12, feedback_factor(CAPS, 2))
    model = NonidealBiquad.from_amplifiers(CAPS, FS, int1, int2)
    ideal = Biquad.from_capacitors(CAPS, FS)
    assert model.gain_db(1.0) < -0.05
    assert model.f0() < ideal.f0()


# INVALID INPUTS
@pytest.mark.parametrize("change", [{"dc_gain": -1000.0}, {"dc_gain": 0.0}, {"gbw_hz": 0.0}, {"beta": 0.0},
                                    {"beta": 1.5}, {"beta": -0.2}, {"slew": -1.0}, {"settle_s": 0.0},
                                    {"dc_gain": float("nan")}, {"gbw_hz": "1meg"}])
def test_invalid_amplifier_fails(change):
    with pytest.raises(AmplifierError):
        amplifier(**change)


def test_unknown_integrator_fails():
    with pytest.raises(AmplifierError):
        ideal_amplifier(CAPS, FS, 3)


# TEST LOOP
def test_test_loop_with_ideal_amplifiers_is_the_drawn_loop():
    caps = read_capacitors()
    drawn = limit_cycle(caps, VREF_V, hold=8)
    amplifiers = (ideal_amplifier(caps, FS, 1), ideal_amplifier(caps, FS, 2))
    ideal = limit_cycle(caps, VREF_V, hold=8, amplifiers=amplifiers)
    assert ideal.pattern == drawn.pattern == [35]
    assert ideal.expected_code == drawn.expected_code == 280


def test_test_loop_at_typical_and_with_a_poor_ota():
    caps = read_capacitors()
    typical_loop = limit_cycle(caps, VREF_V, hold=8, amplifiers=typical.amplifiers(caps, FS, test=True))
    assert typical_loop.expected_code == 280
    poor = tuple(amplifier(30.0, 50e3, feedback_factor(caps, index, test=True), settle_s=settle_time(FS, 50e-9))
                 for index in (1, 2))
    assert limit_cycle(caps, VREF_V, hold=8, amplifiers=poor).mean_period > 35.5
