import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Noise inputs: each OTA in each phase, and the charge of each switched branch
OTA_INPUTS = ("ota1_p1", "ota1_p2", "ota2_p1", "ota2_p2")
BRANCH_INPUTS = ("cin", "c1", "cqa", "cqb", "c3")
CAPACITORS = ("cin", "c1", "c2", "cqa", "cqb", "c3", "c4")

# End of each phase within a clock period, as a fraction of it
SAMPLE_TIME = {"ota1_p1": 0.5, "ota1_p2": 1.0, "ota2_p1": 0.5, "ota2_p2": 1.0}

FLAT_GAIN = 0.02            # closed-loop gain up to fs/2 within 2% of its value at the reference frequency


class NoiseError(ValueError):
    pass


# KT/C
def ktc_variance(capacitance, temp_c):
    """Differential charge variance (C^2) that one phase of a switched branch leaves, both sides together."""
    if not capacitance > 0:
        raise NoiseError(f"capacitance must be positive, not {capacitance!r}")
    kelvin = temp_c + ZERO_CELSIUS
    if not kelvin > 0:
        raise NoiseError(f"temperature below absolute zero: {temp_c!r} C")
    return 2.0 * BOLTZMANN * kelvin * capacitance


# SPECTRA
def integrate_psd(frequency, psd, low=None, high=None):
    """Integral of a one-sided PSD, exact for a power law between points, optionally clipped to [low, high]."""
    frequency, psd = _spectrum(frequency, psd)
    if low is not None or high is not None:
        low = frequency[0] if low is None else low
        high = frequency[-1] if high is None else high
        if not frequency[0] <= low < high <= frequency[-1]:
            raise NoiseError(f"band {low:g} to {high:g} Hz is not inside {frequency[0]:g} to {frequency[-1]:g} Hz")
        inner = (frequency > low) & (frequency < high)
        edges = np.exp(np.interp(np.log([low, high]), np.log(frequency), np.log(psd)))
        frequency = np.concatenate(([low], frequency[inner], [high]))
        psd = np.concatenate(([edges[0]], psd[inner], [edges[1]]))
    ratio = frequency[1:] / frequency[:-1]
    slope = np.log(psd[1:] / psd[:-1]) / np.log(ratio)
    start = psd[:-1] * frequency[:-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        power = np.where(np.abs(slope + 1) < 1e-9, start * np.log(ratio), start * (ratio ** (slope + 1) - 1) / (slope + 1))
    return float(np.sum(power))


def _spectrum(frequency, psd):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise NoiseError("a spectrum needs matching frequency and PSD vectors of at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise NoiseError("a spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("spectrum frequencies must be positive and rising")
    if np.any(psd <= 0):
        raise NoiseError("a noise PSD must be positive everywhere")
    return frequency, psd


def fold(psd, frequency, fs, decimation):
    """One-sided PSD of a sequence at fs after keeping every decimation-th sample, at frequency (below fs/2/decimation)."""
    frequency = np.asarray(frequency, dtype=float)
    if decimation < 1 or int(decimation) != decimation:
        raise NoiseError(f"decimation must be a whole number, not {decimation!r}")
    out_rate = fs / decimation
    if np.any(frequency < 0) or np.any(frequency > out_rate / 2):
        raise NoiseError(f"folded frequencies must lie within 0 to {out_rate / 2:g} Hz")
    total = np.zeros_like(frequency)
    for image in range(int(decimation)):
        shifted = (frequency + image * out_rate + fs / 2) % fs - fs / 2
        total += psd(np.abs(shifted))
    return total


# OTA NOISE FROM .NOISE
@dataclass(frozen=True)
class OtaNoise:
    """Input-referred differential noise of one OTA in one phase configuration.

    Below fs/2 the density is kept as simulated, and above fs/2 only its sampled variance, which folds.
    """

    frequency: np.ndarray   # Hz, up to fs/2
    input_psd: np.ndarray   # V^2/Hz at those frequencies
    white: float            # V^2/Hz, the least input density between the reference and fs/2
    gain: float             # closed-loop noise gain at the reference frequency
    folded_variance: float  # V^2 of one sample, input-referred, from the noise above fs/2

    def baseband_psd(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if np.any(frequency < self.frequency[0]) or np.any(frequency > self.frequency[-1]):
            raise NoiseError(f"baseband noise is known from {self.frequency[0]:g} to {self.frequency[-1]:g} Hz only")
        return np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(self.input_psd)))

    def flicker_psd(self, frequency):
        return np.maximum(self.baseband_psd(frequency) - self.white, 0.0)

    def noise_bandwidth(self):
        """Equivalent noise bandwidth of the closed loop for the white density."""
        return self.frequency[-1] + self.folded_variance / self.white


def ota_noise(frequency, onoise, inoise, fs, reference_hz=1e3):
    """One OTA configuration from its .noise run (output and input-referred densities in V/rtHz)."""
    frequency, output_psd = _spectrum(frequency, np.asarray(onoise, dtype=float) ** 2)
    _, input_psd = _spectrum(frequency, np.asarray(inoise, dtype=float) ** 2)
    nyquist = fs / 2
    if not frequency[0] <= reference_hz < nyquist:
        raise NoiseError(f"the sweep must start at or below {reference_hz:g} Hz")
    if frequency[-1] < 10 * fs:
        raise NoiseError(f"the sweep stops at {frequency[-1]:g} Hz, below ten clock frequencies")
    gain_sq = output_psd / input_psd
    log_f = np.log(frequency)
    reference_gain = math.sqrt(math.exp(np.interp(math.log(reference_hz), log_f, np.log(gain_sq))))
    nyquist_gain = math.sqrt(math.exp(np.interp(math.log(nyquist), log_f, np.log(gain_sq))))
    if abs(nyquist_gain / reference_gain - 1) > FLAT_GAIN:
        raise NoiseError(f"the closed-loop gain moves by more than {100 * FLAT_GAIN:.0f}% below fs/2")

    below = frequency < nyquist
    edge = math.exp(np.interp(math.log(nyquist), log_f, np.log(input_psd)))
    baseband_f = np.append(frequency[below], nyquist)
    baseband_psd = np.append(input_psd[below], edge)
    white = float(np.min(baseband_psd[baseband_f >= reference_hz]))
    folded = integrate_psd(frequency, output_psd, nyquist, frequency[-1]) / reference_gain ** 2
    return OtaNoise(baseband_f, baseband_psd, white, reference_gain, folded)


# NOISE TRANSFER
@dataclass(frozen=True)
class NoiseTransfer:
    """Sampled LDI biquad with a noise input at every OTA phase and every switched branch, read at V2 in p2.

    States at the start of a cycle: INT1 (V1 held in p1), INT2 (V2 before it integrates in p1) and the V1
    sample on C3. An OTA input is its input-referred sample at the end of that phase; a branch input is the
    noise charge that the branch delivers in one cycle.
    """

    caps: dict
    fs: float

    def __post_init__(self):
        missing = [name for name in CAPACITORS if name not in self.caps]
        if missing:
            raise NoiseError(f"no capacitance for {', '.join(missing)}")
        for name in CAPACITORS:
            value = self.caps[name]
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise NoiseError(f"capacitance {name} must be a positive number, not {value!r}")
        if not self.fs > 0:
            raise NoiseError(f"clock frequency must be positive, not {self.fs!r}")

    def matrices(self):
        c = self.caps
        k1, k3, kin = c["c1"] / c["c2"], c["c3"] / c["c4"], c["cin"] / c["c2"]
        q = (c["cqa"] + c["cqb"]) / c["c2"]
        summing = (c["cin"] + c["c1"] + c["cqa"] + c["cqb"]) / c["c2"]
        update = [1 - q, -k1, -k1 * k3]
        state = np.array([update, [0.0, 1.0, k3], update])
        output = np.array([0.0, 1.0, k3])

        # Columns: INT1 state, INT2 state, C3 sample; then the output
        inputs = {
            "signal": ([kin, 0.0, kin], 0.0),
            "ota1_p1": ([-q, 0.0, -q], 0.0),
            "ota1_p2": ([summing, 0.0, summing + 1], 0.0),
            "ota2_p1": ([-k1 * (1 + k3), k3, -k1 * (1 + k3)], k3),
            "ota2_p2": ([0.0, 0.0, 0.0], 1.0),
            "c3": ([-k1 / c["c4"], 1 / c["c4"], -k1 / c["c4"]], 1 / c["c4"]),
        }
        for name in ("cin", "c1", "cqa", "cqb"):
            inputs[name] = ([1 / c["c2"], 0.0, 1 / c["c2"]], 0.0)
        return state, output, {name: (np.array(column), direct) for name, (column, direct) in inputs.items()}

    def transfer(self, name, frequency):
        """V2 per unit input sample (V/V or V/C) at each frequency."""
        state, output, inputs = self.matrices()
        if name not in inputs:
            raise NoiseError(f"no noise input {name!r}")
        column, direct = inputs[name]
        z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float)) / self.fs)
        system = z[:, None, None] * np.eye(len(output)) - state
        response = np.linalg.solve(system, np.broadcast_to(column, (len(z), len(output)))[..., None])[..., 0]
        return response @ output + direct

    def flicker_transfer(self, ota, frequency):
        """V2 per volt of a slow input noise of OTA 1 or 2, seen in both of its phases."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        total = np.zeros(frequency.shape, dtype=complex)
        for phase in (1, 2):
            name = f"ota{ota}_p{phase}"
            total += self.transfer(name, frequency) * np.exp(2j * np.pi * frequency * SAMPLE_TIME[name] / self.fs)
        return total


# OUTPUT NOISE
@dataclass(frozen=True)
class OutputNoise:
    ktc: float              # V^2 in the band, each part
    thermal: float
    flicker: float
    parts: dict             # V^2 of each input

    @property
    def total(self):
        return self.ktc + self.thermal + self.flicker

    def rms(self, part="total"):
        return math.sqrt(getattr(self, part))


def output_noise(caps, fs, temp_c, otas, band=(100.0, 4000.0), decimation=1, points=4000):
    """Differential V2 noise in the band: kT/C of every branch in both phases, OTA thermal (folded) and flicker.

    otas maps each of OTA_INPUTS to its OtaNoise. With decimation above 1 the V2 sequence is read as the ADC
    reads it, every decimation-th p2, which folds the whole band of the filter's output.
    """
    missing = [name for name in OTA_INPUTS if name not in otas]
    if missing:
        raise NoiseError(f"no OTA noise for {', '.join(missing)}")
    low, high = band
    if not 0 < low < high:
        raise NoiseError(f"band {band!r} is not a rising pair of positive frequencies")
    if high > fs / 2 / decimation:
        raise NoiseError(f"band edge {high:g} Hz is above the Nyquist frequency of the reading")
    transfer = NoiseTransfer(dict(caps), fs)
    frequency = np.linspace(low, high, points)

    def spectrum(psd):
        return fold(psd, frequency, fs, decimation) if decimation > 1 else psd(frequency)

    def white_input(name, variance):
        return lambda f: np.abs(transfer.transfer(name, f)) ** 2 * variance / (fs / 2)

    # The CMFB capacitors are left out, because their charge noise is common mode or lands on a driven output.
    parts = {}
    for name in BRANCH_INPUTS:
        variance = 2 * ktc_variance(caps[name], temp_c)         # sampling and charge transfer
        parts[f"ktc_{name}"] = np.trapezoid(spectrum(white_input(name, variance)), frequency)
    for name in OTA_INPUTS:
        parts[f"thermal_{name}"] = np.trapezoid(spectrum(white_input(name, otas[name].folded_variance)), frequency)

    # Noise below fs/2 is seen alike in both phases of an OTA, so it goes through the two-phase transfer.
    for ota in (1, 2):
        pair = (otas[f"ota{ota}_p1"], otas[f"ota{ota}_p2"])
        for kind in ("white", "flicker"):
            def psd(f, ota=ota, pair=pair, kind=kind):
                slow = sum(part.flicker_psd(f) if kind == "flicker" else np.full_like(f, part.white) for part in pair) / 2
                return np.abs(transfer.flicker_transfer(ota, f)) ** 2 * slow

            key = f"thermal_ota{ota}_baseband" if kind == "white" else f"flicker_ota{ota}"
            parts[key] = np.trapezoid(spectrum(psd), frequency)

    def share(prefix):
        return float(sum(value for key, value in parts.items() if key.startswith(prefix)))

    return OutputNoise(share("ktc_"), share("thermal_"), share("flicker_"), {key: float(value) for key, value in parts.items()})
