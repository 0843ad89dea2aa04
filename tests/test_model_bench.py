import math
import sys
import types

import numpy as np
import pytest

from benches import model as bench
from benches.noise import BenchError
from measure import ota
from model import read_capacitors

FREQ = np.logspace(0, 8, 161)


def single_pole(dc_gain, pole_hz, freq=FREQ):
    return dc_gain / (1 + 1j * freq / pole_hz)


def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0, 1)


# DC GAIN AND GAIN-BANDWIDTH
def test_dc_gain_of_single_pole():
    assert ota.dc_gain(FREQ, single_pole(1000, 1e3)) == pytest.approx(1000, rel=1e-4)
    assert ota.dc_gain(FREQ, single_pole(3000, 300)) == pytest.approx(3000, rel=1e-4)


def test_dc_gain_needs_the_plateau():
    freq = np.logspace(4, 8, 81)
    with pytest.raises(ota.OtaError, match="plateau"):
        ota.dc_gain(freq, single_pole(1000, 1e3, freq))


def test_gain_bandwidth_of_single_pole():
    assert ota.gain_bandwidth(FREQ, single_pole(1000, 1e3)) == pytest.approx(1e6, rel=0.01)
    assert ota.gain_bandwidth(FREQ, single_pole(2000, 250)) == pytest.approx(0.5e6, rel=0.01)


def test_gain_bandwidth_needs_a_crossing():
    with pytest.raises(ValueError, match="unity"):
        ota.gain_bandwidth(FREQ, single_pole(1e9, 1))


def test_garbled_sweeps_fail():
    gain = single_pole(1000, 1e3)
    gain[5] = np.nan
    with pytest.raises(ValueError):
        ota.dc_gain(FREQ, gain)
    with pytest.raises(ValueError):
        ota.gain_bandwidth(FREQ[::-1], single_pole(1000, 1e3))
    with pytest.raises(ValueError):
        ota.dc_gain(FREQ[:10], single_pole(1000, 1e3))


# FEEDBACK FACTOR
def test_feedback_factor_is_loop_over_ota_gain():
    gain = single_pole(1000, 1e3)
    assert ota.feedback_factor(FREQ, 0.6 * gain, gain, 1e4) == pytest.approx(0.6, rel=1e-6)
    assert ota.feedback_factor(FREQ, 0.81 * gain, gain, 1e4) == pytest.approx(0.81, rel=1e-6)


def test_feedback_factor_with_a_phase_fails():
    gain = single_pole(1000, 1e3)
    with pytest.raises(ota.OtaError, match="phase"):
        ota.feedback_factor(FREQ, -0.6 * gain, gain, 1e4)
    with pytest.raises(ota.OtaError, match="outside"):
        ota.feedback_factor(FREQ, 0.6 * gain, gain, 1e9)


# SLEW RATE
def test_slope_of_a_ramp():
    time = np.linspace(0, 20e-6, 4001)
    rising = ramp(time, 2e-6, 1.25e-6, 0, 0.5)
    assert ota.transition_slope(time, rising, 1e-6, 10e-6, 0.25) == pytest.approx(0.4e6, rel=1e-3)
    falling = ramp(time, 2e-6, 2.5e-6, 0.1, -0.4)
    assert ota.transition_slope(time, falling, 1e-6, 10e-6, 0.25) == pytest.approx(0.2e6, rel=1e-3)


def test_slope_ignores_a_kick_the_other_way():
    time = np.linspace(0, 20e-6, 4001)
    values = ramp(time, 2e-6, 1.25e-6, 0, 0.5) - 0.1 * np.exp(-(time - 2e-6) / 0.1e-6) * (time >= 2e-6)
    assert ota.transition_slope(time, values, 1e-6, 10e-6, 0.25) == pytest.approx(0.4e6, rel=0.02)


@pytest.mark.parametrize("rise_us, fall_us, slowest", [(1.25, 2.5, 0.2e6), (2.5, 1.25, 0.2e6)])
def test_slew_rate_takes_the_slower_step(rise_us, fall_us, slowest):
    time = np.linspace(0, 22e-6, 4401)
    values = ramp(time, 2e-6, rise_us * 1e-6, 0, 0.5) - ramp(time, 12e-6, fall_us * 1e-6, 0, 0.5)
    edges = [(1.5e-6, 11.5e-6), (11.5e-6, 21.5e-6)]
    assert ota.slew_rate(time, values, edges, 0.25) == pytest.approx(slowest, rel=1e-3)


def test_slew_without_a_step_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(ota.OtaError, match="swings"):
        ota.transition_slope(time, 0.01 * time / 20e-6, 1e-6, 10e-6, 0.25)
    with pytest.raises(ota.OtaError, match="outside"):
        ota.transition_slope(time, ramp(time, 2e-6, 1e-6, 0, 0.5), 1e-6, 30e-6, 0.25)
    with pytest.raises(ota.OtaError):
        ota.slew_rate(time, ramp(time, 2e-6, 1e-6, 0, 0.5), [], 0.25)


def test_garbled_waveforms_fail():
    time = np.linspace(0, 20e-6, 2001)
    values = ramp(time, 2e-6, 1e-6, 0, 0.5)
    broken = values.copy()
    broken[300] = np.nan
    with pytest.raises(ota.OtaError, match="finite"):
        ota.transition_slope(time, broken, 1e-6, 10e-6, 0.25)
    with pytest.raises(ota.OtaError, match="increase"):
        ota.transition_slope(time[::-1], values, 1e-6, 10e-6, 0.25)
    with pytest.raises(ota.OtaError, match="length"):
        ota.shortest_high(time, values[:-1], 0.25)


