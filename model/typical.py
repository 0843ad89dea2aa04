import math

import numpy as np

from .noise import OtaNoise
from .nonideal import Amplifier, feedback_factor, settle_time

# TYPICAL OTA FIGURES
# Typical figures, from runs at tt (1.2 V, 27 C) on the schematic of commit 8dba76a, outside CI:
# - DC gain, GBW and phase margin: stability bench (signoff sim signoff/biquad.toml stability --corner tt
#   --samples 0). The DC gain is 66.5 dB in all four phase configurations. GBW is taken with each OTA's load
#   in its integrating phase (OTA1 in p2, OTA2 in p1), where the differential margins are 81.8 and 84.0 deg, so
#   a single-pole settling model holds.
# - Slew: model bench at tt (signoff sim signoff/biquad.toml model --corner tt --samples 0, commit 7ce156f), the
#   slower edge of a 0.5 V differential output step between 30 and 70 % of the swing: 0.434 V/us for OTA1 in
#   p2 and 0.481 V/us for OTA2 in p1. The same run gave the DC gain and GBW below within 0.01 dB and 1 %.
# - Non-overlap: clkgen_timing bench of benches/blocks/crossings.toml at tt.
# - Input capacitance: an .ac of the OTA alone with its outputs held at VCM, 0.20 to 0.22 pF a side from
#   550 kHz down to 100 kHz. That deck is not one of the project's benches.
DC_GAIN_DB = 66.5
GBW_HZ = {1: 0.663e6, 2: 0.708e6}
PHASE_MARGIN_DEG = {1: 81.8, 2: 84.0}
SLEW_V_PER_S = 0.434e6
NONOVERLAP_S = 52.8e-9
INPUT_CAPACITANCE_F = 0.20e-12
TEMPERATURE_C = 27.0

# Noise bench at tt (signoff sim signoff/biquad.toml noise --corner tt --samples 0), input-referred white
# density, flicker density at 1 kHz and noise bandwidth of each OTA in each phase configuration. The bench
# printed 110.8 uVrms at the ADC.
WHITE_V_PER_RTHZ = {"ota1_p1": 46.7e-9, "ota1_p2": 46.1e-9, "ota2_p1": 46.5e-9, "ota2_p2": 46.7e-9}
FLICKER_1K_V_PER_RTHZ = {"ota1_p1": 108.1e-9, "ota1_p2": 104.2e-9, "ota2_p1": 106.4e-9, "ota2_p2": 108.1e-9}
NOISE_BANDWIDTH_HZ = {"ota1_p1": 2.679e6, "ota1_p2": 1.195e6, "ota2_p1": 2.020e6, "ota2_p2": 2.407e6}
NOISE_GAIN = {"ota1_p1": 1.004, "ota1_p2": 1.615, "ota2_p1": 1.187, "ota2_p2": 1.004}


def amplifier(caps, fs, integrator, test=False, dc_gain_db=DC_GAIN_DB, gbw_hz=None):
    gbw = GBW_HZ[integrator] if gbw_hz is None else gbw_hz
    beta = feedback_factor(caps, integrator, INPUT_CAPACITANCE_F, test)
    return Amplifier(10 ** (dc_gain_db / 20), gbw, beta, SLEW_V_PER_S, settle_time(fs, NONOVERLAP_S))


def amplifiers(caps, fs, test=False, **options):
    return amplifier(caps, fs, 1, test, **options), amplifier(caps, fs, 2, test, **options)


# Sources as in "EE247 Lecture 10: Switched-Capacitor Filters (continued)", section "Sources of Noise in
# Switched-Capacitor Filters": OTA thermal and flicker noise and kT/C, with the OTA's wideband noise aliased.
def ota_noise_inputs(fs, points=200):
    """OtaNoise of each phase configuration from the typical densities: white plus 1/f below fs/2, and the
    white density over the rest of the noise bandwidth, which folds."""
    frequency = np.logspace(1, math.log10(fs / 2), points)
    inputs = {}
    for name, white in WHITE_V_PER_RTHZ.items():
        white_psd = white ** 2
        flicker = FLICKER_1K_V_PER_RTHZ[name] ** 2 * 1e3
        folded = white_psd * (NOISE_BANDWIDTH_HZ[name] - fs / 2)
        inputs[name] = OtaNoise(frequency, white_psd + flicker / frequency, white_psd, NOISE_GAIN[name], folded)
    return inputs
