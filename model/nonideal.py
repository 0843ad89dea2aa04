import math
from dataclasses import dataclass

import numpy as np

from .biquad import Biquad, pole_frequency, pole_quality, s_plane_pole

# Branches that share each integrator's virtual ground in its integrating phase, and its integrating capacitor
BRANCHES = {1: ("cin", "c1", "cqa", "cqb"), 2: ("c3",)}
INTEGRATING = {1: "c2", 2: "c4"}
PARKED_IN_TEST = ("cqb",)

IDEAL_GAIN = 1e15           # V/V
IDEAL_GBW_HZ = 1e15
IDEAL_SLEW_V_PER_S = 1e15


class AmplifierError(ValueError):
    pass


@dataclass(frozen=True)
class Amplifier:
    dc_gain: float        # V/V, differential open loop
    gbw_hz: float         # open-loop gain-bandwidth product with the phase's load, Hz
    beta: float           # feedback factor in the integrating phase
    slew_v_per_s: float   # differential output slew rate at the phase's load
    settle_s: float       # time available for settling in the integrating phase

    def __post_init__(self):
        for name in ("dc_gain", "gbw_hz", "slew_v_per_s", "settle_s"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise AmplifierError(f"{name} must be a positive number, not {value!r}")
        if not (isinstance(self.beta, (int, float)) and 0 < self.beta <= 1):
            raise AmplifierError(f"beta must lie in (0, 1], not {self.beta!r}")

    @property
    def gain_error(self):
        """1/(A beta), the charge left at the virtual ground against the charge transferred."""
        return 1.0 / (self.dc_gain * self.beta)

    @property
    def time_constant(self):
        """Closed-loop time constant of a single-pole OTA in its integrating phase."""
        return 1.0 / (2.0 * math.pi * self.gbw_hz * self.beta)

    @property
    def settling_factor(self):
        """Martin-Sedra k = 2 pi GBW beta t_settle."""
        return self.settle_s / self.time_constant

    @property
    def settling_error(self):
        return math.exp(-self.settling_factor)


# FEEDBACK FACTOR
def _integrator(integrator):
    if integrator not in BRANCHES:
        raise AmplifierError(f"integrator must be 1 or 2, not {integrator!r}")
    return integrator


def branch_capacitance(caps, integrator, test=False):
    names = BRANCHES[_integrator(integrator)]
    return sum(caps[name] for name in names if not (test and name in PARKED_IN_TEST))


def feedback_factor(caps, integrator, input_capacitance=0.0, test=False):
    """C_int / (C_int + branches at the virtual ground + OTA input capacitance), in the integrating phase."""
    if input_capacitance < 0:
        raise AmplifierError(f"input capacitance must not be negative, not {input_capacitance!r}")
    integrating = caps[INTEGRATING[_integrator(integrator)]]
    return integrating / (integrating + branch_capacitance(caps, integrator, test) + input_capacitance)


def settle_time(fs, nonoverlap_s):
    """Integrating phase: half a clock less the non-overlap."""
    settle = 0.5 / fs - nonoverlap_s
    if not settle > 0:
        raise AmplifierError(f"a non-overlap of {nonoverlap_s:g} s leaves no integrating phase at {fs:g} Hz")
    return settle


def ideal_amplifier(caps, fs, integrator):
    return Amplifier(IDEAL_GAIN, IDEAL_GBW_HZ, feedback_factor(caps, integrator), IDEAL_SLEW_V_PER_S, 0.5 / fs)


# ONE INTEGRATOR
@dataclass(frozen=True)
class ChargeTransfer:
    """Charge-transfer integrator with finite gain and incomplete settling, one integrating phase a clock.

    With a branch charge step dV = sum(C_k v_k)/C_int, the output settles towards t = p s + g dV from its held
    value s. At the end of the integrating phase it has gone (1 - e^-k) of the way (what the next stage samples),
    and once the hold phase ends it has gone (1 - e^-k beta sum(C_k)/C_int) of the way, because the unsettled
    virtual-ground voltage leaves its charge on the branches when they open. Together these are the
    Martin-Sedra factor 1 - e^-k + e^-k beta z^-1 of "EE247 Lecture 10: Switched-Capacitor Filters
    (continued)", section "Effect of Opamp Non-Idealities Finite Opamp Bandwidth". The finite-gain terms
    follow from charge conservation at a virtual ground held at -V/A; their integrator Q of about A is the one
    of the section "Effect of Opamp Non-Idealities Finite DC Gain".
    """

    gain: float           # g = 1/(1 + 1/(A beta))
    pole: float           # p = 1 - g sum(C_k)/(A C_int), inside the unit circle by about the gain error
    settling: float       # e^-k
    lost: float           # e^-k beta sum(C_k)/C_int

    @classmethod
    def from_amplifier(cls, caps, integrator, amplifier, test=False):
        branches = branch_capacitance(caps, integrator, test) / caps[INTEGRATING[integrator]]
        gain = 1.0 / (1.0 + amplifier.gain_error)
        pole = 1.0 - gain * branches / amplifier.dc_gain
        settling = amplifier.settling_error
        return cls(gain, pole, settling, settling * amplifier.beta * branches)


def martin_sedra(amplifier, f_over_fs):
    """H_actual / H_ideal = 1 - e^-k + e^-k beta z^-1 for an output sampled at the end of its integrating phase."""
    z_inverse = np.exp(-2j * np.pi * np.asarray(f_over_fs, dtype=float))
    error = amplifier.settling_error
    return 1 - error + error * amplifier.beta * z_inverse


def finite_gain_error(caps, integrator, amplifier, f_over_fs, test=False):
    """Magnitude error (fraction) and phase error (degrees) of a fully settled integrator with gain A."""
    stage = ChargeTransfer.from_amplifier(caps, integrator, amplifier, test)
    z_inverse = np.exp(-2j * np.pi * np.asarray(f_over_fs, dtype=float))
    ratio = stage.gain * (1 - z_inverse) / (1 - stage.pole * z_inverse)
    return np.abs(ratio) - 1.0, np.degrees(np.angle(ratio))


# BIQUAD
@dataclass(frozen=True)
class NonidealBiquad:
    """Sampled LDI biquad with both integrators as charge transfers.

    States at the start of a clock: V1 held (s1), V2 held (s2) and V1 as C3 sampled it at the end of the
    previous p2 (e1). In p1 INT2 integrates C3's charge and C1 samples V2 at the end of that phase (e2); in p2
    INT1 integrates Cin, C1 and CQ, where CQ carries V1 as held in p1. V2 is read held, in p2.
    """

    caps: dict
    fs: float
    int1: ChargeTransfer
    int2: ChargeTransfer
    test: bool = False

    @classmethod
    def from_amplifiers(cls, caps, fs, int1, int2, test=False):
        return cls(dict(caps), fs, ChargeTransfer.from_amplifier(caps, 1, int1, test),
                   ChargeTransfer.from_amplifier(caps, 2, int2, test), test)

    def matrices(self):
        ideal = Biquad.from_capacitors(self.caps, self.fs, self.test)
        kin, k1, q, k3 = ideal.cin / ideal.c2, ideal.a1, ideal.q, ideal.a3
        one, two = self.int1, self.int2

        # INT2 in p1: d2 = t2 - s2 from (s1, s2, e1)
        d2 = np.array([0.0, two.pole - 1, two.gain * k3])
        e2 = np.array([0.0, 1.0, 0.0]) + (1 - two.settling) * d2
        s2 = np.array([0.0, 1.0, 0.0]) + (1 - two.lost) * d2

        # INT1 in p2: d1 = t1 - s1
        d1 = np.array([one.pole - 1 - one.gain * q, 0.0, 0.0]) - one.gain * k1 * e2
        d1_input = one.gain * kin
        s1 = np.array([1.0, 0.0, 0.0]) + (1 - one.lost) * d1
        e1 = np.array([1.0, 0.0, 0.0]) + (1 - one.settling) * d1

        state = np.array([s1, s2, e1])
        drive = np.array([(1 - one.lost) * d1_input, 0.0, (1 - one.settling) * d1_input])
        return state, drive

    def response(self, frequency):
        """V2 held in p2 of the clock after the input is sampled, per unit input, as Biquad.response."""
        state, drive = self.matrices()
        z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float)) / self.fs)
        system = z[:, None, None] * np.eye(3) - state
        states = np.linalg.solve(system, np.broadcast_to(drive, (len(z), 3))[..., None])[..., 0]
        result = z * states[:, 1]
        return result.reshape(np.shape(frequency)) if np.ndim(frequency) else result[0]

    def gain_db(self, frequency):
        return 20.0 * np.log10(np.abs(self.response(frequency)))

    def s_pole(self):
        return s_plane_pole(np.linalg.eigvals(self.matrices()[0]), self.fs)

    def f0(self):
        return pole_frequency(self.s_pole())

    def quality(self):
        return pole_quality(self.s_pole())


def response(caps, fs, frequency, int1, int2, test=False):
    return NonidealBiquad.from_amplifiers(caps, fs, int1, int2, test).response(frequency)


def gain_db(caps, fs, frequency, int1, int2, test=False):
    return 20.0 * np.log10(np.abs(response(caps, fs, frequency, int1, int2, test)))
