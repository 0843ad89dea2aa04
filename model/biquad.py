import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Biquad:
    """LDI biquad in one mode. V1 is the bandpass output and V2 the lowpass output."""

    cin: float
    c1: float
    c2: float
    cq: float
    c3: float
    c4: float
    fs: float

    @classmethod
    def from_capacitors(cls, caps, fs, test=False):
        cq = caps["cqa"] if test else caps["cqa"] + caps["cqb"]
        return cls(caps["cin"], caps["c1"], caps["c2"], cq, caps["c3"], caps["c4"], fs)

    # COEFFICIENTS
    @property
    def a1(self):
        return self.c1 / self.c2

    @property
    def a3(self):
        return self.c3 / self.c4

    @property
    def q(self):
        return self.cq / self.c2

    def numerator(self):
        """Coefficients in powers of z^-1, V2[n+1] against u[n]."""
        return np.array([0.0, self.a3 * self.cin / self.c2])

    def denominator(self):
        return np.array([1.0, -(2.0 - self.q - self.a1 * self.a3), 1.0 - self.q])

    # RESPONSE
    def response(self, frequency):
        z_inverse = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / self.fs)
        num = np.polyval(self.numerator()[::-1], z_inverse)
        den = np.polyval(self.denominator()[::-1], z_inverse)
        return num / den

    def gain_db(self, frequency):
        return 20.0 * np.log10(np.abs(self.response(frequency)))

    def dc_gain(self):
        return self.cin / self.c1

    # POLES
    def poles(self):
        return np.roots(self.denominator())

    def s_pole(self):
        return s_plane_pole(self.poles(), self.fs)

    def f0(self):
        return pole_frequency(self.s_pole())

    def quality(self):
        return pole_quality(self.s_pole())

    def f0_lossless(self):
        """Resonance of the undamped loop, 2 sin(pi f0/fs) = sqrt(a1 a3)."""
        return self.fs / math.pi * math.asin(math.sqrt(self.a1 * self.a3) / 2.0)


# POLE FIGURES
def s_plane_pole(poles, fs):
    """Upper pole of a complex pair mapped to the s-plane by s = fs ln z, which keeps the impulse response exact."""
    poles = np.asarray(poles)
    pole = poles[np.argmax(poles.imag)]
    return fs * np.log(pole)


def pole_frequency(pole):
    return abs(pole) / (2.0 * math.pi)


def pole_quality(pole):
    return abs(pole) / (-2.0 * pole.real)
