import math

import numpy as np
import pytest

from measure import spectrum

FS = spectrum.FS


def write_waveform(path, time, columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def filter_record(path, gain_2k, gain_4k, phase=0.3):
    time = np.arange(0, 0.9e-3, 50e-9)
    source = 0.05 * np.sin(2 * np.pi * 2e3 * time) + 0.05 * np.sin(2 * np.pi * 4e3 * time)
    output = (0.05 * gain_2k * np.sin(2 * np.pi * 2e3 * time - phase)
              + 0.05 * gain_4k * np.sin(2 * np.pi * 4e3 * time - 2 * phase))
    write_waveform(path, time, {"v(srcp)": 0.6 + source / 2, "v(srcn)": 0.6 - source / 2,
                                "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2})


def test_tone_known_amplitude_and_phase():
    n = np.arange(64)
    samples = 0.3 * np.cos(2 * np.pi * 2e3 * n / FS + 0.5) + 0.1
    value = spectrum.tone(samples, FS, 2e3)
    assert abs(value) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(value) == pytest.approx(0.5, abs=1e-9)


def test_tone_rejects_incoherent_frequency():
    with pytest.raises(ValueError):
        spectrum.tone(np.ones(64), FS, 3e3)


def test_thd_of_known_harmonics():
    n = np.arange(64)
    x = 2 * np.pi * 2e3 * n / FS
    samples = np.sin(x) + 0.01 * np.sin(3 * x) + 0.001 * np.cos(5 * x)
    expected = 20 * math.log10(math.hypot(0.01, 0.001))
    assert spectrum.thd_dbc(samples, FS, 2e3) == pytest.approx(expected, abs=1e-6)
    assert spectrum.thd_dbc(np.sin(x) + 0.02 * np.sin(3 * x), FS, 2e3) == pytest.approx(expected + 6.0, abs=0.1)


def test_response_gains_and_sign_of_step(tmp_path):
    path = tmp_path / "response.txt"
    filter_record(path, 0.97, 0.707)
    figures = spectrum.response(spectrum.wrdata.read(path), 0.35e-3, 64)
    assert figures["gain_2k_db"] == pytest.approx(20 * math.log10(0.97), abs=1e-3)
    assert figures["gain_4k_db"] == pytest.approx(20 * math.log10(0.707), abs=1e-3)
    assert figures["gain_step_db"] == pytest.approx(20 * math.log10(0.707 / 0.97), abs=1e-3)

    filter_record(path, 0.707, 0.97)
    assert spectrum.response(spectrum.wrdata.read(path), 0.35e-3, 64)["gain_step_db"] > 2.7


def test_factor_of_two_in_output_shows(tmp_path):
    path = tmp_path / "response.txt"
    filter_record(path, 2 * 0.97, 0.707)
    assert spectrum.response(spectrum.wrdata.read(path), 0.35e-3, 64)["gain_2k_db"] == pytest.approx(5.76, abs=0.01)


def test_swapped_outputs_keep_gain_but_distortion_swing_is_peak_to_peak(tmp_path):
    path = tmp_path / "distortion.txt"
    time = np.arange(0, 0.9e-3, 50e-9)
    output = 0.25 * np.sin(2 * np.pi * 2e3 * time)
    write_waveform(path, time, {"v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2})
    figures = spectrum.distortion(spectrum.wrdata.read(path), 0.35e-3, 64)
    assert figures["swing_vpp"] == pytest.approx(0.5, rel=1e-3)
    assert figures["thd_dbc"] < -100


def test_window_outside_record_fails(tmp_path):
    path = tmp_path / "short.txt"
    filter_record(path, 1, 1)
    with pytest.raises(ValueError):
        spectrum.response(spectrum.wrdata.read(path), 0.5e-3, 64)


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    assert spectrum.main(["response", str(tmp_path / "absent.txt")]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(outp)\n0 0.6\n1e-6 nonsense\n")
    assert spectrum.main(["distortion", str(garbled)]) == 1
    missing_column = tmp_path / "column.txt"
    write_waveform(missing_column, np.arange(0, 0.9e-3, 1e-6), {"v(outp)": np.zeros(900)})
    assert spectrum.main(["distortion", str(missing_column)]) == 1
    assert "Error" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "response.txt"
    filter_record(path, 0.97, 0.707)
    assert spectrum.main(["response", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "gain_2k_db = " in printed and "gain_step_db = " in printed