# PHASE WIDTHS
def pulses(time, edges):
    return sum(np.where((time >= rise) & (time < fall), 1.2, 0.0) for rise, fall in edges)


@pytest.mark.parametrize("first_us, second_us", [(3.8, 3.7), (3.7, 3.8)])
def test_shortest_high_pulse(first_us, second_us):
    time = np.linspace(0, 20e-6, 20001)
    values = pulses(time, [(1e-6, (1 + first_us) * 1e-6), (9e-6, (9 + second_us) * 1e-6)])
    assert ota.shortest_high(time, values, 0.6) == pytest.approx(3.7e-6, abs=2e-9)


def test_pulses_cut_by_the_record_are_left_out():
    time = np.linspace(0, 20e-6, 20001)
    values = pulses(time, [(0, 1e-6), (5e-6, 8.8e-6), (18e-6, 21e-6)])
    assert ota.shortest_high(time, values, 0.6) == pytest.approx(3.8e-6, abs=2e-9)


def test_no_whole_pulse_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(ota.OtaError, match="pulse"):
        ota.shortest_high(time, np.full_like(time, 1.2), 0.6)


# BENCH
def tone_columns(gain, phase_deg):
    time = np.arange(0, bench.tone_stop(), 0.1e-6)
    source = 0.05 * np.sin(2 * np.pi * 4e3 * time)
    output = gain * 0.05 * np.sin(2 * np.pi * 4e3 * time + math.radians(phase_deg))
    columns = {"time": time, "v(srcp)": 0.6 + source / 2, "v(srcn)": 0.6 - source / 2,
               "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2}
    period = 1 / 128e3
    for phase, early, offset, width in (("p1", "p1e", 0.1e-6, 3.8e-6), ("p2", "p2e", 0.5 * period + 0.1e-6, 3.6e-6)):
        edges = [(k * period + offset, k * period + offset + width) for k in range(int(time[-1] / period) + 1)]
        columns[f"v(xdut.{phase})"] = pulses(time, edges)
        columns[f"v(xdut.{early})"] = pulses(time, [(rise, fall - 0.05e-6) for rise, fall in edges])
    return columns


@pytest.mark.parametrize("gain, phase_deg", [(0.5, -90), (0.707, -135)])
def test_transistor_gain_of_a_known_tone(gain, phase_deg):
    assert bench.transistor_gain(tone_columns(gain, phase_deg)) == pytest.approx(20 * math.log10(gain), abs=1e-3)


def test_settle_times_follow_each_phase():
    times = bench.settle_times(tone_columns(0.5, -90), 1.2)
    assert times["1a"] == pytest.approx(3.55e-6, abs=0.2e-6)
    assert times["2a"] == pytest.approx(3.75e-6, abs=0.2e-6)


def test_tone_window_settles_on_the_drawn_capacitors():
    assert abs(bench.settling_error_db(read_capacitors())) < bench.SETTLING_LIMIT_DB


def test_ota_deck_steps_both_configurations():
    deck = bench.ota_deck(read_capacitors(), "header.spice", "cells.spice")
    assert "xsum1ap fbp1a srcp1a cap_cmim w=8.11u l=8.11u m=30" in deck
    assert "xsum2an fbn2a srcn2a cap_cmim w=8.11u l=8.11u m=9" in deck
    # 0.25 V a side of output step through 30 and 9 units into 49
    assert "pwl(0 0 2e-06 0 2.001e-06 0.408333 " in deck
    assert "pwl(0 0 2e-06 0 2.001e-06 -1.36111 " in deck


def test_netlist_check(tmp_path):
    cells = "".join(f".subckt {name} A B\n.ends {name}\n"
                    for name in ("ota", "cmfb", "int_bp", "int_lp", "clkgen", "bias", "comparator", "tgate"))
    path = tmp_path / "cells.spice"
    path.write_text(cells)
    bench.check_netlist(path)
    path.write_text(cells.replace("int_lp", "int_xx"))
    with pytest.raises(BenchError, match="int_lp"):
        bench.check_netlist(path)
    path.write_text(cells + ".subckt biquad A B\n.ends biquad\n")
    with pytest.raises(BenchError, match="biquad"):
        bench.check_netlist(path)


def test_failed_runs_fail(tmp_path):
    log = tmp_path / "model_tone.log"
    log.write_text("Using KLU as Direct Linear Solver\n")
    bench.check_log(tmp_path, "model_tone", 0, "KLU")
    with pytest.raises(BenchError, match="exit 1"):
        bench.check_log(tmp_path, "model_tone", 1, "KLU")
    log.write_text("Using KLU as Direct Linear Solver\ndoAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(BenchError, match="Timestep"):
        bench.check_log(tmp_path, "model_tone", 0, "KLU")
    log.write_text("Using SPARSE 1.3 as Direct Linear Solver\n")
    with pytest.raises(BenchError, match="KLU"):
        bench.check_log(tmp_path, "model_tone", 0, "KLU")


def test_bench_without_its_environment_exits_non_zero(monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "model.nonideal", types.ModuleType("model.nonideal"))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
