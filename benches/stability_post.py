"""Phase margins of the stability bench from its two injection runs."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import loop, wrdata  # noqa: E402

CONFIGURATIONS = {"1a": "ota1_p2", "1b": "ota1_p1", "2a": "ota2_p1", "2b": "ota2_p2"}
COMMON_MODE_LIMIT_MV = 10


def figures(folder):
    operating = wrdata.read(folder / "stability_op.txt")
    voltage = wrdata.read(folder / "stability_voltage.txt")
    current = wrdata.read(folder / "stability_current.txt")
    loadg_voltage = wrdata.read(folder / "stability_loadg_voltage.txt")
    loadg_current = wrdata.read(folder / "stability_loadg_current.txt")
    freq = np.real(wrdata.column(voltage, "frequency"))
    for run in (current, loadg_voltage, loadg_current):
        if not np.array_equal(freq, np.real(wrdata.column(run, "frequency"))):
            raise loop.LoopError("the injection runs have different frequency points")
    vcm = wrdata.column(operating, "v(vcm)")[0]

    lines, errors = [], []
    for suffix, label in CONFIGURATIONS.items():
        def v(node, run=voltage):
            return wrdata.column(run, f"v({node}{suffix})")

        def i(source):
            return wrdata.column(current, f"i({source}{suffix})")

        # COMMON MODE AT THE OPERATING POINT
        vocm_error = 1000 * ((v("outp", operating)[0] + v("outn", operating)[0]) / 2 - vcm)
        vicm_error = 1000 * ((v("inp", operating)[0] + v("inn", operating)[0]) / 2 - vcm)
        first_stage = f"x{suffix}.xota"
        first_stage_error = 1000 * (
            (wrdata.column(operating, f"v({first_stage}.x1)")[0] + wrdata.column(operating, f"v({first_stage}.x2)")[0]) / 2
            - wrdata.column(operating, f"v({first_stage}.refx)")[0]
        )
        for name, value in (("output", vocm_error), ("input", vicm_error)):
            if abs(value) > COMMON_MODE_LIMIT_MV:
                errors.append(f"Error: {label} {name} common mode is {value:.1f} mV from VCM")

        # DIFFERENTIAL LOOP, BROKEN AT THE INPUTS
        v_forward = v("inp") - v("inn")
        tv = loop.voltage_ratio(v_forward, v("fbp") - v("fbn"))
        ti = loop.current_ratio(1.0, i("vdp") - i("vdn"))
        dm = loop.margins(freq, loop.middlebrook(tv, ti))
        ota_gain = (v("outp") - v("outn")) / v_forward

        # COMMON-MODE LOOP, BROKEN AT CMO
        tv = loop.voltage_ratio(v("cmo"), v("cmofb"))
        ti = loop.current_ratio(1.0, i("vcv"))
        cm = loop.margins(freq, loop.middlebrook(tv, ti))

        # FIRST-STAGE COMMON-MODE LOOP, BROKEN AT THE LOAD GATES
        # With this loop open, the path from X1/X2 through the second stage, C2 and the tail back to X1/X2 is
        # positive feedback above unity, so the return ratio starts near 180 deg.
        tv = loop.voltage_ratio(v("lgf", loadg_voltage), v("lgr", loadg_voltage))
        ti = loop.current_ratio(1.0, wrdata.column(loadg_current, f"i(vlg{suffix})"))
        loadg = loop.margins(freq, loop.middlebrook(tv, ti), unstable_open_loop=True)

        lines += [
            wrdata.figure("dm_pm_deg", dm.phase_margin_deg),
            wrdata.figure("cm_pm_deg", cm.phase_margin_deg),
            wrdata.figure("loadg_pm_deg", loadg.phase_margin_deg),
            wrdata.figure(f"dm_pm_{label}_deg", dm.phase_margin_deg),
            wrdata.figure(f"cm_pm_{label}_deg", cm.phase_margin_deg),
            wrdata.figure(f"dm_unity_{label}_mhz", dm.unity_hz / 1e6),
            wrdata.figure(f"cm_unity_{label}_mhz", cm.unity_hz / 1e6),
            wrdata.figure(f"loadg_pm_{label}_deg", loadg.phase_margin_deg),
            wrdata.figure(f"loadg_unity_{label}_mhz", loadg.unity_hz / 1e6),
            wrdata.figure(f"gbw_{label}_mhz", loop.unity_frequency(freq, ota_gain) / 1e6),
            wrdata.figure(f"dc_gain_{label}_db", 20 * np.log10(abs(ota_gain[0]))),
            wrdata.figure(f"vocm_error_{label}_mv", vocm_error),
            wrdata.figure(f"vicm_error_{label}_mv", vicm_error),
            wrdata.figure(f"first_stage_cm_error_{label}_mv", first_stage_error),
        ]
    return lines, errors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    lines, errors = figures(folder)
    print("\n".join(lines + errors))
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
