"""The model's 4 kHz gain against a 4 kHz tone through the transistors, with the OTAs characterised at the corner."""

import importlib
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.noise import (FAILURE_WORDS, BenchError, common_mode_errors, core_subckt, environment,  # noqa: E402
                          ngspice_environment, unit_cap, units)
from measure import loop, ota, spectrum, wrdata  # noqa: E402
from model import capacitors  # noqa: E402
from model.biquad import Biquad  # noqa: E402
from model.design import CLOCK_HZ  # noqa: E402

SWEEP = "dec 20 1 100meg"
BETA_HZ = 10e3
# A 0.3 V step left OTA2's transition partly linear (0.57 V/us, against 0.43 V/us with 0.6 V), so the slew run
# steps the differential output by 0.5 V, the full swing.
STEP_OUTPUT_V = 0.5
STEP_TIMES = (2e-6, 12e-6, 22e-6)       # rise, fall, end
MINIMUM_SWING = 0.5 * STEP_OUTPUT_V

TONE_HZ = 4e3
TONE_PEAK_V = 0.025                     # a side, so 0.1 Vpp differential as in the response bench
# From rest, the ideal model read over one tone period comes within 0.01 dB of its steady state after 40 clocks and
# within 0.003 dB after 48, which leaves room for the circuit's own start-up.
SETTLE_CLOCKS = 48
WINDOW_CLOCKS = 32                      # one period of the tone
SETTLING_LIMIT_DB = 0.01

# Integrating configurations: OTA1 in p2 and OTA2 in p1
CONFIGURATIONS = {"1a": "ota1_p2", "2a": "ota2_p1"}
PHASES = {"1a": ("p2", "p2e"), "2a": ("p1", "p1e")}


