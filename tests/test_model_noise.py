import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.biquad import Biquad
from model.noise import (BOLTZMANN, NoiseError, NoiseTransfer, OTA_INPUTS, OtaNoise, fold, integrate_psd,
                         ktc_variance, ota_noise, output_noise)

ROOT = Path(__file__).resolve().parent.parent
FS = 128e3
CU = 100e-15
CAPS = {"cin": 9 * CU, "c1": 9 * CU, "c2": 49 * CU, "cqa": 2 * CU, "cqb": 10 * CU, "c3": 9 * CU, "c4": 49 * CU}


def synthetic_ota(white=8e-15, flicker=1e-10, gain=1.6, pole=1e6):
    frequency = np.logspace(1, 9, 161)
    input_psd = white + flicker / frequency
    output_psd = input_psd * gain ** 2 / (1 + (frequency / pole) ** 2)
    return frequency, np.sqrt(output_psd), np.sqrt(input_psd)


def otas(**kwargs):
    frequency, onoise, inoise = synthetic_ota(**kwargs)
    return {name: ota_noise(frequency, onoise, inoise, FS) for name in OTA_INPUTS}


# KT/C
def test_ktc_of_one_picofarad():
    variance = ktc_variance(1e-12, 27.0)
    assert variance == pytest.approx(2 * BOLTZMANN * 300.15 * 1e-12)
    assert math.sqrt(variance) / 1e-12 == pytest.approx(91.0e-6, rel=0.01)   # differential, two 1 pF sides
    assert ktc_variance(2e-12, 27.0) == pytest.approx(2 * variance)


def test_ktc_of_one_picofarad_at_300_kelvin():
    variance = ktc_variance(1e-12, 300.0 - 273.15)
    assert math.sqrt(variance / 2) / 1e-12 == pytest.approx(64.36e-6, rel=1e-3)     # kT/C of one side


def test_ktc_rejects_bad_values():
    with pytest.raises(NoiseError):
        ktc_variance(0.0, 27.0)
    with pytest.raises(NoiseError):
        ktc_variance(1e-12, -300.0)


# SPECTRA
def test_flat_psd_over_a_band():
    frequency = np.array([10.0, 1e3, 1e5])
    assert integrate_psd(frequency, np.full(3, 4e-16), 100.0, 4000.0) == pytest.approx(4e-16 * 3900)


def test_one_over_f_over_a_decade():
    frequency = np.logspace(1, 5, 9)
    assert integrate_psd(frequency, 1e-12 / frequency, 100.0, 1000.0) == pytest.approx(1e-12 * math.log(10))


def test_bad_spectra_fail():
    with pytest.raises(NoiseError):
        integrate_psd([10.0, 100.0], [1e-16, float("nan")])
    with pytest.raises(NoiseError):
        integrate_psd([100.0, 10.0], [1e-16, 1e-16])
    with pytest.raises(NoiseError):
        integrate_psd([10.0, 100.0], [1e-16, -1e-16])
    with pytest.raises(NoiseError):
        integrate_psd([10.0, 100.0], [1e-16, 1e-16], 5.0, 50.0)


def test_folding_a_flat_psd():
    frequency = np.linspace(100, 4000, 5)
    assert fold(lambda f: np.ones_like(f), frequency, FS, 8) == pytest.approx(np.full(5, 8.0))


def test_folding_moves_a_tone_to_its_alias():
    def narrow(f):
        return np.where(np.abs(f - 17e3) < 50, 1.0, 0.0)

    assert fold(narrow, np.array([1e3, 3e3]), FS, 8) == pytest.approx([1.0, 0.0])


# TRANSFER
def test_signal_transfer_is_the_biquad():
    frequency = np.array([100.0, 2e3, 4e3, 20e3])
    expected = Biquad.from_capacitors(CAPS, FS).response(frequency)
    assert NoiseTransfer(CAPS, FS).transfer("signal", frequency) == pytest.approx(expected, rel=1e-9)


def test_hold_noise_of_ota2_reaches_v2_unchanged():
    assert NoiseTransfer(CAPS, FS).transfer("ota2_p2", [10.0, 30e3]) == pytest.approx([1.0, 1.0])


def test_dc_gains_from_charge_balance():
    transfer = NoiseTransfer(CAPS, FS)
    cq = CAPS["cqa"] + CAPS["cqb"]
    summing = CAPS["cin"] + CAPS["c1"] + cq
    assert abs(transfer.transfer("cin", 1e-3)[0]) == pytest.approx(1 / CAPS["c1"], rel=1e-6)
    assert abs(transfer.transfer("c3", 1e-3)[0]) == pytest.approx(cq / (CAPS["c1"] * CAPS["c3"]), rel=1e-6)
    assert abs(transfer.flicker_transfer(1, 1e-3)[0]) == pytest.approx(summing / CAPS["c1"], rel=1e-6)
    assert abs(transfer.flicker_transfer(2, 1e-3)[0]) == pytest.approx(cq / CAPS["c1"], rel=1e-6)


