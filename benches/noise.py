"""Integrated output noise of the biquad, 100 Hz to 4 kHz, differential.

This is an estimate from .noise plus kT/C on the schematic. ngspice has no periodic noise analysis and
its devices are silent in transient, so each OTA is run through .noise in each of its phase
configurations (frozen switches, the loads of that phase) and the model folds the result and adds
the kT/C of every switched branch through its noise transfer to V2.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import rawfile, wrdata  # noqa: E402
from model import capacitors, noise  # noqa: E402
from model.design import CLOCK_HZ  # noqa: E402

UNIT_WIDTH = 8.11e-6                    # Cu, cap_cmim w = l
UNIT = capacitors.cmim_capacitance(UNIT_WIDTH, UNIT_WIDTH)
COMMON_MODE_LIMIT_MV = 10
RPPD_TOLERANCE = 0.1                    # relative, rppd noise against 4kTR
CAPACITANCE_PROBE_HZ = 1e6
SWEEP = "dec 20 10 1g"
MINUTES = 20
ADC_DECIMATION = 8                      # the ADC takes every eighth p2
BAND_HZ = (100.0, 4000.0)

# Node suffix of each phase configuration
CONFIGURATIONS = {"1a": "ota1_p2", "1b": "ota1_p1", "2a": "ota2_p1", "2b": "ota2_p2"}

# Contributor groups, by instance name inside the OTA
OTA_GROUPS = {
    "pair": ("xm1", "xm2"),
    "loads": ("xm3", "xm4"),
    "second_stage": ("xm5", "xm6"),
    "sinks": ("xm7", "xm8"),
    "nulling": ("xrp", "xrn"),
    "cm_loop": ("xm10", "xm13", "xm14", "xm15", "xm16", "xm17", "xm18"),
    "bias": ("xm0", "xm9a", "xm9b", "xm11", "xm12", "xrvbn"),
}
GROUPS = (*OTA_GROUPS, "cmfb", "other")
GROUP_SUM_TOLERANCE = 0.02             # the groups against the total density


class BenchError(RuntimeError):
    pass


# DECK
def units(value, name):
    count = value / UNIT
    if abs(count - round(count)) > 0.01 or round(count) < 1:
        raise BenchError(f"{name} is {count:.3f} units of Cu, not a whole number")
    return round(count)


def unit_cap(instance, plus, minus, count):
    return f"{instance} {plus} {minus} cap_cmim w=8.11u l=8.11u m={count}"


def core_subckt(name, extra_ports, dc_paths):
    """One OTA with its CMFB and integrating capacitor, with the given DC paths across the capacitor and into
    the sense capacitors."""
    ports = "VDD VCM P1 P1B P2 P2B IB INP INN FBP FBN OUTP OUTN" + (f" {extra_ports}" if extra_ports else "")
    return [
        f".subckt {name} {ports} integrating=49",
        "xota VDD 0 INP INN OUTP OUTN CMO VBN IB ota",
        "xcmfb VDD 0 OUTP OUTN VCM VBN CMO P1 P1B P2 P2B cmfb",
        unit_cap("xcfbp", "OUTN", "FBP", "{integrating}"),
        unit_cap("xcfbn", "OUTP", "FBN", "{integrating}"),
        *dc_paths,
        "esensep SENSEP CMO VCM VBN 1",
        "esensen SENSEN CMO VCM VBN 1",
        "cwirefp FBP 0 20f $ wire estimate",
        "cwirefn FBN 0 20f $ wire estimate",
        "cwireop OUTP 0 20f $ wire estimate",
        "cwireon OUTN 0 20f $ wire estimate",
        f".ends {name}",
    ]


def deck_text(caps, header, netlist):
    n = {name: units(value, name) for name, value in caps.items()}
    summing_1 = n["cin"] + n["c1"] + n["cqa"] + n["cqb"]
    damping = n["cqa"] + n["cqb"]
    lines = [
        "* belwood-biquad OTA noise in every phase configuration",
        f".include {header}",
        f".include {netlist}",
        "* KLU gives wrong .noise results, so the sparse solver is forced and checked in the log.",
        ".options sparse",
        "",
        "* ONE OTA WITH ITS CMFB AND INTEGRATING CAPACITOR",
        "* The DC paths are noiseless G-element conductances (10 GOhm across the integrating capacitor,",
        "* 100 MOhm into the sense capacitors). As resistors their thermal noise would swamp the OTA below",
        "* 1 kHz, and the switches they stand in for are counted as kT/C.",
        *core_subckt("noise_core", "CMO VBN", [
            "gdcp OUTN FBP OUTN FBP 1e-10",
            "gdcn OUTP FBN OUTP FBN 1e-10",
            "gsensep OUTP SENSEP OUTP SENSEP 1e-8",
            "gsensen OUTN SENSEN OUTN SENSEN 1e-8",
        ]),
        "",
        "* SUPPLIES AND BIAS",
        "vdd vdd 0 {vdd}",
        "vcm vcm 0 {vdd/2}",
    ]
    lines += [f"ib{cfg} vdd ib{cfg} 0.25u" for cfg in CONFIGURATIONS]

    # Phase pins per configuration: P1 P1B P2 P2B
    phases = {"1a": "0 vdd vdd 0", "1b": "vdd 0 0 vdd", "2a": "vdd 0 0 vdd", "2b": "0 vdd vdd 0"}
    integrating = {"1a": n["c2"], "1b": n["c2"], "2a": n["c4"], "2b": n["c4"]}
    titles = {
        "1a": "OTA1 IN P2, INTEGRATING (Cin, C1 and CQ on the virtual ground, C3 on V1)",
        "1b": "OTA1 IN P1, HOLDING V1 (CQ and the comparator on V1)",
        "2a": "OTA2 IN P1, INTEGRATING (C3 on the virtual ground, C1 on V2)",
        "2b": "OTA2 IN P2, HOLDING V2 INTO THE ADC",
    }
    loads = {
        "1a": [unit_cap("xload1ai", "fbp1a", "vcm", summing_1), unit_cap("xload1aj", "fbn1a", "vcm", summing_1),
               unit_cap("xload1ao", "outp1a", "vcm", n["c3"]), unit_cap("xload1ap", "outn1a", "vcm", n["c3"])],
        "1b": [unit_cap("xload1bo", "outp1b", "vcm", damping), unit_cap("xload1bp", "outn1b", "vcm", damping),
               "ccomp1bo outp1b 0 20f", "ccomp1bp outn1b 0 20f"],
        "2a": [unit_cap("xload2ai", "fbp2a", "vcm", n["c3"]), unit_cap("xload2aj", "fbn2a", "vcm", n["c3"]),
               unit_cap("xload2ao", "outp2a", "vcm", n["c1"]), unit_cap("xload2ap", "outn2a", "vcm", n["c1"])],
        "2b": ["cadc2bo outp2b vcm 2p", "cadc2bp outn2b vcm 2p"],
    }
    for cfg in CONFIGURATIONS:
        lines += [
            "",
            f"* {titles[cfg]}",
            f"x{cfg} vdd vcm {phases[cfg]} ib{cfg} inp{cfg} fbn{cfg} fbp{cfg} fbn{cfg} outp{cfg} outn{cfg} "
            f"cmo{cfg} vbn{cfg} noise_core integrating={integrating[cfg]}",
            *loads[cfg],
            f"vin{cfg} inp{cfg} fbp{cfg} dc 0 ac 1",
        ]

    lines += [
        "",
        "* PROBES",
        "* A unit capacitor gives the corner's Cu, and an rppd across 1 pF shows that the kit's resistors",
        "* make noise in .noise.",
        "vcu cu 0 dc 0 ac 1",
        unit_cap("xcu", "cu", "0", 1),
        "vrdc rdc 0 dc 0.1",
        "xrdc rdc 0 0 rppd w=0.5u l=20u b=0",
        "vrn rna 0 dc 0 ac 1",
        "xrn rna rnb 0 rppd w=0.5u l=20u b=0",
        "crn rnb 0 1p",
        "",
        "* The input pairs have a second operating point with every output at VSS, so start the solver at VCM.",
    ]
    lines += [f".nodeset v(outp{cfg})={{vdd/2}} v(outn{cfg})={{vdd/2}} v(inp{cfg})={{vdd/2}} v(fbn{cfg})={{vdd/2}}"
              for cfg in CONFIGURATIONS]
    nodes = " ".join(f"v(inp{cfg}) v(fbn{cfg}) v(outp{cfg}) v(outn{cfg})" for cfg in CONFIGURATIONS)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "op",
        f"wrdata noise_op.txt v(vdd) v(vcm) i(vrdc) {nodes}",
        f"ac lin 1 {CAPACITANCE_PROBE_HZ:g} {CAPACITANCE_PROBE_HZ:g}",
        "wrdata noise_cu.txt i(vcu)",
        # Each noise run leaves the integrated-noise plot current, so wrdata steps back to the spectra.
        "noise v(rnb) vrn dec 10 10 1k",
        "setplot previous",
        "wrdata noise_rppd.txt onoise_spectrum",
    ]
    # With a summary interval of one point, each run also keeps the density of every noise source.
    lines.append("set filetype=ascii")
    for cfg in CONFIGURATIONS:
        lines += [f"noise v(outp{cfg},outn{cfg}) vin{cfg} {SWEEP} 1", "setplot previous",
                  f"wrdata noise_{cfg}.txt onoise_spectrum inoise_spectrum", f"write noise_{cfg}_parts.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RUN
def start_up_file(folder):
    """ngspice start-up lines for a run outside signoff, which otherwise provides them."""
    osdi = sorted(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError("no OSDI models under $PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi '{path}'" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


FAILURE_WORDS = ("error", "aborted", "timestep too small", "fatal", "no such vector", "unable to open", "not found")


def ngspice_environment(folder):
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        start_up_file(folder)
        env["SPICE_USERINIT_DIR"] = str(folder)
    env.setdefault("PDK", "ihp-sg13g2")
    return env


def simulate(folder, deck):
    env = ngspice_environment(folder)
    path = folder / "noise.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=60 * MINUTES)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {MINUTES} minutes") from None
    log = done.stdout + done.stderr
    (folder / "noise.log").write_text(log)
    failures = [line.strip() for line in log.splitlines()
                if any(word in line.lower() for word in FAILURE_WORDS) and "reference value" not in line.lower()]
    if done.returncode != 0 or failures:
        raise BenchError(f"ngspice failed (exit {done.returncode}): {'; '.join(failures[:3])}")
    solvers = {line.split(" as ")[0].replace("Using", "").strip() for line in log.splitlines() if "Direct Linear Solver" in line}
    if not solvers or any("SPARSE" not in solver for solver in solvers):
        raise BenchError(f"the analyses ran on {', '.join(sorted(solvers)) or 'no reported solver'}, not the sparse solver")


# CHECKS
def common_mode_errors(operating, configurations=CONFIGURATIONS, inputs=("inp", "fbn")):
    vcm = wrdata.column(operating, "v(vcm)")[0]
    errors = []
    for cfg, label in configurations.items():
        for side, (plus, minus) in (("output", ("outp", "outn")), ("input", inputs)):
            mean = (wrdata.column(operating, f"v({plus}{cfg})")[0] + wrdata.column(operating, f"v({minus}{cfg})")[0]) / 2
            error = 1000 * (mean - vcm)
            if abs(error) > COMMON_MODE_LIMIT_MV:
                errors.append(f"{label} {side} common mode is {error:.1f} mV from VCM")
    return errors


def check_rppd(operating, spectrum, temp_c):
    resistance = 0.1 / abs(wrdata.column(operating, "i(vrdc)")[0])
    expected = math.sqrt(4 * noise.BOLTZMANN * (temp_c + noise.ZERO_CELSIUS) * resistance)
    measured = wrdata.column(spectrum, "onoise_spectrum")[0]
    if abs(measured / expected - 1) > RPPD_TOLERANCE:
        raise BenchError(f"rppd gives {measured:.3g} V/rtHz in .noise against {expected:.3g} from 4kTR")
    return resistance


def unit_scale(probe):
    current = wrdata.column(probe, "i(vcu)")[0]
    scale = abs(current.imag) / (2 * math.pi * CAPACITANCE_PROBE_HZ) / UNIT
    if not 0.7 < scale < 1.3:
        raise BenchError(f"the unit capacitor reads {scale:.3f} of its drawn value")
    return scale


# CONTRIBUTORS
def device_totals(vectors):
    """Output density (V^2/Hz) of each noise source of a run, without the parts that ngspice also lists."""
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        if any(name[:index] in names for index, char in enumerate(name) if char == "_"):
            continue
        totals[name[len("onoise_"):]] = np.asarray(vectors[name], dtype=float) ** 2
    if not totals:
        raise BenchError("the noise run kept no density per source")
    return totals


def group_of(source, cfg):
    path = source.split(".")[1:]
    if not path or path[0] != f"x{cfg}":
        return "other"
    if "xcmfb" in path:
        return "cmfb"
    if "xota" in path:
        inner = [name for name in path[path.index("xota") + 1:] if name != "xcore"]
        for group, instances in OTA_GROUPS.items():
            if inner and inner[0] in instances:
                return group
    return "other"


def group_shares(vectors, cfg, fs, band=BAND_HZ):
    """Share of each group in the output noise above fs/2 (which folds) and in the band (mostly flicker)."""
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise BenchError(f"the noise run of {cfg} has no {name}")
    frequency = np.asarray(vectors["frequency"], dtype=float)
    total = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    grouped = {group: np.zeros_like(frequency) for group in GROUPS}
    for source, psd in device_totals(vectors).items():
        if psd.shape != frequency.shape:
            raise BenchError(f"{source} has {psd.size} points against {frequency.size}")
        grouped[group_of(source, cfg)] += psd

    regions = {"folded": frequency >= fs / 2, "band": (frequency >= band[0]) & (frequency <= band[1])}
    shares = {}
    for region, inside in regions.items():
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"the sweep has fewer than two points in the {region} region")
        whole = np.trapezoid(total[inside], frequency[inside])
        parts = {group: np.trapezoid(psd[inside], frequency[inside]) for group, psd in grouped.items()}
        if not whole > 0 or abs(sum(parts.values()) / whole - 1) > GROUP_SUM_TOLERANCE:
            raise BenchError(f"the sources of {cfg} add up to {sum(parts.values()):.3g} V^2 in the {region} region, "
                             f"not {whole:.3g}")
        shares[region] = {group: value / whole for group, value in parts.items()}
    return shares


def contributor_lines(shares, read):
    """Figures of each group: its part of each configuration's folded thermal noise, and its share of the band."""
    lines, thermal = [], dict.fromkeys(GROUPS, 0.0)
    for label, share in shares.items():
        for group in GROUPS:
            power = read.parts[f"thermal_{label}"] * share["folded"][group]
            thermal[group] += power
            lines += [wrdata.figure(f"thermal_{label}_{group}_uvrms", 1e6 * math.sqrt(power)),
                      wrdata.figure(f"band_{label}_{group}_pct", 100 * share["band"][group])]
    lines += [wrdata.figure(f"thermal_{group}_uvrms", 1e6 * math.sqrt(power)) for group, power in thermal.items()]
    return lines


