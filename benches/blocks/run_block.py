#!/usr/bin/env python3
"""Run a block deck by hand at one corner, with the models loaded here in place of signoff."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.2, "temp": 27},
    "ss_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.08, "temp": -40},
    "ff_hot": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.32, "temp": 85},
}

# Crossings of the specification's ranges, run by hand before the corners are closed
CROSSINGS = {
    "ff_cold": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.32, "temp": -40},
    "ff_hot_low": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.08, "temp": 85},
    "ss_hot": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.08, "temp": 85},
    "ss_cold_bcs": {"mos": "mos_ss", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.08, "temp": -40},
    "ff_hot_wcs": {"mos": "mos_ff", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.32, "temp": 85},
}
CORNERS.update(CROSSINGS)

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|\bfailed!",
                     re.IGNORECASE | re.MULTILINE)


class RunError(RuntimeError):
    pass


def header(corner, mismatch=False, seed=None):
    """Model, temperature, supply and seed lines that signoff would otherwise supply."""
    if corner not in CORNERS:
        raise RunError(f"unknown corner {corner!r} (have {', '.join(CORNERS)})")
    setting = CORNERS[corner]
    suffix = "_mismatch" if mismatch else ""
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib {setting['mos']}{suffix}",
        f".lib {MODELS}/cornerRES.lib {setting['res']}",
        f".lib {MODELS}/cornerCAP.lib {setting['cap']}",
        f".include {STDCELLS}",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
    ]
    # The kit draws mismatch from agauss while the netlist is parsed, which only the
    # seed option fixes. A -D rndseed on the command line is read too late.
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines + [""])


def assemble(deck_text, corner, mismatch=False, seed=None, root=ROOT):
    """The deck with the header after its title line and its relative includes made absolute."""
    lines = deck_text.splitlines()
    if not lines or lines[0].lstrip().startswith((".", "*")) or not lines[0].strip():
        raise RunError("a deck must begin with its title line")
    body = []
    for line in lines[1:]:
        match = re.match(r"^(\s*\.include\s+)(\S+)(.*)$", line, re.IGNORECASE)
        if match and not Path(match.group(2)).is_absolute():
            line = f"{match.group(1)}{(Path(root) / match.group(2)).resolve()}{match.group(3)}"
        body.append(line)
    return "\n".join([lines[0], header(corner, mismatch, seed)] + body) + "\n"


def figures(log):
    """Every 'name = number' line of an ngspice log, in order; a failed run raises."""
    if FAILURE.search(log):
        raise RunError("ngspice reported a failure:\n" + "\n".join(
            line for line in log.splitlines() if FAILURE.search(line)))
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    if not found:
        raise RunError("the run printed no figure")
    return found


def run(deck, corner, folder, seed=None, mismatch=False):
    deck = Path(deck)
    if not deck.is_file():
        raise RunError(f"{deck}: no such deck")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{deck.stem}_{corner}{'' if seed is None else f'_{seed}'}.sp"
    netlist.write_text(assemble(deck.read_text(), corner, mismatch, seed))
    (folder / ".spiceinit").write_text(SPICEINIT.read_text())
    command = ["ngspice", "-b", netlist.name]
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    netlist.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode}; see {netlist.with_suffix('.log')}")
    return figures(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--folder", default="build/blocks")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--mismatch", action="store_true")
    arguments = parser.parse_args(argv)
    try:
        found = run(arguments.deck, arguments.corner, arguments.folder, arguments.seed, arguments.mismatch)
    except RunError as error:
        print(f"run_block: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