def test_missing_or_garbled_capacitor_fails():
    with pytest.raises(NoiseError, match="c4"):
        NoiseTransfer({key: value for key, value in CAPS.items() if key != "c4"}, FS)
    with pytest.raises(NoiseError):
        NoiseTransfer({**CAPS, "c2": -1e-12}, FS)
    with pytest.raises(NoiseError):
        NoiseTransfer({**CAPS, "c2": "4.9p"}, FS)
    with pytest.raises(NoiseError):
        NoiseTransfer(CAPS, FS).transfer("c5", [1e3])


# OTA NOISE
def test_ota_noise_of_a_single_pole_loop():
    white, flicker, gain, pole = 8e-15, 1e-10, 1.6, 1e6
    result = ota_noise(*synthetic_ota(white, flicker, gain, pole), FS)
    assert result.gain == pytest.approx(gain, rel=1e-3)
    assert result.white == pytest.approx(white + flicker / (FS / 2), rel=1e-3)
    upper, lower = 1e9, FS / 2
    expected = white * pole * (math.atan(upper / pole) - math.atan(lower / pole)) + flicker * (
        math.log(upper / lower) - 0.5 * math.log((1 + (upper / pole) ** 2) / (1 + (lower / pole) ** 2)))
    assert result.folded_variance == pytest.approx(expected, rel=0.01)
    assert result.flicker_psd(1e3) == pytest.approx(flicker / 1e3 - flicker / (FS / 2), rel=0.01)


def test_white_level_is_the_least_density_either_way():
    frequency, onoise, inoise = synthetic_ota()
    falling = ota_noise(frequency, onoise, inoise, FS)
    bump = np.where((frequency > 5e3) & (frequency < 20e3), 0.5, 1.0)
    dipped = ota_noise(frequency, onoise * bump, inoise * bump, FS)
    assert dipped.white == pytest.approx(0.25 * np.min((inoise ** 2)[(frequency > 5e3) & (frequency < 20e3)]))
    assert dipped.white < falling.white


def test_garbled_noise_run_fails():
    frequency, onoise, inoise = synthetic_ota()
    with pytest.raises(NoiseError):
        ota_noise(frequency, onoise, inoise[:-1], FS)
    with pytest.raises(NoiseError):
        ota_noise(frequency, np.where(frequency > 1e5, np.nan, onoise), inoise, FS)
    with pytest.raises(NoiseError):
        ota_noise(frequency[:100], onoise[:100], inoise[:100], FS)       # stops below 10 fs
    with pytest.raises(NoiseError):
        ota_noise(frequency, onoise / (1 + frequency / 3e3), inoise, FS)  # loop not flat below fs/2


# OUTPUT NOISE
def test_sampled_ktc_through_a_unit_transfer():
    ktc = BOLTZMANN * 300.15 / 1e-12                               # one 1 pF sample, 64 uV rms
    quiet = OtaNoise(np.array([10.0, FS / 2]), np.full(2, 1e-40), 1e-40, 1.0, 1e-40)
    inputs = {name: quiet for name in OTA_INPUTS}
    inputs["ota2_p2"] = OtaNoise(np.array([10.0, FS / 2]), np.full(2, 1e-40), 1e-40, 1.0, ktc)
    result = output_noise(CAPS, FS, 27.0, inputs)
    assert result.parts["thermal_ota2_p2"] == pytest.approx(ktc * 3900 / (FS / 2), rel=1e-6)
    assert math.sqrt(result.parts["thermal_ota2_p2"]) == pytest.approx(15.9e-6, rel=0.01)


def test_ktc_halves_when_every_capacitor_doubles():
    quiet = otas(white=1e-30, flicker=1e-40)
    single = output_noise(CAPS, FS, 27.0, quiet)
    double = output_noise({key: 2 * value for key, value in CAPS.items()}, FS, 27.0, quiet)
    assert double.ktc == pytest.approx(single.ktc / 2, rel=1e-6)
    assert single.thermal < 1e-6 * single.ktc


def test_ktc_of_the_input_branch_by_hand():
    frequency = np.linspace(100, 4000, 4000)
    gain = np.abs(NoiseTransfer(CAPS, FS).transfer("cin", frequency)) ** 2
    expected = np.trapezoid(gain, frequency) * 4 * BOLTZMANN * 300.15 * CAPS["cin"] / (FS / 2)
    assert output_noise(CAPS, FS, 27.0, otas()).parts["ktc_cin"] == pytest.approx(expected, rel=1e-6)


def test_adc_reading_folds_the_hold_noise():
    noisy = otas()
    direct = output_noise(CAPS, FS, 27.0, noisy)
    read = output_noise(CAPS, FS, 27.0, noisy, decimation=8)
    assert read.parts["thermal_ota2_p2"] == pytest.approx(8 * direct.parts["thermal_ota2_p2"], rel=1e-6)
    assert read.total > direct.total


def test_missing_ota_configuration_fails():
    partial = otas()
    del partial["ota1_p2"]
    with pytest.raises(NoiseError, match="ota1_p2"):
        output_noise(CAPS, FS, 27.0, partial)
    with pytest.raises(NoiseError):
        output_noise(CAPS, FS, 27.0, otas(), band=(100.0, 9000.0), decimation=8)


# BENCH
def test_bench_without_a_corner_prints_no_figure(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], cwd=tmp_path, capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "output_uvrms" not in done.stdout