# OTA DECK
def ota_deck(caps, header, netlist):
    n = {name: units(value, name) for name, value in caps.items()}
    summing = {"1a": n["cin"] + n["c1"] + n["cqa"] + n["cqb"], "2a": n["c3"]}
    integrating = {"1a": n["c2"], "2a": n["c4"]}
    sampling = {"1a": n["c3"], "2a": n["c1"]}
    lines = [
        "* belwood-biquad OTA characterisation in the integrating configurations",
        f".include {header}",
        f".include {netlist}",
        "",
        "* ONE OTA WITH ITS CMFB AND INTEGRATING CAPACITOR",
        "* DC paths as in the stability bench: 1 GOhm across the integrating capacitor, and the sense capacitors",
        "* held at VCM - VBN through 100 MOhm.",
        *core_subckt("model_core", "", ["rdcp OUTN FBP 1g", "rdcn OUTP FBN 1g",
                                        "rsensep OUTP SENSEP 100meg", "rsensen OUTN SENSEN 100meg"]),
        "",
        "* SUPPLIES AND BIAS",
        "vdd vdd 0 {vdd}",
        "vcm vcm 0 {vdd/2}",
    ]
    phases = {"1a": "0 vdd vdd 0", "2a": "vdd 0 0 vdd"}
    titles = {"1a": "OTA1 IN P2, INTEGRATING (Cin, C1 and CQ on the virtual ground, C3 on V1)",
              "2a": "OTA2 IN P1, INTEGRATING (C3 on the virtual ground, C1 on V2)"}
    (rise, fall, _) = STEP_TIMES
    for cfg in CONFIGURATIONS:
        # The step enters through the summing branches, sized for the same output step in both configurations.
        amplitude = 0.5 * STEP_OUTPUT_V * integrating[cfg] / summing[cfg]
        wave = f"pwl(0 0 {rise:g} 0 {rise + 1e-9:g} {{a}} {fall:g} {{a}} {fall + 1e-9:g} 0)"
        lines += [
            "",
            f"* {titles[cfg]}",
            f"ib{cfg} vdd ib{cfg} 0.25u",
            f"x{cfg} vdd vcm {phases[cfg]} ib{cfg} inp{cfg} inn{cfg} fbp{cfg} fbn{cfg} outp{cfg} outn{cfg} "
            f"model_core integrating={integrating[cfg]}",
            unit_cap(f"xsum{cfg}p", f"fbp{cfg}", f"srcp{cfg}", summing[cfg]),
            unit_cap(f"xsum{cfg}n", f"fbn{cfg}", f"srcn{cfg}", summing[cfg]),
            unit_cap(f"xload{cfg}p", f"outp{cfg}", "vcm", sampling[cfg]),
            unit_cap(f"xload{cfg}n", f"outn{cfg}", "vcm", sampling[cfg]),
            f"vstep{cfg}p stepp{cfg} vcm {wave.format(a=f'{amplitude:.6g}')}",
            f"vstep{cfg}n stepn{cfg} vcm {wave.format(a=f'{-amplitude:.6g}')}",
            f"rstep{cfg}p stepp{cfg} srcp{cfg} 10k",
            f"rstep{cfg}n stepn{cfg} srcn{cfg} 10k",
            "* Loop breaks for Middlebrook's two injections, as in the stability bench",
            f"vdp{cfg} inp{cfg} fbp{cfg} dc 0 ac 0",
            f"vdn{cfg} inn{cfg} fbn{cfg} dc 0 ac 0 180",
            f"idp{cfg} 0 inp{cfg} dc 0 ac 0",
            f"idn{cfg} 0 inn{cfg} dc 0 ac 0 180",
        ]
    lines += ["",
              "* The input pairs have a second operating point with every output at VSS, so start the solver at VCM."]
    lines += [f".nodeset v(outp{cfg})={{vdd/2}} v(outn{cfg})={{vdd/2}} v(inp{cfg})={{vdd/2}} v(inn{cfg})={{vdd/2}}"
              for cfg in CONFIGURATIONS]
    nodes = " ".join(f"v(inp{cfg}) v(inn{cfg}) v(fbp{cfg}) v(fbn{cfg}) v(outp{cfg}) v(outn{cfg})"
                     for cfg in CONFIGURATIONS)
    currents = " ".join(f"i(vdp{cfg}) i(vdn{cfg})" for cfg in CONFIGURATIONS)
    outputs = " ".join(f"v(outp{cfg}) v(outn{cfg})" for cfg in CONFIGURATIONS)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "op",
        f"wrdata model_op.txt v(vdd) v(vcm) {nodes}",
        "",
        "* VOLTAGE INJECTION",
        *[f"alter {source}{cfg} acmag = 0.5" for cfg in CONFIGURATIONS for source in ("vdp", "vdn")],
        f"ac {SWEEP}",
        f"wrdata model_voltage.txt {nodes}",
        "",
        "* CURRENT INJECTION",
        *[f"alter {source}{cfg} acmag = 0" for cfg in CONFIGURATIONS for source in ("vdp", "vdn")],
        *[f"alter {source}{cfg} acmag = 0.5" for cfg in CONFIGURATIONS for source in ("idp", "idn")],
        f"ac {SWEEP}",
        f"wrdata model_current.txt {currents}",
        "",
        "* STEPS FOR THE SLEW RATE",
        f"tran 5n {STEP_TIMES[2]:g}",
        f"wrdata model_step.txt {outputs}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# TONE DECK
def tone_stop():
    return (SETTLE_CLOCKS + WINDOW_CLOCKS) / CLOCK_HZ + 1e-6


def tone_deck(header, netlist):
    saved = "v(srcp) v(srcn) v(outp) v(outn) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p2e)"
    return "\n".join([
        "* belwood-biquad 4 kHz tone through the whole circuit",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuit' / 'biquad.sp'}",
        f".include {ROOT / 'benches' / 'harness.inc'}",
        f".include {ROOT / 'benches' / 'initial.inc'}",
        "",
        "vdd vdd 0 {vdd}",
        "vtest test_source 0 0",
        "",
        "* SOURCE",
        f"vsp srcp 0 sin({{vdd/2}} {TONE_PEAK_V:g} {TONE_HZ:g})",
        f"vsn srcn 0 sin({{vdd/2}} {-TONE_PEAK_V:g} {TONE_HZ:g})",
        "rinp srcp inp 10k",
        "rinn srcn inn 10k",
        "",
        "rhold vdd hold 1k",
        "xdut vdd 0 inp inn outp outn vcm ibias clk test hold cmp biquad",
        "",
        f".save {saved}",
        "* The harness's trapezoidal rule and KLU, as in the response bench",
        ".option klu",
        f".tran 0.2u {tone_stop():.6g}",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"wrdata model_tone.txt {saved}",
        ".endc",
        ".end",
        "",
    ])