# MAIN
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run():
    folder = Path(environment("SIGNOFF_DIR"))
    temp_c = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    caps = capacitors.read_capacitors()
    simulate(folder, deck_text(caps, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")))

    operating = wrdata.read(folder / "noise_op.txt")
    if abs(wrdata.column(operating, "v(vdd)")[0] - vdd) > 1e-3:
        raise BenchError(f"the deck ran at {wrdata.column(operating, 'v(vdd)')[0]:g} V, not SIGNOFF_VDD = {vdd:g} V")
    errors = common_mode_errors(operating)
    if errors:
        raise BenchError("; ".join(errors))
    resistance = check_rppd(operating, wrdata.read(folder / "noise_rppd.txt"), temp_c)
    scale = unit_scale(wrdata.read(folder / "noise_cu.txt"))
    corner_caps = {name: value * scale for name, value in caps.items()}

    otas = {}
    for cfg, label in CONFIGURATIONS.items():
        spectrum = wrdata.read(folder / f"noise_{cfg}.txt")
        otas[label] = noise.ota_noise(wrdata.column(spectrum, "frequency"), wrdata.column(spectrum, "onoise_spectrum"),
                                      wrdata.column(spectrum, "inoise_spectrum"), CLOCK_HZ)
    shares = {}
    for cfg, label in CONFIGURATIONS.items():
        path = folder / f"noise_{cfg}_parts.raw"
        shares[label] = group_shares(rawfile.read(path), cfg, CLOCK_HZ)
        path.unlink()
    read = noise.output_noise(corner_caps, CLOCK_HZ, temp_c, otas, BAND_HZ, ADC_DECIMATION)
    unfolded = noise.output_noise(corner_caps, CLOCK_HZ, temp_c, otas, BAND_HZ)

    lines = [
        wrdata.figure("output_uvrms", 1e6 * read.rms()),
        wrdata.figure("ktc_uvrms", 1e6 * read.rms("ktc")),
        wrdata.figure("ota_thermal_uvrms", 1e6 * read.rms("thermal")),
        wrdata.figure("ota_flicker_uvrms", 1e6 * read.rms("flicker")),
        wrdata.figure("output_unfolded_uvrms", 1e6 * unfolded.rms()),
    ]
    lines += [wrdata.figure(f"{part}_uvrms", 1e6 * math.sqrt(value)) for part, value in read.parts.items()]
    for label, ota in otas.items():
        lines += [
            wrdata.figure(f"white_{label}_nv", 1e9 * math.sqrt(ota.white)),
            wrdata.figure(f"flicker_1k_{label}_nv", 1e9 * math.sqrt(ota.flicker_psd(1e3)[()])),
            wrdata.figure(f"noise_bandwidth_{label}_mhz", ota.noise_bandwidth() / 1e6),
            wrdata.figure(f"noise_gain_{label}", ota.gain),
        ]
    lines += contributor_lines(shares, read)
    lines += [wrdata.figure("unit_cap_ff", 1e15 * scale * UNIT), wrdata.figure("rppd_probe_kohm", resistance / 1e3)]
    return lines


def main():
    try:
        lines = run()
    except (BenchError, noise.NoiseError, capacitors.NetlistError, wrdata.WaveformError, rawfile.RawFileError,
            ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
