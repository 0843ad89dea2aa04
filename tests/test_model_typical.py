import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import noise, typical
from model.capacitors import read_capacitors

ROOT = Path(__file__).resolve().parent.parent
FS = 128e3


def test_typical_noise_inputs_give_the_noise_bench_figure():
    # The noise bench printed 110.8 uVrms at tt with the same OTA figures.
    result = noise.output_noise(read_capacitors(), FS, 27.0, typical.ota_noise_inputs(FS), (100.0, 4000.0), 8)
    assert 1e6 * result.rms() == pytest.approx(110.8, rel=0.01)
    assert 1e6 * result.rms("ktc") == pytest.approx(73.8, rel=0.01)


def test_noise_bandwidth_round_trip():
    inputs = typical.ota_noise_inputs(FS)
    for name, bandwidth in typical.NOISE_BANDWIDTH_HZ.items():
        assert inputs[name].noise_bandwidth() == pytest.approx(bandwidth, rel=1e-9)


def test_white_noise_of_a_known_bandwidth_folds_into_the_baseband():
    # 10 nV/rtHz white up to a 1 MHz single pole: the sampled variance is S0 pi/2 fp, spread over fs/2.
    white, pole = 1e-16, 1e6
    frequency = np.logspace(1, 10, 400)
    onoise = np.sqrt(white / (1 + (frequency / pole) ** 2))
    result = noise.ota_noise(frequency, onoise, np.sqrt(np.full(frequency.size, white)), FS)
    assert result.noise_bandwidth() == pytest.approx(math.pi / 2 * pole, rel=0.01)


def test_typical_amplifiers():
    int1, int2 = typical.amplifiers(read_capacitors(), FS)
    assert 20 * math.log10(int1.dc_gain) == pytest.approx(66.5)
    assert int1.beta == pytest.approx(4.9 / (4.9 + 3.0 + 0.2), rel=0.01)
    assert int2.settling_factor == pytest.approx(2 * math.pi * 0.708e6 * int2.beta * (3.90625e-6 - 52.8e-9))


def test_unknown_record_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "model.records", "nothing", "--out", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
