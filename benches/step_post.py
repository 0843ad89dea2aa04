"""Branch ratios of the step bench against the drawn capacitor ratios."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import wrdata  # noqa: E402
from model import capacitors  # noqa: E402

FS = 128e3
PERIOD = 1 / FS
INT1_SAMPLE = 0.45      # V1 is held in p1, after the integration of the clock before
INT2_SAMPLE = 0.95      # V2 is held in p2, after the integration in p1 of the same clock
CIN_CLOCK, C1_CLOCK, CQA_CLOCK, C3_CLOCK = 10, 18, 30, 10
TEST_CLOCK = 23          # the first clock with TEST high
CLOCKS = 33


class StepError(ValueError):
    pass


def samples(time, value, clocks, phase):
    instants = (np.asarray(clocks, dtype=float) + phase) * PERIOD
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise StepError(f"the run ends at {time[-1] * 1e6:.1f} us, before the sample at {instants[-1] * 1e6:.1f} us")
    return np.interp(instants, time, value)


def transfer(changes, clock, damped):
    """Jump of an integrator's output in one clock, and its decay a clock when it is damped.

    changes[n] is the output's change over clock n. Before and after the jump the output moves
    geometrically by r = 1 - d a clock toward its resting value, whatever that value is, so the
    change of clock n+1 is r times that of clock n unless a branch is driven in between.
    """
    before, during, after = changes[clock - 1], changes[clock], changes[clock + 1]
    ratio, decay = 1.0, 0.0
    for _ in range(50):
        jump = during - ratio * before
        if jump == 0:
            raise StepError(f"no jump in clock {clock}")
        if not damped:
            return jump, 0.0
        decay = (ratio * ratio * before - after) / jump
        ratio = 1.0 - decay
    return jump, decay


def ratios(columns):
    time = wrdata.column(columns, "time")

    def differential(positive, negative):
        return wrdata.column(columns, positive) - wrdata.column(columns, negative)

    v1 = differential("v(v1p)", "v(v1n)")
    v2 = differential("v(v2p)", "v(v2n)")
    clocks = np.arange(0, CLOCKS)
    int1 = np.diff(samples(time, v1, clocks, INT1_SAMPLE))
    int2 = np.diff(samples(time, v2, clocks, INT2_SAMPLE))

    def drive(positive, negative, clock, phase):
        source = differential(positive, negative)
        levels = samples(time, source, [clock - 1, clock], phase)
        if abs(levels[1] - levels[0]) < 1e-3:
            raise StepError(f"{positive} is not driven in clock {clock}")
        return levels[1] - levels[0]

    drive_in = drive("v(inp_source)", "v(inn_source)", CIN_CLOCK, 0.25)
    drive_c1 = drive("v(fbp_source)", "v(fbn_source)", C1_CLOCK, 0.25)
    drive("v(fbp_source)", "v(fbn_source)", CQA_CLOCK, 0.25)
    drive_c3 = drive("v(lpp_source)", "v(lpn_source)", C3_CLOCK, 0.75)

    # C1 and the damping are crossed, so their charge lowers V1
    jump_in, decay_low = transfer(int1, CIN_CLOCK, True)
    jump_c1, _ = transfer(int1, C1_CLOCK, True)
    _, decay_high = transfer(int1, CQA_CLOCK, True)
    jump_c3, _ = transfer(int2, C3_CLOCK, False)
    return {
        "cin": jump_in / drive_in,
        "c1": -jump_c1 / drive_c1,
        "cqa": decay_high,
        "cqb": decay_low - decay_high,
        "c3": jump_c3 / drive_c3,
    }


def drawn():
    values = capacitors.read_capacitors()
    return {
        "cin": values["cin"] / values["c2"],
        "c1": values["c1"] / values["c2"],
        "cqa": values["cqa"] / values["c2"],
        "cqb": values["cqb"] / values["c2"],
        "c3": values["c3"] / values["c4"],
    }


def figures(path, design=None):
    measured = ratios(wrdata.read(path))
    design = drawn() if design is None else design
    lines = []
    for branch in ("cin", "c1", "cqa", "cqb", "c3"):
        if design[branch] <= 0:
            raise StepError(f"drawn ratio of {branch} is {design[branch]}")
        lines.append(wrdata.figure(f"{branch}_ratio", measured[branch]))
        lines.append(wrdata.figure("ratio_error_pct", 100 * (measured[branch] / design[branch] - 1)))
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = figures(folder / "step.txt")
    except (ValueError, ArithmeticError) as error:
        print(f"Error: step: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
