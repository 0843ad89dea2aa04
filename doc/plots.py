"""Datasheet plots: python3 doc/plots.py writes doc/response.png and doc/noise.png (needs matplotlib)."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import noise, typical  # noqa: E402
from model.biquad import Biquad  # noqa: E402
from model.capacitors import read_capacitors  # noqa: E402
from model.design import CLOCK_HZ  # noqa: E402
from model.nonideal import NonidealBiquad  # noqa: E402

# TRANSISTOR POINTS
# Gains at 2 and 4 kHz of the response bench (extracted integrators), CI run of 6206168
TRANSISTOR_GAINS_DB = {
    "tt": (-0.277581, -3.01023),
    "ss_cold": (-0.278209, -3.01001),
    "ff_hot": (-0.275095, -3.00761),
}
MARKERS = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}
TONES_HZ = (2e3, 4e3)

NOISE_BAND_HZ = (100.0, 4000.0)
ADC_DECIMATION = 8


def axes_for(pyplot, title):
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def response_plot(pyplot, caps, path):
    frequency = np.logspace(1, math.log10(CLOCK_HZ / 2), 400)
    ideal = Biquad.from_capacitors(caps, CLOCK_HZ).gain_db(frequency)
    model = NonidealBiquad.from_amplifiers(caps, CLOCK_HZ, *typical.amplifiers(caps, CLOCK_HZ)).gain_db(frequency)

    figure, axes = axes_for(pyplot, "Response, V2 held in p2 (model lines, transistor points)")
    axes.plot(frequency, ideal, label="model, ideal OTA")
    axes.plot(frequency, model, "--", label="model, typical OTA")
    for corner, gains in TRANSISTOR_GAINS_DB.items():
        axes.plot(TONES_HZ, gains, MARKERS[corner], label=f"transistors, {corner}")
    axes.set_xscale("log")
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def noise_plot(pyplot, caps, path):
    otas = typical.ota_noise_inputs(CLOCK_HZ)
    nyquist = CLOCK_HZ / 2 / ADC_DECIMATION
    edges = np.logspace(math.log10(NOISE_BAND_HZ[0]), math.log10(nyquist), 31)
    edges[-1] = nyquist
    centre, parts = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        part = noise.output_noise(caps, CLOCK_HZ, typical.TEMPERATURE_C, otas, (low, high), ADC_DECIMATION, points=50)
        centre.append(math.sqrt(low * high))
        parts.append([math.sqrt(value / (high - low)) * 1e9 for value in (part.total, part.ktc, part.thermal, part.flicker)])
    parts = np.array(parts)

    figure, axes = axes_for(pyplot, "Output noise density at the ADC, tt (estimate, model)")
    for index, label in enumerate(("total", "kT/C", "OTA thermal", "flicker")):
        axes.plot(centre, parts[:, index], label=label)
    axes.set_xscale("log")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise (nV/rtHz)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    try:
        import matplotlib
    except ImportError:
        print("error: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    from matplotlib import pyplot

    caps = read_capacitors()
    response_plot(pyplot, caps, ROOT / "doc" / "response.png")
    noise_plot(pyplot, caps, ROOT / "doc" / "noise.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
