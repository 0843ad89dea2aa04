import numpy as np
import pytest

from measure import loop

FREQ = np.logspace(0, 9, 901)


def two_pole(dc_gain, pole_hz, second_pole_hz, freq=FREQ):
    s = 1j * freq
    return dc_gain / ((1 + s / pole_hz) * (1 + s / second_pole_hz))


# KNOWN ANSWERS

def test_two_pole_margin():
    # 1e4 with poles at 100 Hz and 1 MHz crosses near 0.786 MHz, where the margin is 90 - 38.2 deg
    figures = loop.margins(FREQ, two_pole(1e4, 100, 1e6))
    assert figures.dc_gain_db == pytest.approx(80, abs=0.01)
    assert figures.unity_hz == pytest.approx(0.786e6, rel=0.01)
    assert figures.phase_margin_deg == pytest.approx(51.8, abs=0.3)


def test_unity_frequency_of_single_pole():
    assert loop.unity_frequency(FREQ, two_pole(1e3, 1e3, 1e12)) == pytest.approx(1e6, rel=0.01)


def test_middlebrook_recovers_loaded_loop_gain():
    # Return side: a source of -A vf behind Zr, loaded by the forward impedance Zf
    gain, z_forward, z_return = 50.0 + 3j, 2.0 - 1j, 0.7 + 0.4j
    v_forward = np.array([1.0, 2.0])
    v_return = -v_forward * (gain + z_return / z_forward)
    i_forward = 1.0 / z_forward
    i_return = (1.0 + gain) / z_return
    tv = loop.voltage_ratio(v_forward, v_return)
    ti = loop.current_ratio(np.full(2, i_forward + i_return), np.full(2, i_return))
    expected = gain * z_forward / (z_forward + z_return)
    assert np.allclose(loop.middlebrook(tv, ti), expected)


def test_ideal_break_needs_no_current_correction():
    tv = np.array([100.0 + 0j, 10.0 - 5j])
    ti = np.array([1e12, 1e12])
    assert np.allclose(loop.middlebrook(tv, ti), tv, rtol=1e-9)


# WORST OF SEVERAL CROSSINGS, BOTH ORDERS

def _notched(first_margin_low):
    # A notch from 10 to 30 kHz adds a crossing at 10 kHz ahead of the one near 0.786 MHz
    shaped = two_pole(1e4, 100, 1e6) * np.where((FREQ > 1e4) & (FREQ < 3e4), 1e-5, 1.0)
    if first_margin_low:
        shaped = shaped * np.exp(-1j * np.radians(140) * ((FREQ > 9e3) & (FREQ < 3e4)))
    return shaped


def test_worst_crossing_first():
    figures = loop.margins(FREQ, _notched(first_margin_low=True))
    assert figures.unity_hz == pytest.approx(1e4, rel=0.03)
    assert figures.phase_margin_deg < 0


def test_worst_crossing_last():
    figures = loop.margins(FREQ, _notched(first_margin_low=False))
    assert figures.unity_hz == pytest.approx(0.786e6, rel=0.01)
    assert figures.phase_margin_deg == pytest.approx(51.8, abs=0.3)


# SIGN

def test_positive_feedback_is_refused():
    with pytest.raises(loop.LoopError):
        loop.margins(FREQ, -two_pole(1e4, 100, 1e6))


def test_voltage_ratio_sign():
    assert loop.voltage_ratio(np.array([0.01, 0.02]), np.array([-0.99, -0.98]))[0].real == pytest.approx(99)


# LOOP AROUND A POSITIVE-FEEDBACK LOOP

def _unstable_open_loop(freq=FREQ):
    # One right-half-plane pole at 100 Hz, so T starts at 180 deg and rises towards -90 deg
    s = 1j * freq
    return 1e4 / ((s / 100 - 1) * (1 + s / 1e6))


def test_unstable_open_loop_margin():
    figures = loop.margins(FREQ, _unstable_open_loop(), unstable_open_loop=True)
    assert figures.unity_hz == pytest.approx(0.786e6, rel=0.01)
    assert figures.phase_margin_deg == pytest.approx(51.8, abs=0.3)


def test_unstable_open_loop_refused_by_default():
    with pytest.raises(loop.LoopError):
        loop.margins(FREQ, _unstable_open_loop())


def test_plain_positive_feedback_reads_negative_margin():
    figures = loop.margins(FREQ, -two_pole(1e4, 100, 1e6), unstable_open_loop=True)
    assert figures.phase_margin_deg == pytest.approx(-128.2, abs=0.3)


def test_stable_open_loop_unchanged_by_flag():
    figures = loop.margins(FREQ, two_pole(1e4, 100, 1e6), unstable_open_loop=True)
    assert figures.phase_margin_deg == pytest.approx(51.8, abs=0.3)


# MISSING OR GARBLED INPUT

def test_no_crossing_fails():
    with pytest.raises(loop.LoopError):
        loop.margins(FREQ, np.full(FREQ.size, 10.0 + 0j))


def test_below_unity_at_start_fails():
    with pytest.raises(loop.LoopError):
        loop.margins(FREQ, two_pole(0.5, 100, 1e6))


def test_not_finite_fails():
    gain = two_pole(1e4, 100, 1e6)
    gain[10] = np.nan
    with pytest.raises(loop.LoopError):
        loop.margins(FREQ, gain)


def test_length_mismatch_fails():
    with pytest.raises(loop.LoopError):
        loop.margins(FREQ, two_pole(1e4, 100, 1e6)[:-1])


def test_falling_frequency_fails():
    with pytest.raises(loop.LoopError):
        loop.margins(FREQ[::-1], two_pole(1e4, 100, 1e6))


def test_missing_injection_fails():
    with pytest.raises(loop.LoopError):
        loop.voltage_ratio(np.zeros(3), np.ones(3))
    with pytest.raises(loop.LoopError):
        loop.current_ratio(1.0, np.ones(3))


def test_stability_post_without_waveforms_fails(tmp_path):
    import importlib.util
    from pathlib import Path

    from measure import wrdata

    path = Path(__file__).resolve().parent.parent / "benches" / "stability_post.py"
    spec = importlib.util.spec_from_file_location("stability_post", path)
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    with pytest.raises(wrdata.WaveformError):
        post.figures(tmp_path)