def check_netlist(netlist):
    """The integrators must come from the netlist, and the macro from circuit/biquad.sp alone."""
    defined = {line.split()[1].lower() for line in capacitors.logical_lines(netlist)
               if line.lower().startswith(".subckt") and len(line.split()) > 1}
    missing = [name for name in ("ota", "cmfb", "int_bp", "int_lp", "clkgen", "bias", "comparator", "tgate")
               if name not in defined]
    if missing:
        raise BenchError(f"the netlist defines no {', '.join(missing)}")
    if "biquad" in defined:
        raise BenchError("the netlist defines biquad, which the tone deck includes from circuit/biquad.sp")


# RUN
def start(folder, name, deck, env):
    (folder / f"{name}.sp").write_text(deck)
    log = (folder / f"{name}.log").open("w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, stdout=log,
                            stderr=subprocess.STDOUT, text=True)


def check_log(folder, name, returncode, solver):
    log = (folder / f"{name}.log").read_text()
    failures = [line.strip() for line in log.splitlines()
                if any(word in line.lower() for word in FAILURE_WORDS) and "reference value" not in line.lower()]
    if returncode != 0 or failures:
        raise BenchError(f"{name}: ngspice failed (exit {returncode}): {'; '.join(failures[:3])}")
    if solver and not any("Direct Linear Solver" in line and solver in line for line in log.splitlines()):
        raise BenchError(f"{name}: the log shows no run on the {solver} solver")


def simulate(folder, decks):
    """Both decks at once, each on one thread."""
    env = ngspice_environment(folder)
    runs = {name: start(folder, name, deck, env) for name, (deck, _) in decks.items()}
    codes = {name: run.wait() for name, run in runs.items()}
    for name, (_, solver) in decks.items():
        check_log(folder, name, codes[name], solver)


# OTA FIGURES
def amplifier_figures(voltage, current, step, cfg):
    """DC gain (V/V), gain-bandwidth (Hz), feedback factor and slew rate (V/s, differential) of one configuration."""
    freq = np.real(wrdata.column(voltage, "frequency"))
    if not np.array_equal(freq, np.real(wrdata.column(current, "frequency"))):
        raise BenchError("the injection runs have different frequency points")

    def v(node):
        return wrdata.column(voltage, f"v({node}{cfg})")

    forward = v("inp") - v("inn")
    tv = loop.voltage_ratio(forward, v("fbp") - v("fbn"))
    ti = loop.current_ratio(1.0, wrdata.column(current, f"i(vdp{cfg})") - wrdata.column(current, f"i(vdn{cfg})"))
    loop_gain = loop.middlebrook(tv, ti)
    gain = (v("outp") - v("outn")) / forward

    step = wrdata.increasing(step)
    time = wrdata.column(step, "time")
    output = wrdata.column(step, f"v(outp{cfg})") - wrdata.column(step, f"v(outn{cfg})")
    rise, fall, end = STEP_TIMES
    slew = ota.slew_rate(time, output, [(rise, fall), (fall, end)], MINIMUM_SWING)
    return {
        "dc_gain": ota.dc_gain(freq, gain),
        "gbw_hz": ota.gain_bandwidth(freq, gain),
        "beta": ota.feedback_factor(freq, loop_gain, gain, BETA_HZ),
        "slew_v_per_s": slew,
    }


def settle_times(tone, vdd):
    """Time in which each integrator's charge moves: its phase and early phase both high, the shorter pulse."""
    time = wrdata.column(tone, "time")
    times = {}
    for cfg, (phase, early) in PHASES.items():
        both = np.minimum(wrdata.column(tone, f"v(xdut.{phase})"), wrdata.column(tone, f"v(xdut.{early})"))
        times[cfg] = ota.shortest_high(time, both, vdd / 2)
    return times


