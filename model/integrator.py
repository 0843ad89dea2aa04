import numpy as np

# Delay of the output sample in clock periods: DDI takes it a whole period after the input, LDI half a period.
DELAY = {"ddi": 1.0, "ldi": 0.5}


def integrator_error(kind, f_over_fs):
    """Magnitude error (fraction) and phase error (degrees, negative for lag) against fs/(j w)."""
    omega_t = 2.0 * np.pi * np.asarray(f_over_fs, dtype=float)
    z = np.exp(1j * omega_t)
    actual = z ** -DELAY[kind] / (1.0 - 1.0 / z)
    ideal = 1.0 / (1j * omega_t)
    ratio = actual / ideal
    return np.abs(ratio) - 1.0, np.degrees(np.angle(ratio))
