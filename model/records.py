import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

from . import noise, slew, typical
from .biquad import Biquad
from .capacitors import NetlistError, read_capacitors
from .design import CLOCK_HZ
from .nonideal import NonidealBiquad

THD_TONE_HZ = 2e3
THD_PERIODS = 8
SWING_VPP = np.round(np.arange(0.1, 4.01, 0.1), 2)     # differential
BUDGET_SLEW_V_PER_S = 0.05e6                           # the architecture's least OTA slew
NOISE_BAND_HZ = (100.0, 4000.0)
ADC_DECIMATION = 8


class RecordError(RuntimeError):
    pass


def db(value):
    return 20 * math.log10(max(value, 1e-15))


def write_table(path, header, rows, notes):
    lines = [f"# {note}" for note in notes]
    lines.append(" ".join(header))
    lines += [" ".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def plot(path, x, curves, xlabel, ylabel, logx=True):
    try:
        import matplotlib
    except ImportError:
        raise RecordError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for label, y in curves.items():
        axes.plot(x, y, label=label)
    if logx:
        axes.set_xscale("log")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# RESPONSE
def response(caps, fs, out):
    frequency = np.logspace(1, math.log10(fs / 2), 400)
    ideal = Biquad.from_capacitors(caps, fs).gain_db(frequency)
    model = NonidealBiquad.from_amplifiers(caps, fs, *typical.amplifiers(caps, fs))
    nonideal = model.gain_db(frequency)
    notes = [f"model, typical OTA figures at tt, fs = {fs:g} Hz, V2 held in p2 against the input",
             f"f0 = {model.f0():.2f} Hz, Q = {model.quality():.4f}"]
    write_table(out / "response.txt", ["frequency_hz", "ideal_db", "nonideal_db"],
                zip(frequency, ideal, nonideal), notes)
    plot(out / "response.png", frequency, {"ideal": ideal, "typical OTA": nonideal}, "frequency (Hz)", "gain (dB)")


# THD
def distortion(caps, fs, out):
    typical_ota = typical.amplifier(caps, fs, 2)
    budget_ota = dataclasses.replace(typical_ota, slew_v_per_s=BUDGET_SLEW_V_PER_S)
    rows = []
    for swing in SWING_VPP:
        amplitude = swing / 2
        row = [swing]
        for amplifier in (typical_ota, budget_ota):
            held = slew.held_harmonics(amplitude, THD_TONE_HZ, fs, amplifier, periods=THD_PERIODS)
            sampled = slew.sampled_harmonics(amplitude, THD_TONE_HZ, fs, amplifier, periods=THD_PERIODS)
            row += [slew.slewing_fraction(amplitude, THD_TONE_HZ, fs, amplifier), db(held[0]), db(slew.thd(held)),
                    db(slew.thd(sampled))]
        rows.append(row)
    notes = [f"model, slew of OTA2 at its V2 output, {THD_TONE_HZ:g} Hz tone, fs = {fs:g} Hz",
             f"typical slew {typical.SLEW_V_PER_S / 1e6:g} V/us, budget slew {BUDGET_SLEW_V_PER_S / 1e6:g} V/us; "
             "held = continuous output, sampled = end of the integrating phase; -300 dB stands for none"]
    header = ["swing_vpp"] + [f"{name}_{column}" for name in ("typical", "budget")
                              for column in ("slewing_fraction", "held_hd3_db", "held_thd_db", "sampled_thd_db")]
    write_table(out / "thd.txt", header, rows, notes)
    table = np.array(rows)
    plot(out / "thd.png", table[:, 0], {"held THD, typical slew": table[:, 3], "held THD, budget slew": table[:, 7],
                                        "sampled THD, budget slew": table[:, 8]},
         "differential output swing (Vpp)", "THD (dBc)", logx=False)


# NOISE
def noise_spectrum(caps, fs, out, temp_c=typical.TEMPERATURE_C):
    otas = typical.ota_noise_inputs(fs)
    nyquist = fs / 2 / ADC_DECIMATION
    edges = np.logspace(math.log10(NOISE_BAND_HZ[0]), math.log10(nyquist), 41)
    edges[-1] = nyquist
    rows = []
    for low, high in zip(edges[:-1], edges[1:]):
        part = noise.output_noise(caps, fs, temp_c, otas, (low, high), ADC_DECIMATION, points=50)
        width = high - low
        rows.append([math.sqrt(low * high), *(math.sqrt(value / width) * 1e9 for value in
                                              (part.total, part.ktc, part.thermal, part.flicker))])
    whole = noise.output_noise(caps, fs, temp_c, otas, NOISE_BAND_HZ, ADC_DECIMATION)
    notes = [f"model estimate from the typical OTA noise figures of the noise bench at tt and kT/C at {temp_c:g} C",
             f"V2 as the ADC reads it (every {ADC_DECIMATION}th p2), differential, nV/rtHz",
             f"{NOISE_BAND_HZ[0]:g} to {NOISE_BAND_HZ[1]:g} Hz: total {whole.rms() * 1e6:.1f} uVrms, "
             f"kT/C {whole.rms('ktc') * 1e6:.1f}, OTA thermal {whole.rms('thermal') * 1e6:.1f}, "
             f"flicker {whole.rms('flicker') * 1e6:.1f}"]
    write_table(out / "noise.txt", ["frequency_hz", "total_nv", "ktc_nv", "thermal_nv", "flicker_nv"], rows, notes)
    table = np.array(rows)
    plot(out / "noise.png", table[:, 0], {name: table[:, index] for index, name in
                                          enumerate(("total", "kT/C", "OTA thermal", "flicker"), start=1)},
         "frequency (Hz)", "noise (nV/rtHz)")


RECORDS = {"response": response, "thd": distortion, "noise": noise_spectrum}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--out", default="build/model", type=Path)
    parser.add_argument("--fs", type=float, default=CLOCK_HZ)
    args = parser.parse_args(argv)
    try:
        caps = read_capacitors()
        args.out.mkdir(parents=True, exist_ok=True)
        RECORDS[args.record](caps, args.fs, args.out)
    except (NetlistError, RecordError, noise.NoiseError, slew.SlewError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