# TONE FIGURES
def transistor_gain(tone):
    start = SETTLE_CLOCKS / CLOCK_HZ
    instants = spectrum.clock_instants(start, WINDOW_CLOCKS, CLOCK_HZ)
    time = wrdata.column(tone, "time")
    output = spectrum.sample(time, wrdata.column(tone, "v(outp)") - wrdata.column(tone, "v(outn)"), instants)
    source = spectrum.sample(time, wrdata.column(tone, "v(srcp)") - wrdata.column(tone, "v(srcn)"), instants)
    return spectrum.gain_db(output, source, CLOCK_HZ, TONE_HZ)


def settling_error_db(caps):
    """Error of the ideal model's 4 kHz gain read from a tone started at rest over the bench's window."""
    biquad = Biquad.from_capacitors(caps, CLOCK_HZ)
    count = SETTLE_CLOCKS + WINDOW_CLOCKS + 1
    tone = np.sin(2 * np.pi * TONE_HZ * (np.arange(count) + 0.5) / CLOCK_HZ)
    output = lfilter(biquad.numerator(), biquad.denominator(), tone)
    window = slice(SETTLE_CLOCKS + 1, count)
    read = spectrum.gain_db(output[window], tone[window], CLOCK_HZ, TONE_HZ)
    return read - biquad.gain_db(TONE_HZ)[()]


def model_gain(nonideal, caps, amplifiers):
    int1, int2 = (nonideal.Amplifier(figures["dc_gain"], figures["gbw_hz"], figures["beta"], figures["slew_v_per_s"],
                            figures["settle_s"]) for figures in (amplifiers["1a"], amplifiers["2a"]))
    return float(nonideal.gain_db(caps, CLOCK_HZ, TONE_HZ, int1, int2))


# MAIN
def run():
    # Imported here, so that the decks and the readings can be tested without the non-ideal model.
    nonideal = importlib.import_module("model.nonideal")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    caps = capacitors.read_capacitors()
    check_netlist(netlist)
    settling = settling_error_db(caps)
    if abs(settling) > SETTLING_LIMIT_DB:
        raise BenchError(f"the tone window reads the ideal model {settling:.4f} dB off its steady state")

    simulate(folder, {"model_ota": (ota_deck(caps, header, netlist), None),
                      "model_tone": (tone_deck(header, netlist), "KLU")})

    operating = wrdata.read(folder / "model_op.txt")
    if abs(wrdata.column(operating, "v(vdd)")[0] - vdd) > 1e-3:
        raise BenchError(f"the deck ran at {wrdata.column(operating, 'v(vdd)')[0]:g} V, not SIGNOFF_VDD = {vdd:g} V")
    errors = common_mode_errors(operating, CONFIGURATIONS, ("inp", "inn"))
    if errors:
        raise BenchError("; ".join(errors))
    voltage, current = wrdata.read(folder / "model_voltage.txt"), wrdata.read(folder / "model_current.txt")
    step = wrdata.read(folder / "model_step.txt")
    amplifiers = {cfg: amplifier_figures(voltage, current, step, cfg) for cfg in CONFIGURATIONS}

    tone = wrdata.read(folder / "model_tone.txt")
    for cfg, settle in settle_times(tone, vdd).items():
        amplifiers[cfg]["settle_s"] = settle
    transistors = transistor_gain(tone)
    model = model_gain(nonideal, caps, amplifiers)

    lines = [
        wrdata.figure("gain_4k_error_db", model - transistors),
        wrdata.figure("gain_4k_model_db", model),
        wrdata.figure("gain_4k_transistors_db", transistors),
        wrdata.figure("settling_error_db", settling),
    ]
    for cfg, label in CONFIGURATIONS.items():
        figures = amplifiers[cfg]
        lines += [
            wrdata.figure(f"dc_gain_{label}_db", 20 * math.log10(figures["dc_gain"])),
            wrdata.figure(f"gbw_{label}_mhz", figures["gbw_hz"] / 1e6),
            wrdata.figure(f"beta_{label}", figures["beta"]),
            wrdata.figure(f"slew_{label}_v_per_us", figures["slew_v_per_s"] / 1e6),
            wrdata.figure(f"settle_{label}_us", figures["settle_s"] * 1e6),
        ]
    return lines


def main():
    try:
        lines = run()
    except (BenchError, ota.OtaError, loop.LoopError, capacitors.NetlistError, wrdata.WaveformError,
            ImportError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
